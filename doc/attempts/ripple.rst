ripple at ss_cold
=================

Attempt 1
---------

Design: as in ``span_upper.rst``, attempt 1. Run: ``signoff run signoff/sasskinlog.toml`` on the schematic, ``ripple`` bench (2 uS from each of the ten starts of the ripple period, 5 uS from the two starts where ``in`` opens 50 ns after a supply edge).

At tt the code moves by 1 at most (met). At ss_cold it moves by 3 at 2 uS and by 2 at 5 uS against at most 1. The amplifier's sampled error 50 ns after a 50 mV supply edge is 0.12 mV at ss_cold (``tia_supply_step``), and the comparator's error from a supply edge 50 ns before a strobe on a floating ``stor`` is 0.90 mV at ss_cold (``cmp_supply_step``), which is most of a code at 2 uS. The coupling from ``stor`` to vdd (4.2 fF through the switches, 1.8 fF through the preamplifier, against 2 fF) is the likely path. The ff_hot figure is not recorded yet.

Attempt 2
---------

Design: the cell with six ``out`` gates (``span_upper.rst``, attempt 2), and the comparator's gain-stage tail source and its bias diode eight times wider at the same current, with follower cascodes four times wider (``doc/failures.rst``, comparator supply step at ss_cold). Runs: ``signoff sim signoff/sasskinlog.toml ripple --corner ss_cold`` and ``cmp_supply_step`` at each corner, on the schematic.

The six ``out`` gates alone raised the comparator's supply-step error at ss_cold from 0.90 to 1.12 mV (0.25 mV at tt, 0.27 mV at ff_hot), since their p devices and wells add to the coupling of ``stor`` to vdd. With the wider tail source the error is 0.62 mV at ss_cold, 0.23 mV at tt and 0.24 mV at ff_hot, and the ripple row at ss_cold reads 2 codes (the 2 uS code moves from 12 to 15 about 14 on a quiet supply, the 5 uS code from 61 to 59 and 60). A 2 pF capacitor from the tail's bias to vdd brought the supply-step error down to 0.40 mV but left the ripple figure at 2 codes and broke the comparator's 3 sigma offset at ff_hot, so it was not kept. The row is still missed at ss_cold.

Attempt 3
---------

Design: as attempt 2, with the wells and dummy drives of the ``in``, ``out`` and ``ref`` gates on ``vdd_quiet``, a copy of vdd filtered inside the cell by a res_high_po of about 1 MOhm and a 50 um square MIM capacitor (about 3 us). ``share`` and ``empty`` stay on vdd, since they switch every cycle. The dummy-drive inverters of every gate are drawn at L=0.5, because with L=0.15 their off current through the filter resistor dropped ``vdd_quiet`` by 76 mV at ff_hot (0.16 mV now). Runs: ``stor_vdd`` (a new AC design bench), ``cmp_supply_step`` and ``ripple`` at ss_cold, on the schematic.

The coupling of ``stor`` to vdd at 1 MHz fell from 9.5 to 0.7 fF at ss_cold (1.6 and 1.7 fF at tt and ff_hot), and the comparator's supply-step error at ss_cold from 0.62 to 0.15 mV. The ripple row still reads 2 codes at ss_cold (the 2 uS code moves from 12 to 15 about 14, the 5 uS code from 59 to 62 about 61). Saved waveforms of a quiet run and of a run that read 2 low show ``stor`` minus vth within 0.1 to 0.26 mV at most strobes, but about 2 mV apart at the strobes where a supply edge falls about 50 ns before the strobe, just as ``share`` opens. There ``bot`` swings by 3 mV and is still 1.2 mV off at the strobe, because the three ``ref`` gates that hold it barely conduct near 0.85 V at ss_cold. Static coupling to ``stor`` is therefore not what sets the row, and the settling of ``bot`` after a supply edge is the next thing to fix. Putting the top's ``in``, ``out`` and ``ref`` drivers on a filtered supply too left the row at 2 codes, so that was not kept. The ripple bench starts every filtered node at the first level of the square rather than at its mean, which leaves ``vdd_quiet`` about 29 mV low at the first strobes; its effect on ``stor`` is small.

The comparator's offset run at ff_hot on this design (30 samples) read -2.87 mV at 3 sigma against the own row's 2.5 mV, with the cell's new devices in the mismatch draw, and the change brought the ripple row nothing, so the design was not kept and the cell stays as in attempt 2. After three attempts the row stays on the pending list with its best figure, 2 codes at ss_cold. The settling of ``bot`` after a supply edge is not yet addressed.

The ``signoff run`` of ``.ci/run`` on the kept design (attempt 2) reads 1 code at tt and 2 codes at ss_cold and at ff_hot. The ff_hot figure was 1 before the six ``out`` gates and the wider tail source; what moved it there was not run apart.

Attempt 4
---------

Design: the switches that hold ``bot`` and join ``stor`` to the amplifier are chosen for the voltage they pass. A single standard gate passing 0.85 V was 88 kOhm at ss_cold (``switch_ron``), because the n device sits 0.85 V above its body and the p device's Vsg is near its threshold when cold. ``in``, ``ref`` and ``out`` are now three ``sas_tgate_lvt`` each (nfet_01v8_lvt W=2 and pfet_01v8_lvt W=2 L=0.35, half-size dummies), in place of three, three and six standard gates. ``share`` and ``empty`` stay standard, since even 222 kOhm at ss_cold settles the 40 fF dosing unit in 9 ns. The storage capacitor is fifty instances. Runs: ``switch_ron``, ``cell_supply_step`` (a new design bench), ``stor_vdd`` and ``ripple`` at every corner, on the schematic, with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``ref`` (and ``in``), three gates at 0.85 V
     - 0.37 kOhm
     - 3.2 kOhm
     - 0.20 kOhm
   * - ``out``, three gates, worst from 0.85 to 1.41 V
     - 1.27 kOhm
     - 3.5 kOhm
     - 0.82 kOhm
   * - ``share``, worst from 0.85 to 1.41 V, and ``empty`` at 0.85 V
     - 12.1, 3.3 kOhm
     - 222, 88 kOhm
     - 4.9, 1.5 kOhm
   * - ``bot`` at the strobe after a 50 mV edge, worst phase
     - 0.004 mV
     - 0.117 mV
     - 0.002 mV
   * - ``stor`` at the strobe after a 50 mV edge, worst phase
     - 0.37 mV
     - 0.72 mV
     - 0.47 mV
   * - ``stor`` to vdd at 1 MHz
     - 11.6 fF
     - 9.9 fF
     - 11.5 fF
   * - ripple row, 2 uS and 5 uS
     - 1, 1
     - 1, 2
     - 1, 2

``bot`` is now held within 0.12 mV at every corner, against 1.2 mV at ss_cold in attempt 3, and the 2 uS codes move by 1 at most at every corner. The 5 uS code still moves by 2 at ss_cold (61 and 63 against 63) and at ff_hot (53 against 51). What is left is on ``stor`` itself, which moves by 0.3 to 0.5 mV at every phase and by 0.72 mV at ss_cold when the edge falls 50 ns before the strobe, close to the coupling of ``stor`` to vdd (11.6 fF is 0.29 mV for 50 mV on 2 pF). The larger p devices of ``out`` added about 2 fF of it. On the extracted core, in the CI run of cd4d2de, the row reads 3 codes at tt and ss_cold and 4 at ff_hot, all at 2 uS (the 5 uS code moves by 1), and ``stor_vdd`` reads 21.1 fF at tt. The row stays pending. The next step is the filtered well supply of attempt 3 for the ``out`` and ``share`` gates on top of these switches, whose offset at ff_hot must then be run again.

Attempt 5
---------

Design: the cell's switches hang on two filtered copies of vdd inside the core. ``vdd_sw`` (a 0.91 MOhm res_high_po and 1.8 pF of MIM, 1.6 us) carries the wells of ``in``, ``out`` and ``ref`` and the inverters that drive their dummies, and the p switch of each of those gates now takes its gate from the first inverter, so an open p switch sits on ``vdd_sw`` and not on the driver's vdd. ``vdd_pair`` (0.28 MOhm and 3.4 pF, 0.95 us) does the same for ``share`` and ``empty``, which switch every cycle. Its resistance is kept low because their dummy drives draw about 0.1 uA on average, which sagged a shared filter by 77 mV over the count at ff_hot (``doc/failures.rst``). The charge-return device on ``stor``, whose gate sat on ``ph_out_b`` at vdd through the count, is removed. Half of the vcm decoupling became part of ``vdd_pair``'s filter. The step is re-centred by the plates under the array (``doc/extraction.rst``). Runs: ``stor_vdd`` and ``bot_vdd`` with ``signoff sim`` on the extracted core at each corner, and the ``ripple`` bench in the CI run of commit 91e150a (4.24 um dosing unit). A ``signoff run`` of the design of commit 11cfd43 (4.265 um dosing unit) gave 1 code at every corner too.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``stor`` to vdd at 1 MHz (drivers, through ``vdd_sw``, through ``vdd_pair``)
     - 0.86 fF (0.78, 0.14, 0.23)
     - -0.27 fF (0.80, 0.19, 0.22)
     - 1.58 fF (0.86, 0.25, 0.38)
   * - ``bot`` to vdd at 1 MHz with ``in`` and ``ref`` open (drivers, through ``vdd_sw``, through ``vdd_pair``)
     - 1.93 fF (1.74, 0.17, 0.15)
     - 1.67 fF (1.75, 0.12, 0.16)
     - 2.32 fF (1.83, 0.43, 0.29)
   * - 2 uS codes from starts 0 to 9, quiet code
     - 12 12 12 12 11 11 11 11 11 12, 12
     - 16 16 16 16 16 15 15 16 15 16, 16
     - 6 7 6 6 6 5 5 6 5 6, 6
   * - 5 uS codes from starts 4 and 9, quiet code
     - 56 58, 57
     - 61 62, 61
     - 51 52, 52
   * - ripple row
     - 1
     - 1
     - 1

All figures are from the layout with the 4.24 um dosing unit. ``stor`` is inside its 2 fF and ``bot`` inside its 3 fF at every corner, against 21.1 fF and about 40 fF in effect before, and the ripple row is met at every corner: no start moves the code by more than one. The row is off the pending list. What remains of the coupling is mostly the drivers outside the core, the gates of ``share`` and the n switches, whose lines sit on vdd or vss from the logic.

Attempt 6
---------

Design: as attempt 5 (commit 9f453c4), with an ideal capacitor from the preamplifier's gain-stage tail to vss added by hand to the extracted core's netlist. The ``ripple`` bench now also puts supply edges on and 5 ns before the falling clock edges. Runs: copies of the bench's decks for delays 0.45 and 0.5 (a rising edge 5 ns before and at the falling edge where ``out`` opens) and the quiet 2 uS conversion, run by hand with ngspice in a ``signoff sim`` run folder at tt and ff_hot, internal nodes saved.

Without the capacitor, the 2 uS code at tt reads 7 at delay 0.45 against a quiet 12. The saved waveforms show the edge lifting the tail by 5.9 mV and the ``stor`` follower's source by 4.5 mV while ``out`` still holds ``stor``. Once ``out`` opens, the follower's source settles back and pulls the floating ``stor`` and ``bot`` down through the follower's gate capacitance, by 7.3 and 6.7 mV after 150 ns. ``ref`` then returns ``bot`` to vcm, and ``stor`` minus ``bot`` is left 1.7 mV low at the strobe.

With 4 pF from the tail to vss the tail moved by 2.4 mV, and the code read 11 at tt against 12. At ff_hot it read 0 against a quiet 6, with the follower outputs still 0.66 mV apart from their quiet difference at the first strobe. Moving the tail source and its diode onto an ideal quiet supply gave 11 at tt and 5 at ff_hot, and 12 pF to vss gave 5, 6 and 7 at ff_hot for delays 0.45, 0.5 and 5.45 against 6. The capacitor must therefore be about 12 pF, which we drew in attempt 8.

Attempt 7
---------

Design: unchanged from commit 9f453c4. Runs: the ``ripple`` bench's decks for the quiet supply and for delays 9.45 and 9.5 (the supply rising 5 ns before and on the falling clock edge where ``in`` opens), made by ``signoff sim`` through a scratch bench at each corner on the extracted core, then rerun by hand at tt with internal nodes saved. Further hand runs edited the netlist: the rippled supply on one block with the rest on a quiet copy, and the same decks with the core's schematic in place of its layout. No design change was made, so the bench itself was not run again.

.. list-table::
   :header-rows: 1

   * - Code, extracted core
     - tt
     - ss_cold
     - ff_hot
   * - 2 uS code, quiet supply
     - 12
     - 16
     - 6
   * - 2 uS code, delays 9.45 and 9.5
     - 14, 15
     - 19, 19
     - 8, 10
   * - 5 uS code, quiet supply and delay 9.45
     - 57, 58
     - 61, stopped by the time limit
     - 51, 53

At tt the edge lifts the preamplifier's gain-stage tail by 7.0 mV within a nanosecond, ``follow_p`` by 5.8 mV and ``stor`` by 2.8 mV. The amplifier output and ``bot`` rise by 1.8 mV with it. When ``in`` opens 6 ns after the edge, ``stor`` is still 0.74 mV and ``bot`` 0.03 mV above the quiet run, and the storage capacitor keeps the difference. V0 reads 0.80 mV high after ``ref`` closes, two codes at 2 uS.

With the rippled supply on the core alone V0 is 0.74 mV high and the code is 14. On the amplifier alone it is 0.05 mV high, on the top's drivers alone the code stays at 12. At ff_hot and delay 9.5 the core alone on the rippled supply reads 9 and the amplifier alone 6, against 10 and 6 for the whole channel and the quiet supply. On the schematic core (quiet 10, delay 9.45 12, V0 0.71 mV high) the preamplifier on the quiet supply reads 10, and so does its tail source and bias diode (M16 and M15) alone on the quiet supply, with V0 0.09 mV high. A 0.8 pF capacitor from ``pbias`` to vdd changed nothing (V0 0.67 mV high, with ``pbias`` following vdd within 0.4 mV). A 2 pF capacitor from the tail to vss cut the first step on the tail to 3.4 mV but slowed its recovery, and V0 read 0.85 mV high. M15 and M16 on a copy of vdd filtered by 3 kOhm and 10 pF (30 ns) cut the first step to 0.7 mV, but the tail still rose by 1.2 mV as the filter followed the edge, and V0 read 0.63 mV high (code 11). Half of that came after ``out`` opened, as the preamplifier settled under the floating ``stor``. A cascode between M16 and the tail (W 192 um, L 1 um, its well on its source, its gate held at 0.65 V by a source in the deck) made it worse, V0 1.86 mV high and code 14. Its source took the edge's charge and passed it on into the tail some nanoseconds later. The continuation line of M16 (``ps``, ``nrd``, ``nrs``) was left off M16 in the capacitor and filter variants, which changes nothing on this path.

The cause is the preamplifier's tail, the same path as for the edge before ``out`` opens. The amplifier and the switch drivers need no change for it.

Attempt 8
---------

Design: the tail capacitor of attempt 6 drawn as twelve 22 um cap_mim_m3_1 units (about 12 pF) in ``sas_preamp``, placed in the core to the right of the latch and reached from the tail's riser on metal5 (commit f981501). Runs: a scratch copy of the configuration with a bench that runs the ``ripple`` bench's decks for the listed delays only, ``signoff sim ... --corner C -j 1``, on the extracted core. The ``e`` delays put a supply edge 5 ns before a falling clock edge and the ``f`` delays on it. Delays 0 and 5 hit the edge where ``out`` opens, 4 and 9 the one where ``in`` opens.

.. list-table::
   :header-rows: 1

   * - 2 uS code
     - tt
     - ss_cold
     - ff_hot
   * - quiet
     - 12
     - 16
     - 6
   * - before ``out`` opens, delays 0.45, 0.5, 5.45, 5.5
     - 11 12 12 12
     - 16 16 16 16
     - 5 6 7 6
   * - before ``in`` opens, delays 4.45, 4.5, 9.45, 9.5
     - 12 11 12 13
     - 16 16 16 16
     - 6 5 6 6

At tt the edge 5 ns before ``out`` opens now lifts the tail by 1.1 mV and the ``stor`` follower's source by 0.7 mV, and ``stor`` minus ``bot`` is 0.25 mV low at the strobe against 1.7 mV without the capacitor. No listed start moves the 2 uS code by more than one at any corner, and the edges before ``in`` opens are cured too. At 5 uS and ff_hot the code reads 52 at delays 0.45 and 9.45 and 52 on a quiet supply. The 5 uS runs at tt and ss_cold, the other falling-edge delays, the rising-edge delays and the full bench were not run on this design.

The ``conversion`` bench at tt on the extracted core reads 12, 57 and 172 at 2, 5 and 50 uS (span 45), and the ``loop`` bench at tt gives the preamplifier's common-mode loop 70.6 degrees of margin. The capacitor is outside the matched devices, so the ``offset`` bench was not run again.

The whole ``ripple`` bench ran in the ``.ci/run`` of a clean clone of commit ca5a35b (extracted core), with all thirty 2 uS starts and the four 5 uS starts in one bench. The 2 uS code stays within one of its quiet value at every start and corner (quiet 12, 16 and 6 at tt, ss_cold and ff_hot). The rising-edge starts move it by -1 to +1 at every corner, the falling-edge starts by -1 to +1 at tt and ff_hot and by none at ss_cold, and the early starts by -1 to 0 at tt, none at ss_cold and -1 to +1 at ff_hot. At 5 uS the code reads 57 at tt and 52 at ff_hot from every start, as on a quiet supply, and 61 and 62 from the rising-edge starts and 61 from the early ones at ss_cold, against a quiet 61. The row is met at every corner.


In the ``.ci/run`` of a clean clone of commit f584529 (the same design, the starts split into the ``ripple``, ``ripple_falling`` and ``ripple_early`` benches), the worst moves are 1, 1 and 1 code at tt, ss_cold and ff_hot in ``ripple``, 1, 0 and 1 in ``ripple_falling`` and 1, 0 and 1 in ``ripple_early``. The ``offset`` bench, which the attempt left out, reads a sigma of 0.731 mV at tt there against 0.498 mV in CI 7fd9898; with ``--seed 2`` the two commits read 0.612 and 0.590 mV, so the change is the mismatch draw that the capacitor's twelve units reorder, not the capacitor (``doc/mismatch.rst``).

Attempt 9
---------

Design: as attempt 8 (commit 2e90a25). Runs: the new ``ripple_window_rising`` and ``ripple_window_falling`` benches (one supply edge at each 10 ns step from 110 ns before ``out`` opens to 150 ns after it, 2 uS), ``signoff sim signoff/sasskinlog.toml BENCH --corner C -j 1`` on the extracted core, and hand runs of ``benches/channel.sp`` with internal nodes saved, on the extracted netlist of the same signoff run with single edits, each against a quiet run of the same netlist.

At ff_hot the rising-edge bench moved the 2 uS code by 2 (4 against a quiet 6 for an edge 20 ns ahead of ``out``, and 5 from 90 to 30 ns ahead), and the held voltage at the first strobe was 1.22 codes off its quiet value at worst in both benches; the falling edges read 7 from 90 to 10 ns ahead and 5 from 10 to 70 ns after. The runs at tt and ss_cold were stopped after 21 and 17 of 28 runs, which moved the code by one at most.

In the saved waveforms of a falling edge 30 ns ahead of ``out`` at ff_hot, the tail drops 0.65 mV at the edge and drifts to 1.1 mV low over the next 40 ns. The bias ``pbias`` tracks the edge to within 1.1 mV at once and then settles over about 150 ns, so the tail source gives less current for that time. ``follow_p`` is 0.70 mV low 1 ns before ``out`` opens while ``stor``, still held by the amplifier, is within 0.06 mV. After ``out`` opens the follower's source recovers and carries the floating ``stor`` with it. The difference of ``stor`` and ``vth_filt`` from their quiet values at the first strobe is the error the comparator sees.

.. list-table::
   :header-rows: 1

   * - Edit of the extracted netlist, ff_hot
     - Error at the first strobe, edges 50 and 30 ns ahead of ``out`` (mV)
     - ``follow_p`` 1 ns before ``out`` opens, 30 ns ahead (mV)
   * - none
     - 0.455, 0.493
     - -0.70
   * - tail source and bias diode (M16, M15) on an ideal quiet supply
     - -0.039, 0.015
     - +0.01
   * - the same, their wells alone on it
     - 3.98, 2.90
     - -4.75
   * - ideal 40 pF from ``pbias`` to vdd
     - 0.264, 0.355
     - -0.47
   * - ideal 5 kOhm under M16 and 30 kOhm under M15
     - 0.388, 0.439
     - -0.62
   * - M15 six times wider, with six times the current
     - 0.352, 0.440
     - -0.60
   * - ideal 36 pF more from the tail to vss
     - 0.223, 0.226
     - -0.34
   * - ideal 88 pF more from the tail to vss
     - 0.162, 0.164
     - -0.23
   * - the same with 20 pF more on the cascodes' gate filter ``vdd_filt``
     - 0.139, 0.143
     - -0.15
   * - twelve nfet_01v8 gates of 20 x 20 um from the tail to vss
     - 0.224 (30 ns ahead)
     - -0.33

A code at 2 uS is about 0.34 mV at ff_hot. The tail source on a quiet supply is the whole cure, but the source has only 0.22 V across it at ss_cold, and a filter that drops 50 mV at its 14 uA (3.6 kOhm) needs 28 pF for 100 ns. Its well alone on a quiet supply is far worse, since the source then moves against its body. Capacitance from ``pbias`` to vdd, degeneration and a larger bias current each cut the error by a fifth at most. More capacitance on the tail cuts it in half with 36 pF more and to a third with 88 pF more. At tt the error is 0.37 and 0.43 mV without an edit and 0.15 and 0.17 mV with 88 pF more; at ss_cold 0.28 and 0.18 mV, and 0.07 and 0.03 mV. The MOS gates fit under the twelve MIM units.

Attempt 10
----------

Design: twelve nfet_01v8 gates of 20 x 20 um drawn under the twelve MIM units of the tail capacitor, gate on the tail, source, drain and guard ring on vss (``M21`` in ``sas_preamp``, ``tail_gate`` in ``layout/sas_core.tcl``). Each is 3.1 pF in inversion at the tail's 1.33 to 1.40 V at every corner (an AC run of one device), 37 pF in all beside the 12 pF of MIM. DRC, LVS and extraction pass. Runs: hand runs as in attempt 9 on the new extracted netlist, then ``signoff run`` of both configurations on the working tree of this design.

The hand runs of a falling edge 30 ns ahead of ``out`` read an error of 0.223, 0.217 and 0.063 mV at the first strobe at ff_hot, tt and ss_cold, as the edited netlist of attempt 9 did, with ``follow_p`` 0.33, 0.32 and 0.45 mV low 1 ns before ``out`` opens. In the ``signoff run`` every row passed at every corner. ``ripple_window_rising`` and ``ripple_window_falling`` moved the 2 uS code by 0, 0 and 1 at tt, ss_cold and ff_hot (at ff_hot 5 to 7 against a quiet 6). ``ripple`` read 0, 1 and 1, ``ripple_falling`` and ``ripple_early`` 1, 0 and 1. The comparator offset reads 0.662 mV sigma at tt and -1.84 to 2.36 mV at 3 sigma at ff_hot, within 2.5 mV, with the new devices in the mismatch draw; the preamplifier's common-mode loop keeps 73.3, 75.1 and 71.5 degrees and the amplifier 81.3, 84.3 and 71.9 degrees; the step lies within 1.973 and 2.011 %.

That run read the held voltage as the strobe crossed half the supply. For an edge on the opening of ``in`` the square's next edge falls on the strobe's clock edge and had already moved ``stor`` by 0.6 mV at that instant, which read as an error of 1.00 code at ss_cold while the code did not move. The benches now read the held voltage 3 ns before the strobe rises.

With the held voltage read 3 ns before the strobe (``signoff sim`` of both window benches at each corner on commit 4610f32) its error is at most 0.47, 0.50 and 0.55 codes at tt, ss_cold and ff_hot, against 1.22 codes at ff_hot before the gates; for edges 20 to 80 ns ahead of ``out`` it is 0.42 to 0.47, 0.01 to 0.48 and 0.51 to 0.55 codes. Edges after ``ref`` closes still leave 0.43 codes at ff_hot, since the square then sits at its other level at the strobe.

The 49 pF slowed the channel's start. At ss_cold the amplifier's bias reaches the core only as the supply ramp ends, and the tail then charged from its 12 uA source for about 8 us. In the ``powerup`` bench on commit 4610f32 a start 4.05 us after the ramp ends read one code low at tt and ss_cold (57 for 58, 61 for 62), where it read the settled code before, and one 2.05 us after read 0 at ss_cold.

Attempt 11
----------

Design: a start-up for the tail in ``sas_preamp`` (M22 to M24), drawn below the latch. M22 (nfet_01v8, 2/0.5 um) senses the gain stage's common-mode node ``out_cm``, which sits near vss while the gain pair carries no current; M23 (pfet_01v8, 0.42/20 um; 0.54, 0.31 and 0.86 uA at tt, ss_cold and ff_hot in an operating point of the device alone) pulls ``startup`` up against it; M24 (nfet_01v8, 4/0.5 um) charges the tail from vdd while ``startup`` is high. In use ``out_cm`` is at 0.66 to 0.70 V and ``startup`` within 15 mV of vss at every corner (hand runs of the extracted netlist with the three devices added by hand before they were drawn, nodes saved), and M24's source sits at the tail, 1.33 to 1.40 V, so it is off. DRC, LVS and extraction pass. Runs: ``signoff sim signoff/sasskinlog.toml powerup --corner C`` at each corner, a hand run of a falling edge 30 ns ahead of ``out`` at ff_hot, and ``.ci/run`` on the commit.

With the start-up the tail reaches 0.74 V as the ramp ends and 1.38 V 4 us after it at ss_cold, against 1.30 V 6 us after it without (the same hand runs). The ``powerup`` bench reads 59, 58 and 58 at tt, 62, 63 and 62 at ss_cold and 53, 52 and 52 at ff_hot for starts 2.05, 4.05 and 21.05 us after the ramp ends, against settled codes of 58, 62 and 52: a start 4.05 us after reads the settled code at tt and ff_hot and one code high at ss_cold, where the follower cascodes' filtered gate supply ``vdd_filt`` is still 80 mV low in the hand run (not run apart); before the gates, the same starts read 59, 58, 58 against 58 and 61, 63, 62 against 63. The held voltage of the edge 30 ns ahead of ``out`` is 0.18 mV off its quiet value at ff_hot, as without the start-up. In the ``.ci/run`` of a clean clone of commit 52c197c every row passed at every corner: the window benches move the 2 uS code by 0, 0 and 1 at tt, ss_cold and ff_hot with the held voltage at most 0.47, 0.50 and 0.55 codes off, ``ripple`` by 0, 1 and 1, ``ripple_falling`` and ``ripple_early`` by 1, 0 and 1; the comparator offset is 0.516 mV sigma at tt and -1.35 to 1.88 mV at 3 sigma at ff_hot, the common-mode loop keeps 71.5 to 75.1 degrees and the supply current is 91.6 uA.

Design benches
==============

These benches have no row of the specification. They are run while designing with ``signoff sim signoff/sasskinlog.toml BENCH --corner CORNER``, and ``signoff run`` leaves them out. The figures below come from such runs on the schematic of commit a889cae, with the low-threshold ``in``, ``ref`` and ``out`` gates, the common-mode lead capacitors and the larger latch. The same benches at the crossings of the ranges are in ``doc/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - ``switch_ron``
     - ``ref`` (and ``in``), three gates at 0.85 V
     -
     - 0.37 kOhm
     - 3.2 kOhm
     - 0.20 kOhm
   * - ``switch_ron``
     - ``out``, three gates, worst from 0.85 to 1.41 V
     -
     - 1.27 kOhm
     - 3.5 kOhm
     - 0.82 kOhm
   * - ``switch_ron``
     - ``share`` worst from 0.85 to 1.41 V, ``empty`` at 0.85 V
     -
     - 12.1, 3.3 kOhm
     - 222, 88 kOhm
     - 4.9, 1.5 kOhm
   * - ``stor_cv``
     - capacitance of ``stor`` from 0.85 to 1.41 V, preamplifier loaded by the latch
     - within +-15 fF
     - 17.8 to 27.6 fF
     - 18.9 to 39.5 fF
     - 17.2 to 22.9 fF
   * - ``tia_supply_step``
     - sampled error 50 ns after a 50 mV, 1 ns vdd edge
     - 0.2 mV
     - 0.003 mV
     - -0.001 mV
     - 0.0004 mV
   * - ``tia_supply_step``
     - the same 450 ns after the edge
     - 0.05 mV
     - -0.018 mV
     - -0.012 mV
     - -0.018 mV
   * - ``cmp_supply_step``
     - threshold error from a 50 mV vdd edge 50 ns before a strobe, rising and falling edge
     - 0.1 mV
     - -0.26, +0.25 mV
     - -0.27, +0.25 mV
     - -0.32, +0.32 mV
   * - ``cell_supply_step``
     - ``stor`` at the strobe after a 50 mV vdd edge, worst of the four phases
     -
     - 0.37 mV
     - 0.72 mV
     - 0.47 mV
   * - ``cell_supply_step``
     - ``bot`` at the strobe after a 50 mV vdd edge, worst of the four phases
     -
     - 0.004 mV
     - 0.117 mV
     - 0.002 mV
   * - ``stor_vdd``
     - coupling from vdd to ``stor`` at 1 MHz in the Pause state, core and drivers
     - 2 fF
     - 11.6 fF
     - 9.9 fF
     - 11.5 fF
   * - ``sample_hold``
     - V0 held on ``stor`` before the first share against G x 0.4 V x Rf, at 2, 5 and 50 uS
     -
     - -0.15, -0.79, -1.06 %
     - -1.22, -1.65, -1.75 %
     - +0.60, -0.29, -0.54 %
   * - ``sample_hold``
     - span from 5 to 50 uS moved by sampling alone
     -
     - -0.14 codes
     - -0.05 codes
     - -0.12 codes
   * - ``powerup``
     - 5 uS code started 2.05, 4.05 and 21.05 us after a 10 us ramp from 0 V ends, against a quiet start; extracted core of commit 30ec098
     -
     - +1, 0, 0 codes (58)
     - 0, +1, 0 codes (62)
     - +1, 0, 0 codes (52)
   * - ``powerup_tia``
     - time from the start of a 10 us ramp until V0 is within 0.1 % at 5 uS, skin capacitance uncharged
     -
     - 
     - 1.11 ms
     - 1.01 ms

``stor`` spans 17.2 to 39.5 fF over all corners, which is +-11 fF about its centre. The climb to 39.5 fF at ss_cold comes at 1.41 V, where the follower nears triode. The comparator's supply-step error misses its budget at every corner and is on the pending list, as is the coupling of ``stor`` to vdd, which the larger p devices of the low-threshold ``out`` gates raised by about 2 fF. ``cell_supply_step`` puts a 50 mV edge at the start of ``share``, the pause, ``empty`` or the last pause of the second cycle and compares ``stor`` and ``bot`` at the next strobe with a run on a steady supply. With the low-threshold ``ref`` gates ``bot`` is held within 0.12 mV at every corner, and what is left is on ``stor``.

What the ``powerup`` codes mean for the first valid conversion is under Power-up in ``doc/datasheet.rst``. The 47 nF of the electrode model starts uncharged and must reach 0.4 V through the amplifier, whose output current limits the charging, so V0 takes about a millisecond to settle. The whole-channel ``powerup`` runs therefore leave the skin capacitance out, and ``powerup_tia`` measures the electrode's settling on the amplifier alone.

Comparator, ``stor`` and ``out`` after the comparator and low-supply work
-------------------------------------------------------------------------

Three of the benches above changed with the drawing and were run again on the extracted core with ``signoff sim signoff/sasskinlog.toml BENCH --corner tt,ss_cold,ff_hot``. ``cmp_supply_step`` now repeats its search with both comparator inputs held through 1 kOhm, which gives the comparator's own part beside the floating figure that the model uses. ``stor_cv`` now drives the whole of ``stor`` inside the extracted core and shows the preamplifier, ``out`` and ``share`` as their own lines, with the DC current into ``stor`` and the follower's operating point at 1.41 V. ``out`` is now the ``sas_tgate_out`` gate with a standard p device.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - ``cmp_supply_step``
     - threshold error from a 50 mV edge 50 ns before a strobe, ``stor`` floating (commits 09bccc5 and c524e90)
     - 0.1 mV
     - 0.008 mV
     - 0.012 mV
     - 0.020 mV
   * - ``cmp_supply_step``
     - the comparator's own part, both inputs held
     - 0.05 mV
     - 0.021 mV
     - 0.014 mV
     - 0.025 mV
   * - ``stor_cv``
     - span of the whole of ``stor`` from 0.85 to 1.41 V (commit 89f7e86)
     - 30 fF
     - 9.9 fF
     - 20.3 fF
     - 5.9 fF
   * - ``stor_cv``
     - span of the preamplifier's input, loaded by the latch (commit 00efe13, the wider gain pair)
     - 30 fF
     - 10.6 fF
     - 20.8 fF
     - 6.7 fF
   * - ``switch_ron``
     - ``out``, three gates, worst from 0.85 to 1.41 V (commit c91f722)
     -
     - 2.4 kOhm
     - 61 kOhm
     - 0.90 kOhm

The supply edge kicks the gain stage's tail through the wide tail device and its bias, and the PMOS pair's gates pass the kick to both follower outputs. The follower on a floating ``stor`` recovers only in part, since its gate is tied to its source by a capacitance comparable to the storage, while the one on ``vth`` recovered fully through its 1 kOhm source. The core therefore filters ``vth`` (250 kOhm res_high_po and 2.05 pF of MIM, 0.5 us), so that both followers see the same gate impedance over the 50 ns, and the error fell from 0.19, 0.18 and 0.26 mV to the figures above. Its resistor adds about 45 uV rms at the threshold (kT/C), which the ``noise`` bench now carries. The 61 kOhm of ``out`` at ss_cold is near 0.93 V, where neither device is far above threshold. At 0.87 V the three gates read 13 kOhm, so Sample still settles, but the charge that ``out`` leaves as it opens holds V0 about 0.3 % lower at ss_cold than the old low-threshold gate did (``doc/failures.rst``).

Ceiling and repeated conversions
--------------------------------

Two more design benches ran with ``signoff sim signoff/sasskinlog.toml BENCH --corner tt,ss_cold,ff_hot`` on commit 6c236f2, the amplifier from its schematic and ``sas_core`` from its extracted layout.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``tia_ceiling``
     - conductance at which the skin current falls 2 % short, with V0 there (DC, amplifier alone)
     - 74.5 uS, 744 mV
     - 60.0 uS, 660 mV
     - 79.7 uS, 702 mV
   * - ``back_to_back``
     - V0 held at the eighth of eight back-to-back 2 uS conversions against the first
     - -0.097 %
     - -0.039 %
     - -0.056 %
   * - ``back_to_back``
     - V0 held at the second of two back-to-back 50 uS conversions against the first
     - -0.002 %
     - -0.0004 %
     - -0.001 %

The ceiling is where the amplifier runs out of output headroom or current, so the code stops following the conductance. At ss_cold, where the resistor is highest, it is 60 uS, still above the 50 uS end of the range. The loss of repeated conversions is well under the 0.1 % a conversion that the plan estimated from the skin capacitance's 47 us recovery, at most 0.05 code after eight conversions at 2 uS. Why the run gives less than the estimate was not traced.

Parts of V*
-----------

``vstar_parts`` runs the core as ``step`` does, with the same phase timing and amplifier stand-in, but samples stor about 9 mV above vcm and holds vth 16 mV below vcm, so the latch decides as it does while a conversion counts. After 60 cycles every switch stays open for 3 us. A second run in the same deck holds the strobe low. The latch's kickback throws stor by about 2 mV at each strobe edge, and through the follower's gate the preamplifier takes most of a cycle to recover, so a step across a strobe edge says nothing about the charge left behind. We therefore take the kickback as the strobed run's fitted V* less that of the quiet run, and read the other parts from the quiet run, averaged over 58 cycles. ``tools/vstar_parts.py`` converts each per-cycle step e on stor to e / (1 - zeta), and a positive figure moves V* above vcm.

``share`` is measured in two halves. On closing, stor is compared with plain charge sharing of stor and the pedestal on ``dose``. On opening, the rest of the cycle is counted, which includes the follower settling that the edge starts. ``empty`` on ``dose`` is the pedestal just before share closes. ``empty`` on stor is the sum of the 6 ns steps across its two edges. Leakage is the drift of stor over the last 2 us of the hold, in pA on 2.2 pF. The figures come from ``signoff sim signoff/sasskinlog.toml vstar_parts --corner tt`` (then ``ss_cold`` and ``ff_hot``) on the extracted core of commit 3ceb9a5, before any change to the cell. Each corner ran in about 3 minutes.

.. list-table::
   :header-rows: 1

   * - Part of V* (mV)
     - tt
     - ss_cold
     - ff_hot
   * - ``share`` closing, opening
     - +16.73, -14.27
     - +13.56, -14.07
     - +20.49, -17.08
   * - ``share`` net (``vstar_share_mv``)
     - +2.45
     - -0.51
     - +3.41
   * - ``empty`` pedestal on ``dose`` (``vstar_empty_mv``)
     - -3.05
     - -1.05
     - -4.16
   * - ``empty`` edges on stor
     - -0.43
     - +0.93
     - -0.34
   * - kickback
     - +0.013
     - -0.024
     - -0.094
   * - leakage (current)
     - -0.004 (-0.48 pA)
     - -0.022 (-2.3 pA)
     - +0.005 (+0.48 pA)
   * - sum
     - -1.02
     - -0.68
     - -1.18
   * - fitted V* of the strobed run
     - -1.02
     - -0.68
     - -1.18
   * - ``step`` ``vstar_mv``, whole ramp
     - -0.80
     - -0.63
     - -0.38

The sum agrees with the fit of the same run to 0.001 mV, which only shows that the parts leave nothing out. The pedestal that ``empty`` leaves on ``dose`` is 10 to 40 times the 0.1 mV of the plan and is the largest net part at tt and ff_hot. ``share`` leaves about 15 mV of V* on each edge, and the two halves cancel to within 3.4 mV, so it ends opposite to the pedestal at tt and ff_hot. At ss_cold the pedestal and ``share`` are both smaller, and ``empty``'s edges on stor are of the same size. The kickback stays under 0.1 mV at every corner although its transient is large. The leakage is below its budget at 70 C. The 2.3 pA at ss_cold may be the follower's slow settling rather than leakage, but it adds only 0.02 mV.

Near the bottom the figures lie close to the model's V* below 50 mV (-1.01, -0.56 and -1.05 mV, ``doc/model.rst``). They differ from ``step``'s fit of the whole ramp by 0.2 mV at tt and 0.8 mV at ff_hot. That fit is an intercept drawn through a 0.56 V ramp on which the capacitance of ``stor`` varies, so it is not V* at the bottom. No part is missing from the sum. The bench was not run with stor below vth, where the latch decides the other way.

After the cell moved onto its filtered supplies (4.24 um dosing unit, same command), the parts read as follows, in mV of V*.

.. list-table::
   :header-rows: 1

   * - Part of V* (mV)
     - tt
     - ss_cold
     - ff_hot
   * - ``share`` net (closing, opening)
     - +1.51 (+3.36, -1.86)
     - +0.38 (+2.83, -2.45)
     - +2.89 (+4.50, -1.60)
   * - ``empty`` pedestal on ``dose``
     - -2.66
     - -0.99
     - -3.82
   * - ``empty`` edges on ``stor``
     - -0.76
     - -0.53
     - -0.72
   * - kickback
     - +0.001
     - -0.053
     - -0.236
   * - drift in the hold
     - +0.41
     - +0.36
     - +0.35
   * - sum, and the fit of the same run
     - -1.51, -1.55
     - -0.84, -0.86
     - -1.53, -1.60

The pedestal on ``dose`` is still the largest part. The drift in the hold now reads 31 to 36 pA at every corner, against 0.5 pA before. It is ``vdd_pair`` recovering from its 30 to 40 mV of droop once the switching stops, not leakage: with ``vdd_pair`` tied to vdd in the extracted netlist (a netlist edit, run at tt with ``empty`` as in attempt 2 of ``doc/attempts/vstar.rst``) the drift reads 0.94 pA. In a conversion the switching never stops, so this part is the bench's and not the cell's. These pA figures were converted with 2.2 pF on ``stor``; ``tools/vstar_parts.py`` now takes 2.58 pF (fifty units and the fitted 590 fF of ``doc/extraction.rst``) unless told otherwise. This bench fits the bottom of the range only, and its V* differs from the ``step`` bench's whole-ramp ``vstar_mv`` (-0.55, -0.29 and -0.16 mV).

Supply edge in the Transfer window
----------------------------------

``window_step`` builds 2 uS fronts (amplifier, core, electrode model and gate drivers, with the phases of ``sas_ctrl``) in one transient, each on its own supply, and steps the supply of all but one by +50 mV with a 1 ns edge. The steps go from 25 mV below to 25 mV above vdd, and the quiet front sits at the upper level, as in ``benches/model_front.sp``. ``bot`` floats from the opening of ``in`` (1.15 us in the bench) until ``ref`` closes 250 ns later, and ``out`` opens 100 ns after ``in``. The window error is V0 held on ``stor`` against vcm at 1.49 us, just before the first share, minus that of the quiet front. The settling figure is the amplifier output against the quiet front as ``out`` opens, for which the plan allows 0.2 mV. The figures come from ``signoff sim signoff/sasskinlog.toml window_step --corner tt`` (then ``ss_cold`` and ``ff_hot``) on commit 3ceb9a5, before the changes to the cell's supply, with ``sas_core`` from its extracted layout and the amplifier from its schematic. A corner takes about 2.5 minutes.

.. list-table::
   :header-rows: 1

   * - Edge after ``in`` opens
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - +10 ns
     - window error
     - -0.63 mV
     - -0.54 mV
     - -0.66 mV
   * - +70 ns
     - window error
     - -0.99 mV
     - -1.11 mV
     - -1.22 mV
   * - +130 ns
     - window error
     - +0.71 mV
     - +0.52 mV
     - +0.86 mV
   * - +190 ns
     - window error
     - +0.60 mV
     - +0.44 mV
     - +0.72 mV
   * - +240 ns
     - window error
     - +0.42 mV
     - +0.30 mV
     - +0.49 mV
   * - worst
     - window error, magnitude
     - 0.99 mV
     - 1.11 mV
     - 1.22 mV
   * - -50, +10, +50 ns
     - amplifier output as ``out`` opens
     - -0.048, +0.059, +0.051 mV
     - -0.017, +0.077, +0.057 mV
     - -0.051, +0.051, +0.030 mV
   * - worst
     - amplifier output, magnitude
     - 0.059 mV
     - 0.077 mV
     - 0.051 mV

The amplifier settles well within its 0.2 mV, so the window error does not come through ``tia_out``. It comes from the two floating plates, and its sign depends on whether the edge falls before or after ``out`` opens. An edge after ``out`` opens lifts ``stor`` and ``bot`` together by about 8 mV at tt. Closing ``ref`` takes back what ``bot`` gained, and the rest (+0.4 to +0.7 mV at tt) is the part of the edge that reached ``stor`` directly. The error is still falling by about 0.03 mV every 10 ns at 1.49 us, together with a disturbance of vcm and ``tia_out`` that the closing of ``ref`` leaves behind, so a later share would see a little less.

An edge before ``out`` opens gives a negative error even though ``stor`` still sits on the amplifier's output. At +10 ns, ``bot`` jumps by 0.9 mV with the edge and then keeps drifting up against the quiet front, to 1.7 mV when ``ref`` closes. ``stor`` follows that drift only once ``out`` has opened (+0.8 mV), so when ``ref`` pulls ``bot`` back, ``stor`` ends 0.63 mV low. At +70 ns, 30 ns before ``out`` opens, the pair drops by a further 1.2 mV in the 50 ns after ``out`` opens and then stays flat, which is the largest error at every corner. The quiet front shows a drop of the same shape, about 1.1 mV, after ``out`` opens, so the edge roughly doubles a settling step that ``stor`` sees as soon as it floats. We suspect the preamplifier, whose input is ``stor`` and whose internal nodes are still recovering from the edge, but this was not traced.

After the cell moved onto its filtered supplies (4.24 um dosing unit, same command), the window error and the amplifier's settling read as follows.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss_cold
     - ff_hot
   * - ``window_error`` at +10, +70, +130, +190, +240 ns
     - +0.073, -0.172, +0.086, +0.053, -0.013
     - +0.087, -0.358, +0.018, -0.010, -0.068
     - +0.116, -0.273, +0.144, +0.098, +0.012
   * - ``window_error_worst``
     - 0.172
     - 0.358
     - 0.273
   * - ``tia_settle_worst`` (plan 0.2 mV)
     - 0.059
     - 0.073
     - 0.055

The error fell by a factor of four to six. The edge 30 ns before ``out`` opens (+70 ns) is still the worst at every corner. At 2 uS a code is 0.36 to 0.43 mV of V0, so the worst instant moves V0 by less than a code, which the ripple row confirms.

``switch_ron`` ran again after the p switches took their gate from their own dummy inverter (``signoff sim signoff/sasskinlog.toml switch_ron --corner tt,ss_cold,ff_hot`` on commit 263984e, the gates from their schematics) and gave the figures of the first table to the digit. An on p switch's gate is pulled to vss by the inverter as before, so its drive does not change. In the core the gate's supply pin is ``vdd_sw``, which sits 0.01 to 0.11 V below vdd from the inverters' leakage through the filter, and the bench feeds it from vdd. A lower well only lowers the p switch's threshold a little, so the bench's figures are the upper bound.

Coupling of bot and stor to vdd
-------------------------------

``stor_vdd`` holds ``stor`` through a 1 ohm probe in the Pause state and ``bot_vdd`` holds ``bot`` with ``in`` and ``ref`` open and ``out`` closed, the state in which ``bot`` floats during Transfer. Each excites vdd with a 1 MHz ac source, first on the core alone, then on the gate drivers alone (the buffers and inverters that stand for the logic), then on both, and prints the coupling as the probe's current over j omega. Two more runs short ``vdd_sw`` and then ``vdd_pair`` to ground for ac through a 1 F capacitor, and the drop in the coupling is what reaches the node through that filtered supply: its wells and the dummy gates that its inverters drive. ``vdd_sw_ratio`` and ``vdd_pair_ratio`` are the filters' own transfer at 1 MHz. The figures come from ``signoff sim signoff/sasskinlog.toml stor_vdd`` and ``bot_vdd`` at each corner on the extracted core with the 4.24 um dosing unit.

.. list-table::
   :header-rows: 1

   * - Figure (fF)
     - tt
     - ss_cold
     - ff_hot
   * - ``stor``, total (allowance 2 fF)
     - 0.86
     - -0.27
     - 1.58
   * - ``stor``, drivers alone
     - 0.78
     - 0.80
     - 0.86
   * - ``stor``, through ``vdd_sw`` and ``vdd_pair``
     - 0.14, 0.23
     - 0.19, 0.22
     - 0.25, 0.38
   * - ``bot``, total (allowance 3 fF)
     - 1.93
     - 1.67
     - 2.32
   * - ``bot``, drivers alone
     - 1.74
     - 1.75
     - 1.83
   * - ``bot``, through ``vdd_sw`` and ``vdd_pair``
     - 0.17, 0.15
     - 0.12, 0.16
     - 0.43, 0.29
   * - filter transfer at 1 MHz, ``vdd_sw`` and ``vdd_pair``
     - 0.074, 0.137
     - 0.061, 0.114
     - 0.104, 0.190

The core's own line can be negative at ss_cold because the preamplifier's filtered supply and the cell's filters move against vdd at 1 MHz. The drivers' line is what the gates' drive lines and their wiring bring, mostly ``ph_share_b`` on ``share``'s p switch and the n switches' lines, which the logic holds at vss or vdd.

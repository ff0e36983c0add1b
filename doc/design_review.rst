Design review findings
======================

The plan of the channel was reviewed three times by reading and calculation before any design work, the first cut once more, and the drawn core once more from its extracted runs (findings 26 to 31). Each finding below names the case that failed, how the design answers it, and the bench, test or run that covers it now. A finding whose cover is not built yet says so, and the missing part is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With ``stor`` on the amplifier input during Sample, the parasitics on ``stor`` divide V0 at Transfer (gain 0.909 for 200 fF), so the typical codes miss by 5 and 2 uS falls below the threshold at ff_hot.
     - serious
     - The far electrode sits at vcm - 0.4 V and ``stor`` sits on the amplifier output during Sample, so every parasitic on it is charged to the sampled voltage.
     - ``conversion`` bench: ``codes_typical`` at tt, ``code_span`` at ff_hot.
   * - 2
     - An NMOS pair on ``stor`` changes its input capacitance by about 90 fF as it switches and enters triode near 1.4 V, moving the step above 200 mV; a step bench started at 0.5 V never sees it.
     - serious
     - Input stage chosen by a C(V) run of ``stor`` over 0.85 to 1.41 V at each corner, within +-15 fF; ``stor`` to vdd under 2 fF. The step bench runs the whole range and prints the step of each part.
     - ``stor_cv`` design bench; ``step`` bench (three parts of the range, every corner).
   * - 3
     - A strobe on the edge that closes ``empty`` sees a 1.3 to 2 mV kick on ``bot`` and ``stor`` near the threshold.
     - serious
     - The strobe rises on the falling edge of the pause after Share and the decision is registered before ``empty`` closes. vcm is decoupled in the core.
     - ``tests/rtl/tb_sas_ctrl.sv`` asserts the strobe's place, the phase order of every cycle, a strobe in the pause before each closing of ``empty`` and ``cmp`` settled a quarter clock before that edge registers it; ``offset`` and ``conversion`` benches.
   * - 4
     - At ss_cold the resistor is 11% high, so 50 uS needs the amplifier output at 1.41 V while sourcing 22 uA.
     - serious
     - The amplifier is sized for 1.41 V while sourcing 22 uA at 1.62 V and -20 C, with 60 dB of gain there.
     - ``conversion`` bench: ``span_upper`` at ss_cold.
   * - 5
     - The ripple bench opened ``in`` on a 50 mV supply edge, where a Miller output follows vdd.
     - serious
     - Charge-freezing edges keep half a clock from the logic's and the ripple's edges; the amplifier's sampled error 50 ns after an edge is budgeted at 0.2 mV.
     - ``ripple`` bench at every corner; ``tia_supply_step`` design bench; the model's ripple sweep over the phase of the ripple in 10 ns steps (``make model-records``, ``doc/model.rst``).
   * - 6
     - A charge left on ``stor`` each cycle is multiplied by 51 (V* = 51 e), and a pure geometric fit cannot see it.
     - serious
     - V* under 0.2 mV at every corner; the step extraction fits V* + A zeta^n and reports V*.
     - ``step`` bench prints ``vstar_mv``; ``tests/test_step.py``. The model carries V* of each part of the range as its per-cycle term, from the same deck at each corner, and ``model_agreement`` holds it to the transistors within one code (``doc/model.rst``).
   * - 7
     - The Cp_dose allowance was six times too loose: 1 fF on ``dose`` is 2.3% of the step, and the channel charge of ``share`` acts as extra dosing capacitance.
     - serious
     - Budget in femtofarads with both sensitivities, k_share within 0.2 fF, centring within 0.3%.
     - ``model/error_budget.py`` and its tests; ``step`` bench at every corner.
   * - 8
     - Small lvt input devices, a follower's own mismatch and a small StrongARM behind a gain of 10 add up to more than the 1.5 mV row.
     - serious
     - Designed for 0.73 mV with large input devices and enough preamplifier gain.
     - ``offset`` bench, 30 samples at tt.
   * - 9
     - ``empty`` opened on the edge that closed ``share``, and ``ref`` on the edge that closed ``out``.
     - minor
     - Break before make by at least half a clock on every node.
     - ``tests/rtl/tb_sas_ctrl.sv`` asserts it.
   * - 10
     - ``stor`` floated in Idle and the first Sample pushed up to 1.7 pC through the electrode.
     - minor
     - Idle holds ``stor``, ``dose`` and ``bot`` at vcm.
     - ``tests/rtl/tb_sas_ctrl.sv`` asserts the Idle state.
   * - 11
     - 255 needs V0 near 1.5 V, beyond the amplifier's swing, so the over-range path never runs on transistors.
     - minor
     - The datasheet states the usable ceiling; the logic bench runs the 224-cycle path.
     - ``tests/rtl/tb_sas_ctrl.sv`` runs it around the model with the model's threshold below vcm. The ``over_range`` bench runs the whole channel on transistors with vth 30 mV below vcm, and the project's own row ``over_range`` holds its code at exactly 255 at tt (met). The ``tia_ceiling`` design bench finds the ceiling (60.0 uS at ss_cold, 74.5 uS at tt), which ``doc/datasheet.rst`` states.
   * - 12
     - Figures of the plan were off (conversion time at 50 uS, a V0 error sum, the MIM mismatch line).
     - minor
     - Corrected in the plan.
     - None needed.
   * - 13
     - The ripple bench started every conversion on a ripple rising edge, the most favourable start; one clock later ``in`` opens 50 ns after a supply edge.
     - serious
     - Every start of the ripple period is simulated; the amplifier's sampled error is budgeted at 0.2 mV 50 ns after a supply edge.
     - ``ripple`` bench (``tools/channel_runs.py``): 2 uS from each of the ten starts, and 5 uS from the two starts where ``in`` opens 50 ns after a rising or a falling supply edge, each against the same conversion on a quiet supply; ``tia_supply_step`` design bench (0.14 mV at ss_cold, the worst corner). The ripple row is missed at ss_cold and ff_hot (2 codes, pending).
   * - 14
     - The supply row left out the control logic, which draws nothing in d_cosim.
     - serious
     - The row is to read its own bench with the synthesised logic as the kit's transistor-level cells.
     - ``supply`` bench (``tools/channel_runs.py``): the conversion at 5 uS with the logic in ``d_cosim``, plus the logic synthesised by ``synth/sas_ctrl.tcl`` and written by ``tools/gate_spice.py``, run alone as the kit's transistor-level cells over sample, transfer and four cycles (``benches/supply_logic.sp``). The logic adds 5.6 uA to the channel's 84.5 uA at tt.
   * - 15
     - A comparator offset of 3 mV at ff_hot clips the 2 uS code at 0 and the span falls to 41, while every row passed.
     - serious
     - Offset, systematic plus 3 sigma, under 2.5 mV at ff_hot; the span is also run with vth raised by 2.7 mV.
     - ``span_offset`` bench and the project's own row ``code_span_offset`` (43 or more at every corner). The own row ``comparator_offset_3sigma`` holds the mean and 3 sigma of 30 samples within 2.5 mV at ff_hot (-2.08 to 2.24 mV on the extracted core, CI f584529).
   * - 16
     - A wide follower's gate-drain overlap on vdd puts ripple on ``stor``.
     - serious
     - Follower drains cascoded, cascode gates and deep n-wells on an RC-filtered copy of vdd.
     - ``ripple`` bench; ``stor_cv``; ``cmp_supply_step`` design bench, which also holds both inputs to show the comparator's own part. The supply edge kicked the gain stage's tail, and the follower on the floating ``stor`` recovered only in part while the one on ``vth``, held by its source, recovered fully. ``vth`` now reaches its follower through a 250 kOhm, 2.05 pF filter inside the core, so both followers see the same gate impedance, and the error is 0.008, 0.012 and 0.020 mV at tt, ss_cold and ff_hot on the extracted core (own part 0.021, 0.014 and 0.025 mV; ``signoff sim`` on 09bccc5 and c524e90).
   * - 17
     - At 170 um2 a device the followers and the PMOS pair count in full and systematic plus 3 sigma reaches 3.0 mV.
     - serious
     - A per-stage offset budget to 0.73 mV.
     - ``offset`` bench; the own row ``comparator_offset_3sigma`` (30 samples at ff_hot).
   * - 18
     - Back-to-back conversions in the ripple bench each take 44 fC from the skin capacitance, so the tenth reads 0.19 code low.
     - serious
     - Each conversion of the ripple bench is its own channel from its own operating point.
     - ``ripple`` bench. The ``back_to_back`` design bench measures the gain error of repeated conversions (-0.097 % for the eighth of eight 2 uS conversions at tt), which ``doc/datasheet.rst`` states.
   * - 19
     - Starts 71 clocks apart cut a slow 2 uS conversion short.
     - serious
     - Gone with the fix of 18.
     - ``ripple`` bench.
   * - 20
     - A standard transmission gate passing 0.85 V is 88 kOhm at ss_cold, so ``bot`` and ``dose`` are held through tens of kOhm where the ripple row is missed.
     - serious
     - ``in``, ``ref`` and ``out`` are three low-threshold gates each (``sas_tgate_lvt``, nfet_01v8_lvt and pfet_01v8_lvt). ``share`` and ``empty`` keep the standard gate, whose worst 222 kOhm still settles 40 fF in 9 ns, because a larger gate adds charge and capacitance on ``dose``.
     - ``switch_ron`` design bench at every corner and in ``make crossings`` (``ref`` 3.2 kOhm and ``out`` 3.5 kOhm at worst at ss_cold); ``cell_supply_step`` design bench (``bot`` within 0.12 mV at the strobe after a 50 mV edge at every phase); ``ripple`` bench, attempt 4 in ``doc/attempts/ripple.rst`` (on the schematic 2 uS within 1 code and 5 uS 2 codes; on the extracted core 3, 3 and 4 codes, pending).
   * - 21
     - The storage capacitor was one instance with ``m=50``, so a mismatch run gave all fifty units one draw.
     - serious
     - Fifty instances; the step's spread over capacitor mismatch is run and recorded.
     - ``xschem/sas_cell.sch``; ``make mismatch-step_short`` (30 seeds at tt, 0.008 % at 3 sigma), recorded in ``doc/mismatch.rst``. The extracted step sits at 1.9414 and 2.0590 % at ss_cold and ff_hot, so a 3-sigma part is outside at those corners (pending).
   * - 22
     - The preamplifier's resistive common-mode feedback is a loop whose margin was not shown, and no bench started the channel from a dead supply.
     - serious
     - The loop bench breaks the common-mode loop at the load gates and prints its margin. It read 40 degrees at tt, so a 0.2 pF lead capacitor now sits across each common-mode resistor. Power-up benches for the channel and for the amplifier with its electrode.
     - ``loop`` bench, row ``preamp_cm_margin`` (71.5 to 75.1 degrees on the extracted core in CI 52c197c; 61.7 to 68.4 at the crossings on commit 8401b05, before the gain-stage tail capacitor); ``powerup`` and ``powerup_tia`` design benches, recorded in ``doc/design_benches.rst`` (on the extracted core of commit 30ec098, with the tail's start-up, a start 21.05 us after a 10 us ramp ends reads the settled code at every corner and one 4.05 us after reads it at tt and ff_hot and one code high at ss_cold; the electrode's 47 nF needs about 1.1 ms).
   * - 23
     - Each whole-channel command started three ngspice runs inside one signoff worker, which oversubscribed the machine, and the 50 uS conversion passed its time limit.
     - serious
     - ``tools/channel_runs.py`` runs the simulations of a bench one after another.
     - CI time of each bench in ``doc/cpu.rst``.
   * - 24
     - Exported from xschem, every schematic is a grid of devices joined only by net labels, with no wire, so a designer cannot read the circuit from it.
     - minor
     - Every block is redrawn with wires, signal flow from left to right, vdd at the top and vss at the bottom, and matched pairs side by side.
     - ``make netlist`` before and after the redraw gave identical files for all nine netlists (first line, the schematic's path, aside). ``make schematic-png`` writes ``doc/schematics/BLOCK.png``.
   * - 25
     - The amplifier's offset is said to cancel because ``stor`` samples the voltage across Rf, but no run showed how much of it still reaches ``stor``.
     - minor
     - None needed in the circuit; the cancellation is measured.
     - ``make mismatch-tia_offset`` (30 seeds at tt, ``doc/mismatch.rst``): the amplifier's offset is 1.68 mV sigma and the offset held on ``stor`` 0.13 mV sigma. The held part is 0.39 mV at 3 sigma against the 0.1 mV of the budget (pending, ``tia_offset_budget``).
   * - 26
     - A supply edge between the opening of ``in`` and the closing of ``ref`` moves the sampled V0 by about 0.8 mV at tt on the extracted core, because ``bot`` floats with about 40 fF to vdd in effect (wiring, p-diffusion in wells on vdd, and n dummies whose gates sit at vdd).
     - serious
     - The wells and dummy drives of ``in``, ``out`` and ``ref`` hang on ``vdd_sw``, a 1.6 us filter inside the core, and each p switch takes its gate from its own dummy inverter, so an open p switch sits on ``vdd_sw``. ``bot``'s wiring has no capacitance to vdd in the extraction. The gates keep their dummies, ``ref``'s included, since they are on the filtered supply now.
     - ``bot_vdd`` design bench: 1.93, 1.67 and 2.32 fF at tt, ss_cold and ff_hot, with the lines through each filtered supply (``doc/design_benches.rst``); ``window_step`` design bench, V0's error after a 50 mV edge at five instants of the window and 0.17, 0.36 and 0.27 mV at worst against about 1 mV before, and the amplifier's settling before ``out`` opens, 0.07 mV at worst; ``ripple`` row met at every corner, 1 code (CI 91e150a, ``doc/attempts/ripple.rst``, attempt 5).
   * - 27
     - ``stor`` couples 21.1 fF to vdd on the extracted core against the 2 fF allowance, which moves ``stor`` by about 0.45 mV between strobes with vdd high and low.
     - serious
     - ``out``'s wells and dummy drives on ``vdd_sw``, ``share`` and ``empty`` on ``vdd_pair``, a filter of their own with a lower resistance so that their per-cycle current does not sag it over the count, the p switches of ``out`` driven from ``vdd_sw``, and the charge-return device, whose gate sat on ``ph_out_b``, removed. ``stor``'s wiring to vdd is 0.015 fF in the extraction.
     - ``stor_vdd`` design bench: 0.86, -0.27 and 1.58 fF at tt, ss_cold and ff_hot, inside 2 fF, with the lines through each filtered supply; ``ripple`` row met at every corner.
   * - 28
     - The kit's MIM corner moves the units by about +16 and -15 % while the extracted wiring and junctions stay put, so the step spreads from 1.9414 to 2.0590 % over the corners and fills the window.
     - serious
     - The fixed capacitance on ``stor`` raised toward fifty times that on ``dose`` by metal plates of ``stor`` under the array's bottom plates (about 5 fF a unit), and the dosing unit grown to 4.24 um to centre the step. ``model/error_budget.py`` holds the MIM model with the library's ca and dw and reproduces 1.9414, 1.9957 and 2.0590 % of the first drawing within 0.002 % (``tests/test_error_budget.py``).
     - ``step_high`` in ``signoff/sas_core.toml``: 1.983, 1.981 and 1.989 % at tt, ss_cold and ff_hot; ``step`` bench over the three parts of the range: 1.974 to 2.011 %, a spread of 0.038 % centred 0.008 % below 2.00 % (both CI 91e150a, extracted core); ``doc/extraction.rst``. ``make mismatch-step_short`` on 263984e: 0.006 % at 3 sigma (``doc/mismatch.rst``).
   * - 29
     - At ff, 1.62 V and 70 C the step above 200 mV reads 2.159 % on the schematic, and the crossings have not run on the extracted core or on the whole channel.
     - serious
     - On the extracted core the same crossing read 2.388 % and a 50 uS code of 190. ``stor``'s capacitance was not the cause (7.3 fF over 0.85 to 1.41 V, the follower saturated at 1.41 V). The open ``out`` gates' low-threshold p devices, whose gates sit on the filtered ``vdd_sw`` just above a 1.41 V source, passed up to 22 nA from the amplifier output into ``stor``. ``out`` is now ``sas_tgate_out`` with a standard p device of L 0.18 um (about 20 pA). The crossings run on the extracted core, and the whole channel converts at each of them. The fix costs charge balance at ss_cold, and at ss, 1.62 V, -20 C with res and cap low the 2 uS code reads 0, which is listed.
     - ``make crossings`` on 8401b05 (``doc/crossings.rst``): step above 200 mV 1.971 % at ff_hot_lv, the whole of ``stor`` within 7.2 to 25.8 fF of span at the four crossings, spans 44 to 48 and 114 to 117; ``stor_cv`` now shows the whole of ``stor``, its parts, the DC current into it and the follower's operating point; pending ``crossing_code_2_ss_cold_rc_low``.
   * - 30
     - The own rows on the comparator's 3-sigma offset and on the span with a 3-sigma comparator are missed at ff_hot on the extracted core (-2.57 mV, 42 codes), and a 30-sample mean cannot show a layout cause.
     - serious
     - The latch is drawn as a mirror image about its tail, with the input pair split M4 M5 M5 M4, the cross-coupled pairs split about the same centre, end dummies, a spare inverter loading ``hold`` as the output inverter loads ``hold_b``, and each matched pair crossing over at the axis. The preamplifier's outputs into the latch run as equal pairs. The gain pair is doubled to 680 um2 a device, which takes the stage from 0.45 to 0.32 mV of sigma and the total from 0.72 to 0.64 mV by the per-stage budget (``doc/mismatch.rst``). With mismatch off the drawing agrees with the schematic within 0.025 mV at tt and ss_cold and 0.061 mV at ff_hot; the dummy followers still load ``follow_p`` more than ``follow_m``, which is listed.
     - ``offset`` bench with ``--samples 0`` on the schematic and the extracted core at three corners, and the extracted capacitance of each matched pair (``doc/extraction.rst``); ``offset`` with 30 samples (sigma 0.643 mV at tt, -2.11 to 1.81 mV at ff_hot on 00efe13; 0.498 mV and -1.45 to 1.66 mV in CI 7fd9898 with the ``vth`` filter, 0.731 mV and -2.08 to 2.24 mV in CI f584529 with the tail capacitor, whose devices change the order of the mismatch draw, 0.662 mV and -1.84 to 2.36 mV in the signoff run of 4610f32 with the nfet gates under it, and 0.516 mV and -1.35 to 1.88 mV in CI 52c197c with the tail's start-up, ``doc/mismatch.rst``) and the rows ``comparator_offset``, ``comparator_offset_3sigma`` and ``code_span_offset`` in CI; pending ``comparator_drawn_symmetric``.
   * - 31
     - V* is -0.80 mV at tt against 0.2 mV, which bends the low end of the transfer curve and costs about 1.2 codes of the 2 to 5 uS span.
     - serious
     - Found, cut part of the way, and left open after six attempts (``doc/attempts/vstar.rst``). The ``vstar_parts`` design bench splits V* into the charge of ``share``, the pedestal that ``empty`` leaves on ``dose``, ``empty``'s edges on ``stor``, the kickback and leakage; the pedestal on ``dose`` (-2.66 mV at tt) is the largest part, and the charge that ``share`` leaves on ``stor`` cancels four fifths of it, since both are the uneven split of the same gate's channel, seen from the small side in one and from the large side in the other. The cell's filtered supplies (findings 26 and 27) moved V* toward zero. Five further changes, tried as edits of the extracted netlist (``empty`` as an n gate alone, the p device opening before the n device, main devices split onto the dummies' width, dummies on the drivers' rail, twice the decoupling on vcm), either broke the step, moved V* the wrong way or moved it by less than 0.1 mV, and none was drawn. ``tools/step.py`` now also prints the V* of each part of the range, since the part below 50 mV is the one that moves codes.
     - ``vstar_parts`` design bench (``doc/design_benches.rst``); ``step`` bench ``vstar_mv``: -0.54, -0.30 and -0.13 mV at tt, ss_cold and ff_hot after the supply changes (CI 91e150a), against -0.80, -0.63 and -0.38 mV before; ``vstar_low_mv`` -0.49, -0.16 and -0.54 mV (``signoff sim signoff/sasskinlog.toml step`` on cd0dce9); tt and ff_hot are still outside 0.2 mV (pending, ``vstar``).
   * - 32
     - Supply edges just before the falling clock edges where ``in`` and ``out`` open moved the 2 uS code by up to 6.
     - serious
     - 12 pF of MIM holds the preamplifier's gain-stage tail to vss.
     - ``ripple_falling`` and ``ripple_early`` benches.
   * - 33
     - The datasheet said a start 1 us after the supply ramp, in truth 2.05 us after it ends, reads the settled code; the extracted core of commit 001ca68 read 59 for 58 (tt) and 61 for 63 (ss_cold).
     - moderate
     - Claim withdrawn, codes given.
     - ``powerup`` bench, tt and ss_cold.
   * - 34
     - Supply edges 20 to 80 ns before ``out`` opens moved the ff_hot 2 uS code by 2; no bench tested there.
     - serious
     - 37 pF of nfet gates on the tail, with a start-up.
     - ``ripple_window_rising``, ``ripple_window_falling``; held error printed.

Mismatch runs
=============

These runs are make targets outside CI (``make mismatch``), each 30 fixed mismatch seeds at tt on the schematic, with ``signoff sim signoff/sasskinlog.toml BENCH --corner tt --samples 30``. The comparator's own mismatch rows run in CI and are not repeated here.

Amplifier offset through sampling
---------------------------------

``tia_offset`` runs the amplifier and the core through Sample and Transfer at 2 uS. It prints the amplifier's input offset while it holds the skin current, and the offset that reaches ``stor``, which is the held voltage less the voltage across Rf.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range of 30 seeds
     - Sigma
   * - amplifier input offset
     - -4.49 to 3.75 mV
     - 1.68 mV
   * - offset held on ``stor``
     - -0.38 to 0.24 mV
     - 0.13 mV
   * - voltage across Rf (V0 = 20 mV)
     - 19.70 to 20.14 mV
     - 0.097 mV

Sampling across the resistor takes out all but about one thirteenth of the amplifier's offset. What is left comes in through the parasitic capacitance of ``stor`` and ``bot``, as the architecture expects. The offset still moves the skin current by Vos/0.4 V, which is the 0.097 mV spread across Rf. The held offset at 3 sigma (0.39 mV) is above the 0.1 mV that the error budget allows it, because the amplifier's own offset is 5.0 mV at 3 sigma against the 1 mV the budget assumed. At 2 uS a code is 0.4 mV, so a 3-sigma part reads about one code off at the bottom of the range. This is listed in ``signoff/pending``.

Step over capacitor mismatch
----------------------------

``step_short`` runs the core alone from the top of the range down to about 200 mV and fits the step of that part. Each of the fifty storage units and the dosing unit is its own instance, so every seed draws each unit apart.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range of 30 seeds
     - Sigma
   * - step above 200 mV
     - 1.9723 to 1.9841 %
     - 0.0027 %
   * - V0 sampled on ``stor``
     - 560.11 to 560.47 mV
     - 0.075 mV

At 3 sigma the step moves by 0.008 %, much less than the 0.042 % that the review estimated from a 0.70 % sigma of one dosing unit. The run's figure is what the kit's mismatch model gives in this netlist; why the two differ was not traced. Centring the step so that nominal plus and minus 0.008 % stays inside 1.94 to 2.06 % at every corner and over the whole range needs the nominal step within 1.948 to 2.052 %. On the extracted core the step above 200 mV is 1.9414 % at ss_cold and 2.0590 % at ff_hot, so the window cannot hold a 3-sigma part at those corners. The spread over corners comes from the fixed wiring and junction capacitance on ``dose`` (about 11 fF against a 28 fF unit), which the MIM corner does not move while it moves the MIM units by 11.5 %. This is listed in ``signoff/pending`` as ``step_mismatch_margin``.

The run was repeated on the cell with the plates of ``stor`` under the array, its filtered switch supplies and the 4.24 um dosing unit (``make mismatch-step_short`` on commit 263984e, 30 seeds at tt, extracted core). The step above 200 mV ranged over 1.9804 to 1.9881 % with a sigma of 0.0021 %, so 0.006 % at 3 sigma, and V0 sampled on ``stor`` had a sigma of 0.074 mV. The step now lies between 1.974 and 2.011 % over the three corners and the three parts of the range (CI 91e150a), so nominal plus and minus 3 sigma stays inside 1.94 to 2.06 % everywhere with more than 0.03 % to spare, and ``step_mismatch_margin`` is off the pending list.

Comparator offset by stage
--------------------------

The comparator's offset is set almost entirely before the latch, because the followers pass their input with a gain of 1.00 and the gain stage gives about 24 at tt. We estimated each device's share at tt on the schematic by giving its gate a series shift of one kit sigma (the coefficient of its model over the square root of W L: 5.456 mV um for nfet_01v8_lvt, 3.356 for nfet_01v8, 5.856 for pfet_01v8 and 10.89 for pfet_01v8_lvt) and reading the shift of the preamplifier's output at its operating point, divided by the gain from ``stor``. The latch alone was taken the same way, with the threshold found by bisection on a single strobe. The pairs add as the square root of the sum of squares.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Allowance
     - Before
     - After
   * - input followers M2, M3
     - nfet_01v8_lvt W=24 L=12
     - 0.45 mV
     - 0.45 mV
     - 0.45 mV
   * - gain pair M17, M18
     - pfet_01v8 L=4, W=85 before and W=170 after
     - 0.45 mV
     - 0.45 mV
     - 0.32 mV
   * - loads M19, M20
     - nfet_01v8 W=24 L=12
     - 0.25 mV
     - 0.22 mV
     - 0.20 mV
   * - follower sinks M6 to M13
     - four nfet_01v8 W=24 L=6 in series a side
     - none
     - 0.17 mV
     - 0.17 mV
   * - latch, referred through the gain stage
     - 4.2 mV of its own (input pair 3.85, cross-coupled PMOS 1.60, NMOS 0.55)
     - 0.25 mV
     - 0.19 mV (gain 22.0)
     - 0.17 mV (gain 24.5)
   * - total
     -
     - 0.73 mV
     - 0.72 mV
     - 0.64 mV

No stage was far over its allowance. The follower sinks take 0.17 mV that the plan gave no line, so the stages met their own allowances and the total still sat at the plan's 0.73 mV, with nothing to spare for a 30-sample run (0.846 mV). The gain pair was doubled in width, since its gate capacitance loads only the follower outputs. Larger followers would widen the swing of ``stor``'s capacitance, which is already 20.6 fF of its 30 fF allowance at ss_cold. The wider pair also raises the gain from 22.0 to 24.5, which lowers the loads' and the latch's share. Note that the latch's input pair (16 um2) gives most of its 4.2 mV, because the low-threshold PMOS has almost twice the coefficient of pfet_01v8.

The 30-sample runs on the extracted core (``signoff sim signoff/sasskinlog.toml offset --corner tt,ff_hot --samples 30``) agree with the estimate.

.. list-table::
   :header-rows: 1

   * - Commit
     - Sigma at tt
     - Sigma at ff_hot
     - Mean and 3 sigma at ff_hot
   * - bdd7e51 (before)
     - 0.846 mV
     - 0.849 mV
     - -2.69 to 2.41 mV
   * - 00efe13 (wider gain pair, latch redrawn)
     - 0.643 mV
     - 0.654 mV
     - -2.11 to 1.81 mV
   * - f584529 (``vth`` filter, gain-stage tail capacitor), CI
     - 0.731 mV
     - 0.720 mV
     - -2.08 to 2.24 mV
   * - 4610f32 (nfet gates under the tail capacitor), signoff run
     - 0.662 mV
     - 0.700 mV
     - -1.84 to 2.36 mV
   * - 52c197c (the tail's start-up), CI
     - 0.516 mV
     - 0.537 mV
     - -1.35 to 1.88 mV

With the wider pair the gain stage's bandwidth falls from 1.92 to 1.50 MHz at tt and its input noise from 79.6 to 68.4 uV rms (``noise`` bench, schematic). ``stor``'s capacitance swings over 10.6, 20.8 and 6.7 fF at tt, ss_cold and ff_hot (``stor_cv``, against 9.8, 20.6 and 5.7 fF before), and its fixed part rises by about 4 fF. The margin of the gain stage's common-mode loop is 65.3, 67.0 and 63.5 degrees at tt, ss_cold and ff_hot on the extracted core (``loop`` bench, against 69.1, 70.5 and 67.7 before), and ``code_span_offset`` still reads 44 at ff_hot. No run of 60 failed to find its threshold.

Each device added to the core moves the order of the mismatch draw, so one 30-sample figure moves by more than the design does. On commit 7fd9898 and on f981501, which added the twelve MIM units of the gain-stage tail capacitor, ``signoff sim signoff/sasskinlog.toml offset --corner tt`` reads a sigma of 0.498 and 0.731 mV with the default seeds and 0.612 and 0.590 mV with ``--seed 2`` (extracted core). The capacitor itself therefore does not show in the sigma, and the rise from 0.498 mV in CI 7fd9898 to 0.731 mV in CI f584529 is the draw. The twelve nfet gates under the tail capacitor and the three devices of its start-up reorder the draw again: the mean and 3 sigma at ff_hot left 0.14 mV to the 2.5 mV of ``comparator_offset_3sigma`` in the signoff run of 4610f32 and leave 0.62 mV in CI 52c197c.

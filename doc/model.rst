Real-number model
=================

``model/sas_model.sv`` is a timed real-number model of the analog channel. It sits under the same ``rtl/sas_ctrl.sv`` as the transistors do and answers its six phases with ``cmp``. ``model/sas_channel_run.sv`` runs it in Icarus for a list of conductances, each with or without the supply ripple of the ripple row at a chosen phase.

Equations
---------

The amplifier sources G x drive into its feedback resistor, so the voltage across Rf is

    V0 = G x drive x Rt

where drive is the voltage across the electrode (vcm less the far electrode, 0.4 V) and Rt the transimpedance at the corner. The storage capacitor samples V0 across Rf, which takes out the amplifier's offset, and Transfer leaves

    V(0) = gain x V0 + curvature x V0^2 + injection

with the sampling gain and the charge that ``in``, ``out`` and ``ref`` add once. Every share then gives

    V(n+1) = zeta V(n) + (1 - zeta) V*

with zeta and V* taken from the part of the range (below 50 mV, 50 to 200 mV, above 200 mV) that V(n) lies in. While the cell counts, ``stor`` also follows the switch supply ``vdd_sw``, which the opening of ``in`` and ``out`` and the closing of ``ref`` pull down by about 100 mV and which then recovers through its filter. The model adds

    r(t) = recovery x (1 - exp(-t / tau))

to ``stor`` as it comes, t counted from the reading of V(0), so each share takes in what has been added since the last one and the strobe sees what has come since. ``stor`` is still settling when V(0) is read, 90 ns after ``ref`` closes, and the first share adds what it gains by the first strobe (settling) once. At each strobe the latch reports whether

    V(n) + lag x (V(n-1) - V(n)) > 16 mV + offset + k_strobe x (vdd at the strobe - vdd when out opened)

The lag term is the part of the last share's drop that the preamplifier has not yet followed when the strobe comes.

A supply step dV that falls t after ``in`` opens adds h(t) x dV to V(0). h(t) is read from a table, and is zero for a step more than 950 ns before the opening or after ``ref`` closes, 250 ns after it. The transistors are most sensitive to a step a few ns before ``in`` or ``out`` opens and not at all to one 2 ns after, so h(t) jumps at both openings. The model therefore never interpolates across an opening. It splits the table at the openings of ``in`` and ``out``, interpolates linearly between points within each part, and holds a part's outermost point flat up to the opening that bounds it. The strobe term carries the part of a step that reaches ``stor`` while it floats, so it counts the steps from the instant ``out`` opens on, and h(t) leaves that part out from the same instant.

Parameters from block runs
--------------------------

``tools/model_runs.py`` runs four decks at the corner, one after another, on the extracted core through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and writes the parameter file that the model reads.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How
   * - Rt, drive
     - ``benches/model_front.sp``
     - amplifier and core at 5 uS with the electrode, settled before Sample
   * - gain, curvature, injection
     - ``benches/model_front.sp``
     - parabola through V0 held on ``stor`` against G x drive x Rt at 2, 5 and 50 uS, since a straight line missed the held V0 at 2 uS by 0.06 mV at tt and 0.18 mV at ss_cold
   * - h(t)
     - ``benches/model_front.sp``
     - held V0 of 2 uS fronts whose supply steps by 50 mV at -450, -150, -50, -5, -2, 0, +2, +50, +95, +98, +100, +102 and +150 ns from ``in`` opening (``out`` opens at +100 ns), against one held at the upper level
   * - zeta, V* by part
     - ``benches/step.sp``
     - ramp from 0.56 V down to 15 mV, fitted share by share in each part (``tools/step.py``); V* below 50 mV comes from the count deck
   * - V* below 50 mV, recovery, tau, settling
     - ``benches/model_count.sp``
     - 48 shares from 45 mV with the amplifier stand-in held at the sampled level, ``stor`` and ``vdd_sw`` read 2 ns before each strobe. tau from the ratio of successive rises of ``vdd_sw``, V* and the coupling k from V(n+1) - zeta V(n) = (1 - zeta) V* + k x (rise of ``vdd_sw``) with the step ramp's zeta, recovery = k x (final ``vdd_sw`` less its value at the reading of V(0))
   * - offset, lag, k_strobe
     - ``benches/cmp_supply_step.sp``
     - offset is the threshold with ``stor`` held (``held_threshold_mv``). lag is the floating threshold (read on ``stor`` itself after ``out`` opens) less the held one, over the step that ``out`` leaves on ``stor`` 120 ns before the strobe (``out_charge_mv``). k_strobe from the floating threshold 50 ns after a rising and a falling 50 mV edge

V* below 50 mV is read before the strobes because the step ramp samples ``stor`` 380 ns into each cycle, 130 ns after the strobe, where ``stor`` still rings from the latch's kickback and sits about 0.25 mV below its level at the next strobe (``doc/failures.rst``). The step ramp's V* keeps that meaning for the ``step`` bench, and the model's middle and high parts still take it.

The floating threshold was the model's offset until the lag term came in. It lies off the held threshold by 0.49 to 0.56 of the step that ``out`` leaves 120 ns before the strobe at the three corners, so it depends on that step. In a conversion the last step before a strobe is the share's drop, about 0.31 mV near the threshold, and the lag carries it (``doc/failures.rst``).

The parameters of the records run (``make model-records`` on commit 6c236f2, extracted core) are:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Rt (kOhm)
     - 24.97
     - 27.53
     - 22.04
   * - gain
     - 0.9889
     - 0.9820
     - 0.9936
   * - injection (mV)
     - 0.269
     - 0.090
     - 0.474
   * - step below 50 mV, 50 to 200 mV, above 200 mV (%)
     - 1.991, 2.017, 1.995
     - 1.945, 1.950, 1.940
     - 2.023, 2.036, 2.059
   * - V* below 50 mV (mV)
     - -1.01
     - -0.56
     - -1.05
   * - offset (mV)
     - -0.31
     - -0.002
     - -0.62
   * - k_strobe (mV/V)
     - -6.8
     - -6.8
     - -8.7
   * - h(+50 ns), h(+150 ns) (mV/V)
     - -11.9, +6.8
     - -10.8, +3.1
     - -13.6, +7.6

The parameters that the count deck and the lag brought in, with the parabola's terms and the offset, read as follows on the extracted core (block runs of the ``model`` bench, the parameters recomputed from them with commit 0acae6f):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - gain, curvature (1/V), injection (mV)
     - 0.9851, 0.0091, -0.071
     - 0.9689, 0.0224, +0.134
     - 0.9905, 0.0110, -0.192
   * - offset, held (mV)
     - +0.012
     - -0.004
     - +0.049
   * - lag
     - 0.547
     - 0.492
     - 0.560
   * - V* below 50 mV, before the strobes (mV)
     - -0.43
     - -0.24
     - -0.07
   * - recovery (mV), tau (us)
     - 0.71, 2.18
     - 0.45, 2.63
     - 0.89, 1.37
   * - settling (mV)
     - 0.143
     - 0.098
     - 0.192

h(t) at tt is given below, from the block runs of the records run of commit 4610f32 (the preamplifier's tail held by 12 pF of MIM and 37 pF of nfet gates) and, for comparison, of the records run of commit ca5a35b (12 pF of MIM alone), both with ``sas_core`` extracted and the amplifier from its schematic. From the opening of ``out`` on it includes the strobe's part. With the MIM alone the largest term was -9.8 mV/V at +50 ns, 0.49 mV for a 50 mV step, and a rising step 20 ns before ``out`` opens moved the 2 uS code by two at ff_hot on the transistors (``doc/failures.rst``). With the gates the largest term is -3.7 mV/V, at +2 and +50 ns.

.. list-table::
   :header-rows: 1

   * - t from ``in`` opening (ns)
     - h(t), 4610f32 (mV/V)
     - h(t), ca5a35b (mV/V)
   * - -450
     - +0.61
     - +0.39
   * - -150
     - +0.15
     - +2.57
   * - -50
     - -0.58
     - +0.16
   * - -5
     - +0.79
     - +0.02
   * - -2
     - +1.82
     - +1.04
   * - 0
     - -1.61
     - -3.15
   * - +2
     - -3.73
     - -6.32
   * - +50
     - -3.70
     - -9.75
   * - +95
     - -0.92
     - -6.53
   * - +98
     - +1.53
     - -3.43
   * - +100
     - +3.35
     - +0.36
   * - +102
     - +2.95
     - +1.33
   * - +150
     - +2.74
     - +1.76

Conformance and agreement
-------------------------

The ``model`` bench of ``signoff/sasskinlog.toml`` makes the block runs, runs the model at 2, 5, 10, 20 and 50 uS and fits a line through the codes against ln G (``tools/conformance.py``). ``conformance_codes`` is the worst distance from that line. In the same bench the transistor channel (``benches/channel.sp`` with the logic in ``d_cosim``) converts at 2 and 5 uS, and ``agreement_codes`` is the worst difference between model and transistor codes. The figures below are from ``signoff sim signoff/sasskinlog.toml model`` on commit 6c236f2, with ``sas_core`` extracted and the amplifier and gate drivers from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model codes at 2, 5, 10, 20, 50 uS
     - 11, 56, 90, 125, 171
     - 15, 62, 97, 133, 181
     - 7, 50, 84, 118, 163
   * - transistor codes at 2 and 5 uS
     - 11, 56
     - 16, 62
     - 7, 50
   * - ``conformance_codes`` (at most 3, stretch 2)
     - 0.60
     - 0.60
     - 0.75
   * - ``agreement_codes`` (at most 1)
     - 0
     - 1
     - 0
   * - step of the fitted line (%)
     - 2.032
     - 1.960
     - 2.081

At ss_cold the model's 2 uS code is one below the transistors'. With its parameters the recurrence reaches the threshold after 15.4 shares, so the transistor channel sits at least 0.6 code higher, about 0.25 mV at V0.

Records
-------

``make model-records`` runs ``sweeps/model_records.toml`` outside CI. It makes the same block runs at each corner and then two records from the model, written as CSV into each run folder and plotted by ``tools/model_plots.py``.

The transfer curve takes 200 conductances spaced evenly in ln G from 1 to 60 uS. In the records run of commit 4610f32 (extracted core), its worst distance from its own best-fit line between 2 and 50 uS is 0.75, 0.88 and 0.75 codes at tt, ss_cold and ff_hot, and the line's step is 2.029, 2.009 and 2.006 %. Below about 1.7 uS (1.5 uS at ss_cold) V0 starts under the threshold and the code is 0.

.. image:: model_transfer.png

The ripple sweep converts at 2 and 5 uS with the ripple's rising edge 0 to 990 ns after the clock edge that takes ``start``, in 10 ns steps, against the same conversion on a quiet supply. Phase k of the transistor ripple bench (``tools/channel_runs.py``) is 100 k ns here, so an edge 5 ns before ``in`` opens is at 445 and 945 ns and one 5 ns before ``out`` opens at 45 and 545 ns. The window table holds the front deck's steps just before, on and just after both openings, so the sweep moves the code where the transistors are sensitive.

In the records run of commit 4610f32 (model figures, parameters from block runs on the extracted core) the 2 uS code moves by -1 to +1 at tt and ss_cold and by -1 to 0 at ff_hot, and the 5 uS code by none at tt, 0 to +1 at ss_cold and -1 to 0 at ff_hot. In the records run of commit ca5a35b, with the tail's MIM alone, the model moved the 2 uS code at ff_hot by two for edges within 30 ns of phase 0 (-2) and at 500 ns (+2), against a quiet 6.

.. image:: model_ripple.png

Tests
-----

``tests/test_conformance.py`` holds the fit to ideal converters of known base: base 1.02 conforms within 0.6 code with a fitted step of 2.00 %, codes of base 1.04 give a step of 4.0 %, reversed codes and reversed conductances fail, unequal errors at the two ends give the same worst in either order and sign, and empty, short, unequal or garbled input fails. ``tests/test_model_runs.py`` holds the parameter extraction on made-up block figures (gain, injection, the sign of k_strobe for swapped edges, the window table), the figure reader on missing, empty, repeated and garbled lines, the agreement in both orders, and the compiled model: with ideal parameters it gives the ideal converter's 11, 57, 127 and 173, with zeta 0.96 it gives 84 at 50 uS, and a misspelt parameter fails. They also check that the front deck steps its supply at the table's times, that the model reads a made-up table within the openings of ``in`` and ``out`` for ripple edges 10 ns before, on and after them in both signs (a 2 uS code of 11 moves to 15 or 7), that a table out of time order fails, and that the strobe term counts a step on the opening of ``out`` but not one 0.5 ns before it.

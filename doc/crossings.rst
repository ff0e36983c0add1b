Crossings of the ranges
=======================

Each block's shortest benches and the whole channel's conversion at 2, 5 and 50 uS were run once outside CI, at the crossings that the specification's ranges allow, with ``make crossings``. It runs ``signoff sim sweeps/crossings.toml`` and writes ``build/crossings/summary.txt``. ``sas_core`` is simulated from its extracted layout, and the amplifier and the gate drivers from their schematics and netlists; ``stor_cv`` builds its own copies of the preamplifier, latch and switches from their schematics beside the extracted core. The figures below are from the run on commit 8401b05. The four corners are

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_hv``
     - ss
     - 1.98 V
     - -20 C
     - high
   * - ``ff_hot_lv``
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ``ss_cold_rc_low``
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ``ff_hot_rc_high``
     - ff
     - 1.98 V
     - 70 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit or budget
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``conversion``: codes at 2, 5 and 50 uS
     -
     - 16, 61, 177
     - 6, 50, 165
     - **0**, 48, 162
     - 19, 65, 182
   * - ``conversion``: span from 2 to 5 uS
     - 43 to 49
     - 45
     - 44
     - 48
     - 46
   * - ``conversion``: span from 5 to 50 uS
     - 111 to 121
     - 116
     - 115
     - 114
     - 117
   * - ``step_short``: step above 200 mV
     - 1.94 to 2.06 %
     - 1.997
     - 1.971
     - 1.985
     - 1.988
   * - ``stor_cv``: span of the whole of ``stor`` from 0.85 to 1.41 V (extracted core)
     - 30 fF (+-15 fF)
     - 25.8 fF
     - 7.2 fF
     - 21.7 fF
     - 14.6 fF
   * - ``stor_cv``: span of the preamplifier's input, loaded by the latch
     -
     - 23.1 fF
     - 6.6 fF
     - 20.5 fF
     - 7.9 fF
   * - ``stor_cv``: DC current into ``stor`` at 1.41 V
     -
     - -10 pA
     - -22 pA
     - -14 pA
     - -12 pA
   * - ``stor_cv``: input follower's Vds against its Vdsat at 1.41 V
     -
     - 0.74, 0.13 V
     - 0.43, 0.15 V
     - 0.38, 0.13 V
     - 0.78, 0.15 V
   * - ``loop``: amplifier margin, worst case
     - 55 deg
     - 88.3
     - 72.4
     - 71.8
     - 98.0
   * - ``loop``: preamplifier common-mode margin
     - 55 deg
     - 67.1
     - 63.4
     - 61.7
     - 68.4
   * - ``tia_supply_step``: sampled error 50 ns after a 50 mV edge
     - 0.2 mV
     - -0.026
     - -0.066
     - 0.012
     - -0.044
   * - ``tia_supply_step``: the same 450 ns after the edge
     - 0.05 mV
     - -0.005
     - -0.005
     - -0.002
     - -0.006
   * - ``offset``: nominal comparator offset
     - 0.3 mV systematic
     - 0.025
     - 0.024
     - 0.039
     - 0.065
   * - ``cmp_supply_step``: threshold error from a 50 mV edge 50 ns before a strobe, ``stor`` floating
     - 0.1 mV
     - 0.023
     - 0.008
     - 0.016
     - 0.012
   * - ``cmp_supply_step``: the comparator's own part, both inputs held
     - 0.05 mV
     - 0.029
     - 0.025
     - 0.025
     - 0.018
   * - ``switch_ron``: ``ref`` (and ``in``) at 0.85 V, three gates
     -
     - 0.25 kOhm
     - 0.63 kOhm
     - 3.2 kOhm
     - 0.20 kOhm
   * - ``switch_ron``: ``out``, worst from 0.85 to 1.41 V, three gates
     -
     - 3.0 kOhm
     - 2.0 kOhm
     - 61 kOhm
     - 0.90 kOhm
   * - ``switch_ron``: ``share``, worst from 0.85 to 1.41 V
     -
     - 16 kOhm
     - 9.6 kOhm
     - 222 kOhm
     - 4.9 kOhm

Every block works at every crossing, and every row that the specification sets (the two spans and the step) is met there. At ff_hot_lv the earlier drawing read a step of 2.388 % above 200 mV and a 50 uS code of 190 (span 140, run on commit d4428f2). The cause was leakage from the amplifier output into ``stor`` through the open low-threshold p devices of ``out``, whose gates sit on the filtered ``vdd_sw`` a little above a 1.41 V source at that corner (``doc/failures.rst``). ``stor``'s capacitance itself moved by only 7.3 fF there, and the follower stays saturated at 1.41 V at every crossing. ``out`` now has standard p devices, which leak about 20 pA, and the step and the spans are back inside their rows.

The bottom of the range has no margin left at ss_cold_rc_low. There the resistor is low and cold, so 2 uS gives about 17.1 mV against the 16 mV threshold and the ideal code is about 3. The 2 uS code reads 0, against 2 on commit d4428f2 before this work's changes to ``out``, the latch and the ``vth`` filter. The standard p device of ``out`` carries little channel charge near 0.9 V at -20 C, and ``sample_hold`` at ss_cold holds V0 2.45 % low at 2 uS with it against 2.16 % with the old gate (schematic runs, ``doc/failures.rst``), which accounts for less than one of the two codes. The rest was not traced. The span of 48 still meets its row, but a code clipped at 0 no longer moves with the offset as the others do, so the case is listed in ``signoff/pending`` (``crossing_code_2_ss_cold_rc_low``).

The crossings before this run were made on the schematic of commit a889cae, with the step above 200 mV at 2.159 % at ff_hot_lv and the comparator's supply-step error at 0.19 to 0.44 mV. That schematic no longer carries the drawing's wiring, so it reads a step of about 2.16 to 2.18 % at every corner and is not used for the step any more.

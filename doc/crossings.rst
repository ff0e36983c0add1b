Crossings of the ranges
=======================

Each block's shortest benches were run once outside CI, at the crossings that the specification's ranges allow, with ``make crossings``. It runs ``signoff sim sweeps/crossings.toml`` on the schematic of commit a889cae (the comparator with its larger latch, the low-threshold switches and the common-mode lead capacitors), and writes ``build/crossings/summary.txt``. The four corners are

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
   * - ``loop``: amplifier margin, worst case
     - 55 deg
     - 89.6
     - 72.5
     - 76.2
     - 98.1
   * - ``loop``: preamplifier common-mode margin
     - 55 deg
     - 68.9
     - 66.9
     - 65.5
     - 69.9
   * - ``tia_supply_step``: sampled error 50 ns after a 50 mV edge
     - 0.2 mV
     - 0.015
     - -0.004
     - -0.012
     - 0.006
   * - ``tia_supply_step``: the same 450 ns after the edge
     - 0.05 mV
     - -0.017
     - -0.017
     - -0.014
     - -0.018
   * - ``step_short``: step above 200 mV
     - 1.94 to 2.06 %
     - 1.964
     - **2.159**
     - 1.998
     - 1.958
   * - ``offset``: nominal comparator offset
     - 0.3 mV systematic
     - 0.003
     - 0.003
     - 0.024
     - -0.020
   * - ``cmp_supply_step``: threshold error from a 50 mV edge 50 ns before a strobe
     - 0.1 mV
     - **0.19**
     - **0.38**
     - **0.44**
     - **0.20**
   * - ``switch_ron``: ``ref`` (and ``in``) at 0.85 V, three gates
     - 
     - 0.25 kOhm
     - 0.63 kOhm
     - 3.2 kOhm
     - 0.20 kOhm
   * - ``switch_ron``: ``out``, worst from 0.85 to 1.41 V, three gates
     - 
     - 1.30 kOhm
     - 1.28 kOhm
     - 3.5 kOhm
     - 0.82 kOhm
   * - ``switch_ron``: ``share``, worst from 0.85 to 1.41 V
     - 
     - 16 kOhm
     - 9.6 kOhm
     - 222 kOhm
     - 4.9 kOhm

Every block works at every crossing. Two figures miss. At ff_hot_lv the step above 200 mV reads 2.159 %, and the fit puts V* at 47 mV. The ramp itself decays smoothly (the ratio over five shares goes from 0.907 at the top to 0.912 near 200 mV), so this is the capacitance of ``stor`` changing at the top of the range on a 1.62 V supply rather than a stuck node. The local step there is what the code sees, so the case stays as a miss on ``signoff/pending`` (``crossing_step_ff_hot_lv``). The comparator's supply-step error is over its 0.1 mV budget at every crossing, as it is at the main corners, and is already listed (``cmp_supply_step``).

CPU time of the benches
=======================

Minutes of one ngspice thread for each bench and corner in the ``signoff run`` of ``.ci/run`` on a clean clone of commit 95346f7 on this machine (8 cores, 12007 CPU seconds and 1814 seconds of wall time for the whole run). They are the run times of the single-thread runs, from the time each deck was written to the time its log was, summed for benches of several runs. Every core was busy, so a run on an idle machine is shorter: ``conversion`` took 8.4 CPU minutes at tt, 6.8 at ss_cold and 8.2 at ff_hot with two runs side by side (on this cell with the comparator before its tail source was widened), and the gate-level logic run of ``supply`` 7.0 CPU minutes alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt
     - ss_cold
     - ff_hot
   * - ``conversion``
     - 3 conversions
     - 17.7
     - 18.1
     - 16.9
   * - ``span_offset``
     - 2 conversions
     - 6.4
     - 7.0
     - 5.5
   * - ``ripple``
     - 14 conversions
     - 32.0
     - 33.1
     - 26.6
   * - ``supply``
     - 1 conversion and 1 gate-level logic run
     - 24.2
     -
     -
   * - ``step``
     - 1
     - 11.5
     - 11.3
     - 12.0
   * - ``offset``
     - 30 samples
     - 18.3
     -
     - 23.4
   * - ``loop``
     - 2 (2 and 50 uS)
     - 2.0
     - 2.3
     - 2.3
   * - ``noise``
     - 1
     - under 0.1
     - under 0.1
     - under 0.1

The whole-channel benches run up to three conversions side by side (``CHANNEL_JOBS``), so ``ripple`` takes about a third of its time in wall time. The ``supply`` bench is the longest single pole: its gate-level logic run took about 23 minutes of wall time beside the other benches, and the ``spec`` group took 1402 s. The planted fault then reruns ``step`` at the three corners (406 s of wall time), so the whole run took 30.2 minutes, just over the 30 minutes that CI aims at. Under load the conversion bench stays within its 15 minutes a corner only when its runs are counted alone (8.4 CPU minutes at tt); summed under load it reads 17 to 18 minutes.

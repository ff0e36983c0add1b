CPU time of the benches
=======================

Minutes of one ngspice thread for each bench and corner in the ``signoff run`` of ``.ci/run`` on a clean clone of this machine (8 cores, 7272 CPU seconds and 1088 seconds of wall time for the whole run). They are the run times of the single-thread runs, summed for benches of several runs, taken with every core busy, so a run on an idle machine is shorter: ``conversion`` took 8.4 CPU minutes at tt on its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt
     - ss_cold
     - ff_hot
   * - ``conversion``
     - 3 conversions
     - 11.4
     - 11.7
     - 10.5
   * - ``span_offset``
     - 2 conversions
     - 3.6
     - 3.6
     - 3.0
   * - ``ripple``
     - 14 conversions
     - 20.1
     - 20.1
     - 16.6
   * - ``supply``
     - 1 conversion and 1 gate-level logic run
     - 12.0
     -
     -
   * - ``step``
     - 1
     - 9.7
     - 8.3
     - 6.9
   * - ``offset``
     - 30 samples
     - 14.3
     -
     - 16.1
   * - ``loop``
     - 2 (2 and 50 uS)
     - 1.4
     - 1.7
     - 1.3
   * - ``noise``
     - 1
     - under 0.1
     - under 0.1
     - under 0.1

The whole-channel benches run up to three conversions side by side (``CHANNEL_JOBS``), so ``ripple`` takes about a third of its CPU time in wall time. The planted fault reruns ``step`` at the three corners (248 s of wall time). The ``supply`` figure at tt is from ``signoff sim`` on this machine with two helpers' runs beside it (10.3 minutes of wall time, the gate-level logic run taking most of it), not from the CI run.

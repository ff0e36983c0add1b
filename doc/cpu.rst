CPU time of the benches
=======================

Minutes of one ngspice thread for each bench and corner in the ``.ci/run`` of a clean clone of commit cd4d2de on this machine, with an empty HOME (8 cores, 20.1 minutes of wall time and 99 minutes of user CPU for the whole run, rc 0). They are the run times of the single-thread simulations, from the time each deck was written to the time its log was, summed for benches of several runs. ``sas_core`` is simulated from its extracted layout. Every whole-channel command runs its simulations one after another, since signoff already runs benches and corners side by side on every core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt
     - ss_cold
     - ff_hot
     - Limit (``minutes``)
   * - ``conversion``
     - 3 conversions
     - 5.1
     - 5.3
     - 4.8
     - 15
   * - ``span_offset``
     - 2 conversions
     - 1.2
     - 1.3
     - 1.0
     - 15
   * - ``ripple``
     - 14 conversions
     - 7.3
     - 8.2
     - 5.7
     - 30
   * - ``supply``
     - 1 conversion and 1 gate-level logic run
     - 5.0
     -
     -
     - 30
   * - ``over_range``
     - 1 conversion of 224 cycles
     - 4.8
     -
     -
     - 30
   * - ``step``
     - 1
     - 4.1
     - 4.0
     - 4.2
     - 
   * - ``offset``
     - 30 samples
     - 7.4
     -
     - 7.6
     - 
   * - ``loop``
     - 3 (amplifier at 2 and 50 uS and the common-mode loop)
     - 1.1
     - 1.2
     - 0.9
     - 10
   * - ``noise``
     - 1
     - under 0.1
     - under 0.1
     - under 0.1
     - 
   * - ``step_short`` (``sas_core.toml``)
     - 1
     - 1.2
     - 1.2
     - 1.2
     - 

The benches added since that run were timed in ``signoff sim`` runs on commit 6c236f2 and 127ce35, not in a whole CI run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - tt
     - ss_cold
     - ff_hot
     - Limit (``minutes``)
   * - ``model``
     - front, step and comparator decks, the model, 2 conversions
     - 7.7
     - about 9.5
     - about 9.5
     - 30
   * - ``flow``
     - the OpenROAD flow on 2 cores and two timing runs
     - 1.4 (no corners)
     -
     -
     - 10
   * - ``logic``
     - Icarus
     - under 0.1 (no corners)
     -
     -
     -

The ss_cold and ff_hot model runs shared the machine with five other simulations. Each command bench's limit is at least twice its time here.

The ``.ci/run`` of a clean clone of commit dca1892 with an empty HOME, the first whole run with these benches, ended with rc 0 in 35.7 minutes of wall time and 160 minutes of user CPU. ``signoff/sas_core.toml`` took about 3 minutes. In ``signoff/sasskinlog.toml`` the rows took 1091 s and the planted faults, which run after them, 875 s. The ``model`` bench took 9.0, 9.1 and 8.7 minutes at tt, ss_cold and ff_hot, under a third of its 30-minute limit. The run is 5.7 minutes over the 30 minutes that CI aims at. Most of the increase over the 20.1 minutes of cd4d2de is the ``model`` bench and its planted fault, which reruns it at the three corners after the rows have finished, and about half of each model run is the step deck that gives the model its base and V*. The planted faults rerun ``step`` (257 s of wall time) and ``step_short`` (82 s) at the three corners, and since then ``model`` at the three corners and the logic bench once. The longest single pole is the ripple bench at ss_cold, so the whole run is set by the total CPU time spread over the cores rather than by one bench.

The ``.ci/run`` of a clean clone of commit 91e150a with an empty HOME, the cell on its filtered supplies, ended with rc 0 in 42.2 minutes of wall time (SIGNOFF PASS for the core, SIGNOFF OPEN for the channel with only ``comparator_offset_3sigma`` open, and every planted fault caught). ``signoff/sas_core.toml`` took about 4 minutes. In ``signoff/sasskinlog.toml`` the rows took 1246 s and the planted faults 1070 s. Inside that run, from the time each bench's command was written to the time its log was, ``ripple`` took 10.2, 10.8 and 7.3 minutes at tt, ss_cold and ff_hot and ``model`` 11.1, 10.6 and 10.4 minutes, each against a 30-minute limit, ``conversion`` 6.8, 6.7 and 6.6 minutes against 15, and ``step`` 5.4, 4.8 and 5.3 minutes. The run is 12 minutes over the 30 minutes that CI aims at, for the reasons given above: the ``model`` bench and its fault rerun, and the faults rerunning the step benches.

The ``.ci/run`` of a clean clone of commit 3ed7737 with an empty HOME, the same design as 91e150a with the readers of the step benches and the records changed, ended with rc 0 in 40.8 minutes of wall time (SIGNOFF PASS for the core, SIGNOFF OPEN for the channel with only ``comparator_offset_3sigma`` open, every planted fault caught, and every figure of the rows as in 91e150a). ``signoff/sas_core.toml`` took about 3.5 minutes. In ``signoff/sasskinlog.toml`` the rows took 1201 s and the planted faults 1031 s. Measured as above, ``ripple`` took 8.6, 10.0 and 6.9 minutes at tt, ss_cold and ff_hot and ``model`` 10.2, 10.3 and 9.9 minutes, each against a 30-minute limit, ``conversion`` 6.4, 6.7 and 6.1 minutes against 15, ``supply`` 6.3 minutes against 30, and ``step`` 5.4, 5.2 and 5.2 minutes. The run is 11 minutes over the 30 minutes that CI aims at, for the same reasons.

The ``.ci/run`` of a clean clone of commit 7fd9898 with an empty HOME (the symmetric latch and wider gain pair, the core's ``vth`` filter, ``out`` with standard p devices and the model's count deck) ended with rc 0 in 48.6 minutes of wall time and 219 minutes of user CPU (SIGNOFF PASS for the core and for the channel, every row met and every planted fault caught). ``signoff/sas_core.toml`` took about 5 minutes. In ``signoff/sasskinlog.toml`` the rows took 1399 s and the planted faults 1237 s. Measured from the first to the last file of each run folder, ``model`` took 12.9, 13.7 and 12.3 minutes at tt, ss_cold and ff_hot against its 30-minute limit, ``ripple`` 10.7, 11.6 and 8.0 against 30, ``conversion`` 8.3, 7.9 and 7.1, ``supply`` 7.3 and ``over_range`` 6.4 against 30, ``step`` 6.3, 6.2 and 6.4, and ``span_offset`` 1.6 to 2.1 against 15. The ``model`` bench grew by its count deck and the ``cmp_supply_step`` deck inside it by its held search. The conversion bench's limit is raised from 15 to 20 minutes after this run, so that it stays at least twice its time in a whole run. The run is 19 minutes over the 30 minutes of wall time that CI aims at, and its CPU time is nearly twice the 120 minutes aimed at, for the reasons given above: the ``model`` bench and its fault rerun, and the faults rerunning the step benches.

The ``.ci/run`` of a clean clone of commit f584529 with an empty HOME (the gain-stage tail capacitor, the three ripple benches, the run store of ``tools/channel_runs.py`` and the faults aimed at short benches) ended with rc 0 in 28.7 minutes of wall time and 208 minutes of user CPU (SIGNOFF PASS for the core and for the channel, every row met and every planted fault caught). ``signoff/sas_core.toml`` ran beside the channel and took 8.3 minutes (its rows 187 s, its two faults 313 s). In ``signoff/sasskinlog.toml`` the rows took 1669 s and the two planted faults 35 s. A bench that needs a simulation that another has run copies it from ``build/run_store``: the quiet 2 and 5 uS conversions are run once a corner for ``conversion``, ``supply``, the three ripple benches and ``model``, and the step deck once a corner for ``step`` and ``model``. Measured from the first to the last file of each run folder, in minutes at tt, ss_cold and ff_hot against each bench's limit:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Limit (``minutes``)
   * - ``conversion``
     - 12.0
     - 11.8
     - 11.8
     - 60
   * - ``model``
     - 10.6
     - 15.0
     - 9.7
     - 100
   * - ``step``
     - 10.3
     - 9.8
     - 10.5
     - 60
   * - ``supply``
     - 10.3
     -
     -
     - 60
   * - ``ripple``
     - 8.2
     - 9.2
     - 6.5
     - 60
   * - ``ripple_early``
     - 7.8
     - 8.9
     - 5.9
     - 80
   * - ``ripple_falling``
     - 4.3
     - 5.3
     - 3.0
     - 40
   * - ``over_range``
     - 5.4
     -
     -
     - 60
   * - ``span_offset``
     - 1.5
     - 1.7
     - 1.4
     - 30
   * - ``loop``, longest of its three runs
     - 1.1
     - 2.1
     - 1.0
     - 10
   * - ``flow`` (no corners)
     - 1.6
     -
     -
     - 10

The 30 ``offset`` samples at tt ran beside the locked rows in the first 10.9 minutes and sum to 12.9 minutes; those at ff_hot sum to 8.2 minutes. Every command bench's limit is at least twice its time here. The wall time meets the 30 minutes that CI aims at, but the CPU time is 208 minutes against the 120 minutes aimed at, so a machine with 2 cores would take about 105 minutes or more against CI's 120-minute limit. The three ripple benches take 59 minutes of it, ``conversion`` and ``step`` 66, ``model`` 35 and ``offset`` 21.

The ``.ci/run`` of a clean clone of commit 52c197c with an empty HOME (the two ripple window benches, the tail's nfet gates and start-up) ended with rc 0 in 30.7 minutes of wall time and 233 minutes of user CPU (2.8 minutes of system time), with SIGNOFF PASS for the core and for the channel, every row met and every planted fault caught. In ``signoff/sasskinlog.toml`` the rows took 1787 s and the two planted faults 43 s; ``signoff/sas_core.toml`` ran beside it, its rows 159 s and its faults 215 s. Measured from the first to the last file of each run folder, in minutes at tt, ss_cold and ff_hot against each bench's limit:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Limit (``minutes``)
   * - ``conversion``
     - 9.2
     - 9.2
     - 8.7
     - 60
   * - ``model``
     - 8.9
     - 11.0
     - 7.8
     - 100
   * - ``step``
     - 8.1
     - 7.6
     - 8.1
     - 60
   * - ``supply``
     - 7.4
     -
     -
     - 60
   * - ``ripple``
     - 7.3
     - 8.3
     - 5.8
     - 60
   * - ``ripple_early``
     - 8.2
     - 9.2
     - 6.2
     - 80
   * - ``ripple_falling``
     - 1.7
     - 2.8
     - 1.3
     - 40
   * - ``ripple_window_rising``
     - 10.4
     - 13.0
     - 7.2
     - 60
   * - ``ripple_window_falling``
     - 11.1
     - 13.1
     - 7.2
     - 60
   * - ``over_range``
     - 6.3
     -
     -
     - 60
   * - ``span_offset``
     - 1.7
     - 1.8
     - 1.4
     - 30
   * - ``loop``, longest of its three runs
     - 0.8
     - 1.2
     - 0.6
     - 10
   * - ``flow`` (no corners)
     - 1.5
     -
     -
     - 10

The 30 ``offset`` samples at tt sum to 10.3 minutes and those at ff_hot to 8.0 minutes. Every command bench's limit is at least twice its time here. The wall time is 0.7 minutes over the 30 minutes that CI aims at, and the CPU time is 233 minutes against the 120 minutes aimed at, so a machine with 2 cores would take about 117 minutes or more against CI's 120-minute limit. The five ripple benches take 113 of the minutes above, the two window benches 62 of them, ``conversion`` and ``step`` 51 and ``model`` 28.

A second ``.ci/run`` of a clean clone, of commit ee322fb (documents only on top of 52c197c), ended with rc 0 and the same figures in 36.9 minutes of wall time and 277 minutes of user CPU (rows 2151 s, faults 52 s; the core's rows 216 s and faults 272 s), on the same machine with nothing else running. The CPU time of one run is therefore known only to within about a fifth, and at 277 minutes a 2-core machine would pass CI's 120-minute limit.

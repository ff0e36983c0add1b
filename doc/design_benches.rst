Design benches
==============

These benches have no row of the specification. They are run while designing with ``signoff sim signoff/sasskinlog.toml BENCH --corner CORNER``, and ``signoff run`` leaves them out. The figures below are from such runs on the schematic of commit 65a1531, the design that the CI run judged. The AC runs of ``stor`` to vdd at the end were run by hand while the comparator and the cell were sized.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - ``stor_cv``
     - capacitance of ``stor`` from 0.85 to 1.41 V, preamplifier loaded by the latch
     - within +-15 fF
     - 17.8 to 27.2 fF
     - 18.9 to 39.1 fF
     - 17.2 to 22.6 fF
   * - ``tia_supply_step``
     - sampled error 50 ns after a 50 mV, 1 ns vdd edge
     - 0.2 mV
     - 0.034 mV
     - 0.137 mV
     - 0.048 mV
   * - ``tia_supply_step``
     - the same 450 ns after the edge
     - 0.05 mV
     - -0.006 mV
     - 0.0005 mV
     - -0.007 mV
   * - ``cmp_supply_step``
     - threshold error from a 50 mV vdd edge 50 ns before a strobe, rising and falling edge
     - 0.1 mV
     - -0.227, +0.211 mV
     - -0.082, +0.621 mV
     - -0.242, +0.238 mV
   * - ``stor_vdd``
     - coupling from vdd to ``stor`` at 1 MHz in the Pause state, core and drivers
     - 2 fF
     - 9.5 fF
     - 9.5 fF
     - 9.3 fF
   * - ``sample_hold``
     - V0 held on ``stor`` before the first share against G x 0.4 V x Rf, at 2, 5 and 50 uS
     -
     - -0.67, -1.00, -1.21 %
     - -2.98, -3.67, -2.48 %
     - -0.01, -0.47, -0.73 %
   * - ``sample_hold``
     - span from 5 to 50 uS moved by sampling alone
     -
     - -0.11 codes
     - 0.62 codes
     - -0.13 codes

Over all corners ``stor`` spans 17.2 to 39.1 fF, which is +-11 fF about its centre. At ss_cold the capacitance climbs to 39 fF at 1.41 V, as the follower nears triode at the top of the range. The comparator's supply-step error misses its budget at every corner and is on the pending list. Most of the sampled V0 error at ss_cold is the amplifier's settling, and it is nearly proportional to V0, so it moves the span by less than a code. Of the 9.5 fF from ``stor`` to vdd at tt, 8.6 fF comes through the core and 0.9 fF through the switch drivers. Hand runs at ss_cold with each part on its own supply put about 8.9 fF in the wells and dummy drives of the ``in``, ``out`` and ``ref`` gates, 1.3 fF in ``share`` and about -1.8 fF in the preamplifier.

Design benches
==============

These benches have no row of the specification. They are run while designing with ``signoff sim signoff/sasskinlog.toml BENCH --corner CORNER``, and ``signoff run`` leaves them out. The figures below are from such runs on the schematic of the design that the CI run judged. The AC run of ``stor`` to vdd at the end was run by hand while the comparator was sized.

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
     - 18.1 to 27.4 fF
     - 19.3 to 44.2 fF
     - 17.4 to 22.7 fF
   * - ``tia_supply_step``
     - sampled error 50 ns after a 50 mV, 1 ns vdd edge
     - 0.2 mV
     - 0.033 mV
     - 0.125 mV
     - 0.032 mV
   * - ``tia_supply_step``
     - the same 450 ns after the edge
     - 0.05 mV
     - -0.005 mV
     - 0.0004 mV
     - -0.006 mV
   * - ``cmp_supply_step``
     - threshold error from a 50 mV vdd edge 50 ns before a strobe, rising and falling edge
     - 0.1 mV
     - -0.148, +0.152 mV
     - -0.258, +0.902 mV
     - -0.160, +0.156 mV

Over all corners ``stor`` spans 17.4 to 44.2 fF, which is +-13.4 fF about its centre. At ss_cold the capacitance climbs from 20 fF at 1.15 V to 44 fF at 1.41 V, as the follower nears triode at the top of the range. The comparator's supply-step error misses its budget at every corner and is on the pending list. An AC run at 300 kHz gives 4.2 fF from ``stor`` to vdd through the cell's switches and 1.8 fF through the preamplifier, against 2 fF.

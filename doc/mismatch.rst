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

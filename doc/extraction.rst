Extracted parasitics against the error budget
=============================================

The drawn core (``layout/sas_core.tcl``, built by ``make layout``) is extracted by ``signoff extract signoff/sas_core.toml sas_core``, capacitance only, and the channel's rows on ``sas_core`` run on that netlist. The table compares the wiring capacitance of the three nets that set the step and V0 with what ``model/error_budget.py`` assumed from the schematic's estimates (its "Cp" lines include the device junctions, which the extraction leaves in the device models). Figures are read from the extracted netlist that ``signoff sim`` writes for the core (``cells.spice`` of a run), commit of the 4.24 um dosing unit.

.. list-table::
   :header-rows: 1

   * - Net
     - Error budget
     - Extracted wiring, total
     - Largest parts
   * - ``dose``
     - Cp_dose 12.6 fF in effect (wiring, junctions and the charge of ``share``), fitted to the step at the three corners
     - 7.29 fF
     - 2.76 fF to vcm (most of it the MIM plate's fringe), 1.20 to vss, 1.09 to ``vdd_pair``, 0.74 to ``bot``, 0.68 to ``stor``
   * - ``stor``
     - Cp_stor 590 fF in effect, fitted with Cp_dose; fifty times Cp_dose is 630 fF
     - 648.8 fF
     - 335.0 fF to ``bot`` and 273.0 fF to vss (the MIM fringe and the plates under the array), 12.8 to the follower's source, 4.7 to ``tia_out``, 3.8 to ``vth``, 2.1 to ``vdd_sw``, 2.0 to ``vdd_pair``, 0.015 to vdd
   * - ``bot``
     - under 3 fF to vdd while it floats
     - 455.1 fF
     - 335.0 fF to ``stor``, 86.9 to vss, 9.7 to vcm, 6.2 to ``vdd_pair``, 4.1 to ``vdd_sw``, none to vdd

The kit's MIM corner moves every unit by about +16 and -15 % (ca (w + dw)^2, ``model/error_budget.py``), while the extracted wiring and the junctions stay put in simulation. The step (Cd + Cp_dose) / (Cs + Cp_stor) therefore holds over the cap corners only when Cp_stor / Cs equals Cp_dose / Cd. The first drawing had about 200 fF fixed on ``stor`` against 13.4 fF on ``dose`` with a 3.74 um dosing unit, and the step above 200 mV spread from 1.9414 % at ss_cold to 2.0590 % at ff_hot. Cp_dose cannot come down to the 4 fF that would balance 200 fF, since the junctions and overlaps of ``share`` and ``empty`` alone are about 4 fF. The cell therefore raises the fixed capacitance on ``stor`` instead. A metal2 plate of ``stor`` lies under the bottom plate of each unit, over a metal1 plate tied up to that bottom plate, so each unit carries about 5 fF of plate capacitance to ``bot`` (to vss under the dummy ring). The plates stay clear of the dosing unit, of ``share`` and ``empty`` and of their phase entries, and all of them are joined to ``stor`` at one tie. With a 4.24 um dosing unit the extracted core reads 1.983 % at tt above 200 mV, and the spread over the three corners is about 0.01 % (``signoff sim signoff/sas_core.toml step_short``). Fitting the model's two fixed capacitances to the three corners gives 590 and 12.6 fF, close to the fifty-to-one balance. The wiring listed on ``stor`` is larger than the fitted 590 fF. The difference was not traced; the fit is what the step bench sees.

A femtofarad on ``dose`` moves the step by about 0.037 % now, against 0.046 % before, and a femtofarad on ``stor`` by 0.0007 %. A metal5 strap of ``stor`` drawn across the dosing unit, about 1.2 fF, raised the step by 0.04 to 0.05 % and stayed inside the row, which is why the layout fault of ``signoff/sas_core.toml`` is now the plates left floating.

``bot`` and ``stor`` see vdd only through the switch gates' drivers outside the cell and the two filtered supplies (``doc/design_benches.rst``). Their wiring to vdd itself is 0 and 0.015 fF.

Matched pairs of the comparator
-------------------------------

The comparator's systematic offset comes from any wiring that one half of the preamplifier or the latch carries and the other does not. The latch is sensitive to it: on the latch alone, 0.07 fF more from ``out_b`` to ``strobe_b`` moves its threshold by 2.7 mV, which the gain stage divides to about 0.11 mV at ``stor``. The latch is now drawn as a mirror image about its tail. The input pair is split into halves in the order M4 M5 tail M5 M4, and the cross-coupled pairs into halves in the order M7 M6 ... M6 M7, each pair sharing one centre, with a dummy at each end of the row. Each net of a pair crosses to the other side of the axis on the other's track, so that both see the same neighbours over the same length. The SR latch is split into its two NOR gates, one on each side, and a spare inverter on ``hold`` loads it as the output inverter loads ``hold_b``. Between the rows the out pair takes the lowest tracks and ``strobe_b`` runs between it and the hold pair.

The table gives the wiring capacitance of each pair from ``signoff extract signoff/sas_core.toml sas_core``, before (commit bdd7e51) and after (commit 00efe13), with the largest difference between the two nets of a pair. The device junctions are not part of it; they are equal in both halves of both drawings except the followers' sources, where the two dummy followers sit on ``follow_p``.

.. list-table::
   :header-rows: 1

   * - Pair
     - Before
     - After
     - Largest difference, after
   * - ``outp``, ``outm`` (gain stage outputs, latch inputs)
     - 68.73, 66.02 fF
     - 85.19, 83.45 fF
     - 23.54 against 19.14 fF to vss, mostly the route from ``outp`` to its load and lead capacitor
   * - ``follow_p``, ``follow_m``
     - 177.05, 126.52 fF
     - 204.06, 149.42 fF
     - 115.25 against 58.48 fF to ``vdd_filt``, the p-wells of the dummy followers on ``follow_p``
   * - ``drain_p``, ``drain_m``
     - 106.70, 103.33 fF
     - 106.70, 103.53 fF
     - 4.18 against 3.00 fF to ``stor`` and ``vth``
   * - ``out_a``, ``out_b``
     - 9.46, 9.60 fF
     - 13.70, 13.58 fF
     - 1.62 against 1.70 fF to vdd
   * - ``node_a``, ``node_b``
     - 4.86, 4.85 fF
     - 9.73, 9.60 fF
     - 2.22 against 2.15 fF to the tail
   * - ``nor_a``, ``nor_b``
     - 0.89, 0.89 fF
     - 0.90, 0.90 fF
     -
   * - ``hold``, ``hold_b``
     - 2.89, 4.05 fF
     - 10.81, 10.79 fF
     - 2.04 against 2.15 fF to ``strobe_b``

Before, ``hold_b`` coupled 0.56 fF to ``out_b`` against 0.13 fF from ``hold`` to ``out_a``. After, the four couplings between the out pair and the hold pair are 0.29 to 0.33 fF. The preamplifier's changes are the gain pair of twice the width with one-finger dummies, ``outm``'s wires to its load lengthened to match ``outp``'s, and ``follow_m`` rising on metal4 above its follower, away from ``outm``.

The systematic offset with mismatch off (``signoff sim signoff/sasskinlog.toml offset --corner tt,ss_cold,ff_hot --samples 0``, and the same with ``--schematic``) is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic, bdd7e51
     - Extracted, bdd7e51
     - Schematic, 00efe13
     - Extracted, 00efe13
   * - tt
     - +0.003 mV
     - -0.037 mV
     - -0.037 mV
     - -0.021 mV
   * - ss_cold
     - +0.024 mV
     - +0.042 mV
     - +0.024 mV
     - +0.002 mV
   * - ff_hot
     - -0.100 mV
     - -0.060 mV
     - -0.122 mV
     - -0.061 mV

The bench ramps ``stor`` by 0.04 mV a strobe from a start that its search sets on a 0.06 mV grid, so two runs that differ by one strobe differ by 0.04 to 0.06 mV. The drawing agrees with the schematic within 0.025 mV at tt and ss_cold, and to 0.061 mV at ff_hot, about one step of the bench.


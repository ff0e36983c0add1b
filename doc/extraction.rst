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

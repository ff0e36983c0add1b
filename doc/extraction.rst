Extracted parasitics against the error budget
=============================================

The drawn core (``layout/sas_core.tcl``, built by ``make layout``) is extracted by ``signoff extract signoff/sas_core.toml sas_core``, capacitance only, and the channel's rows on ``sas_core`` run on that netlist. The table compares the wiring capacitance of the three nets that set the step and V0 with what ``model/error_budget.py`` assumed from the schematic's estimates (its "Cp" lines include the device junctions, which the extraction leaves in the device models). Figures are from the extraction of the final layout of this change, read from ``build/extracted/sas_core.spice``.

.. list-table::
   :header-rows: 1

   * - Net
     - Error budget
     - Extracted wiring, total
     - Largest parts
   * - ``dose``
     - Cp_dose 5.48 fF (junctions and 0.3 fF of wiring)
     - 6.75 fF
     - 2.28 fF to vcm (2.0 fF of it the MIM's plate fringe), 1.22 to vss, 1.09 to vdd, 0.71 to ``bot``, 0.63 to ``stor``
   * - ``stor``
     - Cp_stor 66.1 fF (junctions, preamplifier and 5 fF of wiring)
     - 203.7 fF
     - 131.5 fF to ``bot`` (the MIM fringe, about 2.6 fF a unit), 31.6 to vss, 12.8 to the follower's source, 5.2 to ``tia_out``, 3.8 to ``vth``, 3.2 to vdd
   * - ``bot``
     - 10 fF of wiring
     - 223.4 fF
     - 131.5 fF to ``stor``, 61.1 to vss, 9.7 to vcm, 8.3 to vdd

The budget's dose figure was close once share and empty were moved under the array beside the dosing unit (the first drawing, with a 25 um shielded drop to the switch row, had 13.5 fF). Its weak point was elsewhere. The budget treated Cp_dose as a fixed allowance and centred the dosing unit on it, but the kit's MIM corner moves the units by 11.5 % while the extracted wiring and the junctions stay put. With about 11 fF of fixed capacitance on a 28 fF unit against roughly 10 % on the storage, the step above 200 mV spreads from 1.9414 % at ss_cold to 2.0590 % at ff_hot about 1.9957 % at tt (``signoff run signoff/sas_core.toml``, ``step_high``, extracted core), and the full-range step bench reads 1.9401 % at ss_cold and 2.0586 % at ff_hot (``signoff sim signoff/sasskinlog.toml step``), inside the row with almost no margin. The budget's own line for this case ("MIM high, smaller dosing unit", -1.385 % of the step) used the schematic's 5.48 fF and so predicted about half of it.

The wiring on ``stor`` and ``bot`` is much larger than the estimates, mostly the MIM fringe between the plates and the bottom plates' capacitance to the substrate. The fringe adds about 6.5 % to the storage and to the dosing unit alike, so it does not move the ratio. Capacitance from ``bot`` to ground does not enter the step, because ``ref`` holds ``bot`` at vcm during the count.

The dosing unit is now 3.74 um (it was 4.02 um on the schematic). The 0.005 um grid of its size moves the step by about 0.0035 %, more than the room between the two corners, so the metal4 tab from its via stack to its plate is drawn 0.75 um wide to place the step between them.

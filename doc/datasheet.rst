sasskinlog datasheet
====================

sasskinlog measures skin conductance from 2 to 50 uS as an 8-bit logarithmic code, 2.00 % of conductance a step. A transimpedance amplifier holds the electrode at vcm and turns the skin current into V0 = G x 0.4 V x 25 kOhm (20 to 500 mV). A 2.00 pF storage capacitor samples V0 across the feedback resistor, so the amplifier's offset drops out. A dosing capacitor of 1/50 of the storage, counting the wiring and switches on its node (a 4.24 um MIM unit of about 39 fF, with the wiring, junctions and switch charge on its node making up the rest, balanced by metal plates of the storage node under the array so that the ratio holds over the MIM corner), then shares the stored charge and is emptied to vcm once every 400 ns, and the comparator counts the shares until the stored voltage falls below the 16 mV threshold. Each share multiplies the voltage by 50/51, so the code is

    N = floor( ln(V0 / 16 mV) / ln(51/50) )

which gives 11, 57 and 173 at 2, 5 and 50 uS. The channel is built in SKY130 with 1.8 V devices. The switches of the cell keep their wells and the drives of their gates and dummies on two filtered copies of vdd inside the core (``vdd_sw`` for ``in``, ``out`` and ``ref``, 1.6 us; ``vdd_pair`` for ``share`` and ``empty``, 0.95 us), so that supply ripple reaches the floating plates only through the filters. The analog blocks are transistor-level schematics, the core (cell, switches, preamplifier and latch) is drawn in Magic, and the control is synthesisable SystemVerilog.

Block diagram
-------------

::

   far electrode (vcm - 0.4 V)
        |  1 kOhm + (1/G || 47 nF)
   elec +----+----------- Rf 25 kOhm ----------+
             |          sas_tia                |
             +--[-]                            |
        vcm ----[+]>---------------------------+---- tia_out
             |                                 |
             in                               out
             |                                 |
            bot ====== 50 x 40 fF storage ==== stor --share-- dose --empty-- vcm
             |                                 |        4.24 um MIM unit
            ref -- vcm                         |
                            vth --[ sas_preamp ]+
                                  [ sas_latch  ]<-- strobe
                                        |
                                       cmp --> sas_ctrl --> code[7:0], eoc, busy
                                                  |
              ph_in, ph_out, ph_ref, ph_share, ph_empty, strobe (a kit buffer and inverter for each switch)

.. image:: schematics/sasskinlog.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V, shared with the chip's logic
   * - ``elec``
     - analog
     - electrode pin, held at vcm by the amplifier; the skin current flows out of it
   * - ``vcm``
     - analog in
     - 0.850 V common mode, driven through 1 kOhm
   * - ``vth``
     - analog in
     - 0.866 V threshold, driven through 1 kOhm; ``vth - vcm`` is the 16 mV end of the count
   * - ``ibias``
     - analog in
     - 10 uA into the amplifier's bias diode
   * - ``clk``
     - in
     - 10 MHz clock
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``start``
     - in
     - start of conversion, taken on a rising clock edge while the channel is idle and ignored while busy
   * - ``code[7:0]``
     - out
     - result, held until the next conversion ends; 255 is over-range
   * - ``eoc``
     - out
     - one-clock pulse as ``code`` is updated
   * - ``busy``
     - out
     - conversion under way

Inside the channel the six phases ``ph_in``, ``ph_out``, ``ph_ref``, ``ph_share``, ``ph_empty`` and ``strobe`` run from ``sas_ctrl`` to the analog top, and ``cmp`` (high while ``stor`` lies above ``vth``) runs back.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -20 to 70 C
   * - clock
     - 10 MHz, 1 ns edges
   * - skin conductance
     - 2 to 50 uS, with 1 kOhm in series, 47 nF across the skin and 10 pF on the pin
   * - supply ripple
     - 50 mVpp at 1 MHz, square with 1 ns edges, at any fixed phase to the clock

Sign-off runs at three corners: tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

Conversion sequence and timing
------------------------------

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - Closed switches
   * - Idle
     - any
     - ``ref``, ``share``, ``empty`` (``stor``, ``dose`` and ``bot`` at vcm)
   * - Sample
     - 10
     - ``in``, ``out``, ``empty``
   * - Transfer
     - 3
     - ``in`` opens, then ``out``, then ``ref`` closes
   * - Share
     - 1
     - ``ref``, ``share``
   * - Pause
     - 1
     - ``ref``; the strobe rises on the falling clock edge
   * - Empty
     - 1
     - ``ref``, ``empty``
   * - Pause
     - 1
     - ``ref``

The decision of each strobe is registered on the rising edge that closes ``empty``. A strobe that finds ``stor`` above the threshold counts one code, and the first that finds it below ends the conversion. No switch closes on the edge on which another switch of its node opens, and the openings of ``in`` and ``out`` and the strobe sit on falling clock edges, half a clock from the edges on which the logic switches. A conversion that reaches 224 cycles returns 255.

From the clock edge that takes ``start`` to ``eoc``, a conversion of code N takes

    t = 1.5 us + 0.4 us x N

so 5.9 us at code 11, 24.3 us at code 57, 70.7 us at code 173 and 90.7 us for an over-range result, which ends after 224 cycles (``tools/channel_runs.py`` checks the transistor channel's conversion time against this in the ``supply`` bench).

The usable ceiling is set by the amplifier, which must source G x 0.4 V at an output of vcm + V0. The ``tia_ceiling`` design bench (DC, amplifier schematic, commit 6c236f2) finds the conductance at which the skin current falls 2 % (one code) short: 74.5 uS at tt, 60.0 uS at ss_cold and 79.7 uS at ff_hot, with V0 of 744, 660 and 702 mV. Every corner covers the 2 to 50 uS range. Above the ceiling the code stops rising near the ideal code of the ceiling (193, 182 and 197), so 255 comes only from a comparator that never decides, which the ``over_range`` row shows with ``vth`` below ``vcm``.

Power-up
--------

The ``powerup`` design bench ramps the supply, references and bias from 0 V over 10 us, leaves the skin capacitance out, and starts a conversion at 5 uS 2.05, 4.05 and 21.05 us after the ramp ends, each against a start from a settled operating point. On the extracted core (``signoff sim signoff/sasskinlog.toml powerup --corner C``, commit 30ec098) a start 2.05 us after the ramp ends reads 59 against 58 at tt, 62 against 62 at ss_cold and 53 against 52 at ff_hot, one 4.05 us after reads 58, 63 and 52, and one 21.05 us after reads 58, 62 and 52. So a start 4.05 us after the ramp ends reads the settled code at tt and ff_hot and one code high at ss_cold, where the follower cascodes' filtered gate supply ``vdd_filt`` is still 80 mV below its final value in a hand run (whether that moves the code was not run apart), and a start 21.05 us after reads it at every corner. A start 1 us after the ramp ends reads 63 at ss_cold, one code high (a hand run of the bench's deck with ``start_delay`` -0.05 on the same design). The preamplifier's tail, held by 49 pF for the supply ripple, is charged from vdd by a start-up device while the gain pair carries no current, since at ss_cold the amplifier's bias reaches the core only as the ramp ends. The electrode model's 47 nF starts uncharged, and at 5 uS the amplifier needs 1.11 ms at ss_cold and 1.01 ms at ff_hot to bring V0 within 0.1 % (``powerup_tia``, amplifier schematic), so with a real electrode attached no conversion is valid for about 1.2 ms after power-up.

Results
-------

Every row of the specification and the project's own rows, at each corner. The source column says what was simulated. "Extracted core" means that ``sas_core`` came from its Magic layout (capacitance only) and the amplifier and the gate drivers from their schematics. "CI 52c197c" is the ``.ci/run`` of a clean clone of commit 52c197c with an empty HOME (``doc/cpu.rst``). Figures in bold miss their limit or design budget and stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 12 12 26

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source and run
   * - codes at 2, 5, 50 uS
     - 11, 57, 173 ideal
     - 12, 57, 172
     - 16, 61, 178
     - 6, 52, 168
     - extracted core, CI 52c197c
   * - ``codes_typical``, worst distance from ideal
     - 3 codes, tt
     - 1
     -
     -
     - extracted core, CI 52c197c
   * - ``code_span``, 5 uS minus 2 uS
     - 43 to 49
     - 45
     - 45
     - 46
     - extracted core, CI 52c197c
   * - ``span_upper``, 50 uS minus 5 uS
     - 111 to 121
     - 115
     - 117
     - 116
     - extracted core, CI 52c197c
   * - ``code_span_offset``, vth 2.7 mV high (own row)
     - 43 or more
     - 46
     - 45
     - 44
     - extracted core, CI 52c197c
   * - ``step``, three parts of the range
     - 1.94 to 2.06 %
     - 1.987 to 2.011
     - 1.982 to 2.000
     - 1.971 to 1.994
     - extracted core, CI 52c197c
   * - ``step_high`` (``signoff/sas_core.toml``)
     - 1.94 to 2.06 %
     - 1.988
     - 1.981
     - 1.995
     - extracted core alone, CI 52c197c
   * - V* of the cell, ``step`` bench, whole ramp (design budget 0.2 mV)
     -
     - **-0.32** mV
     - **-0.35** mV
     - **+0.35** mV
     - extracted core, CI 52c197c
   * - V* below 50 mV, ``step`` bench (``vstar_low_mv``)
     -
     - **-0.28** mV
     - -0.06 mV
     - -0.12 mV
     - extracted core, CI 52c197c
   * - ``comparator_offset``, sigma of 30 samples
     - 1.5 mV
     - 0.516
     -
     -
     - extracted core, CI 52c197c
   * - ``comparator_offset_3sigma``, mean and 3 sigma (own row)
     - within 2.5 mV
     -
     -
     - -1.35 to 1.88
     - extracted core, CI 52c197c
   * - ``comparator_noise`` (stretch), ``.noise`` estimate
     - 150 uV
     - 89.8
     - 74.0
     - 106.1
     - preamplifier, latch and the core's vth filter from their schematics, CI 52c197c
   * - ``ripple``, code moved at 2 and 5 uS, edges on rising clock edges
     - 1 code
     - 0
     - 1
     - 1
     - extracted core, CI 52c197c
   * - ``ripple_falling`` (own row), edges on falling clock edges, 2 uS
     - 1 code
     - 1
     - 0
     - 1
     - extracted core, CI 52c197c
   * - ``ripple_early`` (own row), edges 5 ns before falling clock edges, 2 and 5 uS
     - 1 code
     - 1
     - 0
     - 1
     - extracted core, CI 52c197c
   * - ``ripple_window_rising`` (own row), one rising edge at each 10 ns from 110 ns before to 150 ns after ``out`` opens, 2 uS
     - 1 code
     - 0
     - 0
     - 1
     - extracted core, CI 52c197c
   * - ``ripple_window_falling`` (own row), the same with a falling edge
     - 1 code
     - 0
     - 0
     - 1
     - extracted core, CI 52c197c
   * - ``phase_margin``, worst of 2 and 50 uS
     - 55 deg
     - 81.3
     - 84.3
     - 71.9
     - amplifier schematic, CI 52c197c
   * - ``preamp_cm_margin``
     - 55 deg
     - 73.3
     - 75.1
     - 71.5
     - extracted core, CI 52c197c
   * - ``supply_current`` at 5 uS, sensor excluded
     - 130 uA, tt
     - 91.6
     -
     -
     - extracted core and gate-level logic, CI 52c197c
   * - ``over_range`` (own row), vth 30 mV below vcm
     - exactly 255
     - 255
     -
     -
     - extracted core, CI 52c197c
   * - ``conformance``, model at 2, 5, 10, 20, 50 uS
     - 3 codes
     - 0.34
     - 0.64
     - 0.10
     - model from extracted-core block runs, CI 52c197c
   * - ``conformance_tight`` (stretch)
     - 2 codes
     - 0.34
     - 0.64
     - 0.10
     - the same run
   * - ``model_agreement`` at 2 and 5 uS
     - 1 code
     - 0
     - 0
     - 0
     - model against the extracted-core channel, the same run
   * - ``logic_bench``, failures
     - 0
     - 0
     -
     -
     - ``sas_ctrl`` around the model in Icarus, CI 52c197c
   * - ``logic_reset``, unknown outputs
     - 0
     - 0
     -
     -
     - the same run
   * - ``flow_violations``
     - 0
     - 0
     -
     -
     - ``flow/run.sh`` in CI 52c197c (routing, antenna and electrical)
   * - ``setup_slack``, slow and fast corners, 5 % derate
     - 0 ns or more
     - 17.215
     -
     -
     - the same run
   * - ``hold_slack``, slow and fast corners, 5 % derate
     - 0 ns or more
     - 0.2395
     -
     -
     - the same run

The supply current is 86.1 uA for the channel over a conversion at 5 uS with the logic in ``d_cosim``, plus 5.6 uA for the synthesised logic as the kit's transistor-level cells in a short run of its own. It leaves out the skin current, which the amplifier's output sources.

.. image:: model_transfer.png

Step over the range
-------------------

The step is the base of the count, so it sets the slope of the transfer curve. The ``step`` bench fits V(n+1) = zeta V(n) + (1 - zeta) V* share by share in three parts of the range. Over the three parts and the three corners it reads 1.971 to 2.011 % (CI 52c197c, extracted core), a spread of 0.040 % centred 0.009 % below 2.00 %. The kit's MIM corner moves every unit by about +16 and -15 %, and the cell holds the ratio against it by balancing the fixed capacitance on ``stor`` (plates under the array) against that on ``dose`` (``doc/extraction.rst``). A fit of the whole ramp gives V* of -0.32, -0.35 and +0.35 mV at tt, ss_cold and ff_hot against the design budget of 0.2 mV, and the fit below 50 mV, the part that moves codes most, -0.28, -0.06 and -0.12 mV (CI 52c197c). The bench reads ``stor`` 130 ns after each strobe, while it still rings from the latch's kickback, and the model's count deck puts the V* that the decisions see about 0.25 mV less negative at tt (``doc/model.rst``), so V* stands on the pending list (``vstar``, six attempts in ``doc/attempts/vstar.rst``). Over 30 mismatch seeds at tt the step above 200 mV moves by 0.006 % at 3 sigma (``make mismatch-step_short`` on 263984e, extracted core, ``doc/mismatch.rst``), so a 3-sigma part stays inside the row at every corner. The picture is from the records run of commit 4610f32 (``make model-records``, extracted core).

.. image:: step_range.png

Supply ripple
-------------

A 50 mVpp, 1 MHz square on the supply, at any fixed phase to the clock, moves the code by at most one at every corner (extracted core, CI 52c197c). Five benches convert at 2 uS and compare each conversion with the same conversion on a quiet supply. ``ripple`` puts the square's edges on each of the ten rising clock edges of its period, ``ripple_falling`` on each of the ten falling clock edges, where ``in``, ``out`` and the strobe switch, and ``ripple_early`` 5 ns before each falling edge. ``ripple_window_rising`` and ``ripple_window_falling`` put one edge of either polarity at each 10 ns step from 110 ns before ``out`` opens, 10 ns before ``in`` opens, to 150 ns after it, when ``ref`` closes, and print beside the code how far the held voltage 3 ns before the first strobe lies from its quiet value, in codes: at most 0.47, 0.50 and 0.55 codes at tt, ss_cold and ff_hot (CI 52c197c). At 5 uS ``ripple`` converts with an edge of either polarity 50 ns before ``in`` opens and ``ripple_early`` with an edge 5 ns before ``in`` and ``out`` open.

Two parts of the core keep supply edges off the held voltage. The cell's switches keep their wells and gate drives on two filtered copies of vdd, so that ``stor`` couples at most 1.6 fF and the floating ``bot`` at most 2.3 fF to vdd (``doc/design_benches.rst``). The preamplifier's gain-stage tail has 12 pF of MIM and 37 pF of nfet gates to vss. A supply edge reaches the tail through its current source's drain junction and overlap and through the source's bias, which settles over about 150 ns, and the gain pair's gate capacitance carries the tail's movement onto the input followers. With 49 pF the follower on ``stor`` is 0.33 mV low 1 ns before ``out`` opens after a falling edge 30 ns ahead at ff_hot, against 0.70 mV with the MIM alone, and ``stor`` floats with what is left (hand runs on the extracted core, ``doc/attempts/ripple.rst``, attempts 9 and 10).

The picture is the model's ripple sweep from the records run of commit 4610f32. It moves the 2 uS code by one at most at every corner and the 5 uS code by one at most (``doc/model.rst``).

.. image:: model_ripple.png

Comparator noise
----------------

The comparator's input-referred noise is a ``.noise`` estimate of the preamplifier at its operating point, integrated over the bandwidth that the latch sees, with the core's ``vth`` filter in front of the reference follower: 89.8, 74.0 and 106.1 uV rms at tt, ss_cold and ff_hot (schematic, CI 52c197c). The filter's 250 kOhm resistor makes about 45 uV of it (kT/C on its 2.05 pF). ngspice has no periodic noise analysis and its devices are silent in a transient, so this figure is an estimate and not a simulation of the clocked comparator.

Repeated conversions
--------------------

Each Sample takes C_stor x V0 from the amplifier's input, and most of it comes out of the skin's 47 nF, which returns it over tens of microseconds. The ``back_to_back`` design bench (amplifier schematic, extracted core, commit 6c236f2) runs Sample and Transfer as often as conversions back to back would. The eighth of eight 2 uS conversions reads -0.097, -0.039 and -0.056 % against the first at tt, ss_cold and ff_hot (0.05 code at most), and the second of two 50 uS conversions -0.002 % at most (``doc/design_benches.rst``).

Schematics and layout
---------------------

Each block is one xschem schematic. The pictures are written by ``make schematic-png``.

.. image:: schematics/sas_tia.png
.. image:: schematics/sas_cell.png
.. image:: schematics/sas_tgate_lvt.png
.. image:: schematics/sas_tgate_out.png
.. image:: schematics/sas_tgate.png
.. image:: schematics/sas_preamp.png
.. image:: schematics/sas_latch.png
.. image:: schematics/sas_core.png

The core is drawn in Magic by ``layout/sas_core.tcl``. The storage units and the dosing unit sit in one common-centroid array with the dosing unit at its centre, with plates of ``stor`` under the units that balance the fixed capacitance on ``dose``, and the preamplifier's followers and gain pair are common-centroid with dummies. The two switch supply filters and the vcm decoupling sit above the array. Right of the latch, twelve MIM units with twelve nfet gates under them hold the preamplifier's gain-stage tail to vss, and below the latch three devices start the tail at power-up.

.. image:: sas_core_layout.png

The control logic is taken through the OpenROAD flow on sky130hd by ``flow/run.sh``.

.. image:: sas_ctrl_routed.png

Rows still missed
-----------------

Every row of the specification and every own row is met in CI 52c197c. ``signoff/pending`` lists the design budgets and parts that the rows do not hold: V* of the cell (-0.32, -0.35 and +0.35 mV over the whole ramp against 0.2 mV, and -0.28 mV at tt below 50 mV), the amplifier's offset through sampling, the comparator's drawing against its schematic at ff_hot (0.061 mV against 0.05 mV with mismatch off), and the 2 uS code at ss, 1.62 V, -20 C with the resistors and capacitors low, which reads 0 (``doc/crossings.rst``).

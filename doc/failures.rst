Design failures
===============

Each entry gives what failed, its cause and the fix.

Logic bench crashed in Icarus
-----------------------------

The self-checking bench of ``sas_ctrl`` ended in a segmentation fault of ``vvp`` before printing anything. The cause was a ``return`` from inside a ``while`` loop of an automatic function (the ideal code), which Icarus 13 does not survive. The function now leaves its loop by the loop condition.

The same bench reported unknown outputs at reset. The reset was declared low at time zero, so no falling edge ever reached the asynchronous reset of the flops. The bench now drives the reset low from an unknown start, as a power-on reset does.

Two logic copies in one simulator
---------------------------------

The conversion bench first gave each channel its own ``d_cosim`` instance. The second instance failed with "This VVP simulation has already run and can not be reused", because Icarus runs one simulation per process. The wrapper ``sas_ctrl_cosim`` now holds as many copies of ``sas_ctrl`` as a bench has channels, behind one input and one output vector.

Symbol pin directions
---------------------

``sas_core`` would not netlist, and xschem said only that it exited with status 10. Its log named the cause: the symbol gave ``cmp`` the direction inout while the schematic declared it an output. The symbol writer now takes the output pins of each block from the schematics, and the netlist rule prints xschem's errors from its log.

Whole-channel benches past their time limit
-------------------------------------------

The first conversion bench ran five channels under one ``d_cosim`` instance for 82 us and did not finish in 15 minutes at tt. Three causes added up. Every channel stayed in the matrix until the slowest conversion ended. ngspice lowers ``trtol`` to 1 for the whole circuit once an XSPICE device is present, which took about five times the time steps. And a ``d_cosim`` instance cannot run a second transient ("This VVP simulation has already run"), so one deck could not run the channels one after another. Now ``tools/channel_runs.py`` runs ``benches/channel.sp`` once a conversion, stops each run when ``eoc`` has risen, and sets ``xtrtol=7`` with ``reltol=1e-4``. At 2 uS this samples V0 within 0.03 mV of a run with a 2 ns step and ``trtol`` of 1, while ``reltol=1e-3`` with ``xtrtol=7`` was 1.8 mV off and moved the code by four.

Code read on the edge of eoc
----------------------------

Stopping the run where ``eoc`` crossed half the supply read the code bits halfway up their 1 ns edges, which gave 7 for a code of 14. The run now stops on a copy of ``eoc`` delayed by an RC of 50 ns.

Start racing the clock
----------------------

With the control logic as gate-level transistors the supply bench never ended its conversion. ``start`` rose and fell on rising clock edges, and the flops behind the clock buffer caught the falling edge, so the sequencer left Idle without entering Sample. The ``d_cosim`` benches had the same race, which the event order happened to settle. ``start`` now stays high across the rising edge at 1.1 us only, in every bench.

Stop on eoc at ff_hot
---------------------

At ff_hot every whole-channel run stopped at its first time point and then failed. The bridges hold ``eoc`` at half the supply until the logic has run, which is 0.99 V at 1.98 V and already above the fixed 0.9 V stop level. The stop level is now three quarters of the supply at every corner.

Amplifier oscillates with Rf alone at low current
--------------------------------------------------

A transient of the amplifier alone with the electrode at 2 uS, Rf alone in the feedback and a 1 uA kick on ``inn`` rang at about 37 MHz, 170 mV peak to peak at its output, and did not die out. At ss_cold the supply-step bench showed the same oscillation at about 58 MHz. The Miller capacitor went into the fold node, which closed a local loop through the fold mirror, ``gate_n`` and the output device, and lifted the loop gain back above unity at 50 to 70 MHz with the phase past -180 degrees. The loop bench passed it with 64 to 100 degrees because it measured only the first unity crossing. In the channel the amplifier oscillated in Idle, so each Sample started from a different state: V0 ended 1.4 mV high at 2 uS and 10 mV low at 50 uS, and the 2 uS code read 14 against 11.

The Miller capacitor now goes from ``out`` to ``gate_n`` through a 40 kOhm res_high_po, whose zero also adds phase near the crossover of the bare-electrode cases. The loop bench takes the margin at every unity crossing and prints the gain margin, and the supply-step bench fails when its unstepped copy moves by itself. The kick leaves 0.1 mV after 1 us, and the codes at tt are 10, 56 and 173.

Amplifier supply step
---------------------

After a 50 mV vdd edge the amplifier's sampled error was 0.36 mV at 50 ns and 0.17 mV at 450 ns at tt. The fold currents moved with vdd through the output conductance of the bias device and the fold sources, and the Miller capacitor on the fold node then had to be recharged by the input pair at the skin loop's time constant. With the capacitor on ``gate_n`` and the bias device cascoded, the error is 0.03 mV at 50 ns at tt and 0.12 mV at ss_cold, where the output device's length was doubled to bring it under 0.2 mV.

Output stage starved at 50 uS
-----------------------------

At ss_cold and 50 uS the sensor current of 22 uA left the output driver about 9 uA, and the phase margin fell to 38 degrees. The output current source was widened to keep the driver's transconductance up.

Offset bench too slow and too noisy
-----------------------------------

The first offset bench ramped ``stor`` over 26 us with a 0.5 ns step and took about 230 CPU seconds a sample. Its decisions within 0.3 mV of the threshold also changed with the time step at the default reltol, and it read ``stor`` and ``vth`` just after the latch's reset had kicked both by up to 1 mV. The bench now bisects for the threshold with single strobes, then ramps 0.6 mV around it with a strobe every 400 ns, at reltol 1e-4, and reads the offset as ``stor`` at the deciding strobe minus the ``vth`` source. It takes about 19 CPU seconds a sample.

Offset at 3 sigma
-----------------

The mean plus 3 sigma of the comparator offset was 2.9 mV at tt, above the 2.5 mV that keeps the 2 uS code off 0 at ff_hot. A mismatch run of the preamplifier alone put most of it in the follower current sinks, which went from four W=8 L=2 devices in series to four W=24 L=6. A wider input pair lowered sigma further but left a memory of the previous decision over 400 ns and halved the preamplifier's bandwidth, so it was not kept.

Gate-level logic loses its state under a coarse step
----------------------------------------------------

The first supply bench ran the whole channel with the control logic as the kit's transistor-level cells, synthesised by ``synth/sas_ctrl.tcl``. Under ``method=gear`` with a 20 ns step the sequencer entered its first cycle and then lost its state: every bit of the one-hot state register went low and the conversion never ended. The same netlist, written out as Verilog and run in Icarus with the kit's functional cell models against the logic bench, converts. With the trapezoidal method, reltol 1e-4 and a 0.5 ns step the state holds in ngspice too, but 3 us took about 15 CPU minutes, so a whole conversion at 5 uS would have taken about two and a half CPU hours.

The ``supply`` bench now splits the conversion in two. ``benches/channel.sp`` runs the conversion at 5 uS with the logic in ``d_cosim`` and measures the current of the amplifier, the cell, the comparator and the switch drivers. ``benches/supply_logic.sp`` runs the gate-level logic alone for 3.8 us with the 0.5 ns step, the switch drivers as its load on their own supply, and a comparator that answers high four times. It gives the logic's charge over sample and transfer and over one cycle, and ``tools/channel_runs.py`` adds them up over the cycles of the 5 uS code. At tt a 1 ns step with reltol 1e-3 read the logic's charge 11 to 15% high against the 0.5 ns step with reltol 1e-4, and gear with a 1 ns step 2 to 4% low, so the 0.5 ns step was kept (420 CPU seconds alone at tt).

Dummy switches driven from the main gate
----------------------------------------

With the half-size dummies of each transmission gate driven from the same gate nodes as the switch, the dummies turned on before the switch had turned off, and the ``empty`` switch left a pedestal of -4.2 mV on ``dose``. Each dummy now has its own inverter from the switch's gate, so it turns on only after the switch is off.

Dead zone at mid-rail at ss_cold
--------------------------------

With nfet_01v8 devices in the transmission gates, at ss_cold and 1.62 V neither device of the ``share`` switch conducted well near 0.85 to 1.0 V, and the share did not settle in 100 ns in the middle of the range. The NMOS devices are now nfet_01v8_lvt, and the wide switches are repeated instances of one gate.

Error budget against the step bench
-----------------------------------

``model/error_budget.py`` put the dosing unit at 40 fF less its parasitics. The first step run with a 40 fF dosing unit gave 2.26 to 2.32%, because the switch overlaps and the channel charge of ``share`` add more capacitance to ``dose`` than the budget had estimated. The dosing unit is drawn at 4.01 x 4.01 um (34.8 fF), which centres the step at 1.97 to 2.02% at tt. With the six ``out`` gates it is drawn at 4.02 um, and the budget carries both sizes. The budget's V* from the ``empty`` pedestal was also low: the step bench fits 0.6 mV at tt and 1.3 mV at ff_hot against 0.2 mV, which stays on the pending list.

Storage capacitor short of the amplifier at ss_cold
---------------------------------------------------

The span from 5 to 50 uS read 122 at ss_cold. Short runs of the amplifier and the cell (``sample_hold`` bench) showed ``stor`` still 3 mV short of the amplifier at 5 uS when Sample ended. Near 0.9 V at 1.62 V and -20 C both devices of a transmission gate barely conduct, and the two ``out`` gates came to about 218 kOhm each, a time constant of 300 to 400 ns on the 2 pF. At 50 uS the p device conducts well and the loss was 0.3%, so the span widened by 3 codes. ``out`` now has six gates, and the dosing unit is drawn 4.02 um square to balance the extra gates on ``stor``. The span is 119 at ss_cold.

Channel charge of the out gates on stor
---------------------------------------

With six ``out`` gates, V0 at 2 and 5 uS came out 0.3 mV low at ff_hot and 0.22 mV low at tt. The gates leave their net channel charge on ``stor`` and ``bot`` as they open, and the preamplifier's bootstrapped input keeps part of it once ``ref`` closes, so the floating ``bot`` does not make it harmless. A 500 fF capacitor on ``bot`` did not help. An nfet_01v8_lvt (W=0.42, L=0.15) with source and drain on ``stor`` and its gate on ``ph_out_b`` takes the charge back, and V0 is within 0.1% of the two-gate design at tt and ff_hot.

Logic not found under a path with capitals
------------------------------------------

A copy of the project under ``/tmp/sA`` failed every whole-channel run with "Unable to open input file" for ``/tmp/sa/build/rtl/sas_ctrl_x1``: ngspice lowercases the path in ``d_cosim``'s ``sim_args``, quoted or not. ``tools/channel_runs.py`` now puts a link named ``project`` to the project in each run folder and the deck reaches the logic through it.

Comparator supply step at ss_cold
---------------------------------

The comparator's error from a 50 mV vdd edge 50 ns before a strobe was 0.90 mV at ss_cold against 0.15 mV at tt. The gain stage's tail source had 0.185 V across it at ss_cold, since the PMOS pair needs 1.18 V of gate drive there, so it sat near triode and its current followed the supply. The pair's gate capacitance carried the tail's jump onto the follower outputs, and the storage side, a floating island of ``stor`` and ``bot``, moved with its follower and had not settled 50 ns later. Moving the tail source and bias diode onto a quiet supply, or replacing the tail with an ideal source, halved the error; the follower cascodes, the latch and the input pair's bulk were not the path. The tail source and its diode are now eight times wider at the same current, so the tail stays saturated, and the follower cascodes are four times wider, which leaves the followers more drain voltage and lowers ``stor``'s capacitance at 1.41 V.

Several other fixes were tried first. A native cascode on the follower flattened ``stor``'s capacitance but sat in deep triode and passed vdd straight onto the follower drains. A shorter, wider gain pair of the same area cut the error to 0.33 mV but dropped the step to 1.85% at tt, from latch kickback through its gate-drain overlap. A 2 pF capacitor from the tail to vss, and a narrower or a longer tail source, each made the error worse. A 2 pF MIM capacitor from the PMOS bias to vdd brought the error at ss_cold down to 0.40 mV, but the comparator's offset at ff_hot grew to 3.20 mV and -2.62 mV at 3 sigma over two seeds of 30 samples (2.23 and -2.27 mV without it), so it was left out.

Comparator supply step through the floating stor
------------------------------------------------

On the extracted core (commit f52f093) the comparator's threshold moved by -0.19, -0.18 and -0.26 mV at tt, ss_cold and ff_hot after a rising 50 mV vdd edge 50 ns before the strobe, with ``stor`` floating. With ``stor`` held through 1 kOhm, as ``vth`` is by its source, it moved by only 0.021, 0.014 and 0.033 mV. ``stor``'s own coupling to vdd (0.86, -0.27 and 1.58 fF from ``stor_vdd``) accounts for about 0.02, -0.01 and 0.05 mV of the difference, so most of it was neither. The edge kicks the gain stage's tail by about 7 mV, and the PMOS pair's gate capacitance carries the kick onto both follower outputs, which take tens of ns to settle. The gate of the ``vth`` follower is held by its source, so that follower recovers in full. The gate of the ``stor`` follower floats and is tied to the follower's source by a gate capacitance comparable to the storage (``stor`` rose by half of its follower's 5 mV kick), so that follower recovers only in part. At the strobe the two follower outputs differed by 0.2 mV, which the bench read as a threshold step.

``vth`` now reaches its follower through a 0.25 MOhm res_high_po with 2.05 pF of MIM to vss inside the core (0.5 us), so both follower gates see the same impedance over the 50 ns and the disturbance stays common mode. The error with ``stor`` floating is then 0.008, 0.008 and 0.031 mV. A trial with an ideal 10 pF capacitor from the tail to vss brought it only to 0.11 mV at tt.

Planted fault out of date
-------------------------

The dosing unit was redrawn at 4.02 um, and the planted fault, a patch of the old 4.01 um line, no longer applied. The patch is now made against the current line. A dry run of the patch (``patch --dry-run``) found it before the sign-off run.

Filtered well supply sagging at ff_hot
--------------------------------------

A filtered copy of vdd for the wells and dummy drives of the cell's switches (ripple, attempt 3) dropped by 76 mV at ff_hot through its 1 MOhm resistor. The off current of the 24 dummy-drive devices at L=0.15 ran through it. At L=0.5 the drop was 0.16 mV. The filtered supply was not kept, because it left the ripple row where it was.

Coupling bench reading zero
---------------------------

The first ``stor_vdd`` bench printed 0 fF, because its node ``stor`` was a new top-level node and not the core's internal ``stor``. The bench now holds ``xdut.stor`` through 1 Ohm and reads the current from the voltage across it.

Supply bench past its time limit in CI
--------------------------------------

In the first CI run with the ``supply`` bench its gate-level logic run had not finished after 20 minutes, while alone it took 518 CPU seconds, since every other bench was running beside it. The logic run now starts its conversion half a microsecond earlier and ends at 3.8 us instead of 4.8 us, and the bench is allowed 30 minutes.

Common-mode loop of the preamplifier at 40 degrees
--------------------------------------------------

Once the loop bench broke the preamplifier's common-mode loop at the gates of its load pair, it read 51 dB of loop gain, a crossover at 7.7 MHz and 40 degrees of margin at tt. The pole at ``out_cm`` (two 226 kOhm resistors against the gate capacitance of the L=12 loads) sits below a second pole at the outputs. A 0.2 pF MIM capacitor across each common-mode resistor adds a zero near the crossover, and the margin is now 67.4 to 68.6 degrees at every corner. For the differential signal each output sees 0.2 pF more, which slows the preamplifier to about 57 ns, still well inside the 150 ns between the start of ``share`` and the strobe.

A first version of the bench combined the two injections with the current ratio's sign reversed, and read 217 degrees. A loop of known gain and poles showed the error, and the sign is now that of the return current over the forward current, both leaving the injection point. That loop is now a test (``tests/test_loop_runs.py`` with ``tests/cases/cm_loop_toy.cir``): the bench's own control block must give its 52.6 degrees within 1 degree, and the reversed sign gives 56.8.

Power-up with the electrode attached
------------------------------------

The first power-up run ramped the supply, references and far electrode from 0 V and started a conversion 2.05, 4.05 and 21.05 us after the ramp ended. The codes came back as 201, and the run started 21.05 us after the ramp ended did not finish. The skin capacitance of the electrode model (47 nF) starts uncharged and must reach 0.4 V through the 1 kOhm series resistance, which asks 400 uA of the amplifier. Its output current limit then keeps V0 at the rail for about a millisecond. This is the electrode's settling, not the channel's, so ``powerup_tia`` now measures it on the amplifier alone (V0 within 0.1 % after 1.11 ms at ss_cold), and the whole-channel ``powerup`` bench leaves the skin capacitance out to show the channel's own start-up.

Comparator offset at ff_hot after the switch change
---------------------------------------------------

With the low-threshold switches and the common-mode lead capacitors in the netlist, the project's own row on the comparator's offset read -2.90 to 2.85 mV at ff_hot (30 samples) against +-2.5 mV. Runs with the old cell, the new cell, and with and without the lead capacitors gave sigmas of 0.70 to 0.98 mV, because every added device shifts the mismatch draw of the rest, and showed that the design had had no margin. The preamplifier's gain is only about 20 (the 226 kOhm common-mode resistors load its outputs), so the StrongARM's own offset of about 10 mV counted for 0.5 mV. The latch's input pair is now 16 um2 (W=16, L=1), the cross-coupled pairs larger and the tail wider, and the schematic reads -2.46 to 2.32 mV. On the extracted core the mean moves by -0.22 mV and the row is missed again (pending).

Dosing unit against the MIM corner
----------------------------------

The first drawing of the cell brought ``dose`` 25 um down to the switch row between vss shields, which put 13.5 fF of wiring on it against the schematic's 0.3 fF estimate, and the extracted step read 2.41 to 2.64 %. Shrinking the dosing unit to 3.30 um centred tt at 1.99 % but left 1.89 % at ss_cold and 2.11 % at ff_hot. The kit's cap corner moves the MIM units by 11.5 % and leaves the extracted wiring and the junctions alone, so the step follows the corner in proportion to how much more fixed capacitance the dosing unit carries than the storage does. ``share`` and ``empty`` now sit under the array beside the dosing unit, and ``dose`` rises through one via stack, which brought its wiring to 6.75 fF and the spread to 1.9414 to 2.0590 %.

That via stack first failed DRC, since metal3 must keep 1.34 um from a MIM of another net and the channels between units looked too narrow. Both decks measure that rule from the capacitor layer rather than from the metal3 bottom plate, and counted that way a 0.5 um landing fits in a channel with room on both sides.

Coupling of stor to vdd on the extracted core
---------------------------------------------

``stor_vdd`` reads 21.1 fF at tt on the extracted core against 11.6 fF on the schematic, and the ripple row went from 1, 2 and 2 codes to 3, 3 and 4. The extraction adds 3.2 fF of wiring from ``stor`` to vdd, 3.3 fF to the preamplifier's filtered supply and some through the drivers' nets. No fix is in place, and the row stays pending.

Model one code low
------------------

The first model bench at tt gave 10 and 55 at 2 and 5 uS against 11 and 56 from the transistor channel. The model took its threshold offset from the ``offset`` bench, where ``out`` stays closed and a source holds ``stor`` through the decision, so the latch's kick back onto the input is absorbed (+0.003 mV). In a conversion ``stor`` floats at every strobe. The comparator deck ``cmp_supply_step`` opens ``out`` before its strobe and finds the threshold at -0.31 mV, and with that figure the model gives 11, 56, 90, 125 and 171, matching the transistor codes at 2, 5 and 50 uS. The model now takes its threshold from that deck.

Measures on expressions in the model's front deck
-------------------------------------------------

The first front deck measured ``find v(a) - v(b)`` directly and, in a second try, inside a ``foreach`` loop. ngspice rejects the first ("bad syntax of WHEN") and fails the second silently, printing empty figures while ngspice still exits with 0. Each difference is now its own vector made with ``let`` before the measure, and ``tools/model_runs.py`` fails on any missing or empty figure.

Icarus and the reset test
-------------------------

Around the model, the reset test reported an unknown output after a reset in the middle of a conversion while every output it printed was 0 or 1. Icarus 13's ``$isunknown`` of the concatenated outputs returned true there. The test now reads the reduction XOR of the outputs, which is x for any unknown or floating bit, and it still counts three unknowns when a copy of the logic resets ``ph_in`` to x.

Amplifier ceiling that never appeared
-------------------------------------

The first ``tia_ceiling`` deck looked for the conductance at which V0 per unit of skin current fell 2 % below its value at 5 uS, and found none up to 160 uS. V0 is the skin current times Rf whatever the amplifier does, so that ratio cannot move. When the amplifier runs out of headroom it is ``elec`` that leaves vcm and the skin current that falls short. The deck now compares the current with the one that would flow with ``elec`` at vcm. An earlier try that changed the skin resistor with ``alter`` between operating points failed because each ``op`` opens a new plot in which the loop's vectors are not defined, so the deck sweeps the far electrode in one ``dc`` instead.

Over-range in the model's quiet code
------------------------------------

The model's ``quiet_code``, which the logic bench uses as the expected code, counted up to 224 shares before calling a conversion over-range. ``sas_ctrl`` decides at its 224th strobe, with the count at 223, so a level that stays above the threshold for exactly 224 strobes gave 224 from the model against 255 from the logic. No bench level hit that case. The loop now stops at 223, as the logic does.

Filter capacitor shorted to its own bottom plate
------------------------------------------------

The first drawing of the switch supply filter joined the four MIM units' top plates with metal4 bars across the units. Each generated unit brings its bottom plate up to a metal4 strip on its right side, so the bars landed on the strips and LVS found ``vdd_sw`` merged with vss. The top plates now join down each column on metal4 and across on metal5.

One switch supply for every gate
--------------------------------

The first cut put the wells and dummy drives of all five gates on one filtered supply, ``vdd_sw`` (0.91 MOhm, 3.6 pF). A run of ``step_short`` at ff_hot with ``vdd_sw`` saved showed it 113 mV below vdd from the inverters' leakage, and then sagging by a further 77 mV over the first 5 us of the count, because the dummy drives of ``share`` and ``empty`` draw about 0.1 uA on average while they switch every cycle. With about 10 fF from ``stor`` to ``vdd_sw`` that sag is about 0.35 mV on ``stor``, a code at 2 uS. ``share`` and ``empty`` now have their own filter, ``vdd_pair``, with a lower resistance (0.28 MOhm) so that their current sags it by 31 mV, settled within about 3 us.

Resistor with both ends on one side
-----------------------------------

``vdd_pair``'s resistor was first drawn as eight segments joined alternately at the bottom and the top. With an even count both free ends sit at the top, so the end meant for the capacitor was left open and LVS counted one resistor too many. The resistor has nine segments of 34 um now.

Island of stor plates
---------------------

To keep the vdd_pair line clear of ``stor``, the plates under the array were first left unjoined between rows 2 and 3 on the left. The only tie of the plates to ``stor`` is at column 2 of row 0, and the right-hand block reaches it only through those columns, so every plate above row 2 floated, LVS still passed (a floating net has no device), and the step rose to 2.31 % at tt. The extracted netlist showed it as an unnamed metal2 net. The joints are back, and the four crossings over the vdd_pair line add about 0.2 fF from ``stor`` to ``vdd_pair``. The planted fault ``stor_plates_left_floating.patch`` repeats the slip at the tie itself.

Two filters joined by a riser
-----------------------------

The metal4 risers from the upper vcm decoupling units, which became part of ``vdd_pair``'s filter, crossed ``vdd_sw``'s metal4 run to the left edge, and LVS merged the two supplies. ``vdd_sw`` now runs on metal5 there.

Out's charge counted twice by the model
---------------------------------------

With the charge-return device gone, the ``model`` bench read 2 codes low at tt and 4 at ff_hot against the transistor conversions (``signoff run`` on 11cfd43). ``cmp_supply_step``, from which the model takes its threshold, charged ``stor`` through ``out`` and reported the threshold as the level before ``out`` opened, so the 1.1 mV that ``out`` leaves on ``stor`` as it opens (ff_hot) was in the threshold and again in the held V0 from ``model_front.sp``. The deck now reads the threshold on ``stor`` itself after ``out`` has opened, and prints that charge as ``out_charge_mv``. The model then agrees within 1 code at every corner.

A breakpoint printed twice
--------------------------

Trial runs of the ``step`` and ``vstar_parts`` decks failed in their readers with "time does not increase": ngspice had written two points of one breakpoint whose times print alike at nine digits. The readers now keep the later of two points at one printed time and still fail on a time that goes back (``drop_repeated_times`` in ``tools/step.py``, with tests).

Out leaking into stor at the low supply
---------------------------------------

At ff, 1.62 V and 70 C the step above 200 mV read 2.388 % on the extracted core, and the local step fell along the ramp from 1.69 % at the top to 1.12 % near 280 mV, so ``stor`` was being charged from somewhere. Its capacitance was not the cause. ``stor_cv`` put the whole of ``stor`` within 7.3 fF over 0.85 to 1.41 V at that corner, and the input follower was saturated at 1.41 V (Vds 0.43 V against a Vdsat of 0.15 V). The charge came from the amplifier output, which stays at the sampled voltage while the cell counts, through the open ``out`` gates. Their low-threshold p devices have their gates on ``vdd_sw``, which sits 64 mV below vdd from leakage at that corner and dips by about 100 mV more just after Sample. That left the gate only 0.05 to 0.15 V above a 1.41 V source, and the three devices passed 7.5 to 14 nA into ``stor`` during the ramp and 22 nA at the operating point. When the stand-in amplifier output was made to follow ``stor`` after Sample (a netlist edit), the local step was flat at 1.98 to 2.01 %.

``out`` is now three ``sas_tgate_out`` gates. Each keeps the low-threshold n device and has a standard pfet_01v8 of L 0.18 um with dummies of the same type, drawn in the slot of the old gate. A device of L 0.18 um leaks 11 pA with its gate at the dipped ``vdd_sw`` (L 0.15 um leaks 680 pA), and the DC current into ``stor`` is now -22 pA. The step above 200 mV reads 1.964 % at ff, 1.62 V and 70 C, and ``stor`` spans 8.0 fF there and 19.8 fF at ss, 1.62 V, -20 C with res and cap low. The cost is on-resistance at ss_cold. Near 0.93 V neither device is far above threshold, and three gates read 61 kOhm at worst against 3.5 kOhm before. At ss_cold ``sample_hold`` now holds V0 0.41, 0.64 and 0.06 % lower than before at 2, 5 and 50 uS, (a netlist edit with L 0.15 um put about half of the 5 uS loss in the charge that ``out`` leaves as it opens and most of the rest in the amplifier's V0 at the end of Sample), and the span from 5 to 50 uS moves by 0.44 code from sampling alone against 0.14 code before. The amplifier's phase margin at ss_cold is unchanged (86.4 degrees at worst).

Widening the gate does not win that back. The standard pfet's threshold rises with its length, so a longer device is slower for its width. In a sweep of the bare devices at ss_cold, three gates of W 8 um at L 0.25 um read 84 kOhm at worst, and W 12 um at L 0.18 um still 26 kOhm. The switch row also takes a device of at most 2.4 um, because its height is shared by every switch and the preamplifier starts 5.5 um to the right of the cell. Gates of W 2.4 um with dummies of 1.2 um read 52 kOhm at worst at ss_cold, passed the core's sign-off and kept the DC current into ``stor`` at -22 pA, but the model still read 14 against 16 on transistors at 2 uS (sample gain 0.9816), so we kept W 2 um.

Most of the loss at 2 and 5 uS is charge, not settling. At 0.87 V the three gates read 13 kOhm, a time constant of 35 ns. On the schematic at ss_cold, ``sample_hold`` held V0 2.45 % low at 2 uS with the present gate, 2.54 % with W 2.4 um, 4.1 % with an n device of W 8 um and 5.6 % with both devices at W 8 um (netlist edits), against 2.16 % with the old low-threshold gate. A wider n device leaves more charge on ``stor`` as ``out`` opens, and a standard p device near its threshold carries too little channel charge to balance it.

Systematic offset of the mirrored latch
---------------------------------------

The first drawing of the latch as a mirror image about its tail read +0.19, +0.13 and +0.29 mV of offset at tt, ss_cold and ff_hot on the extracted core with mismatch off, against -0.04, +0.02 and -0.12 mV on the schematic. The old latch with the new preamplifier read -0.06 and -0.12 mV at tt and ff_hot, and the new latch with the old preamplifier +0.21 mV at tt, so the latch was the cause. Its extracted wiring had 0.45 fF more from ``out_a`` to the two node nets than from ``out_b``, since both node tracks crossed the drains of M6 and neither crossed those of M7, and 0.07 fF more from ``out_b`` to ``strobe_b``, where ``out_b`` changed tracks over the tail's gate on the axis. On the latch alone 0.07 fF from ``out_b`` to ``strobe_b`` moves its threshold by 2.7 mV, about 0.11 mV at ``stor``. M7's drains now face M6's, the node tracks run past both M7 halves, and the tail's gate drops to ``strobe_b`` 0.8 um either side of the axis. The drawing now reads -0.021, +0.002 and -0.061 mV (``doc/extraction.rst``).

Threshold search lost in two mismatch samples
---------------------------------------------

With the out pair and the hold pair on neighbouring tracks between the rows, 1.77 fF from ``out_a`` to ``hold_b`` and from ``out_b`` to ``hold``, 2 of the 60 runs of the offset bench at tt and ff_hot (commit 4271a8c) found no crossing in their ramp. A rerun of one of them with a wider ramp gave a different first search decision from the same deck, a search result of +0.53 mV against -1.22 mV, and its ramp crossed at +0.64 mV. The single-strobe decision thus depended on the state in which the operating point left the latch, and the SR latch swings the hold pair from rail to rail beside the out pair. This path was not isolated further. ``strobe_b`` now runs between the two pairs, which brings each coupling between them to 0.29 to 0.33 fF, and none of the 60 runs on commit 00efe13 failed.

Switch supply's recovery missing from the model
-----------------------------------------------

After the core gained its ``vth`` filter and the split switch supplies, the ``model`` bench read 10 and 56 at 2 and 5 uS at tt against 12 and 57 from the transistors (commit c524e90, extracted core). We ran a copy of the channel deck by hand that saved ``stor``, ``vth_filt``, ``vcm``, ``vdd_sw`` and ``vdd_pair`` and read them 2 ns before every strobe of the 2 and 5 uS conversions.

The held V0 and the threshold were not the cause. 90 ns after ``ref`` closed ``stor`` held 19.606 and 49.144 mV above ``vcm``, against 19.611 and 49.148 mV from ``model_front.sp``. ``vcm`` sat at 0.85000 V, and ``vth_filt`` was within 7 uV of 16 mV above it at the last strobes (151 uV low at the first strobe of the 5 uS conversion, recovered within ten strobes).

The ramp was. The first shares left ``stor`` well above zeta x V(n) (a ratio of 0.9874 against zeta = 0.9804 at 2 uS), and the excess shrank through the count. ``vdd_sw`` loses about 30 mV at each of the opening of ``in``, the opening of ``out`` and the closing of ``ref``, and then recovers with a time constant of 2.2 us, and the excess in each cycle followed its rise at 6 to 7 uV a millivolt (about 14 fF from ``stor`` to ``vdd_sw``). Over a 2 uS conversion that adds about 0.6 mV to ``stor``, two codes at the threshold. The model had no such term, and in the step ramp the recovery is over long before the ramp reaches the low part.

Two smaller terms pointed the same way. The step ramp reads V(n) 380 ns into each cycle, 130 ns after the strobe, where ``stor`` still rings from the latch's kickback and lies about 0.25 mV below its level at the next strobe. So its V* below 50 mV (-0.64 mV) was 0.25 mV more negative than the channel's before the strobes (-0.39 mV over shares 40 to 57 at 5 uS). Also, ``stor`` is still settling when V0 is read 90 ns after ``ref`` closes, and it gains another 0.10 to 0.14 mV by the first strobe.

``benches/model_count.sp`` now runs the core with the amplifier stand-in held at 45 mV, as the amplifier holds its output at the sampled level while the cell counts, for 48 shares that all end above the threshold. ``tools/model_runs.py`` takes from it the recovery of ``vdd_sw`` on ``stor`` (its size and time constant), V* below 50 mV before the strobes and the settling after the reading of V0, and the model adds the recovery as it comes (``doc/model.rst``). At tt the deck gives a recovery of 0.71 mV with a time constant of 2.18 us, a settling of 0.14 mV and V* of -0.43 mV. Written out in Python with these parameters, the model's equations put ``stor`` at 15.973 and 15.666 mV at the last two strobes of the 2 uS conversion, where the channel has 15.973 and 15.666 mV. The ``step`` bench and its printed V* are unchanged.

The last part of the miss was in the model's V(0). The held V0 of the front deck is 0.9818, 0.9842 and 0.9895 of G x drive x Rt at 2, 5 and 50 uS at tt (0.9755, 0.9726 and 0.9815 at ss_cold), and the straight line through the three points, which the 50 uS point sets, put V(0) at 2 uS 0.06 mV low at tt and 0.18 mV low at ss_cold. The model now holds V0 on the parabola through the three points. The shortfall itself comes from Sample. Connecting the storage capacitor pulls the amplifier's V0 about 9 % down, and it recovers with a time constant of about 450 ns, so when ``in`` opens after 1 us it is still 0.3 mV short at 2 uS and tt (19.67 against 20.03 mV before Sample).

With those changes the model read 12 and 57 at tt and 16 and 61 at ss_cold, as the transistors do, but 8 and 53 at ff_hot against 6 and 51. The same hand-run copy of the channel deck at ff_hot showed ``stor`` at 16.045 mV above ``vcm`` at the last strobe that found it high and 15.766 mV at the one that found it low, so the threshold in the conversion lay between -0.23 and +0.05 mV from 16 mV. The model's offset was -0.51 mV, the comparator deck's threshold with ``stor`` floating. At tt and ss_cold the conversions put the threshold between -0.33 and -0.03 mV and between -0.32 and -0.01 mV, where the floating thresholds (-0.22 and -0.12 mV) lay inside and the held ones (+0.01 and -0.004 mV) just outside. At every corner the floating threshold lies off the held one by 0.49 to 0.56 of the step that ``out`` leaves on ``stor`` 120 ns before the deck's strobe (-0.43, -0.23 and -0.99 mV at tt, ss_cold and ff_hot). We read that as the preamplifier still following a recent step on ``stor``. In a conversion that step is the last share's drop, about 0.31 mV near the threshold and the same at every corner. The model now takes the held threshold as its offset and adds that lag times the last share's drop to ``stor`` at each strobe. The preamplifier's outputs were not saved in these runs, so the lag is inferred from the two thresholds and was not seen directly.

Supply edge just before in or out opens
---------------------------------------

With supply edges on and 5 ns before the falling clock edges, the ripple bench moved the 2 uS code by up to 5, 4 and 6 at tt, ss_cold and ff_hot on the extracted core (commit 9f453c4). A rising edge 5 ns before ``out`` opens read 7 against a quiet 12 at tt, and one 5 ns before ``in`` opens read 14. The edge lifted the gain stage's tail by about 6 mV through the tail source's drain junction and overlap, and the gain pair's gate capacitance carried it onto both follower outputs. Before ``in`` opens, the ``stor`` follower passed part of the step onto ``stor``, which the amplifier had not pulled back when ``in`` froze ``bot``, so V0 read 0.8 mV high. Before ``out`` opens, the follower's source settled back once ``stor`` floated and pulled ``stor`` and ``bot`` down by about 7 mV through the follower's gate capacitance. ``ref`` then returned ``bot`` to vcm, and ``stor`` minus ``bot`` was left 1.7 mV low.

The tail got 12 pF of MIM to vss, drawn right of the latch. A supply edge then moved it by 1.1 mV at tt and the ``stor`` follower's source by 0.7 mV. A 2 pF capacitor slowed the tail's recovery and made the edge before ``in`` worse, and 4 pF was enough at tt but not at ff_hot. A 30 ns filter on the tail source's supply and a cascode under the tail each only delayed the charge (``doc/attempts/ripple.rst``, attempts 6 to 8).

Supply edge tens of ns before out opens
---------------------------------------

With 12 pF on the gain stage's tail, a supply edge 20 to 80 ns before ``out`` opens still moved the 2 uS code by 2 at ff_hot: a rising edge 20 ns ahead read 4 against a quiet 6, and the held voltage was up to 1.22 codes off as the first strobe crossed half the supply (``ripple_window_rising`` on the extracted core of commit 2e90a25). No bench had put an edge there: ``ripple`` has its edges 50 ns ahead of ``out``, where the window benches' error of 1.03 codes read as one code, and ``ripple_early`` and ``ripple_falling`` 5 ns ahead and on the opening. The capacitor had made the tail's jump smaller but slower. The tail source's drain junction and overlap carry the edge onto the tail, and its bias ``pbias`` follows the edge only to within 1.1 mV and settles over about 150 ns, so the source gives less current all that time. The tail and, through the gain pair's gate capacitance, the follower outputs were still off when ``out`` opened: ``follow_p`` 0.70 mV low against a held ``stor``. Once ``stor`` floats, the follower's source recovers and carries ``stor`` with it through the follower's gate capacitance, which is near the storage capacitance.

Twelve nfet_01v8 gates of 20 x 20 um now sit under the twelve MIM units, from the tail to vss, which adds about 37 pF in inversion to the 12 pF of MIM (``doc/attempts/ripple.rst``, attempts 9 and 10). The ``ripple_window_rising`` and ``ripple_window_falling`` benches put one edge of each polarity at every 10 ns step from before ``in`` opens until ``ref`` closes and print the held voltage's error in codes beside the code.

The capacitance slowed power-up: the tail charged from its 12 uA source, and at ss_cold, where the amplifier's bias reaches the core only as the supply ramp ends, it took about 8 us, so a start 4.05 us after a 10 us ramp read one code low at tt and ss_cold. A start-up for the tail now charges it from vdd while the gain pair carries no current, sensed on the pair's common-mode node, and turns off once the pair conducts (``doc/attempts/ripple.rst``, attempt 11).

Held voltage read on the strobe's edge
--------------------------------------

The window benches first read the held voltage as the strobe crossed half the supply. For an edge on the opening of ``in`` the square's next edge falls on the strobe's clock edge, and it had moved ``stor`` by 0.6 mV by that instant, so the bench printed an error of 1.00 code at ss_cold where the held voltage itself was 0.07 mV off and the code did not move (hand run of the same deck with ``stor`` saved). ``benches/channel.sp`` now reads ``stor`` and vcm 3 ns before the strobe rises, before any supply edge on that clock edge reaches them.


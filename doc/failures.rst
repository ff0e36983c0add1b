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

Amplifier oscillates with Rf alone at low current
--------------------------------------------------

A transient of the amplifier alone with the electrode at 2 uS, Rf alone in the feedback and a 1 uA kick on ``inn`` rings up to about 170 mV peak to peak and does not die out, with the skin capacitance and without it. At 50 uS it settles. The loop bench reads the loop gain at the ``vcm`` pin, which also drives the cascode gates of the output mirror, and reported 72 to 100 degrees of margin. In the channel this leaves the amplifier oscillating in Idle, so each Sample starts from a different state and the sampled V0 settles with a tail of about 420 ns. At tt V0 comes out 1.4 mV high at 2 uS and 10 mV low at 50 uS at the end of Sample. This is still open.

Start racing the clock
----------------------

With the control logic as gate-level transistors the supply bench never ended its conversion. ``start`` rose and fell on rising clock edges, and the flops behind the clock buffer caught the falling edge, so the sequencer left Idle without entering Sample. The ``d_cosim`` benches had the same race, which the event order happened to settle. ``start`` now stays high across the rising edge at 1.1 us only, in every bench.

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

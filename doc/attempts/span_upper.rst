span_upper at ss_cold
=====================

Attempt 1
---------

Design: amplifier with the Miller capacitor on the driver gate through 40 kOhm, comparator with the W=24 L=6 follower sinks, cell as drawn for the step row. Run: ``signoff run signoff/sasskinlog.toml`` on the schematic, ``conversion`` bench at ss_cold.

Codes 13, 58 and 180 at 2, 5 and 50 uS, so the span from 5 to 50 uS is 122 against at most 121. At tt the span is 117 and at ff_hot 115. With the resistor about 10% high at ss_cold the ideal codes are 16, 62 and 178, so the 5 uS code reads four low and the 50 uS code two high. A threshold offset moves every code alike and leaves the span alone, so the miss points at V0 at 5 uS being about 4 mV low at ss_cold, or at a step below 2% over the top of the range (the step bench gives 1.949% there). Not yet diagnosed.

Attempt 2
---------

Design: as attempt 1, with six ``out`` gates in place of two, the dosing unit drawn 4.02 um square to balance the four extra gates on ``stor``, and an nfet_01v8_lvt (W=0.42, L=0.15) on ``stor`` driven from ``ph_out_b`` that takes back the channel charge of the ``out`` gates. Runs: ``signoff sim signoff/sasskinlog.toml conversion`` at each corner, ``step`` at each corner, and short runs of the amplifier and the cell with ideal phase sources (``sample_hold`` bench and hand runs on the step bench's timing), all on the schematic.

The short runs at ss_cold split the 6.1 codes above the ideal 116.3 as follows. The step sits below 2% over the range (1.950% at 1.40 V, about 1.965% from 0.9 to 1.3 V) and with V* of 0.36 mV this adds 2.4 codes. The amplifier has not fully settled when ``in`` opens (3.3% low at 5 uS, 2.3% low at 50 uS), which adds 0.7. The largest part, 3.0 codes, was ``stor`` lagging the amplifier through the two ``out`` gates. Near 0.9 V at 1.62 V and -20 C both devices of a gate barely conduct (about 218 kOhm each), so ``stor`` was still 3 mV short at 5 uS when Sample ended, while at 50 uS the p device conducts well and the loss is 0.3%. The preamplifier's input capacitance, which climbs from 20 to 44 fF at the top of the range, explains about 0.1 code.

With six gates the codes are 14, 61 and 180 at ss_cold (span 119), 10, 57 and 173 at tt (116, worst distance from the ideal 1) and 5, 51 and 167 at ff_hot (116). The step row still holds (1.948 to 1.982% at ss_cold, 1.970 to 2.019% at tt, 1.997 to 2.041% at ff_hot). The row is met at every corner on the schematic. The extra gates doubled the coupling from ``stor`` to vdd (12.1 fF at tt in a hand AC run), which is listed.

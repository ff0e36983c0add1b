span_upper at ss_cold
=====================

Attempt 1
---------

Design: amplifier with the Miller capacitor on the driver gate through 40 kOhm, comparator with the W=24 L=6 follower sinks, cell as drawn for the step row. Run: ``signoff run signoff/sasskinlog.toml`` on the schematic, ``conversion`` bench at ss_cold.

Codes 13, 58 and 180 at 2, 5 and 50 uS, so the span from 5 to 50 uS is 122 against at most 121. At tt the span is 117 and at ff_hot 115. With the resistor about 10% high at ss_cold the ideal codes are 16, 62 and 178, so the 5 uS code reads four low and the 50 uS code two high. A threshold offset moves every code alike and leaves the span alone, so the miss points at V0 at 5 uS being about 4 mV low at ss_cold, or at a step below 2% over the top of the range (the step bench gives 1.949% there). Not yet diagnosed.

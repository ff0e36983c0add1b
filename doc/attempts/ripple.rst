ripple at ss_cold
=================

Attempt 1
---------

Design: as in ``span_upper.rst``, attempt 1. Run: ``signoff run signoff/sasskinlog.toml`` on the schematic, ``ripple`` bench (2 uS from each of the ten starts of the ripple period, 5 uS from the two starts where ``in`` opens 50 ns after a supply edge).

At tt the code moves by 1 at most (met). At ss_cold it moves by 3 at 2 uS and by 2 at 5 uS against at most 1. The amplifier's sampled error 50 ns after a 50 mV supply edge is 0.12 mV at ss_cold (``tia_supply_step``), and the comparator's error from a supply edge 50 ns before a strobe on a floating ``stor`` is 0.90 mV at ss_cold (``cmp_supply_step``), which is most of a code at 2 uS. The coupling from ``stor`` to vdd (4.2 fF through the switches, 1.8 fF through the preamplifier, against 2 fF) is the likely path. The ff_hot figure is not recorded yet.

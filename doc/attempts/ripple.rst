ripple at ss_cold
=================

Attempt 1
---------

Design: as in ``span_upper.rst``, attempt 1. Run: ``signoff run signoff/sasskinlog.toml`` on the schematic, ``ripple`` bench (2 uS from each of the ten starts of the ripple period, 5 uS from the two starts where ``in`` opens 50 ns after a supply edge).

At tt the code moves by 1 at most (met). At ss_cold it moves by 3 at 2 uS and by 2 at 5 uS against at most 1. The amplifier's sampled error 50 ns after a 50 mV supply edge is 0.12 mV at ss_cold (``tia_supply_step``), and the comparator's error from a supply edge 50 ns before a strobe on a floating ``stor`` is 0.90 mV at ss_cold (``cmp_supply_step``), which is most of a code at 2 uS. The coupling from ``stor`` to vdd (4.2 fF through the switches, 1.8 fF through the preamplifier, against 2 fF) is the likely path. The ff_hot figure is not recorded yet.

Attempt 2
---------

Design: the cell with six ``out`` gates (``span_upper.rst``, attempt 2), and the comparator's gain-stage tail source and its bias diode eight times wider at the same current, with follower cascodes four times wider (``doc/failures.rst``, comparator supply step at ss_cold). Runs: ``signoff sim signoff/sasskinlog.toml ripple --corner ss_cold`` and ``cmp_supply_step`` at each corner, on the schematic.

The six ``out`` gates alone raised the comparator's supply-step error at ss_cold from 0.90 to 1.12 mV (0.25 mV at tt, 0.27 mV at ff_hot), since their p devices and wells add to the coupling of ``stor`` to vdd. With the wider tail source the error is 0.62 mV at ss_cold, 0.23 mV at tt and 0.24 mV at ff_hot, and the ripple row at ss_cold reads 2 codes (the 2 uS code moves from 12 to 15 about 14 on a quiet supply, the 5 uS code from 61 to 59 and 60). A 2 pF capacitor from the tail's bias to vdd brought the supply-step error down to 0.40 mV but left the ripple figure at 2 codes and broke the comparator's 3 sigma offset at ff_hot, so it was not kept. The row is still missed at ss_cold.

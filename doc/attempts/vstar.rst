V* of the serial cell
=====================

The plan holds V* under 0.2 mV at every corner (``doc/design_review.rst``, findings 6 and 31). The
figures below come from the ``step`` bench: ``vstar_mv`` is the intercept of the fit over the whole
ramp, and ``vstar_low_mv`` the intercept of the fit below 50 mV, which ``tools/step.py`` prints
beside it. A code counts the shares from V0 down to the threshold at about 16 mV, and a residue V*
at the voltage V moves it by V*/((1 - zeta) V^2) per volt of the ramp, so the part below 50 mV
carries about two thirds of a code's sensitivity and ``vstar_low_mv`` is the figure that moves
codes. The whole-ramp intercept also takes up the step's change over the range (1.98 % above
200 mV, 2.01 % between 50 and 200 mV at tt).

Attempt 1
---------

Design: the cell on its filtered supplies, ``vdd_sw`` and ``vdd_pair`` (``doc/design_review.rst``,
findings 26 and 27), with the 4.24 um dosing unit. Run: CI of 91e150a, extracted core.

``vstar_mv`` went from -0.80, -0.63 and -0.38 mV to -0.54, -0.30 and -0.13 mV at tt, ss_cold and
ff_hot. ``vstar_low_mv`` of the same design, from ``signoff sim signoff/sasskinlog.toml step
--corner tt,ss_cold,ff_hot`` on commit cd0dce9, is -0.49, -0.16 and -0.54 mV. Missed at tt and
ff_hot.

How the parts add up
--------------------

The ``vstar_parts`` design bench (``doc/design_benches.rst``) puts -2.66, -0.99 and -3.82 mV of V* in
the pedestal that ``empty`` leaves on ``dose``, and the ``step`` bench's waveforms show the same
pedestal (-2.66, -0.99 and -3.86 mV on ``dose`` just before ``share`` closes). The whole V* is only
a fifth of that, because ``share`` leaves a charge of the other sign on ``stor``. With C_d on
``dose`` and zeta = C_s / (C_s + C_d), a charge q_e left on ``dose`` by ``empty`` and a charge q_s
left on ``stor`` by ``share`` give V* = (q_e + q_s) / C_d. The two switches are the same gate with
the same drivers, and at the bottom of the range both open at about vcm. The part of their charge
that a dummy cannot take back, the uneven split of the channel between a small and a large side,
lands on the small side (``dose``) for ``empty`` and on the large side (``stor``) for ``share``, so
it cancels between them. What is left is what differs between the two: ``dose`` drifts back toward
vcm by 0.24 mV (tt) through the open ``empty`` gate in the 100 ns before ``share`` closes, and the
edges, the voltages and the nodes beside ``dose`` are not quite alike.

The trials below change the extracted netlist of the drawn core (commit cd0dce9, the folder that
``signoff sim signoff/sasskinlog.toml step`` leaves) with a text edit and run the ``step`` deck on it
with ngspice directly; none of them was drawn. The instance names are those of that extraction.

Attempt 2: empty as an n gate alone
-----------------------------------

Change: the p device of ``empty`` (X197) and its two p dummies (X128, X377) removed, and each main
device of ``share`` and ``empty`` split into two parallel W=0.42 devices. The idea was that ``empty``
always opens at vcm, where the low-threshold n device conducts, so that the order in which the n and
p devices of one gate open would no longer matter.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``step_high_pct``
     - 1.933
     - 1.764
     - 1.934
   * - ``vstar_low_mv``
     - +0.83
     - -0.10
     - +2.54

Rejected. At ss_cold the n device alone does not empty ``dose`` from the top of the range within
100 ns (its gate drive is 0.77 V above a source at 0.85 V when cold), and without the p junctions
the fixed capacitance on ``dose`` drops, so the step falls at every corner.

Attempt 3: p opens before n
---------------------------

Change: the n gate of ``share`` and ``empty`` driven through two inverters on ``vdd_pair`` inside the
core (the first at L=0.5), with the n dummies' drive taken from that gate, so that the p device and
both p dummies change state while the n device still conducts and the n gate swings to the same
rail as its dummies. The saved waveforms of the base design had shown the p device opening about
0.17 ns before the n device at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``vstar_mv``
     - +1.13
     - +0.25
     - +1.95
   * - ``vstar_low_mv``
     - +0.85
     - -0.08
     - +1.66

Rejected. The slower n edge from the inverters sends more of the n channel to the large side of each
switch, and the two switches no longer cancel. With the main devices also split into two W=0.42
devices the figures are +0.75, +0.11 and +1.57 mV.

Attempt 4: main devices on the dummies' width
---------------------------------------------

Change: each main n and p device of ``share`` and ``empty`` split into two parallel W=0.42 devices,
so that main and dummy are the same device at the same voltage and one is exactly twice the other.
``vstar_parts`` had shown 0.58 mV of the pedestal at tt coming from the n main device's width.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``vstar_mv``
     - -0.52
     - -0.24
     - -0.14
   * - ``vstar_low_mv``
     - -0.45
     - -0.17
     - -0.49

No gain worth a change to the drawn pair: the width mismatch moves ``share`` and ``empty`` alike, and
their parts cancel in V*.

Attempt 5: dummies on the drivers' rail
---------------------------------------

Change: as attempt 4, with ``vdd_pair`` tied to vdd, which removes its 30 to 40 mV of droop from the
dummy drives, so that each dummy's gate swings as far as its main device's gate. This is an upper
bound of what a stiffer ``vdd_pair`` could bring, not a design.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``vstar_mv``
     - -0.54
     - -0.26
     - -0.16
   * - ``vstar_low_mv``
     - -0.41
     - -0.15
     - -0.47

The same run of ``vstar_parts`` at tt (with attempt 2's ``empty``) shows the 31 to 36 pA drift in its
hold falling to 0.94 pA, so that drift is ``vdd_pair`` recovering after the switching stops, not
leakage.

Attempt 6: more decoupling on vcm
---------------------------------

Change: 1.6 pF more from vcm to vss inside the core, which doubles the decoupling that the cell's
supply filters took half of, to see whether the large side of ``empty`` sets its split.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``vstar_mv``
     - -0.59
     - -0.32
     - -0.19
   * - ``vstar_low_mv``
     - -0.56
     - -0.13
     - -0.57

No gain: the size of the large side does not set the residue.

Where it stands
---------------

After six attempts V* stays on the pending list with its best figure, attempt 1 as drawn:
``vstar_low_mv`` -0.49, -0.16 and -0.54 mV at tt, ss_cold and ff_hot (``vstar_mv`` -0.54, -0.30
and -0.13 mV). The residue is what is left of two charges of about 2.7 mV each (tt) that cancel to
within a fifth, so a fix has to make ``share`` and ``empty`` more alike or both much smaller, not
move one of them.

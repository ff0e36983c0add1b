* Two-pole loop of known gain for the common-mode loop bench: 40 dB, poles at 100 kHz and 10 MHz
.param cm_v=1 cm_i=0
e1 o1 0 b 0 -100
r1 o1 n1 1k
c1 n1 0 1.59155n
e2 o2 0 n1 0 1
r2 o2 a 1k
c2 a 0 14.9155p
cb b 0 1p
vcm_probe b a dc 0 ac {cm_v}
icm_probe 0 b dc 0 ac {cm_i}

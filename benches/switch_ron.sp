* On-resistance of each switch of the cell at the node voltages it passes

.include $ROOT/build/spice/sas_tgate.spice
.include $ROOT/build/spice/sas_tgate_lvt.spice
.include $ROOT/build/spice/sas_tgate_out.spice

vdd vdd 0 {vdd}
von on 0 {vdd}
voff on_b 0 0

* in and ref: three low-threshold gates each, bot at vcm
va1 a1 0 0.85
vb1 b1 0 0.8501
xin1 a1 b1 on on_b vdd 0 sas_tgate_lvt
xin2 a1 b1 on on_b vdd 0 sas_tgate_lvt
xin3 a1 b1 on on_b vdd 0 sas_tgate_lvt

* out: three gates from 0.85 to 1.41 V
va2 n2 0 0.85
vb2 b2 n2 1e-4
vt2 a2 n2 0
xout1 a2 b2 on on_b vdd 0 sas_tgate_out
xout2 a2 b2 on on_b vdd 0 sas_tgate_out
xout3 a2 b2 on on_b vdd 0 sas_tgate_out

* share and empty: one gate each
va3 n3 0 {0.85}
vb3 b3 n3 1e-4
vt3 a3 n3 0
xone a3 b3 on on_b vdd 0 sas_tgate

.control
set num_threads=1
op
let ron_ref_kohm = -1e-4/i(vb1)/1e3
let ron_in_kohm = ron_ref_kohm
let ron_empty_kohm = -1e-4/i(vb3)/1e3
alter va3 dc = 0.85
dc va2 0.85 1.41 0.01 va3 0.85 1.41 0.01
let ron_out_kohm = vecmax(-1e-4/i(vb2))/1e3
let ron_share_kohm = vecmax(-1e-4/i(vb3))/1e3
echo "ron_ref_kohm = $&op1.ron_ref_kohm"
echo "ron_in_kohm = $&op1.ron_in_kohm"
echo "ron_out_kohm = $&ron_out_kohm"
echo "ron_share_kohm = $&ron_share_kohm"
echo "ron_empty_kohm = $&op1.ron_empty_kohm"
.endc
.end

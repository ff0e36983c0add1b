* Written by tools/channel_decks.py; edit the generator, then run make decks
* sasskinlog span with the comparator threshold raised by 2.7 mV, as a part with a 3-sigma offset

.include $ROOT/build/spice/sasskinlog.top.spice

* Channel with its electrode and its own references
* The far electrode sits at vcm - 0.4 V, so skin current flows out of elec.
.subckt channel vdd vss ph_in ph_out ph_ref ph_share ph_empty strobe cmp g=2e-6 dvth=0
xdut vdd vss elec vcm vth ibias ph_in ph_out ph_ref ph_share ph_empty strobe cmp sasskinlog
vfar far vss dc 0.45
rseries far skin 1k
rskin skin elec {1/g - 1k}
cskin skin elec 47n
cpin elec vss 10p
vcm_src vcm_in vss dc 0.85
rvcm vcm_in vcm 1k
vth_src vth_in vss dc {0.866 + dvth}
rvth vth_in vth 1k
ibias_src vdd ibias dc 10u
.ends

vdd vdd 0 {vdd}
.csparam vsupply = {vdd}

* Clock, reset and start, through their source impedances
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 450n 0 451n {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0)
rstart start_src start 50

xc2 vdd 0 in_2 out_2 ref_2 share_2 empty_2 strobe_2 cmp_2 channel g=2e-6 dvth=2.7m
xc5 vdd 0 in_5 out_5 ref_5 share_5 empty_5 strobe_5 cmp_5 channel g=5e-6 dvth=2.7m

* Control logic, 2 copies of sas_ctrl in one d_cosim instance
aadc [clk rst_n start cmp_2 cmp_5]
+ [d_clk d_rst_n d_start d_cmp_2 d_cmp_5] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_clk d_rst_n d_start d_cmp_2 d_cmp_5]
+ [ d_in_2 d_out_2 d_ref_2 d_share_2 d_empty_2 d_strobe_2 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ d_eoc_2 d_busy_2 d_in_5 d_out_5 d_ref_5 d_share_5 d_empty_5 d_strobe_5 c5_7 c5_6 c5_5 c5_4 c5_3 c5_2
+ c5_1 c5_0 d_eoc_5 d_busy_5 ]
+ control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sas_ctrl_x2"]

* Phases into the channels, code and end of conversion out to be read
aphase
+ [ d_in_2 d_out_2 d_ref_2 d_share_2 d_empty_2 d_strobe_2 d_in_5 d_out_5 d_ref_5 d_share_5 d_empty_5
+ d_strobe_5 ]
+ [ in_2 out_2 ref_2 share_2 empty_2 strobe_2 in_5 out_5 ref_5 share_5 empty_5 strobe_5 ]
+ logic_out
aread
+ [ c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 d_eoc_2 c5_7 c5_6 c5_5 c5_4 c5_3 c5_2 c5_1 c5_0 d_eoc_5 ]
+ [ b2_7 b2_6 b2_5 b2_4 b2_3 b2_2 b2_1 b2_0 eoc_2 b5_7 b5_6 b5_5 b5_4 b5_3 b5_2 b5_1 b5_0 eoc_5 ]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.control
save b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b5_6 b5_7 eoc_2 eoc_5
.options method=gear
tran 20n 30u

* Codes, read once every conversion has ended
let half = vsupply/2
let last = length(time) - 1
let ended = 1
let ended = ended * (vecmax(v(eoc_2)) gt half)
let code_2 = floor((1*v(b2_0) + 2*v(b2_1) + 4*v(b2_2) + 8*v(b2_3) + 16*v(b2_4) + 32*v(b2_5) + 64*v(b2_6) + 128*v(b2_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_5)) gt half)
let code_5 = floor((1*v(b5_0) + 2*v(b5_1) + 4*v(b5_2) + 8*v(b5_3) + 16*v(b5_4) + 32*v(b5_5) + 64*v(b5_6) + 128*v(b5_7))[last]/vsupply + 0.5)
if ended = 0
  echo "error: a conversion did not end within the transient"
  quit 1
end

let span_2_5_offset = code_5 - code_2
echo "code_2 = $&code_2"
echo "code_5 = $&code_5"
echo "span_2_5_offset = $&span_2_5_offset"
.endc
.end

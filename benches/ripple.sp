* Written by tools/channel_decks.py; edit the generator, then run make decks
* sasskinlog ripple bench: 50 mVpp 1 MHz square on vdd, 2 uS started on each clock of its period,
* 5 uS on the two starts where the sample is taken 50 ns after a supply edge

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

* Quiet supply for the references, and one rippling supply for each delay
vdd vdd 0 {vdd}
.csparam vsupply = {vdd}
* Edges on rising clock edges, running from the start: delay k clocks is a phase of (k - 9) x 100 ns
vripple_0 vdd_0 0 pulse({vdd - 25m} {vdd + 25m} -900n 1n 1n 499n 1000n)
vripple_1 vdd_1 0 pulse({vdd - 25m} {vdd + 25m} -800n 1n 1n 499n 1000n)
vripple_2 vdd_2 0 pulse({vdd - 25m} {vdd + 25m} -700n 1n 1n 499n 1000n)
vripple_3 vdd_3 0 pulse({vdd - 25m} {vdd + 25m} -600n 1n 1n 499n 1000n)
vripple_4 vdd_4 0 pulse({vdd - 25m} {vdd + 25m} -500n 1n 1n 499n 1000n)
vripple_5 vdd_5 0 pulse({vdd - 25m} {vdd + 25m} -400n 1n 1n 499n 1000n)
vripple_6 vdd_6 0 pulse({vdd - 25m} {vdd + 25m} -300n 1n 1n 499n 1000n)
vripple_7 vdd_7 0 pulse({vdd - 25m} {vdd + 25m} -200n 1n 1n 499n 1000n)
vripple_8 vdd_8 0 pulse({vdd - 25m} {vdd + 25m} -100n 1n 1n 499n 1000n)
vripple_9 vdd_9 0 pulse({vdd - 25m} {vdd + 25m} 0n 1n 1n 499n 1000n)

* Clock, reset and start, through their source impedances
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 450n 0 451n {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0)
rstart start_src start 50

xcr2_0 vdd_0 0 in_r2_0 out_r2_0 ref_r2_0 share_r2_0 empty_r2_0 strobe_r2_0 cmp_r2_0 channel g=2e-6
xcr2_1 vdd_1 0 in_r2_1 out_r2_1 ref_r2_1 share_r2_1 empty_r2_1 strobe_r2_1 cmp_r2_1 channel g=2e-6
xcr2_2 vdd_2 0 in_r2_2 out_r2_2 ref_r2_2 share_r2_2 empty_r2_2 strobe_r2_2 cmp_r2_2 channel g=2e-6
xcr2_3 vdd_3 0 in_r2_3 out_r2_3 ref_r2_3 share_r2_3 empty_r2_3 strobe_r2_3 cmp_r2_3 channel g=2e-6
xcr2_4 vdd_4 0 in_r2_4 out_r2_4 ref_r2_4 share_r2_4 empty_r2_4 strobe_r2_4 cmp_r2_4 channel g=2e-6
xcr2_5 vdd_5 0 in_r2_5 out_r2_5 ref_r2_5 share_r2_5 empty_r2_5 strobe_r2_5 cmp_r2_5 channel g=2e-6
xcr2_6 vdd_6 0 in_r2_6 out_r2_6 ref_r2_6 share_r2_6 empty_r2_6 strobe_r2_6 cmp_r2_6 channel g=2e-6
xcr2_7 vdd_7 0 in_r2_7 out_r2_7 ref_r2_7 share_r2_7 empty_r2_7 strobe_r2_7 cmp_r2_7 channel g=2e-6
xcr2_8 vdd_8 0 in_r2_8 out_r2_8 ref_r2_8 share_r2_8 empty_r2_8 strobe_r2_8 cmp_r2_8 channel g=2e-6
xcr2_9 vdd_9 0 in_r2_9 out_r2_9 ref_r2_9 share_r2_9 empty_r2_9 strobe_r2_9 cmp_r2_9 channel g=2e-6
xcq2 vdd 0 in_q2 out_q2 ref_q2 share_q2 empty_q2 strobe_q2 cmp_q2 channel g=2e-6
xcr5_3 vdd_3 0 in_r5_3 out_r5_3 ref_r5_3 share_r5_3 empty_r5_3 strobe_r5_3 cmp_r5_3 channel g=5e-6
xcr5_8 vdd_8 0 in_r5_8 out_r5_8 ref_r5_8 share_r5_8 empty_r5_8 strobe_r5_8 cmp_r5_8 channel g=5e-6
xcq5 vdd 0 in_q5 out_q5 ref_q5 share_q5 empty_q5 strobe_q5 cmp_q5 channel g=5e-6

* Control logic, 14 copies of sas_ctrl in one d_cosim instance
aadc [clk rst_n start cmp_r2_0 cmp_r2_1 cmp_r2_2 cmp_r2_3 cmp_r2_4 cmp_r2_5 cmp_r2_6 cmp_r2_7 cmp_r2_8 cmp_r2_9 cmp_q2 cmp_r5_3 cmp_r5_8 cmp_q5]
+ [d_clk d_rst_n d_start d_cmp_r2_0 d_cmp_r2_1 d_cmp_r2_2 d_cmp_r2_3 d_cmp_r2_4 d_cmp_r2_5 d_cmp_r2_6 d_cmp_r2_7 d_cmp_r2_8 d_cmp_r2_9 d_cmp_q2 d_cmp_r5_3 d_cmp_r5_8 d_cmp_q5] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_clk d_rst_n d_start d_cmp_r2_0 d_cmp_r2_1 d_cmp_r2_2 d_cmp_r2_3 d_cmp_r2_4 d_cmp_r2_5 d_cmp_r2_6 d_cmp_r2_7 d_cmp_r2_8 d_cmp_r2_9 d_cmp_q2 d_cmp_r5_3 d_cmp_r5_8 d_cmp_q5]
+ [ d_in_r2_0 d_out_r2_0 d_ref_r2_0 d_share_r2_0 d_empty_r2_0 d_strobe_r2_0 cr2_0_7 cr2_0_6 cr2_0_5
+ cr2_0_4 cr2_0_3 cr2_0_2 cr2_0_1 cr2_0_0 d_eoc_r2_0 d_busy_r2_0 d_in_r2_1 d_out_r2_1 d_ref_r2_1
+ d_share_r2_1 d_empty_r2_1 d_strobe_r2_1 cr2_1_7 cr2_1_6 cr2_1_5 cr2_1_4 cr2_1_3 cr2_1_2 cr2_1_1
+ cr2_1_0 d_eoc_r2_1 d_busy_r2_1 d_in_r2_2 d_out_r2_2 d_ref_r2_2 d_share_r2_2 d_empty_r2_2
+ d_strobe_r2_2 cr2_2_7 cr2_2_6 cr2_2_5 cr2_2_4 cr2_2_3 cr2_2_2 cr2_2_1 cr2_2_0 d_eoc_r2_2 d_busy_r2_2
+ d_in_r2_3 d_out_r2_3 d_ref_r2_3 d_share_r2_3 d_empty_r2_3 d_strobe_r2_3 cr2_3_7 cr2_3_6 cr2_3_5
+ cr2_3_4 cr2_3_3 cr2_3_2 cr2_3_1 cr2_3_0 d_eoc_r2_3 d_busy_r2_3 d_in_r2_4 d_out_r2_4 d_ref_r2_4
+ d_share_r2_4 d_empty_r2_4 d_strobe_r2_4 cr2_4_7 cr2_4_6 cr2_4_5 cr2_4_4 cr2_4_3 cr2_4_2 cr2_4_1
+ cr2_4_0 d_eoc_r2_4 d_busy_r2_4 d_in_r2_5 d_out_r2_5 d_ref_r2_5 d_share_r2_5 d_empty_r2_5
+ d_strobe_r2_5 cr2_5_7 cr2_5_6 cr2_5_5 cr2_5_4 cr2_5_3 cr2_5_2 cr2_5_1 cr2_5_0 d_eoc_r2_5 d_busy_r2_5
+ d_in_r2_6 d_out_r2_6 d_ref_r2_6 d_share_r2_6 d_empty_r2_6 d_strobe_r2_6 cr2_6_7 cr2_6_6 cr2_6_5
+ cr2_6_4 cr2_6_3 cr2_6_2 cr2_6_1 cr2_6_0 d_eoc_r2_6 d_busy_r2_6 d_in_r2_7 d_out_r2_7 d_ref_r2_7
+ d_share_r2_7 d_empty_r2_7 d_strobe_r2_7 cr2_7_7 cr2_7_6 cr2_7_5 cr2_7_4 cr2_7_3 cr2_7_2 cr2_7_1
+ cr2_7_0 d_eoc_r2_7 d_busy_r2_7 d_in_r2_8 d_out_r2_8 d_ref_r2_8 d_share_r2_8 d_empty_r2_8
+ d_strobe_r2_8 cr2_8_7 cr2_8_6 cr2_8_5 cr2_8_4 cr2_8_3 cr2_8_2 cr2_8_1 cr2_8_0 d_eoc_r2_8 d_busy_r2_8
+ d_in_r2_9 d_out_r2_9 d_ref_r2_9 d_share_r2_9 d_empty_r2_9 d_strobe_r2_9 cr2_9_7 cr2_9_6 cr2_9_5
+ cr2_9_4 cr2_9_3 cr2_9_2 cr2_9_1 cr2_9_0 d_eoc_r2_9 d_busy_r2_9 d_in_q2 d_out_q2 d_ref_q2 d_share_q2
+ d_empty_q2 d_strobe_q2 cq2_7 cq2_6 cq2_5 cq2_4 cq2_3 cq2_2 cq2_1 cq2_0 d_eoc_q2 d_busy_q2 d_in_r5_3
+ d_out_r5_3 d_ref_r5_3 d_share_r5_3 d_empty_r5_3 d_strobe_r5_3 cr5_3_7 cr5_3_6 cr5_3_5 cr5_3_4
+ cr5_3_3 cr5_3_2 cr5_3_1 cr5_3_0 d_eoc_r5_3 d_busy_r5_3 d_in_r5_8 d_out_r5_8 d_ref_r5_8 d_share_r5_8
+ d_empty_r5_8 d_strobe_r5_8 cr5_8_7 cr5_8_6 cr5_8_5 cr5_8_4 cr5_8_3 cr5_8_2 cr5_8_1 cr5_8_0
+ d_eoc_r5_8 d_busy_r5_8 d_in_q5 d_out_q5 d_ref_q5 d_share_q5 d_empty_q5 d_strobe_q5 cq5_7 cq5_6 cq5_5
+ cq5_4 cq5_3 cq5_2 cq5_1 cq5_0 d_eoc_q5 d_busy_q5 ]
+ control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sas_ctrl_x14"]

* Phases into the channels, code and end of conversion out to be read
aphase
+ [ d_in_r2_0 d_out_r2_0 d_ref_r2_0 d_share_r2_0 d_empty_r2_0 d_strobe_r2_0 d_in_r2_1 d_out_r2_1
+ d_ref_r2_1 d_share_r2_1 d_empty_r2_1 d_strobe_r2_1 d_in_r2_2 d_out_r2_2 d_ref_r2_2 d_share_r2_2
+ d_empty_r2_2 d_strobe_r2_2 d_in_r2_3 d_out_r2_3 d_ref_r2_3 d_share_r2_3 d_empty_r2_3 d_strobe_r2_3
+ d_in_r2_4 d_out_r2_4 d_ref_r2_4 d_share_r2_4 d_empty_r2_4 d_strobe_r2_4 d_in_r2_5 d_out_r2_5
+ d_ref_r2_5 d_share_r2_5 d_empty_r2_5 d_strobe_r2_5 d_in_r2_6 d_out_r2_6 d_ref_r2_6 d_share_r2_6
+ d_empty_r2_6 d_strobe_r2_6 d_in_r2_7 d_out_r2_7 d_ref_r2_7 d_share_r2_7 d_empty_r2_7 d_strobe_r2_7
+ d_in_r2_8 d_out_r2_8 d_ref_r2_8 d_share_r2_8 d_empty_r2_8 d_strobe_r2_8 d_in_r2_9 d_out_r2_9
+ d_ref_r2_9 d_share_r2_9 d_empty_r2_9 d_strobe_r2_9 d_in_q2 d_out_q2 d_ref_q2 d_share_q2 d_empty_q2
+ d_strobe_q2 d_in_r5_3 d_out_r5_3 d_ref_r5_3 d_share_r5_3 d_empty_r5_3 d_strobe_r5_3 d_in_r5_8
+ d_out_r5_8 d_ref_r5_8 d_share_r5_8 d_empty_r5_8 d_strobe_r5_8 d_in_q5 d_out_q5 d_ref_q5 d_share_q5
+ d_empty_q5 d_strobe_q5 ]
+ [ in_r2_0 out_r2_0 ref_r2_0 share_r2_0 empty_r2_0 strobe_r2_0 in_r2_1 out_r2_1 ref_r2_1 share_r2_1
+ empty_r2_1 strobe_r2_1 in_r2_2 out_r2_2 ref_r2_2 share_r2_2 empty_r2_2 strobe_r2_2 in_r2_3 out_r2_3
+ ref_r2_3 share_r2_3 empty_r2_3 strobe_r2_3 in_r2_4 out_r2_4 ref_r2_4 share_r2_4 empty_r2_4
+ strobe_r2_4 in_r2_5 out_r2_5 ref_r2_5 share_r2_5 empty_r2_5 strobe_r2_5 in_r2_6 out_r2_6 ref_r2_6
+ share_r2_6 empty_r2_6 strobe_r2_6 in_r2_7 out_r2_7 ref_r2_7 share_r2_7 empty_r2_7 strobe_r2_7
+ in_r2_8 out_r2_8 ref_r2_8 share_r2_8 empty_r2_8 strobe_r2_8 in_r2_9 out_r2_9 ref_r2_9 share_r2_9
+ empty_r2_9 strobe_r2_9 in_q2 out_q2 ref_q2 share_q2 empty_q2 strobe_q2 in_r5_3 out_r5_3 ref_r5_3
+ share_r5_3 empty_r5_3 strobe_r5_3 in_r5_8 out_r5_8 ref_r5_8 share_r5_8 empty_r5_8 strobe_r5_8 in_q5
+ out_q5 ref_q5 share_q5 empty_q5 strobe_q5 ]
+ logic_out
aread
+ [ cr2_0_7 cr2_0_6 cr2_0_5 cr2_0_4 cr2_0_3 cr2_0_2 cr2_0_1 cr2_0_0 d_eoc_r2_0 cr2_1_7 cr2_1_6 cr2_1_5
+ cr2_1_4 cr2_1_3 cr2_1_2 cr2_1_1 cr2_1_0 d_eoc_r2_1 cr2_2_7 cr2_2_6 cr2_2_5 cr2_2_4 cr2_2_3 cr2_2_2
+ cr2_2_1 cr2_2_0 d_eoc_r2_2 cr2_3_7 cr2_3_6 cr2_3_5 cr2_3_4 cr2_3_3 cr2_3_2 cr2_3_1 cr2_3_0
+ d_eoc_r2_3 cr2_4_7 cr2_4_6 cr2_4_5 cr2_4_4 cr2_4_3 cr2_4_2 cr2_4_1 cr2_4_0 d_eoc_r2_4 cr2_5_7
+ cr2_5_6 cr2_5_5 cr2_5_4 cr2_5_3 cr2_5_2 cr2_5_1 cr2_5_0 d_eoc_r2_5 cr2_6_7 cr2_6_6 cr2_6_5 cr2_6_4
+ cr2_6_3 cr2_6_2 cr2_6_1 cr2_6_0 d_eoc_r2_6 cr2_7_7 cr2_7_6 cr2_7_5 cr2_7_4 cr2_7_3 cr2_7_2 cr2_7_1
+ cr2_7_0 d_eoc_r2_7 cr2_8_7 cr2_8_6 cr2_8_5 cr2_8_4 cr2_8_3 cr2_8_2 cr2_8_1 cr2_8_0 d_eoc_r2_8
+ cr2_9_7 cr2_9_6 cr2_9_5 cr2_9_4 cr2_9_3 cr2_9_2 cr2_9_1 cr2_9_0 d_eoc_r2_9 cq2_7 cq2_6 cq2_5 cq2_4
+ cq2_3 cq2_2 cq2_1 cq2_0 d_eoc_q2 cr5_3_7 cr5_3_6 cr5_3_5 cr5_3_4 cr5_3_3 cr5_3_2 cr5_3_1 cr5_3_0
+ d_eoc_r5_3 cr5_8_7 cr5_8_6 cr5_8_5 cr5_8_4 cr5_8_3 cr5_8_2 cr5_8_1 cr5_8_0 d_eoc_r5_8 cq5_7 cq5_6
+ cq5_5 cq5_4 cq5_3 cq5_2 cq5_1 cq5_0 d_eoc_q5 ]
+ [ br2_0_7 br2_0_6 br2_0_5 br2_0_4 br2_0_3 br2_0_2 br2_0_1 br2_0_0 eoc_r2_0 br2_1_7 br2_1_6 br2_1_5
+ br2_1_4 br2_1_3 br2_1_2 br2_1_1 br2_1_0 eoc_r2_1 br2_2_7 br2_2_6 br2_2_5 br2_2_4 br2_2_3 br2_2_2
+ br2_2_1 br2_2_0 eoc_r2_2 br2_3_7 br2_3_6 br2_3_5 br2_3_4 br2_3_3 br2_3_2 br2_3_1 br2_3_0 eoc_r2_3
+ br2_4_7 br2_4_6 br2_4_5 br2_4_4 br2_4_3 br2_4_2 br2_4_1 br2_4_0 eoc_r2_4 br2_5_7 br2_5_6 br2_5_5
+ br2_5_4 br2_5_3 br2_5_2 br2_5_1 br2_5_0 eoc_r2_5 br2_6_7 br2_6_6 br2_6_5 br2_6_4 br2_6_3 br2_6_2
+ br2_6_1 br2_6_0 eoc_r2_6 br2_7_7 br2_7_6 br2_7_5 br2_7_4 br2_7_3 br2_7_2 br2_7_1 br2_7_0 eoc_r2_7
+ br2_8_7 br2_8_6 br2_8_5 br2_8_4 br2_8_3 br2_8_2 br2_8_1 br2_8_0 eoc_r2_8 br2_9_7 br2_9_6 br2_9_5
+ br2_9_4 br2_9_3 br2_9_2 br2_9_1 br2_9_0 eoc_r2_9 bq2_7 bq2_6 bq2_5 bq2_4 bq2_3 bq2_2 bq2_1 bq2_0
+ eoc_q2 br5_3_7 br5_3_6 br5_3_5 br5_3_4 br5_3_3 br5_3_2 br5_3_1 br5_3_0 eoc_r5_3 br5_8_7 br5_8_6
+ br5_8_5 br5_8_4 br5_8_3 br5_8_2 br5_8_1 br5_8_0 eoc_r5_8 bq5_7 bq5_6 bq5_5 bq5_4 bq5_3 bq5_2 bq5_1
+ bq5_0 eoc_q5 ]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

.control
save br2_0_0 br2_0_1 br2_0_2 br2_0_3 br2_0_4 br2_0_5 br2_0_6 br2_0_7 br2_1_0 br2_1_1 br2_1_2 br2_1_3
+ br2_1_4 br2_1_5 br2_1_6 br2_1_7 br2_2_0 br2_2_1 br2_2_2 br2_2_3 br2_2_4 br2_2_5 br2_2_6 br2_2_7
+ br2_3_0 br2_3_1 br2_3_2 br2_3_3 br2_3_4 br2_3_5 br2_3_6 br2_3_7 br2_4_0 br2_4_1 br2_4_2 br2_4_3
+ br2_4_4 br2_4_5 br2_4_6 br2_4_7 br2_5_0 br2_5_1 br2_5_2 br2_5_3 br2_5_4 br2_5_5 br2_5_6 br2_5_7
+ br2_6_0 br2_6_1 br2_6_2 br2_6_3 br2_6_4 br2_6_5 br2_6_6 br2_6_7 br2_7_0 br2_7_1 br2_7_2 br2_7_3
+ br2_7_4 br2_7_5 br2_7_6 br2_7_7 br2_8_0 br2_8_1 br2_8_2 br2_8_3 br2_8_4 br2_8_5 br2_8_6 br2_8_7
+ br2_9_0 br2_9_1 br2_9_2 br2_9_3 br2_9_4 br2_9_5 br2_9_6 br2_9_7 bq2_0 bq2_1 bq2_2 bq2_3 bq2_4 bq2_5
+ bq2_6 bq2_7 br5_3_0 br5_3_1 br5_3_2 br5_3_3 br5_3_4 br5_3_5 br5_3_6 br5_3_7 br5_8_0 br5_8_1 br5_8_2
+ br5_8_3 br5_8_4 br5_8_5 br5_8_6 br5_8_7 bq5_0 bq5_1 bq5_2 bq5_3 bq5_4 bq5_5 bq5_6 bq5_7 eoc_r2_0
+ eoc_r2_1 eoc_r2_2 eoc_r2_3 eoc_r2_4 eoc_r2_5 eoc_r2_6 eoc_r2_7 eoc_r2_8 eoc_r2_9 eoc_q2 eoc_r5_3
+ eoc_r5_8 eoc_q5
.options method=gear
tran 20n 30u

* Codes, read once every conversion has ended
let half = vsupply/2
let last = length(time) - 1
let ended = 1
let ended = ended * (vecmax(v(eoc_r2_0)) gt half)
let code_r2_0 = floor((1*v(br2_0_0) + 2*v(br2_0_1) + 4*v(br2_0_2) + 8*v(br2_0_3) + 16*v(br2_0_4) + 32*v(br2_0_5) + 64*v(br2_0_6) + 128*v(br2_0_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r2_1)) gt half)
let code_r2_1 = floor((1*v(br2_1_0) + 2*v(br2_1_1) + 4*v(br2_1_2) + 8*v(br2_1_3) + 16*v(br2_1_4) + 32*v(br2_1_5) + 64*v(br2_1_6) + 128*v(br2_1_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r2_2)) gt half)
let code_r2_2 = floor((1*v(br2_2_0) + 2*v(br2_2_1) + 4*v(br2_2_2) + 8*v(br2_2_3) + 16*v(br2_2_4) + 32*v(br2_2_5) + 64*v(br2_2_6) + 128*v(br2_2_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r2_3)) gt half)
let code_r2_3 = floor((1*v(br2_3_0) + 2*v(br2_3_1) + 4*v(br2_3_2) + 8*v(br2_3_3) + 16*v(br2_3_4) + 32*v(br2_3_5) + 64*v(br2_3_6) + 128*v(br2_3_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r2_4)) gt half)
let code_r2_4 = floor((1*v(br2_4_0) + 2*v(br2_4_1) + 4*v(br2_4_2) + 8*v(br2_4_3) + 16*v(br2_4_4) + 32*v(br2_4_5) + 64*v(br2_4_6) + 128*v(br2_4_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r2_5)) gt half)
let code_r2_5 = floor((1*v(br2_5_0) + 2*v(br2_5_1) + 4*v(br2_5_2) + 8*v(br2_5_3) + 16*v(br2_5_4) + 32*v(br2_5_5) + 64*v(br2_5_6) + 128*v(br2_5_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r2_6)) gt half)
let code_r2_6 = floor((1*v(br2_6_0) + 2*v(br2_6_1) + 4*v(br2_6_2) + 8*v(br2_6_3) + 16*v(br2_6_4) + 32*v(br2_6_5) + 64*v(br2_6_6) + 128*v(br2_6_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r2_7)) gt half)
let code_r2_7 = floor((1*v(br2_7_0) + 2*v(br2_7_1) + 4*v(br2_7_2) + 8*v(br2_7_3) + 16*v(br2_7_4) + 32*v(br2_7_5) + 64*v(br2_7_6) + 128*v(br2_7_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r2_8)) gt half)
let code_r2_8 = floor((1*v(br2_8_0) + 2*v(br2_8_1) + 4*v(br2_8_2) + 8*v(br2_8_3) + 16*v(br2_8_4) + 32*v(br2_8_5) + 64*v(br2_8_6) + 128*v(br2_8_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r2_9)) gt half)
let code_r2_9 = floor((1*v(br2_9_0) + 2*v(br2_9_1) + 4*v(br2_9_2) + 8*v(br2_9_3) + 16*v(br2_9_4) + 32*v(br2_9_5) + 64*v(br2_9_6) + 128*v(br2_9_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_q2)) gt half)
let code_q2 = floor((1*v(bq2_0) + 2*v(bq2_1) + 4*v(bq2_2) + 8*v(bq2_3) + 16*v(bq2_4) + 32*v(bq2_5) + 64*v(bq2_6) + 128*v(bq2_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r5_3)) gt half)
let code_r5_3 = floor((1*v(br5_3_0) + 2*v(br5_3_1) + 4*v(br5_3_2) + 8*v(br5_3_3) + 16*v(br5_3_4) + 32*v(br5_3_5) + 64*v(br5_3_6) + 128*v(br5_3_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_r5_8)) gt half)
let code_r5_8 = floor((1*v(br5_8_0) + 2*v(br5_8_1) + 4*v(br5_8_2) + 8*v(br5_8_3) + 16*v(br5_8_4) + 32*v(br5_8_5) + 64*v(br5_8_6) + 128*v(br5_8_7))[last]/vsupply + 0.5)
let ended = ended * (vecmax(v(eoc_q5)) gt half)
let code_q5 = floor((1*v(bq5_0) + 2*v(bq5_1) + 4*v(bq5_2) + 8*v(bq5_3) + 16*v(bq5_4) + 32*v(bq5_5) + 64*v(bq5_6) + 128*v(bq5_7))[last]/vsupply + 0.5)
if ended = 0
  echo "error: a conversion did not end within the transient"
  quit 1
end

* Worst shift against the same conversion without ripple, at 2 and 5 uS
let code_shift = 0
let worst_2 = 0
let shift = abs(code_r2_0 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
let shift = abs(code_r2_1 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
let shift = abs(code_r2_2 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
let shift = abs(code_r2_3 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
let shift = abs(code_r2_4 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
let shift = abs(code_r2_5 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
let shift = abs(code_r2_6 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
let shift = abs(code_r2_7 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
let shift = abs(code_r2_8 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
let shift = abs(code_r2_9 - code_q2)
if shift gt worst_2
  let worst_2 = shift
end
if worst_2 gt code_shift
  let code_shift = worst_2
end
let worst_5 = 0
let shift = abs(code_r5_3 - code_q5)
if shift gt worst_5
  let worst_5 = shift
end
let shift = abs(code_r5_8 - code_q5)
if shift gt worst_5
  let worst_5 = shift
end
if worst_5 gt code_shift
  let code_shift = worst_5
end
echo "code_r2_0 = $&code_r2_0"
echo "code_r2_1 = $&code_r2_1"
echo "code_r2_2 = $&code_r2_2"
echo "code_r2_3 = $&code_r2_3"
echo "code_r2_4 = $&code_r2_4"
echo "code_r2_5 = $&code_r2_5"
echo "code_r2_6 = $&code_r2_6"
echo "code_r2_7 = $&code_r2_7"
echo "code_r2_8 = $&code_r2_8"
echo "code_r2_9 = $&code_r2_9"
echo "code_q2 = $&code_q2"
echo "code_r5_3 = $&code_r5_3"
echo "code_r5_8 = $&code_r5_8"
echo "code_q5 = $&code_q5"
echo "code_shift_2 = $&worst_2"
echo "code_shift_5 = $&worst_5"
echo "code_shift = $&code_shift"
.endc
.end

* Gain error of back-to-back conversions: V0 held at each of repeated Samples against the first
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tclk=100n t_start=200n high={vdd} edge=1n
* Conversions as long as the code at 2 and 50 uS makes them (1.3 us + 0.4 us x (N + 1)), each
* followed by Idle with ref, share and empty closed until the next start
.param period_2=6.1u period_50=70.9u

* Front end at one conductance, gate drivers as in the top
.subckt front vdd vss in_logic out_logic ref_logic share_logic empty_logic gs=5e-6
iibias vdd ibias 10u
vvcm vcm_source vss 0.850
rvcm vcm_source vcm 1k
vvth vth_source vss 0.866
rvth vth_source vth 1k
xtia vdd vss ibias vcm elec out ibias_core sas_tia
xcore vdd vss ibias_core vcm vth elec out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b
+ ph_share ph_share_b ph_empty ph_empty_b strobe cmp sas_core
xload cmp vss vss vdd vdd cmp_load sky130_fd_sc_hd__inv_1

* electrode
vfar far vss 0.450
rseries far skin 1k
rskin skin elec {1/gs - 1k}
cskin skin elec 47n
cpad elec vss 10p

xbuf_in in_logic vss vss vdd vdd ph_in sky130_fd_sc_hd__buf_2
xinv_in in_logic vss vss vdd vdd ph_in_b sky130_fd_sc_hd__inv_2
xbuf_out out_logic vss vss vdd vdd ph_out sky130_fd_sc_hd__buf_2
xinv_out out_logic vss vss vdd vdd ph_out_b sky130_fd_sc_hd__inv_2
xbuf_ref ref_logic vss vss vdd vdd ph_ref sky130_fd_sc_hd__buf_2
xinv_ref ref_logic vss vss vdd vdd ph_ref_b sky130_fd_sc_hd__inv_2
xbuf_share share_logic vss vss vdd vdd ph_share sky130_fd_sc_hd__buf_2
xinv_share share_logic vss vss vdd vdd ph_share_b sky130_fd_sc_hd__inv_2
xbuf_empty empty_logic vss vss vdd vdd ph_empty sky130_fd_sc_hd__buf_2
xinv_empty empty_logic vss vss vdd vdd ph_empty_b sky130_fd_sc_hd__inv_2
xbuf_strobe vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
.ends

vdd vdd 0 {vdd}
vvss vss 0 0

* Sample and Transfer of each conversion, then Idle
.subckt phases in_logic out_logic ref_logic share_logic empty_logic period=6.1u
vin in_logic 0 pulse(0 {high} {t_start+tclk/2} {edge} {edge} {9*tclk-edge} {period})
vout out_logic 0 pulse(0 {high} {t_start+tclk/2} {edge} {edge} {10*tclk-edge} {period})
vref ref_logic 0 pulse({high} 0 {t_start} {edge} {edge} {12*tclk-edge} {period})
vshare share_logic 0 pulse({high} 0 {t_start} {edge} {edge} {13*tclk-edge} {period})
vempty empty_logic 0 pulse({high} 0 {t_start+12*tclk} {edge} {edge} {tclk-edge} {period})
.ends

xp2 in2 out2 ref2 share2 empty2 phases period={period_2}
xp50 in50 out50 ref50 share50 empty50 phases period={period_50}
x2 vdd vss in2 out2 ref2 share2 empty2 front gs=2e-6
x50 vdd vss in50 out50 ref50 share50 empty50 front gs=50e-6

.options method=gear reltol=1e-4 vntol=1u abstol=1p

.control
set num_threads=1
save v(x2.xcore.stor) v(x2.vcm) v(x50.xcore.stor) v(x50.vcm)
tran 2n 72.5u 0 5n
let held_2 = v(x2.xcore.stor) - v(x2.vcm)
let held_50 = v(x50.xcore.stor) - v(x50.vcm)

* held V0 just before share closes in the first and the eighth 2 uS conversion and in the
* first and second 50 uS conversion, with the gain error of the later one in percent
meas tran first_2 find held_2 at=1.49u
meas tran eighth_2 find held_2 at=44.19u
meas tran first_50 find held_50 at=1.49u
meas tran second_50 find held_50 at=72.39u
let error_2_pct = 100*(eighth_2/first_2 - 1)
let error_50_pct = 100*(second_50/first_50 - 1)
echo "error_8th_2us_pct = $&error_2_pct"
echo "error_2nd_50us_pct = $&error_50_pct"
.endc
.end

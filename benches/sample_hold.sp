* V0 held on stor after Sample and Transfer at 2, 5 and 50 uS, against the TIA output
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tclk=100n t_start=200n t_cycle={t_start + 13*tclk}
.param high={vdd} edge=1n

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

vvdd vdd 0 {vdd}
vvss vss 0 0

* Sample, Transfer and the idle ahead of the first share, timed as in benches/step.sp
vin_logic in_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+9.5*tclk} {high} {t_start+9.5*tclk+edge} 0)
vout_logic out_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+10.5*tclk} {high} {t_start+10.5*tclk+edge} 0)
vref_logic ref_logic 0 pwl(0 {high} {t_start} {high} {t_start+edge} 0
+ {t_start+12*tclk} 0 {t_start+12*tclk+edge} {high})
vshare_logic share_logic 0 pwl(0 {high} {t_start} {high} {t_start+edge} 0)
vempty_logic empty_logic 0 pwl(0 {high} {t_cycle-tclk} {high} {t_cycle-tclk+edge} 0)

x2 vdd vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
x5 vdd vss in_logic out_logic ref_logic share_logic empty_logic front gs=5e-6
x50 vdd vss in_logic out_logic ref_logic share_logic empty_logic front gs=50e-6

.options method=gear reltol=1e-4 vntol=1u abstol=1p

.control
set num_threads=1
save v(x2.out) v(x2.elec) v(x2.xcore.stor) v(x2.vcm) v(x5.out) v(x5.elec) v(x5.xcore.stor) v(x5.vcm)
+ v(x50.out) v(x50.elec) v(x50.xcore.stor) v(x50.vcm)
tran 1n 1.5u 0 2n

* V0 settled before Sample (G x 0.4 V x Rf at this corner), across the TIA as in opens, and on stor
* just before the first share, in mV
let across = 1000*(v(x2.out) - v(x2.elec))
let held = 1000*(v(x2.xcore.stor) - v(x2.vcm))
meas tran ideal_2_mv find across at=150n
meas tran tia_2_mv find across at=1.149u
meas tran held_2_mv find held at=1.49u
let tia_err_2_pct = 100*(tia_2_mv/ideal_2_mv - 1)
let held_err_2_pct = 100*(held_2_mv/ideal_2_mv - 1)
print tia_err_2_pct held_err_2_pct

let across = 1000*(v(x5.out) - v(x5.elec))
let held = 1000*(v(x5.xcore.stor) - v(x5.vcm))
meas tran ideal_5_mv find across at=150n
meas tran tia_5_mv find across at=1.149u
meas tran held_5_mv find held at=1.49u
let tia_err_5_pct = 100*(tia_5_mv/ideal_5_mv - 1)
let held_err_5_pct = 100*(held_5_mv/ideal_5_mv - 1)
print tia_err_5_pct held_err_5_pct

let across = 1000*(v(x50.out) - v(x50.elec))
let held = 1000*(v(x50.xcore.stor) - v(x50.vcm))
meas tran ideal_50_mv find across at=150n
meas tran tia_50_mv find across at=1.149u
meas tran held_50_mv find held at=1.49u
let tia_err_50_pct = 100*(tia_50_mv/ideal_50_mv - 1)
let held_err_50_pct = 100*(held_50_mv/ideal_50_mv - 1)
print tia_err_50_pct held_err_50_pct

* Span moved by sampling alone, in codes of 2 %
let span_shift_codes = ln((held_50_mv/held_5_mv)/(ideal_50_mv/ideal_5_mv))/ln(1.02)
print span_shift_codes
.endc
.end

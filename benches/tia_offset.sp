* Amplifier offset against the offset that reaches stor through Sample and Transfer, at 2 uS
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

.options method=gear reltol=1e-4 vntol=1u abstol=1p

.control
set num_threads=1
save v(x2.out) v(x2.elec) v(x2.xcore.stor) v(x2.vcm)
tran 1n 1.5u 0 2n

* The amplifier's offset is its input against vcm while it holds the skin current. The held
* voltage is compared with the voltage across Rf, which the offset moves only through the
* skin current.
let input = 1000*(v(x2.elec) - v(x2.vcm))
let across = 1000*(v(x2.out) - v(x2.elec))
let held = 1000*(v(x2.xcore.stor) - v(x2.vcm))
meas tran tia_offset_mv find input at=150n
meas tran across_mv find across at=150n
meas tran held_mv find held at=1.49u
let sampled_offset_mv = held_mv - across_mv
print tia_offset_mv sampled_offset_mv
.endc
.end

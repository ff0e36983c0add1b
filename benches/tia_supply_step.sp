* TIA sampled error after a vdd step, Sample phase at 2 uS
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param gskin=2e-6 t_edge=300n

* Two identical front ends, one on a stepped supply and one on a steady one, so the
* error is read against the same circuit without the step.
.subckt front vdd vss gs=2e-6
iibias vdd ibias 10u
vvcm vcm_source vss 0.850
rvcm vcm_source vcm 1k
vvth vth_source vss 0.866
rvth vth_source vth 1k
xtia vdd vss ibias vcm elec out ibias_core sas_tia
xcore vdd vss ibias_core vcm vth elec out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b
+ ph_share ph_share_b ph_empty ph_empty_b strobe cmp sas_core

* electrode
vfar far vss 0.450
rseries far skin 1k
rskin skin elec {1/gs - 1k}
cskin skin elec 47n
cpad elec vss 10p

* Sample: in, out and empty closed
xbuf_in vdd vss vss vdd vdd ph_in sky130_fd_sc_hd__buf_2
xinv_in vdd vss vss vdd vdd ph_in_b sky130_fd_sc_hd__inv_2
xbuf_out vdd vss vss vdd vdd ph_out sky130_fd_sc_hd__buf_2
xinv_out vdd vss vss vdd vdd ph_out_b sky130_fd_sc_hd__inv_2
xbuf_ref vss vss vss vdd vdd ph_ref sky130_fd_sc_hd__buf_2
xinv_ref vss vss vss vdd vdd ph_ref_b sky130_fd_sc_hd__inv_2
xbuf_share vss vss vss vdd vdd ph_share sky130_fd_sc_hd__buf_2
xinv_share vss vss vss vdd vdd ph_share_b sky130_fd_sc_hd__inv_2
xbuf_empty vdd vss vss vdd vdd ph_empty sky130_fd_sc_hd__buf_2
xinv_empty vdd vss vss vdd vdd ph_empty_b sky130_fd_sc_hd__inv_2
xbuf_strobe vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
.ends

vvss vss 0 0
vvdd_step vdd_step 0 pwl(0 {vdd} {t_edge} {vdd} {t_edge+1n} {vdd+0.05})
vvdd_steady vdd_steady 0 {vdd}
xstep vdd_step vss front gs={gskin}
xsteady vdd_steady vss front gs={gskin}

.control
save v(xstep.out) v(xstep.elec) v(xsteady.out) v(xsteady.elec)
tran 0.2n 1.4u 0 0.5n

* error across the storage path, in mV
let error_mv = 1000*((v(xstep.out) - v(xstep.elec)) - (v(xsteady.out) - v(xsteady.elec)))
let err_50ns_mv = -1e9
let err_450ns_mv = -1e9
meas tran err_50ns_mv find error_mv at=350n
meas tran err_150ns_mv find error_mv at=450n
meas tran err_250ns_mv find error_mv at=550n
meas tran err_350ns_mv find error_mv at=650n
meas tran err_450ns_mv find error_mv at=750n
meas tran err_550ns_mv find error_mv at=850n
meas tran err_650ns_mv find error_mv at=950n
meas tran err_750ns_mv find error_mv at=1050n
meas tran err_850ns_mv find error_mv at=1150n
meas tran err_950ns_mv find error_mv at=1250n
meas tran err_peak_mv max error_mv from=300n to=1.4u
meas tran err_trough_mv min error_mv from=300n to=1.4u
if err_50ns_mv < -1e8 or err_450ns_mv < -1e8
  echo "ERROR: sampled error not measured"
  quit 1
end

* settled point before the edge
let v0 = 1000*(v(xsteady.out) - v(xsteady.elec))
meas tran v0_mv find v0 at=290n

* The steady front end must stay still: a loop that rings by itself would make
* every figure above meaningless.
let steady_out_mv = 1000*v(xsteady.out)
meas tran steady_pp_mv pp steady_out_mv from=100n to=1.4u
if steady_pp_mv > 0.01
  echo "ERROR: the steady front end moves by itself"
  quit 1
end
.endc
.end

* Comparator offset, stor ramped through the closed out switch

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, bias and references
vdd vdd 0 {vdd}
ibias vdd ibias 5u
vvcm vcm_src 0 0.850
rvcm vcm_src vcm 1k
vvth vth_src 0 0.866
rvth vth_src vth 1k

* stor ramps from vth - 5 mV to vth + 5 mV, 0.04 mV a strobe
vramp ramp_src 0 pwl(0 0.861 1u 0.861 26u 0.871)
rramp ramp_src tia_out 1k
rtia_in vcm tia_in 1k

* static phases: out and ref closed, in, share and empty open
vhigh high_in 0 {vdd}
vlow low_in 0 0
xbuf_out high_in 0 0 vdd vdd ph_out sky130_fd_sc_hd__buf_2
xinv_out high_in 0 0 vdd vdd ph_out_b sky130_fd_sc_hd__inv_2
xbuf_ref high_in 0 0 vdd vdd ph_ref sky130_fd_sc_hd__buf_2
xinv_ref high_in 0 0 vdd vdd ph_ref_b sky130_fd_sc_hd__inv_2
xbuf_in low_in 0 0 vdd vdd ph_in sky130_fd_sc_hd__buf_2
xinv_in low_in 0 0 vdd vdd ph_in_b sky130_fd_sc_hd__inv_2
xbuf_share low_in 0 0 vdd vdd ph_share sky130_fd_sc_hd__buf_2
xinv_share low_in 0 0 vdd vdd ph_share_b sky130_fd_sc_hd__inv_2
xbuf_empty low_in 0 0 vdd vdd ph_empty sky130_fd_sc_hd__buf_2
xinv_empty low_in 0 0 vdd vdd ph_empty_b sky130_fd_sc_hd__inv_2

* strobe at 10 MHz, high for 50 ns
vstrobe strobe_in 0 pulse(0 {vdd} 40n 1n 1n 49n 100n)
xbuf_strobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xdut vdd 0 ibias vcm vth tia_in tia_out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b ph_share ph_share_b
+ ph_empty ph_empty_b strobe cmp sas_core
xload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save cmp xdut.stor vth strobe
tran 0.5n 26u
* the first strobe after the ramp starts must read 0, else no crossing is seen
meas tran cmp_start find v(cmp) at=1.085u
meas tran t_first when v(cmp)=0.9 rise=1 td=1.1u
meas tran stor_at find v(xdut.stor) at=t_first
meas tran vth_at find v(vth) at=t_first
if cmp_start > 0.9
  echo "error: cmp is already high at the start of the ramp"
  quit 1
end
let offset_mv = (stor_at - vth_at)*1e3
let decision_ns = (t_first - 40n - 100n*floor((t_first - 40n)/100n))*1e9
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
.endc
.end

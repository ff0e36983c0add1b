* Comparator offset, stor ramped through the closed out switch

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, bias and references
vdd vdd 0 {vdd}
ibias vdd ibias 5u
vvcm vcm_src 0 0.850
rvcm vcm_src vcm 1k
vvth vth_src 0 0.866
rvth vth_src vth 1k

* stor is a search level plus a slow ramp that starts at 0.3 us
vlevel level 0 0.866
vramp ramp_src level pwl(0 0 0.3u 0 6.3u 0.6m)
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

* strobe every 400 ns as in a conversion, high for 50 ns
* The latch's reset kicks stor and vth by tens of mV and they take longer than 50 ns to settle,
* so a 10 MHz strobe would decide on what is left of the last kick.
vstrobe strobe_in 0 pulse(0 {vdd} 40n 1n 1n 49n 400n)
xbuf_strobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xdut vdd 0 ibias vcm vth tia_in tia_out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b ph_share ph_share_b
+ ph_empty ph_empty_b strobe cmp sas_core
xload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_2

* At the default reltol a decision within 0.3 mV of the threshold flips with the time step.
.options method=gear reltol=1e-4

.control
set num_threads=1
save cmp xdut.stor vth_src

* coarse search: one strobe after each operating point, +-16 mV in nine halvings
let low = -16m
let high = 16m
let step = 0
while step < 9
  let middle = (low + high)/2
  let level = 0.866 + middle
  alter vlevel dc = $&level
  tran 2n 0.1u
  meas tran cmp_search find v(cmp) at=95n
  if cmp_search > 0.9
    let high = middle
  else
    let low = middle
  end
  destroy
  let step = step + 1
end

* fine ramp from 0.3 mV below the search result, 0.04 mV a strobe
let level = 0.866 + (low + high)/2 - 0.3m
alter vlevel dc = $&level
* The run stops at the first decision of the ramp; what is read below lies before it
stop when time > 0.3u when v(cmp) > 0.9
tran 5n 6.3u
let t_first = -1
meas tran cmp_start find v(cmp) at=0.295u
meas tran t_first when v(cmp)=0.9 rise=1 td=0.3u
if cmp_start > 0.9
  echo "error: cmp is already high at the start of the ramp"
  quit 1
end
if t_first < 0.3u
  echo "error: cmp never rose during the ramp"
  quit 1
end
if t_first < 0.5u
  echo "error: cmp rose at the first strobe of the ramp, so the crossing may lie below it"
  quit 1
end

* stor is read at the edge of the deciding strobe, before its kick, against the vth source
let strobe_count = floor((t_first - 40n)/400n)
let t_strobe = 40n + 400n*strobe_count
meas tran stor_at find v(xdut.stor) at=$&t_strobe
meas tran vth_at find v(vth_src) at=$&t_strobe
let offset_mv = (stor_at - vth_at)*1e3
let decision_ns = (t_first - t_strobe)*1e9
let search_mv = (low + high)/2*1e3
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
echo "search_mv = $&search_mv"
.endc
.end

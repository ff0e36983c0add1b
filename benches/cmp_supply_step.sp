* Comparator threshold moved by a 50 mV vdd edge 50 ns before the strobe

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply with a 50 mV edge at 90 ns, centred on vdd as the ripple is, set per case below
vsupply vdd_dc 0 {vdd}
vstep vdd vdd_dc pwl(0 0 90n 0 91n 0)
ibias vdd ibias 5u
vvcm vcm_src 0 0.850
rvcm vcm_src vcm 1k
vvth vth_src 0 0.866
rvth vth_src vth 1k

* stor is charged to the search level through out, which opens at 20 ns
vlevel level 0 0.866
rlevel level tia_out 1k
rtia_in vcm tia_in 1k

* Holding sources on stor and on vth behind the core's filter, open while they float. Closed, they
* drive both inputs through 1 kOhm, so both settle alike after the edge and what stays is the
* comparator's own error.
vhold hold 0 0.866
rhold hold xdut.stor 1e12
vhold_vth hold_vth 0 0.866
rhold_vth hold_vth xdut.vth_filt 1e12

* Pause phase: ref closed, in, share and empty open, every driver on vdd
vhigh high_in 0 {vdd}
vlow low_in 0 0
vout_in out_in 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xbuf_out out_in 0 0 vdd vdd ph_out sky130_fd_sc_hd__buf_2
xinv_out out_in 0 0 vdd vdd ph_out_b sky130_fd_sc_hd__inv_2
xbuf_ref high_in 0 0 vdd vdd ph_ref sky130_fd_sc_hd__buf_2
xinv_ref high_in 0 0 vdd vdd ph_ref_b sky130_fd_sc_hd__inv_2
xbuf_in low_in 0 0 vdd vdd ph_in sky130_fd_sc_hd__buf_2
xinv_in low_in 0 0 vdd vdd ph_in_b sky130_fd_sc_hd__inv_2
xbuf_share low_in 0 0 vdd vdd ph_share sky130_fd_sc_hd__buf_2
xinv_share low_in 0 0 vdd vdd ph_share_b sky130_fd_sc_hd__inv_2
xbuf_empty low_in 0 0 vdd vdd ph_empty sky130_fd_sc_hd__buf_2
xinv_empty low_in 0 0 vdd vdd ph_empty_b sky130_fd_sc_hd__inv_2

* one strobe at 140 ns, high for 50 ns
vstrobe strobe_in 0 pulse(0 {vdd} 140n 1n 1n 49n 1u)
xbuf_strobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xdut vdd 0 ibias vcm vth tia_in tia_out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b ph_share ph_share_b
+ ph_empty ph_empty_b strobe cmp sas_core
xload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_2

* At the default reltol a decision within 0.3 mV of the threshold flips with the time step.
.options method=gear reltol=1e-4

.control
set num_threads=1
save cmp v(xdut.stor) v(xdut.vth_filt)

* Threshold at a steady vdd, then after a rising and a falling edge, first with stor floating as in
* a conversion, each by 12 halvings over +-8 mV of the level that out leaves on stor.
let thresholds = vector(3)
let moves = vector(3)
let vth_moves = vector(3)
let case = 0
foreach sign 0 1 -1
  let after = 25m*$sign
  let before = -after
  alter vstep pwl = [ 0 $&before 90n $&before 91n $&after ]
  let low = -8m
  let high = 8m
  let step = 0
  while step < 12
    let middle = (low + high)/2
    let level = 0.866 + middle
    alter vlevel dc = $&level
    alter vhold dc = $&level
    tran 1n 0.2u
    meas tran cmp_end find v(cmp) at=195n
    meas tran stor_strobe find v(xdut.stor) at=139n
    meas tran vth_strobe find v(xdut.vth_filt) at=139n
    if cmp_end > 0.9
      let high = middle
    else
      let low = middle
    end
    let moves[$&case] = stor_strobe - level
    let vth_moves[$&case] = vth_strobe
    destroy
    let step = step + 1
  end
  if high - low > 0.01m
    echo "error: the search did not close"
    quit 1
  end
  if abs(low) > 7.9m
    echo "error: the threshold is outside the search range"
    quit 1
  end
  let thresholds[$&case] = (low + high)/2
  let case = case + 1
end

* The threshold is read on stor, after the charge that out leaves as it opens, since the held V0
* of a conversion already carries that charge.
let level = 0.866 + thresholds[0]
alter vstep pwl = [ 0 0 90n 0 91n 0 ]
alter vlevel dc = $&level
alter vhold dc = $&level
tran 1n 0.2u
meas tran stor_held find v(xdut.stor) at=130n
set held = $&stor_held
destroy
let threshold_mv = ($held - 0.866)*1e3
let out_charge_mv = ($held - level)*1e3

* Then with stor held, in narrower windows: +-2 mV about the floating threshold on stor at a steady
* vdd (10 halvings), and +-1 mV about that held threshold after each edge (9 halvings).
alter rhold r = 1k
alter rhold_vth r = 1k
let held_thresholds = vector(3)
let centre = $held - 0.866
let width = 2m
let halvings = 10
let case = 0
foreach sign 0 1 -1
  let after = 25m*$sign
  let before = -after
  alter vstep pwl = [ 0 $&before 90n $&before 91n $&after ]
  let low = centre - width
  let high = centre + width
  let step = 0
  while step < halvings
    let middle = (low + high)/2
    let level = 0.866 + middle
    alter vlevel dc = $&level
    alter vhold dc = $&level
    tran 1n 0.2u
    meas tran cmp_end find v(cmp) at=195n
    if cmp_end > 0.9
      let high = middle
    else
      let low = middle
    end
    destroy
    let step = step + 1
  end
  if high - low > 0.01m
    echo "error: the held search did not close"
    quit 1
  end
  if abs((low + high)/2 - centre) > width - 0.01m
    echo "error: the held threshold is outside its search window"
    quit 1
  end
  let held_thresholds[$&case] = (low + high)/2
  let centre = held_thresholds[0]
  let width = 1m
  let halvings = 9
  let case = case + 1
end
alter rhold r = 1e12
alter rhold_vth r = 1e12

let error_rise_mv = (thresholds[1] - thresholds[0])*1e3
let error_fall_mv = (thresholds[2] - thresholds[0])*1e3
let error_mv = abs(error_rise_mv)
if abs(error_fall_mv) > error_mv
  let error_mv = abs(error_fall_mv)
end
let held_threshold_mv = held_thresholds[0]*1e3
let own_rise_mv = (held_thresholds[1] - held_thresholds[0])*1e3
let own_fall_mv = (held_thresholds[2] - held_thresholds[0])*1e3
let own_mv = abs(own_rise_mv)
if abs(own_fall_mv) > own_mv
  let own_mv = abs(own_fall_mv)
end
let stor_part_rise_mv = error_rise_mv - own_rise_mv
let stor_part_fall_mv = error_fall_mv - own_fall_mv
let stor_part_mv = abs(stor_part_rise_mv)
if abs(stor_part_fall_mv) > stor_part_mv
  let stor_part_mv = abs(stor_part_fall_mv)
end
let stor_move_rise_mv = (moves[1] - moves[0])*1e3
let stor_move_fall_mv = (moves[2] - moves[0])*1e3
let vth_move_rise_mv = (vth_moves[1] - vth_moves[0])*1e3
let vth_move_fall_mv = (vth_moves[2] - vth_moves[0])*1e3
echo "threshold_mv = $&threshold_mv"
echo "out_charge_mv = $&out_charge_mv"
echo "error_rise_mv = $&error_rise_mv"
echo "error_fall_mv = $&error_fall_mv"
echo "error_mv = $&error_mv"
echo "held_threshold_mv = $&held_threshold_mv"
echo "own_rise_mv = $&own_rise_mv"
echo "own_fall_mv = $&own_fall_mv"
echo "own_mv = $&own_mv"
echo "stor_part_rise_mv = $&stor_part_rise_mv"
echo "stor_part_fall_mv = $&stor_part_fall_mv"
echo "stor_part_mv = $&stor_part_mv"
echo "stor_move_rise_mv = $&stor_move_rise_mv"
echo "stor_move_fall_mv = $&stor_move_fall_mv"
echo "vth_move_rise_mv = $&vth_move_rise_mv"
echo "vth_move_fall_mv = $&vth_move_fall_mv"
.endc
.end

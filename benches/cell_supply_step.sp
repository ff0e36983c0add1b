* Error of bot and stor at the strobe after a 50 mV vdd edge at the start of each phase of a cycle
* Phase timing as in benches/step.sp: first share at 1.5 us, cycles of 400 ns. The edge falls in the
* second cycle, on the clock edge that starts share, pause, empty or the last pause.

.param tclk=100n t_start=200n t_cycle={t_start + 13*tclk} v_top=1.41
.param high={vdd} edge=1n

* supplies, references, bias
vvdd vdd_dc 0 {vdd}
vstep vdd vdd_dc pwl(0 -25m 1n -25m)
vvss vss 0 0
vvcm vcm_source 0 0.850
rvcm vcm_source vcm 1k
vvth vth_source 0 0.866
rvth vth_source vth 1k
iibias vdd ibias 5u

* TIA stand-in: output at the top of the range, input at vcm
vtia_out tia_out_source 0 {v_top}
rtia_out tia_out_source tia_out 300
vtia_in tia_in_source 0 0.850
rtia_in tia_in_source tia_in 300

* logic-level phases (high closes the switch)
vin_logic in_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+9.5*tclk} {high} {t_start+9.5*tclk+edge} 0)
vout_logic out_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+10.5*tclk} {high} {t_start+10.5*tclk+edge} 0)
vref_logic ref_logic 0 pwl(0 {high} {t_start} {high} {t_start+edge} 0
+ {t_start+12*tclk} 0 {t_start+12*tclk+edge} {high})
vshare_logic share_logic 0 pwl(0 {high} {t_start} {high} {t_start+edge} 0 {t_cycle} 0 {t_cycle+edge} {high}
+ {t_cycle+tclk} {high} {t_cycle+tclk+edge} 0 {t_cycle+4*tclk} 0) r={t_cycle}
vempty_logic empty_logic 0 pulse({high} 0 {t_cycle-tclk} {edge} {edge} {3*tclk-edge} {4*tclk})
vstrobe_logic strobe_logic 0 pulse(0 {high} {t_cycle+1.5*tclk} {edge} {edge} {tclk-edge} {4*tclk})

* gate drivers as in the top: a buffer for ph_X and an inverter for ph_X_b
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
xbuf_strobe strobe_logic vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2

* core, with a flop input as the load on cmp
xdut vdd vss ibias vcm vth tia_in tia_out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b
+ ph_share ph_share_b ph_empty ph_empty_b strobe cmp sas_core
xload cmp vss vss vdd vdd cmp_load sky130_fd_sc_hd__inv_1

.options method=gear reltol=1e-4 vntol=1u abstol=1p
.save v(xdut.stor) v(xdut.xcell.bot) v(vcm)

.control
set num_threads=1
let t_second = 1.5u + 400n
let strobe_first = t_second + 150n
let strobe_next = t_second + 550n

* Results live in the constant plot, since each run's plot is destroyed
let reference = vector(4)
let worst_stor_mv = 0
let worst_bot_mv = 0
foreach part share pause empty last_pause
  let stor_{$part}_mv = 0
  let bot_{$part}_mv = 0
end

* reference run on a steady supply
tran 1n 3u 0 1n
let stor_mv = 1000*(v(xdut.stor) - v(vcm))
let bot_mv = 1000*(v(xdut.xcell.bot) - v(vcm))
meas tran stor_first find stor_mv at=$&strobe_first
meas tran stor_next find stor_mv at=$&strobe_next
meas tran bot_first find bot_mv at=$&strobe_first
meas tran bot_next find bot_mv at=$&strobe_next
let reference[0] = stor_first
let reference[1] = stor_next
let reference[2] = bot_first
let reference[3] = bot_next
destroy

let phase = 0
foreach part share pause empty last_pause
  let t_edge = t_second + phase*100n
  let t_top = t_edge + 1n
  alter vstep pwl = [ 0 -25m $&t_edge -25m $&t_top 25m ]
  if phase < 2
    let t_strobe = strobe_first
    let index = 0
  else
    let t_strobe = strobe_next
    let index = 1
  end
  tran 1n 3u 0 1n
  let stor_mv = 1000*(v(xdut.stor) - v(vcm))
  let bot_mv = 1000*(v(xdut.xcell.bot) - v(vcm))
  meas tran stor_at find stor_mv at=$&t_strobe
  meas tran bot_at find bot_mv at=$&t_strobe
  let stor_error = stor_at - reference[$&index]
  let stor_{$part}_mv = stor_error
  let bot_index = index + 2
  let bot_error = bot_at - reference[$&bot_index]
  let bot_{$part}_mv = bot_error
  if abs(stor_error) > worst_stor_mv
    let worst_stor_mv = abs(stor_error)
  end
  if abs(bot_error) > worst_bot_mv
    let worst_bot_mv = abs(bot_error)
  end
  destroy
  let phase = phase + 1
end
foreach part share pause empty last_pause
  print stor_{$part}_mv bot_{$part}_mv
end
print worst_stor_mv worst_bot_mv
.endc
.end

* Held V0 at 2 uS after a 50 mV vdd edge inside the Transfer window, and the amplifier's settling at out opening
* in opens at 1.15 us, out at 1.25 us and ref closes at 1.4 us; the first share would close at 1.5 us.

.param tclk=100n t_start=200n t_cycle={t_start + 13*tclk} t_open={t_start + 9.5*tclk}
.param high={vdd} edge=1n

* Front end at 2 uS on its own supply, gate drivers on that supply
.subckt front vdd vss in_logic out_logic ref_logic share_logic empty_logic gs=2e-6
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

vvss vss 0 0

* Logic phases from a quiet source, so only each front's supply steps
vin_logic in_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+9.5*tclk} {high} {t_start+9.5*tclk+edge} 0)
vout_logic out_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+10.5*tclk} {high} {t_start+10.5*tclk+edge} 0)
vref_logic ref_logic 0 pwl(0 {high} {t_start} {high} {t_start+edge} 0
+ {t_start+12*tclk} 0 {t_start+12*tclk+edge} {high})
vshare_logic share_logic 0 pwl(0 {high} {t_start} {high} {t_start+edge} 0)
vempty_logic empty_logic 0 pwl(0 {high} {t_cycle-tclk} {high} {t_cycle-tclk+edge} 0)

* The quiet front sits where the stepped ones end, as in benches/model_front.sp, so an edge
* long before in opens gives no error.
.param low={vdd - 25m} top={vdd + 25m}
vquiet quiet 0 {top}
xquiet quiet vss in_logic out_logic ref_logic share_logic empty_logic front

* 2 uS fronts whose supply steps by +50 mV, 1 ns edge, at a time from in opening
vm50 vm50 0 pwl(0 {low} {t_open - 50n} {low} {t_open - 49n} {top})
vp10 vp10 0 pwl(0 {low} {t_open + 10n} {low} {t_open + 11n} {top})
vp50 vp50 0 pwl(0 {low} {t_open + 50n} {low} {t_open + 51n} {top})
vp70 vp70 0 pwl(0 {low} {t_open + 70n} {low} {t_open + 71n} {top})
vp130 vp130 0 pwl(0 {low} {t_open + 130n} {low} {t_open + 131n} {top})
vp190 vp190 0 pwl(0 {low} {t_open + 190n} {low} {t_open + 191n} {top})
vp240 vp240 0 pwl(0 {low} {t_open + 240n} {low} {t_open + 241n} {top})
xm50 vm50 vss in_logic out_logic ref_logic share_logic empty_logic front
xp10 vp10 vss in_logic out_logic ref_logic share_logic empty_logic front
xp50 vp50 vss in_logic out_logic ref_logic share_logic empty_logic front
xp70 vp70 vss in_logic out_logic ref_logic share_logic empty_logic front
xp130 vp130 vss in_logic out_logic ref_logic share_logic empty_logic front
xp190 vp190 vss in_logic out_logic ref_logic share_logic empty_logic front
xp240 vp240 vss in_logic out_logic ref_logic share_logic empty_logic front

.options method=gear reltol=1e-4 vntol=1u abstol=1p

.control
set num_threads=1
* bot is xcell_bot in the extracted core and xcell.bot in the schematic. Only the raw file
* carries it, and ngspice leaves out whichever name is missing.
save v(xm50.out) v(xp50.out)
+ v(xquiet.out) v(xquiet.vcm) v(xquiet.xcore.stor)
+ v(xquiet.xcore.xcell.bot) v(xquiet.xcore.xcell_bot)
+ v(xp10.out) v(xp10.vcm) v(xp10.xcore.stor)
+ v(xp10.xcore.xcell.bot) v(xp10.xcore.xcell_bot)
+ v(xp70.out) v(xp70.vcm) v(xp70.xcore.stor)
+ v(xp70.xcore.xcell.bot) v(xp70.xcore.xcell_bot)
+ v(xp130.out) v(xp130.vcm) v(xp130.xcore.stor)
+ v(xp130.xcore.xcell.bot) v(xp130.xcore.xcell_bot)
+ v(xp190.out) v(xp190.vcm) v(xp190.xcore.stor)
+ v(xp190.xcore.xcell.bot) v(xp190.xcore.xcell_bot)
+ v(xp240.out) v(xp240.vcm) v(xp240.xcore.stor)
+ v(xp240.xcore.xcell.bot) v(xp240.xcore.xcell_bot)
tran 1n 1.5u 0 1n
write window_step.raw
let t_held = 1.49u
let t_out = 1.2505u

* Held V0 before the first share, against the quiet front
let held_quiet_wave = 1000*(v(xquiet.xcore.stor) - v(xquiet.vcm))
meas tran held_quiet_mv find held_quiet_wave at=$&t_held
let held_p10_wave = 1000*(v(xp10.xcore.stor) - v(xp10.vcm))
meas tran held_p10_mv find held_p10_wave at=$&t_held
let held_p70_wave = 1000*(v(xp70.xcore.stor) - v(xp70.vcm))
meas tran held_p70_mv find held_p70_wave at=$&t_held
let held_p130_wave = 1000*(v(xp130.xcore.stor) - v(xp130.vcm))
meas tran held_p130_mv find held_p130_wave at=$&t_held
let held_p190_wave = 1000*(v(xp190.xcore.stor) - v(xp190.vcm))
meas tran held_p190_mv find held_p190_wave at=$&t_held
let held_p240_wave = 1000*(v(xp240.xcore.stor) - v(xp240.vcm))
meas tran held_p240_mv find held_p240_wave at=$&t_held
let window_error_10ns_mv = held_p10_mv - held_quiet_mv
let window_error_70ns_mv = held_p70_mv - held_quiet_mv
let window_error_130ns_mv = held_p130_mv - held_quiet_mv
let window_error_190ns_mv = held_p190_mv - held_quiet_mv
let window_error_240ns_mv = held_p240_mv - held_quiet_mv
let window_error = vector(5)
let window_error[0] = window_error_10ns_mv
let window_error[1] = window_error_70ns_mv
let window_error[2] = window_error_130ns_mv
let window_error[3] = window_error_190ns_mv
let window_error[4] = window_error_240ns_mv
let window_error_worst_mv = vecmax(abs(window_error))

* Amplifier output against the quiet front as out opens
let settle_m50_wave = 1000*(v(xm50.out) - v(xquiet.out))
meas tran tia_settle_m50ns_mv find settle_m50_wave at=$&t_out
let settle_p10_wave = 1000*(v(xp10.out) - v(xquiet.out))
meas tran tia_settle_p10ns_mv find settle_p10_wave at=$&t_out
let settle_p50_wave = 1000*(v(xp50.out) - v(xquiet.out))
meas tran tia_settle_p50ns_mv find settle_p50_wave at=$&t_out
let tia_settle = vector(3)
let tia_settle[0] = tia_settle_m50ns_mv
let tia_settle[1] = tia_settle_p10ns_mv
let tia_settle[2] = tia_settle_p50ns_mv
let tia_settle_worst_mv = vecmax(abs(tia_settle))

echo "window_error_10ns_mv = $&window_error_10ns_mv"
echo "window_error_70ns_mv = $&window_error_70ns_mv"
echo "window_error_130ns_mv = $&window_error_130ns_mv"
echo "window_error_190ns_mv = $&window_error_190ns_mv"
echo "window_error_240ns_mv = $&window_error_240ns_mv"
echo "window_error_worst_mv = $&window_error_worst_mv"
echo "tia_settle_worst_mv = $&tia_settle_worst_mv"
.endc
.end

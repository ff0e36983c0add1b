* Count at the bottom of the range for the model: stor and the switch supply over 48 shares after one front
* tools/model_runs.py runs it with the kit, the cells and the gate drivers' library ahead of it.
* Phase timing as in benches/step.sp: in opens at 1.15 us, out at 1.25 us, ref closes at 1.4 us, first share at 1.5 us.

.param tclk=100n t_start=200n t_cycle={t_start + 13*tclk} v_held=0.895
.param high={vdd} edge=1n

* supplies, references, bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm_source 0 0.850
rvcm vcm_source vcm 1k
vvth vth_source 0 0.866
rvth vth_source vth 1k
iibias vdd ibias 5u

* Amplifier stand-in at 45 mV above vcm. In a conversion the amplifier output stays at the
* sampled level while the cell counts, and every strobe before the last finds stor above vth,
* so the stand-in holds that level and the ramp ends above the threshold.
vtia_out tia_out_source 0 {v_held}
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
.save v(xdut.stor) v(vcm) v(xdut.vdd_sw)

.control
set num_threads=1
tran 1n 20.9u 0 2n
let ramp = v(xdut.stor) - v(vcm)
let switch_supply = v(xdut.vdd_sw)
wrdata count.dat ramp switch_supply
echo 1.5e-6 4e-7 > count.timing

* Held V0 as benches/model_front.sp reads it, 90 ns after ref closes
meas tran held find ramp at=1.49u
echo "count_held = $&held"
.endc
.end

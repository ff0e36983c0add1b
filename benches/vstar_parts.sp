* parts of the per-cycle charge on stor near the bottom of the range, as V* in mV
* Phase timing as in benches/step.sp: first share at 1.5 us, cycles of 400 ns. The cycles stop after
* n_cycles and every switch stays open for t_hold, so the drift of stor gives its leakage. The control
* block below repeats these numbers.

.param tclk=100n t_start=200n t_cycle={t_start + 13*tclk} n_cycles=60 t_hold=3u
.param v_top=1.41 v_low=8m v_below=-16m
.param high={vdd} edge=1n

* supplies, references, bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm_source 0 0.850
rvcm vcm_source vcm 1k
vvth vth_source 0 {0.850 + v_below}
rvth vth_source vth 1k
iibias vdd ibias 5u

* TIA stand-in: v_low above vcm while sampling, then the top of the range as in the step bench,
* so the open out gates see the same voltage across them
vtia_out tia_out_source 0 pwl(0 {0.850 + v_low} {t_start+11.5*tclk} {0.850 + v_low}
+ {t_start+11.5*tclk+10n} {v_top})
rtia_out tia_out_source tia_out 300
vtia_in tia_in_source 0 0.850
rtia_in tia_in_source tia_in 300

* logic-level phases (high closes the switch); share and empty are the reset level plus a pulse train
vin_logic in_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+9.5*tclk} {high} {t_start+9.5*tclk+edge} 0)
vout_logic out_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+10.5*tclk} {high} {t_start+10.5*tclk+edge} 0)
vref_logic ref_logic 0 pwl(0 {high} {t_start} {high} {t_start+edge} 0
+ {t_start+12*tclk} 0 {t_start+12*tclk+edge} {high})
vshare_reset share_logic share_train pwl(0 {high} {t_start} {high} {t_start+edge} 0)
vshare_logic share_train 0 pulse(0 {high} {t_cycle} {edge} {edge} {tclk-edge} {4*tclk} {n_cycles})
vempty_reset empty_logic empty_train pwl(0 {high} {t_cycle-tclk} {high} {t_cycle-tclk+edge} 0)
vempty_logic empty_train 0 pulse(0 {high} {t_cycle+2*tclk} {edge} {edge} {tclk-edge} {4*tclk} {n_cycles})
vstrobe_logic strobe_logic 0 pulse(0 {high} {t_cycle+1.5*tclk} {edge} {edge} {tclk-edge} {4*tclk} {n_cycles})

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
.save v(xdut.stor) v(xdut.xcell.dose) v(vcm)

.control
set num_threads=1

* cycles as in the channel
tran 1n 28.5u 0 2n
let stor = v(xdut.stor) - v(vcm)
let dose = v(xdut.xcell.dose) - v(vcm)
wrdata parts.dat stor dose
meas tran stor_first find stor at=1.499u
destroy

* The latch's kickback and the preamplifier's recovery from it hold stor off its charge for most of a
* cycle, so the steps of share and empty are read in a second run with the strobe held low.
alter vstrobe_logic pulse = [ 0 0 1.65u 1n 1n 99n 400n 60 ]
tran 1n 28.5u 0 2n
let stor = v(xdut.stor) - v(vcm)
let dose = v(xdut.xcell.dose) - v(vcm)
wrdata parts_quiet.dat stor dose
echo 1.5e-6 4e-7 60 3e-6 > parts.timing
.endc
.end

* Coupling from vdd onto bot while it floats, with in and ref open and out closed

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* core and switch drivers on separate sources, so each part can be excited alone
vsupply vdd 0 {vdd}
vcore vdd_core vdd dc 0 ac 0
vdrive vdd_drive vdd dc 0 ac 0
ibias vdd_core ibias 5u
vvcm vcm_src 0 0.850
rvcm vcm_src vcm 1k
vvth vth_src 0 0.866
rvth vth_src vth 1k
vtia_out tia_out_src 0 0.870
rtia_out tia_out_src tia_out 300
vtia_in tia_in_src 0 0.850
rtia_in tia_in_src tia_in 300

* bot, inside the cell, held at vcm; its current gives the coupling
vhold bot_hold 0 dc 0.850 ac 0
rhold bot_hold xdut.xcell.bot 1

* the filtered switch supplies, each shorted for ac in a later run to split off what reaches the node through it
csw_short xdut.vdd_sw sw_short 1
rsw_short sw_short 0 1e12
cpair_short xdut.vdd_pair pair_short 1
rpair_short pair_short 0 1e12

* end of the window: in and ref open, out still closed, share and empty open, strobe low
vhigh high_in 0 {vdd}
vlow low_in 0 0
xbuf_out high_in 0 0 vdd_drive vdd_drive ph_out sky130_fd_sc_hd__buf_2
xinv_out high_in 0 0 vdd_drive vdd_drive ph_out_b sky130_fd_sc_hd__inv_2
xbuf_ref low_in 0 0 vdd_drive vdd_drive ph_ref sky130_fd_sc_hd__buf_2
xinv_ref low_in 0 0 vdd_drive vdd_drive ph_ref_b sky130_fd_sc_hd__inv_2
xbuf_in low_in 0 0 vdd_drive vdd_drive ph_in sky130_fd_sc_hd__buf_2
xinv_in low_in 0 0 vdd_drive vdd_drive ph_in_b sky130_fd_sc_hd__inv_2
xbuf_share low_in 0 0 vdd_drive vdd_drive ph_share sky130_fd_sc_hd__buf_2
xinv_share low_in 0 0 vdd_drive vdd_drive ph_share_b sky130_fd_sc_hd__inv_2
xbuf_empty low_in 0 0 vdd_drive vdd_drive ph_empty sky130_fd_sc_hd__buf_2
xinv_empty low_in 0 0 vdd_drive vdd_drive ph_empty_b sky130_fd_sc_hd__inv_2
xbuf_strobe low_in 0 0 vdd_drive vdd_drive strobe sky130_fd_sc_hd__buf_2

xdut vdd_core 0 ibias vcm vth tia_in tia_out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b ph_share ph_share_b
+ ph_empty ph_empty_b strobe cmp sas_core
xload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1

* coupling at the ripple frequency: the core, the switch drivers, both, and what of it comes through each filtered supply
alter vcore ac = 1
ac lin 1 1meg 1meg
let coupling = imag(v(xdut.xcell.bot) - v(bot_hold))/(2*pi*1e6)*1e15
echo "coupling_core_ff = $&coupling"
destroy

alter vcore ac = 0
alter vdrive ac = 1
ac lin 1 1meg 1meg
let coupling = imag(v(xdut.xcell.bot) - v(bot_hold))/(2*pi*1e6)*1e15
echo "coupling_drive_ff = $&coupling"
destroy

alter vcore ac = 1
ac lin 1 1meg 1meg
let coupling = imag(v(xdut.xcell.bot) - v(bot_hold))/(2*pi*1e6)*1e15
let sw_ratio = abs(v(xdut.vdd_sw))
let pair_ratio = abs(v(xdut.vdd_pair))
echo "coupling_ff = $&coupling"
set total = $&coupling
echo "vdd_sw_ratio = $&sw_ratio"
echo "vdd_pair_ratio = $&pair_ratio"
destroy

alter rsw_short r = 1e-3
ac lin 1 1meg 1meg
let through = $total - imag(v(xdut.xcell.bot) - v(bot_hold))/(2*pi*1e6)*1e15
echo "through_vdd_sw_ff = $&through"
destroy

alter rsw_short r = 1e12
alter rpair_short r = 1e-3
ac lin 1 1meg 1meg
let through = $total - imag(v(xdut.xcell.bot) - v(bot_hold))/(2*pi*1e6)*1e15
echo "through_vdd_pair_ff = $&through"
.endc
.end

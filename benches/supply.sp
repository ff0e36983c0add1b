* sasskinlog supply bench: one conversion at 5 uS with the control logic as gate-level transistors

.include $ROOT/build/spice/sasskinlog.top.spice
.include $ROOT/build/synth/sas_ctrl_gates.spice

vdd vdd 0 {vdd}
.csparam vsupply = {vdd}

* Electrode at 5 uS, the far electrode at vcm - 0.4 V
vfar far 0 dc 0.45
rseries far skin 1k
rskin skin elec {1/5e-6 - 1k}
cskin skin elec 47n
cpin elec 0 10p

* References and bias, the bias drawn from vdd so that it counts
vcm_src vcm_in 0 dc 0.85
rvcm vcm_in vcm 1k
vth_src vth_in 0 dc 0.866
rvth vth_in vth 1k
ibias_src vdd ibias dc 10u

* Clock through a buffer on vdd, since the netlist has no clock tree.
* Reset is held low through the operating point so that no flop comes up undefined.
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vrst rst_src 0 pwl(0 0 450n 0 451n {vdd})
rrst rst_src rst_n 50
* start moves half a clock from the clock edges, since the gate-level flops see a real race
vstart start_src 0 pwl(0 0 1050n 0 1051n {vdd} 1150n {vdd} 1151n 0)
rstart start_src start 50

xdut vdd 0 elec vcm vth ibias ph_in ph_out ph_ref ph_share ph_empty strobe cmp sasskinlog
xlogic clk rst_n start cmp ph_in ph_out ph_ref ph_share ph_empty strobe
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 eoc busy vdd 0 sas_ctrl_gates

* Gear, and the default trtol kept with the XSPICE bridges present: the average current needs no
* finer steps
.options method=gear

.control
set xtrtol=7
save vdd#branch vfar#branch start eoc code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
tran 20n 30u
let half = vsupply/2
meas tran t_start when v(start)=$&half fall=1
meas tran t_eoc when v(eoc)=$&half rise=1
if vecmax(v(eoc)) lt half
  echo "error: the conversion did not end"
  quit 1
end

* Sensor current leaves through the far electrode
meas tran q_vdd integ vdd#branch from=t_start to=t_eoc
meas tran q_far integ vfar#branch from=t_start to=t_eoc
let idd_ua = (-q_vdd - q_far)/(t_eoc - t_start)*1e6
let sensor_ua = q_far/(t_eoc - t_start)*1e6
let last = length(time) - 1
let code = floor((v(code_0) + 2*v(code_1) + 4*v(code_2) + 8*v(code_3) + 16*v(code_4) + 32*v(code_5) + 64*v(code_6) + 128*v(code_7))[last]/vsupply + 0.5)
echo "idd_ua = $&idd_ua"
echo "sensor_ua = $&sensor_ua"
echo "code_5 = $&code"
.endc
.end

* sasskinlog channel: one conversion, with its electrode, references, logic and optional supply ripple
* tools/channel_runs.py runs it once a conversion, with the kit and cells ahead of it and its own values of g, dvth,
* ripple, delay, powerup, start_delay and cskin.

.param g=5e-6 dvth=0 ripple=0 delay=0 powerup=0 start_delay=20 cskin=47n
* With powerup=1 the supply and references ramp from 0 V over 10 us, and start rises 1.05 us plus start_delay us
* after the ramp ends.
* The skin capacitance would take about a millisecond to charge through the amplifier after power-up
* (benches/powerup_tia.sp), so the power-up runs leave it out to show the channel's own start-up.
.param ramp=10u t_start={1050n + powerup*(ramp + start_delay*1u)}
.include $ROOT/build/spice/sasskinlog.top.spice

* Supply, with a 50 mVpp 1 MHz square centred on vdd when ripple=1.
* Delay k clocks puts its edges at (k - 9) x 100 ns, on rising clock edges; k + 0.5 puts them on falling ones.
vdd vdd vdd_ramp pulse({-25m*ripple} {25m*ripple} {(delay - 9)*100n} 1n 1n 499n 1000n)
vramp vdd_ramp 0 pwl(0 {vdd*(1 - powerup)} {ramp} {vdd})
.csparam vsupply = {vdd}

* Electrode, far side at vcm - 0.4 V
vfar far 0 pwl(0 {0.45*(1 - powerup)} {ramp} 0.45)
rseries far skin 1k
rskin skin elec {1/g - 1k}
cskin skin elec {cskin}
cpin elec 0 10p

* References and bias through their source impedances
vcm_src vcm_in 0 pwl(0 {0.85*(1 - powerup)} {ramp} 0.85)
rvcm vcm_in vcm 1k
vth_src vth_in 0 pwl(0 {(0.866 + dvth)*(1 - powerup)} {ramp} {0.866 + dvth})
rvth vth_in vth 1k
ibias_src vdd ibias pwl(0 {10u*(1 - powerup)} {ramp} 10u)

xdut vdd 0 elec vcm vth ibias ph_in ph_out ph_ref ph_share ph_empty strobe cmp sasskinlog

* Clock, reset and start on the quiet supply. start is high across one rising edge only (1.1 us),
* so no edge of it races a clock edge.
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 450n 0 451n {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vdd} {t_start + 100n} {vdd} {t_start + 101n} 0)
rstart start_src start 50

* Control logic in Icarus
aadc [clk rst_n start cmp] [d_clk d_rst_n d_start d_cmp] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [d_clk d_rst_n d_start d_cmp]
+ [d_in d_out d_ref d_share d_empty d_strobe c7 c6 c5 c4 c3 c2 c1 c0 d_eoc d_busy] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sas_ctrl_x1"]
aphase [d_in d_out d_ref d_share d_empty d_strobe] [ph_in ph_out ph_ref ph_share ph_empty strobe] logic_out
aread [c7 c6 c5 c4 c3 c2 c1 c0 d_eoc] [b7 b6 b5 b4 b3 b2 b1 b0 eoc] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* eoc delayed by about 35 ns, so that the code bits have settled when the run stops
reoc eoc eoc_late 1k
ceoc eoc_late 0 50p

* With the bridges present ngspice drops trtol to 1, which costs five times the steps.
* trtol 7 with reltol 1e-4 samples V0 within 0.03 mV of a 2 ns, trtol 1 run.
.options method=gear reltol=1e-4

.control
set num_threads=1
set xtrtol=7
save b0 b1 b2 b3 b4 b5 b6 b7 eoc_late start eoc strobe vcm xdut.xcore.stor vdd#branch vfar#branch

* The bridges give eoc half the supply until the logic has run, so the stop level sits above that
let stop_level = 0.75*vsupply
stop when v(eoc_late) > $&stop_level
tran 20n 100u
let last = length(time) - 1
if v(eoc_late)[last] lt stop_level
  echo "error: the conversion did not end within 100 us"
  quit 1
end
let code = floor((v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7))[last]/vsupply + 0.5)
echo "code = $&code"

* The held voltage above vcm 3 ns before the first strobe rises, which the ripple window benches compare with a
* quiet run; 3 ns ahead, a supply edge on the same clock edge has not yet reached it
let half = vsupply/2
meas tran t_strobe when v(strobe)=$&half rise=1
let t_held = t_strobe - 3n
meas tran stor_strobe find v(xdut.xcore.stor) at=$&t_held
meas tran vcm_strobe find v(vcm) at=$&t_held
let held_mv = (stor_strobe - vcm_strobe)*1e3
echo "held_mv = $&held_mv"

* Supply current from the start request to eoc. The sensor current leaves through the far electrode.
meas tran t_start when v(start)=$&half rise=1
meas tran t_eoc when v(eoc)=$&stop_level rise=1
meas tran q_vdd integ vdd#branch from=$&t_start to=$&t_eoc
meas tran q_far integ vfar#branch from=$&t_start to=$&t_eoc
let conversion_us = (t_eoc - t_start)*1e6
let sensor_ua = q_far/(t_eoc - t_start)*1e6
let idd_channel_ua = -q_vdd/(t_eoc - t_start)*1e6 - sensor_ua
echo "conversion_us = $&conversion_us"
echo "sensor_ua = $&sensor_ua"
echo "idd_channel_ua = $&idd_channel_ua"
.endc
.end

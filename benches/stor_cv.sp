* Capacitance and leakage of stor against its voltage: the whole core, then its parts

.include $ROOT/build/spice/sas_preamp.spice
.include $ROOT/build/spice/sas_latch.spice
.include $ROOT/build/spice/sas_tgate.spice
.include $ROOT/build/spice/sas_tgate_out.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias_core vdd ibias_core 5u
ibias vdd ibias 5u
vvcm vcm 0 0.850
vth vth_src 0 0.866
rth vth_src vth 1k
vtia_in tia_in 0 0.850
vtia_out tia_out 0 1.41
vstrobe strobe 0 0

* phases while counting, between shares: in and out open, ref and empty closed
vph_on ph_on 0 {vdd}
vph_off ph_off 0 0

* whole core, stor driven through its internal node
xdut vdd vss ibias_core vcm vth tia_in tia_out ph_off ph_on ph_off ph_on ph_on ph_off
+ ph_off ph_on ph_on ph_off strobe cmp sas_core
vstor xdut.stor 0 dc 0.866 ac 1

* Parts, each on its own copy of stor. The switches sit on copies of the core's
* filtered supplies at their operating point.
esw vdd_sw 0 xdut.vdd_sw 0 1
epair vdd_pair 0 xdut.vdd_pair 0 1

* preamplifier loaded by the latch
vstor_pre stor_pre 0 dc 0.866 ac 1
xpre vdd 0 ibias stor_pre vth outp outm sas_preamp
xlatch vdd 0 strobe outp outm cmp_part sas_latch

* out, three gates open toward the amplifier output
vstor_out stor_out 0 dc 0.866 ac 1
xout1 stor_out tia_out ph_off ph_on vdd_sw 0 sas_tgate_out
xout2 stor_out tia_out ph_off ph_on vdd_sw 0 sas_tgate_out
xout3 stor_out tia_out ph_off ph_on vdd_sw 0 sas_tgate_out

* share open, dose emptied to vcm
vstor_share stor_share 0 dc 0.866 ac 1
xshare stor_share vcm ph_off ph_on vdd_pair 0 sas_tgate

.control
set num_threads=1
let low = vector(4)*0 + 1
let high = vector(4)*0
let leak_max = 0
let follower_vds = 0
let follower_vdsat = 0
let cascode_source = 0
let vdd_sw_v = 0
let vdd_pair_v = 0
let vin = 0.85

* C from the AC current at 300 kHz and the DC current, 0.85 to 1.41 V in 20 mV steps
while vin < 1.4101
  alter vstor dc = vin
  alter vstor_pre dc = vin
  alter vstor_out dc = vin
  alter vstor_share dc = vin
  ac lin 1 300k 300k
  let c = vector(4)
  let c[0] = -imag(i(vstor))/(2*pi*300e3)
  let c[1] = -imag(i(vstor_pre))/(2*pi*300e3)
  let c[2] = -imag(i(vstor_out))/(2*pi*300e3)
  let c[3] = -imag(i(vstor_share))/(2*pi*300e3)
  let k = 0
  while k < 4
    if c[k] < low[k]
      let low[k] = c[k]
    end
    if c[k] > high[k]
      let high[k] = c[k]
    end
    let k = k + 1
  end
  destroy ac1

  * current into stor from the core at DC, positive when it charges stor
  op
  let leak = i(vstor)
  if abs(leak) > abs(leak_max)
    let leak_max = leak
  end
  if vin > 1.4099
    let follower_vds = @m.xpre.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]
    let follower_vdsat = @m.xpre.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let cascode_source = v(xpre.drain_p)
    let vdd_sw_v = v(vdd_sw)
    let vdd_pair_v = v(vdd_pair)
  end
  destroy op1
  let vin = vin + 0.02
end

* preamplifier input, as before
let cv_min_ff = low[1]*1e15
let cv_max_ff = high[1]*1e15
let cv_span_ff = cv_max_ff - cv_min_ff
echo "cv_min_ff = $&cv_min_ff"
echo "cv_max_ff = $&cv_max_ff"
echo "cv_span_ff = $&cv_span_ff"

* whole stor of the core, MIM units included
let cv_stor_min_ff = low[0]*1e15
let cv_stor_span_ff = (high[0] - low[0])*1e15
echo "cv_stor_min_ff = $&cv_stor_min_ff"
echo "cv_stor_span_ff = $&cv_stor_span_ff"

* switches on stor
let cv_out_min_ff = low[2]*1e15
let cv_out_span_ff = (high[2] - low[2])*1e15
let cv_share_min_ff = low[3]*1e15
let cv_share_span_ff = (high[3] - low[3])*1e15
echo "cv_out_min_ff = $&cv_out_min_ff"
echo "cv_out_span_ff = $&cv_out_span_ff"
echo "cv_share_min_ff = $&cv_share_min_ff"
echo "cv_share_span_ff = $&cv_share_span_ff"

* DC current into stor, worst over the range, with the amplifier output at 1.41 V
let stor_leak_pa = leak_max*1e12
echo "stor_leak_pa = $&stor_leak_pa"

* follower and filtered supplies at stor = 1.41 V
echo "follower_vds = $&follower_vds"
echo "follower_vdsat = $&follower_vdsat"
echo "cascode_source = $&cascode_source"
echo "vdd_sw = $&vdd_sw_v"
echo "vdd_pair = $&vdd_pair_v"
.endc
.end

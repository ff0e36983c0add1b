* Capacitance of stor against its voltage, preamplifier loaded by the latch

.include $ROOT/build/spice/sas_preamp.spice
.include $ROOT/build/spice/sas_latch.spice

vdd vdd 0 {vdd}
ibias vdd ibias 5u
vstor stor 0 dc 0.866 ac 1
vth vth_src 0 0.866
rth vth_src vth 1k
vstrobe strobe 0 0

xpre vdd 0 ibias stor vth outp outm sas_preamp
xlatch vdd 0 strobe outp outm cmp sas_latch

.control
set num_threads=1
let cmin = 1
let cmax = 0
let vin = 0.85
* C from the AC current at 300 kHz, 0.85 to 1.41 V in 20 mV steps
while vin < 1.4101
  alter vstor dc = vin
  ac lin 1 300k 300k
  let c = -imag(i(vstor))/(2*pi*300e3)
  if c < cmin
    let cmin = c
  end
  if c > cmax
    let cmax = c
  end
  destroy ac1
  let vin = vin + 0.02
end
let cv_min_ff = cmin*1e15
let cv_max_ff = cmax*1e15
let cv_span_ff = cv_max_ff - cv_min_ff
echo "cv_min_ff = $&cv_min_ff"
echo "cv_max_ff = $&cv_max_ff"
echo "cv_span_ff = $&cv_span_ff"
.endc
.end

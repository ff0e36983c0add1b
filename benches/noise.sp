* Comparator noise, preamplifier at balance

.include $ROOT/build/spice/sas_preamp.spice
.include $ROOT/build/spice/sas_latch.spice
.options sparse

vdd vdd 0 {vdd}
ibias vdd ibias 5u
vstor stor_src 0 dc 0.866 ac 1
rstor stor_src stor 1k
vth vth_src 0 0.866
rth vth_src vth 1k
vstrobe strobe 0 0

* vth filter of the core, whose resistor noise reaches the threshold
xfilter vth_filt vth 0 sky130_fd_pr__res_high_po W=0.35 L=272 mult=1 m=1
xfilter_c1 vth_filt 0 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 MF=1 m=1
xfilter_c2 vth_filt 0 sky130_fd_pr__cap_mim_m3_1 W=22.5 L=22.5 MF=1 m=1

xpre vdd 0 ibias stor vth_filt outp outm sas_preamp
xlatch vdd 0 strobe outp outm cmp sas_latch

.control
set num_threads=1
ac dec 20 1k 1g
let gain = abs(v(outp) - v(outm))
let gain_dc = gain[0]
let gain_3db = gain_dc/sqrt(2)
meas ac bandwidth_hz when gain=$&gain_3db fall=1
* Output noise over everything the preamplifier passes, divided by its low-frequency gain.
* The lower limit of 1 kHz is the slowest conversion step; slower drift counts as offset.
noise v(outp,outm) vstor dec 20 1k 1g
setplot noise2
let bandwidth_mhz = ac1.bandwidth_hz/1e6
let noise_uv = onoise_total/ac1.gain_dc*1e6
echo "gain = $&ac1.gain_dc"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "noise_uv = $&noise_uv"
.endc
.end

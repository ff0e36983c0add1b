* Common-mode loop of the preamplifier, broken at the gates of its loads
* tools/loop_runs.py moves every gate on the common-mode net to NET_gate and places a series
* voltage probe and a shunt current probe there; the loop gain is Middlebrook's from the two runs.

.param cm_v=1 cm_i=0

vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias 5u
vvcm vcm_source 0 0.850
rvcm vcm_source vcm 1k
vvth vth_source 0 0.866
rvth vth_source vth 1k

* Sample phase, stor on a quiet source at the threshold so the pair sits at balance
vtia_out tia_out_source 0 0.866
rtia_out tia_out_source tia_out 1k
vtia_in tia_in_source 0 0.850
rtia_in tia_in_source tia_in 1k
vph_on ph_on 0 {vdd}
vph_off ph_off 0 0

xcore vdd vss ibias vcm vth tia_in tia_out ph_on ph_off ph_on ph_off ph_off ph_on
+ ph_off ph_on ph_off ph_on ph_off cmp sas_core
xload cmp vss vss vdd vdd cmp_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
ac dec 40 10 1g
let tv = -v($RETURN)/v($FORWARD)
alterparam cm_v=0
alterparam cm_i=1
reset
ac dec 40 10 1g
let i_return = i($PROBE)
let ti = i_return/(1 - i_return)
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
let dc_gain_db = mag[0]
print dc_gain_db

let last = length(frequency) - 1
let hz_a = real(frequency[0,$&last - 1])
let hz_b = real(frequency[1,$&last])
let mag_a = mag[0,$&last - 1]
let mag_b = mag[1,$&last]
let phase_a = phase[0,$&last - 1]
let phase_b = phase[1,$&last]
let down = (mag_a ge 0) and (mag_b lt 0)
if vecmax(down) < 1
  echo "ERROR: no 0 dB crossing of the common-mode loop"
  quit 1
end
let fraction = mag_a*down/(mag_a - mag_b + 1e3*(1 - down))
let margin = 180 + phase_a + fraction*(phase_b - phase_a)
let crossing_hz = hz_a*(hz_b/hz_a)^fraction
let pm_cm_deg = vecmin(margin*down + 1e3*(1 - down))
let ugf_cm_mhz = vecmin(crossing_hz*down + 1e12*(1 - down))/1e6
print pm_cm_deg ugf_cm_mhz
.endc
.end

* Usable ceiling: the skin conductance at which the skin current, and so V0, falls one code (2 %) short
* At DC the amplifier sees only the skin current, so a far electrode driven below vcm - 0.4 V through
* 50 uS stands for a larger conductance at 0.4 V, G = I / 0.4 V.
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias 10u
vvcm vcm_source 0 0.85
rvcm vcm_source vcm 1k
xtia vdd vss ibias vcm elec out ibias_core sas_tia
vcore ibias_core vss 0

vfar far vss 0.45
rseries far skin 1k
rskin skin elec 19k
cpad elec vss 10p

.control
set num_threads=1
dc vfar 0.45 -0.6 -0.002
let current = (v(elec) - v(far))/20k
let siemens = current/0.4
let v0 = v(out) - v(elec)
* The loop holds elec at vcm until the output runs out of headroom or current
let hold = (v(elec) - v(far))/(v(vcm) - v(far))
let ratio = hold/hold[0]
meas dc far_at when ratio=0.98 fall=1
if far_at > 0.44
  echo "error: no ceiling found"
  quit 1
end
meas dc ceiling_s find siemens when ratio=0.98 fall=1
meas dc ceiling_v0 find v0 when ratio=0.98 fall=1
let ceiling_us = ceiling_s*1e6
let ceiling_v0_mv = ceiling_v0*1e3
let ceiling_code = floor(ln(ceiling_s*0.4*25e3/0.016)/ln(1.02))
echo "ceiling_us = $&ceiling_us"
echo "ceiling_v0_mv = $&ceiling_v0_mv"
echo "ceiling_code = $&ceiling_code"
.endc
.end

* Amplifier and electrode from a dead supply: time until V0 settles within 0.1 %
.param gskin=5e-6 ramp=10u

vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
iibias vdd ibias pwl(0 0 {ramp} 10u)
vvcm vcm_source 0 pwl(0 0 {ramp} 0.85)
rvcm vcm_source vcm 1k
xtia vdd vss ibias vcm elec out ibias_core sas_tia
vcore ibias_core vss 0

* electrode, far side at vcm - 0.4 V
vfar far vss pwl(0 0 {ramp} 0.45)
rseries far skin 1k
rskin skin elec {1/gskin - 1k}
cskin skin elec 47n
cpad elec vss 10p

.options method=gear reltol=1e-4
.control
set num_threads=1
save out elec skin far
tran 100n 3m 0 1u
let v0 = v(out) - v(elec)
let final = v0[length(v0) - 1]
let error = abs(v0/final - 1)
meas tran settled_s when error=1e-3 fall=last
let settled_us = settled_s*1e6
let final_mv = final*1e3
print settled_us final_mv
.endc
.end

* TIA loop gain with the electrode model
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param gskin=2e-6

* The feedback network is inside sas_tia, so the loop is read at the amplifier's own
* input: a series source on the vcm pin gives T = v(inn)/(v(vcm pin) - v(inn)).

* One channel front end: TIA, core with static phases, electrode
.subckt front vdd vss sample idle gs=2e-6 cskin=47n
iibias vdd ibias 10u
vvcm vcm_source vss 0.850
rvcm vcm_source vcm 1k
vinject vcm vcm_tia dc 0 ac 1
vvth vth_source vss 0.866
rvth vth_source vth 1k
xtia vdd vss ibias vcm_tia elec out ibias_core sas_tia
xcore vdd vss ibias_core vcm vth elec out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b
+ ph_share ph_share_b ph_empty ph_empty_b strobe cmp sas_core

* electrode
vfar far vss 0.450
rseries far skin 1k
rskin skin elec {1/gs - 1k}
cskin skin elec {cskin}
cpad elec vss 10p

* phase drivers
xbuf_in sample vss vss vdd vdd ph_in sky130_fd_sc_hd__buf_2
xinv_in sample vss vss vdd vdd ph_in_b sky130_fd_sc_hd__inv_2
xbuf_out sample vss vss vdd vdd ph_out sky130_fd_sc_hd__buf_2
xinv_out sample vss vss vdd vdd ph_out_b sky130_fd_sc_hd__inv_2
xbuf_ref idle vss vss vdd vdd ph_ref sky130_fd_sc_hd__buf_2
xinv_ref idle vss vss vdd vdd ph_ref_b sky130_fd_sc_hd__inv_2
xbuf_share idle vss vss vdd vdd ph_share sky130_fd_sc_hd__buf_2
xinv_share idle vss vss vdd vdd ph_share_b sky130_fd_sc_hd__inv_2
xbuf_empty vdd vss vss vdd vdd ph_empty sky130_fd_sc_hd__buf_2
xinv_empty vdd vss vss vdd vdd ph_empty_b sky130_fd_sc_hd__inv_2
xbuf_strobe vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0

* Sample (Rf and the storage path) and Idle (Rf alone), with and without the skin capacitance
xsample_skin vdd vss vdd vss front gs={gskin}
xsample_bare vdd vss vdd vss front gs={gskin} cskin=1f
xfeedback_skin vdd vss vss vdd front gs={gskin}
xfeedback_bare vdd vss vss vdd front gs={gskin} cskin=1f
xlifted vdd vss vss vdd front gs=1e-12 cskin=1f

.control
op
let vout_v = v(xsample_skin.out)
let v0_v = v(xsample_skin.out) - v(xsample_skin.elec)
print vout_v v0_v

ac dec 40 10 1g
let aol = v(xsample_skin.out)/(v(xsample_skin.vcm_tia) - v(xsample_skin.elec))
let aol_db_all = db(aol)
let aol_db = -1e9
meas ac aol_db find aol_db_all at=10
if aol_db < -1e8
  echo "ERROR: aol_db not measured"
  quit 1
end

let t_sample_skin = v(xsample_skin.elec)/(v(xsample_skin.vcm_tia) - v(xsample_skin.elec))
let t_sample_bare = v(xsample_bare.elec)/(v(xsample_bare.vcm_tia) - v(xsample_bare.elec))
let t_feedback_skin = v(xfeedback_skin.elec)/(v(xfeedback_skin.vcm_tia) - v(xfeedback_skin.elec))
let t_feedback_bare = v(xfeedback_bare.elec)/(v(xfeedback_bare.vcm_tia) - v(xfeedback_bare.elec))
let t_lifted = v(xlifted.elec)/(v(xlifted.vcm_tia) - v(xlifted.elec))

* The margin is taken at every downward 0 dB crossing, not only the first: a
* resonance of the output stage can lift the gain back above 0 dB tens of MHz up.
let last = length(frequency) - 1
let hz_a = real(frequency[0,$&last - 1])
let hz_b = real(frequency[1,$&last])
foreach case sample_skin sample_bare feedback_skin feedback_bare lifted
  let mag = db(t_{$case})
  let phase = 180/pi*cph(t_{$case})
  let mag_a = mag[0,$&last - 1]
  let mag_b = mag[1,$&last]
  let phase_a = phase[0,$&last - 1]
  let phase_b = phase[1,$&last]
  let down = (mag_a ge 0) and (mag_b lt 0)
  if vecmax(down) < 1
    echo "ERROR: no 0 dB crossing for $case"
    quit 1
  end
  let fraction = mag_a*down/(mag_a - mag_b + 1e3*(1 - down))
  let margin = 180 + phase_a + fraction*(phase_b - phase_a)
  let crossing_hz = hz_a*(hz_b/hz_a)^fraction
  let pm_{$case}_deg = vecmin(margin*down + 1e3*(1 - down))
  let ugf_{$case}_mhz = vecmin(crossing_hz*down + 1e12*(1 - down))/1e6

  * gain margin: the highest gain once the phase is past -180 deg
  let past = phase le -180
  let gm_{$case}_db = min(99, -vecmax(mag*past - 1e3*(1 - past)))
  print pm_{$case}_deg ugf_{$case}_mhz gm_{$case}_db
end

let pm_deg = min(pm_sample_skin_deg, pm_sample_bare_deg)
let pm_deg = min(pm_deg, pm_feedback_skin_deg)
let pm_deg = min(pm_deg, pm_feedback_bare_deg)
let gm_db = min(gm_sample_skin_db, gm_sample_bare_db)
let gm_db = min(gm_db, gm_feedback_skin_db)
let gm_db = min(gm_db, gm_feedback_bare_db)
let ugf_mhz = ugf_sample_skin_mhz
print pm_deg gm_db ugf_mhz
.endc
.end

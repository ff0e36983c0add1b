* Front end for the model: V0 held after Sample and Transfer, quiet and after a supply step in the window
* tools/model_runs.py runs it with the kit, the cells and the gate drivers' library ahead of it.
* in opens at 1.15 us, out at 1.25 us and ref closes at 1.4 us, as in benches/sample_hold.sp.

.param tclk=100n t_start=200n t_cycle={t_start + 13*tclk} t_open={t_start + 9.5*tclk}
.param high={vdd} edge=1n

* Front end at one conductance on its own supply, gate drivers on that supply
.subckt front vdd vss in_logic out_logic ref_logic share_logic empty_logic gs=5e-6
iibias vdd ibias 10u
vvcm vcm_source vss 0.850
rvcm vcm_source vcm 1k
vvth vth_source vss 0.866
rvth vth_source vth 1k
xtia vdd vss ibias vcm elec out ibias_core sas_tia
xcore vdd vss ibias_core vcm vth elec out ph_in ph_in_b ph_out ph_out_b ph_ref ph_ref_b
+ ph_share ph_share_b ph_empty ph_empty_b strobe cmp sas_core
xload cmp vss vss vdd vdd cmp_load sky130_fd_sc_hd__inv_1

* electrode
vfar far vss 0.450
rseries far skin 1k
rskin skin elec {1/gs - 1k}
cskin skin elec 47n
cpad elec vss 10p

xbuf_in in_logic vss vss vdd vdd ph_in sky130_fd_sc_hd__buf_2
xinv_in in_logic vss vss vdd vdd ph_in_b sky130_fd_sc_hd__inv_2
xbuf_out out_logic vss vss vdd vdd ph_out sky130_fd_sc_hd__buf_2
xinv_out out_logic vss vss vdd vdd ph_out_b sky130_fd_sc_hd__inv_2
xbuf_ref ref_logic vss vss vdd vdd ph_ref sky130_fd_sc_hd__buf_2
xinv_ref ref_logic vss vss vdd vdd ph_ref_b sky130_fd_sc_hd__inv_2
xbuf_share share_logic vss vss vdd vdd ph_share sky130_fd_sc_hd__buf_2
xinv_share share_logic vss vss vdd vdd ph_share_b sky130_fd_sc_hd__inv_2
xbuf_empty empty_logic vss vss vdd vdd ph_empty sky130_fd_sc_hd__buf_2
xinv_empty empty_logic vss vss vdd vdd ph_empty_b sky130_fd_sc_hd__inv_2
xbuf_strobe vss vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
.ends

vvss vss 0 0

* Logic phases from a quiet source, so only each front's supply steps
vin_logic in_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+9.5*tclk} {high} {t_start+9.5*tclk+edge} 0)
vout_logic out_logic 0 pwl(0 0 {t_start+tclk/2} 0 {t_start+tclk/2+edge} {high}
+ {t_start+10.5*tclk} {high} {t_start+10.5*tclk+edge} 0)
vref_logic ref_logic 0 pwl(0 {high} {t_start} {high} {t_start+edge} 0
+ {t_start+12*tclk} 0 {t_start+12*tclk+edge} {high})
vshare_logic share_logic 0 pwl(0 {high} {t_start} {high} {t_start+edge} 0)
vempty_logic empty_logic 0 pwl(0 {high} {t_cycle-tclk} {high} {t_cycle-tclk+edge} 0)

* Quiet fronts, and a quiet 2 uS front at the top of the ripple as the steps' reference
vq vq 0 {vdd}
vqh vqh 0 {vdd + 25m}
xq2 vq vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xq5 vq vss in_logic out_logic ref_logic share_logic empty_logic front gs=5e-6
xq50 vq vss in_logic out_logic ref_logic share_logic empty_logic front gs=50e-6
xqh vqh vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6

* 2 uS fronts whose supply steps by +50 mV, 1 ns edge, at a time from in opening
.param low={vdd - 25m} top={vdd + 25m}
vm450 vm450 0 pwl(0 {low} {t_open - 450n} {low} {t_open - 449n} {top})
vm150 vm150 0 pwl(0 {low} {t_open - 150n} {low} {t_open - 149n} {top})
vm50 vm50 0 pwl(0 {low} {t_open - 50n} {low} {t_open - 49n} {top})
vm5 vm5 0 pwl(0 {low} {t_open - 5n} {low} {t_open - 4n} {top})
vm2 vm2 0 pwl(0 {low} {t_open - 2n} {low} {t_open - 1n} {top})
vp0 vp0 0 pwl(0 {low} {t_open} {low} {t_open + 1n} {top})
vp2 vp2 0 pwl(0 {low} {t_open + 2n} {low} {t_open + 3n} {top})
vp50 vp50 0 pwl(0 {low} {t_open + 50n} {low} {t_open + 51n} {top})
vp95 vp95 0 pwl(0 {low} {t_open + 95n} {low} {t_open + 96n} {top})
vp98 vp98 0 pwl(0 {low} {t_open + 98n} {low} {t_open + 99n} {top})
vp100 vp100 0 pwl(0 {low} {t_open + 100n} {low} {t_open + 101n} {top})
vp102 vp102 0 pwl(0 {low} {t_open + 102n} {low} {t_open + 103n} {top})
vp150 vp150 0 pwl(0 {low} {t_open + 150n} {low} {t_open + 151n} {top})
xm450 vm450 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xm150 vm150 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xm50 vm50 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xm5 vm5 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xm2 vm2 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xp0 vp0 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xp2 vp2 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xp50 vp50 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xp95 vp95 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xp98 vp98 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xp100 vp100 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xp102 vp102 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6
xp150 vp150 vss in_logic out_logic ref_logic share_logic empty_logic front gs=2e-6

.options method=gear reltol=1e-4 vntol=1u abstol=1p

.control
set num_threads=1
save v(xq5.out) v(xq5.elec)
+ v(xq2.xcore.stor) v(xq2.vcm) v(xq5.xcore.stor) v(xq5.vcm) v(xq50.xcore.stor) v(xq50.vcm)
+ v(xqh.xcore.stor) v(xqh.vcm) v(xm450.xcore.stor) v(xm450.vcm) v(xm150.xcore.stor) v(xm150.vcm)
+ v(xm50.xcore.stor) v(xm50.vcm) v(xm5.xcore.stor) v(xm5.vcm) v(xm2.xcore.stor) v(xm2.vcm)
+ v(xp0.xcore.stor) v(xp0.vcm) v(xp2.xcore.stor) v(xp2.vcm) v(xp50.xcore.stor) v(xp50.vcm)
+ v(xp95.xcore.stor) v(xp95.vcm) v(xp98.xcore.stor) v(xp98.vcm) v(xp100.xcore.stor) v(xp100.vcm)
+ v(xp102.xcore.stor) v(xp102.vcm) v(xp150.xcore.stor) v(xp150.vcm)
tran 1n 1.5u 0 2n

* Transimpedance and drive at 5 uS from the settled front before Sample
let across = v(xq5.out) - v(xq5.elec)
meas tran across_5 find across at=150n
meas tran elec_5 find v(xq5.elec) at=150n
let drive = elec_5 - 0.45
let transimpedance = across_5/(5e-6*drive)
echo "drive = $&drive"
echo "transimpedance = $&transimpedance"

* Held V0 on stor after ref has closed, in V
let held_q2_wave = v(xq2.xcore.stor) - v(xq2.vcm)
meas tran held_q2 find held_q2_wave at=1.49u
let held_q5_wave = v(xq5.xcore.stor) - v(xq5.vcm)
meas tran held_q5 find held_q5_wave at=1.49u
let held_q50_wave = v(xq50.xcore.stor) - v(xq50.vcm)
meas tran held_q50 find held_q50_wave at=1.49u
let held_qh_wave = v(xqh.xcore.stor) - v(xqh.vcm)
meas tran held_qh find held_qh_wave at=1.49u
let held_m450_wave = v(xm450.xcore.stor) - v(xm450.vcm)
meas tran held_m450 find held_m450_wave at=1.49u
let held_m150_wave = v(xm150.xcore.stor) - v(xm150.vcm)
meas tran held_m150 find held_m150_wave at=1.49u
let held_m50_wave = v(xm50.xcore.stor) - v(xm50.vcm)
meas tran held_m50 find held_m50_wave at=1.49u
let held_m5_wave = v(xm5.xcore.stor) - v(xm5.vcm)
meas tran held_m5 find held_m5_wave at=1.49u
let held_m2_wave = v(xm2.xcore.stor) - v(xm2.vcm)
meas tran held_m2 find held_m2_wave at=1.49u
let held_p0_wave = v(xp0.xcore.stor) - v(xp0.vcm)
meas tran held_p0 find held_p0_wave at=1.49u
let held_p2_wave = v(xp2.xcore.stor) - v(xp2.vcm)
meas tran held_p2 find held_p2_wave at=1.49u
let held_p50_wave = v(xp50.xcore.stor) - v(xp50.vcm)
meas tran held_p50 find held_p50_wave at=1.49u
let held_p95_wave = v(xp95.xcore.stor) - v(xp95.vcm)
meas tran held_p95 find held_p95_wave at=1.49u
let held_p98_wave = v(xp98.xcore.stor) - v(xp98.vcm)
meas tran held_p98 find held_p98_wave at=1.49u
let held_p100_wave = v(xp100.xcore.stor) - v(xp100.vcm)
meas tran held_p100 find held_p100_wave at=1.49u
let held_p102_wave = v(xp102.xcore.stor) - v(xp102.vcm)
meas tran held_p102 find held_p102_wave at=1.49u
let held_p150_wave = v(xp150.xcore.stor) - v(xp150.vcm)
meas tran held_p150 find held_p150_wave at=1.49u
echo "held_q2 = $&held_q2"
echo "held_q5 = $&held_q5"
echo "held_q50 = $&held_q50"
echo "held_qh = $&held_qh"
echo "held_m450 = $&held_m450"
echo "held_m150 = $&held_m150"
echo "held_m50 = $&held_m50"
echo "held_m5 = $&held_m5"
echo "held_m2 = $&held_m2"
echo "held_p0 = $&held_p0"
echo "held_p2 = $&held_p2"
echo "held_p50 = $&held_p50"
echo "held_p95 = $&held_p95"
echo "held_p98 = $&held_p98"
echo "held_p100 = $&held_p100"
echo "held_p102 = $&held_p102"
echo "held_p150 = $&held_p150"
.endc
.end

* sasskinlog control logic as gate-level transistors: supply charge by phase
* tools/channel_runs.py supply runs it with the kit, the cells and the synthesised netlist ahead of it.

vlogic vlogic 0 {vdd}
vload vload 0 {vdd}
.csparam vsupply = {vdd}

* Clock through a buffer on the logic's supply, since the netlist has no clock tree.
* Reset is held low through the operating point so that no flop comes up undefined.
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__clkbuf_4
vrst rst_src 0 pwl(0 0 350n 0 351n {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 550n 0 551n {vdd} 650n {vdd} 651n 0)
rstart start_src start 50

* The comparator finds stor above the threshold at the first four strobes, so the code is 4
vcmp cmp_src 0 pwl(0 {vdd} 3450n {vdd} 3451n 0)
rcmp cmp_src cmp 50

xlogic clk rst_n start cmp ph_in ph_out ph_ref ph_share ph_empty strobe
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 eoc busy vlogic 0 sas_ctrl_gates

* The top level's switch drivers as loads, on their own supply: the channel bench counts their current
xd1 ph_in 0 0 vload vload in_n sky130_fd_sc_hd__buf_2
xd2 ph_in 0 0 vload vload in_p sky130_fd_sc_hd__inv_2
xd3 ph_out 0 0 vload vload out_n sky130_fd_sc_hd__buf_2
xd4 ph_out 0 0 vload vload out_p sky130_fd_sc_hd__inv_2
xd5 ph_ref 0 0 vload vload ref_n sky130_fd_sc_hd__buf_2
xd6 ph_ref 0 0 vload vload ref_p sky130_fd_sc_hd__inv_2
xd7 ph_share 0 0 vload vload share_n sky130_fd_sc_hd__buf_2
xd8 ph_share 0 0 vload vload share_p sky130_fd_sc_hd__inv_2
xd9 ph_empty 0 0 vload vload empty_n sky130_fd_sc_hd__buf_2
xd10 ph_empty 0 0 vload vload empty_p sky130_fd_sc_hd__inv_2
xd11 strobe 0 0 vload vload strobe_d sky130_fd_sc_hd__buf_2

* The flops lose their state under a 20 ns gear step, so the step is held to 0.5 ns
.options reltol=1e-4

.control
set num_threads=1
save vlogic#branch eoc code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
tran 0.1n 3.8u 0 0.5n

* Thirteen clocks of sample and transfer from 0.6 us, then four-clock cycles
meas tran q_front integ vlogic#branch from=0.6u to=1.9u
meas tran q_cycles integ vlogic#branch from=1.9u to=3.5u
let charge_front_pc = -q_front*1e12
let charge_cycle_pc = -q_cycles/4*1e12
let half = vsupply/2
let code = floor((v(code_0) + 2*v(code_1) + 4*v(code_2) + 8*v(code_3) + 16*v(code_4) + 32*v(code_5) + 64*v(code_6) + 128*v(code_7))[length(time) - 1]/vsupply + 0.5)
meas tran t_eoc when v(eoc)=$&half rise=1
echo "charge_front_pc = $&charge_front_pc"
echo "charge_cycle_pc = $&charge_cycle_pc"
echo "code = $&code"
echo "t_eoc = $&t_eoc"
.endc
.end

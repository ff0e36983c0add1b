# Gate-level sas_ctrl on the kit's sky130_fd_sc_hd cells, for the supply bench
yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_verilog -sv rtl/sas_ctrl.sv
synth -top sas_ctrl -flatten

# The low-power isolation cells need their own supply rails
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean
tee -o build/synth/stat.txt stat -liberty $liberty
write_json build/synth/sas_ctrl.json

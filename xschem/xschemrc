# Project xschemrc: the kit's set-up plus this folder for the channel's own symbols
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1

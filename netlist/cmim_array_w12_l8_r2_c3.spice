* cmim_array_w12_l8_r2_c3
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt cmim_array_w12_l8_r2_c3 TOP BOT
XC1_1 TOP BOT cap_cmim w=12u l=8u
XC1_2 TOP BOT cap_cmim w=12u l=8u
XC1_3 TOP BOT cap_cmim w=12u l=8u
XC2_1 TOP BOT cap_cmim w=12u l=8u
XC2_2 TOP BOT cap_cmim w=12u l=8u
XC2_3 TOP BOT cap_cmim w=12u l=8u
.ends

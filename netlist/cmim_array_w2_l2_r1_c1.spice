* cmim_array_w2_l2_r1_c1
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt cmim_array_w2_l2_r1_c1 TOP BOT
XC1_1 TOP BOT cap_cmim w=2u l=2u
.ends

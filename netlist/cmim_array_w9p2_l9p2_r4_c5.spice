* cmim_array_w9p2_l9p2_r4_c5
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt cmim_array_w9p2_l9p2_r4_c5 TOP BOT
XC1_1 TOP BOT cap_cmim w=9.2u l=9.2u
XC1_2 TOP BOT cap_cmim w=9.2u l=9.2u
XC1_3 TOP BOT cap_cmim w=9.2u l=9.2u
XC1_4 TOP BOT cap_cmim w=9.2u l=9.2u
XC1_5 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_1 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_2 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_3 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_4 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_5 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_1 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_2 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_3 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_4 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_5 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_1 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_2 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_3 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_4 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_5 TOP BOT cap_cmim w=9.2u l=9.2u
.ends

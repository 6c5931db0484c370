* hv_switch_pair_w20_l0p6_f4
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_switch_pair_w20_l0p6_f4 TOP MID BOT G2 G3 ISO VSS
XMN2 MID G2 BOT VSS sg13_hv_nmos w=20u l=0.6u ng=4 m=1
XMN3 TOP G3 MID MID sg13_hv_nmos w=20u l=0.6u ng=4 m=1
.ends

* hv_switch_pair_w2_l0p6_f1
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_switch_pair_w2_l0p6_f1 TOP MID BOT G2 G3 ISO VSS
XMN2 MID G2 BOT VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMN3 TOP G3 MID MID sg13_hv_nmos w=2u l=0.6u ng=1 m=1
.ends

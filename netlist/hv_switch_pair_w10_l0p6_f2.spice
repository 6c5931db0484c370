* hv_switch_pair_w10_l0p6_f2
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_switch_pair_w10_l0p6_f2 TOP MID BOT G2 G3 ISO VSS
XMN2 MID G2 BOT VSS sg13_hv_nmos w=10u l=0.6u ng=2 m=1
XMN3 TOP G3 MID MID sg13_hv_nmos w=10u l=0.6u ng=2 m=1
.ends

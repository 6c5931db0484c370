* lv_delay_n4_d1_l0p5_c0
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt lv_delay_n4_d1_l0p5_c0 IN OUT VDD VSS
XN1 n1 IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP1 n1 IN VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP3 n3 n2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
XN4 OUT n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP4 OUT n3 VDD VDD sg13_lv_pmos w=0.45u l=0.2u ng=1 m=1
.ends

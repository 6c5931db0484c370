* lv_delay_n4_d2_l2_c1
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt lv_delay_n4_d2_l2_c1 IN OUT VDD VSS
XN1 n1 IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP1 n1 IN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XC1 VDD n1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XC2 VDD n2 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP3 n3 n2 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
XN4 OUT n3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XP4 OUT n3 VDD VDD sg13_lv_pmos w=0.9u l=0.2u ng=1 m=1
.ends

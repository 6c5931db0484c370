* lv_delay_n6_d4_l2_c1p5_rise
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt lv_delay_n6_d4_l2_c1p5_rise IN OUT VDD VSS
XN1 n1 IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP1 n1 IN VDD VDD sg13_lv_pmos w=0.15u l=0.2u ng=1 m=1
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XC2 VDD n2 VDD VDD sg13_lv_pmos w=1.5u l=1.5u ng=1 m=1
XN3 n3 n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP3 n3 n2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XN4 n4 n3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP4 n4 n3 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XC4 VDD n4 VDD VDD sg13_lv_pmos w=1.5u l=1.5u ng=1 m=1
XN5 n5 n4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XP5 n5 n4 VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
XN6 OUT n5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XP6 OUT n5 VDD VDD sg13_lv_pmos w=1.8u l=0.2u ng=2 m=1
.ends

v {xschem version=3.4.7 file_version=1.2
* lv_delay_n6_d4_l2_c1p5_rise.sym
* written by xschem/write_symbols.tcl from netlist/lv_delay_n6_d4_l2_c1p5_rise.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* lv_delay_n6_d4_l2_c1p5_rise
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
.ends"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=IN dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=OUT dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {IN} -55 -16 0 0 0.2 0.2 {}
T {OUT} -55 4 0 0 0.2 0.2 {}
T {VDD} 55 -16 0 1 0.2 0.2 {}
T {VSS} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -47 0 0 0.2 0.2 {hcenter=true}

v {xschem version=3.4.7 file_version=1.2
* lv_nor2_d1.sym
* written by xschem/write_symbols.tcl from netlist/lv_nor2_d1.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* lv_nor2_d1
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt lv_nor2_d1 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPA S A VDD VDD sg13_lv_pmos w=0.9u l=0.2u ng=1 m=1
XPB Y B S VDD sg13_lv_pmos w=0.9u l=0.2u ng=1 m=1
.ends"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=Y dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=VDD dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {A} -55 -26 0 0 0.2 0.2 {}
T {B} -55 -6 0 0 0.2 0.2 {}
T {Y} -55 14 0 0 0.2 0.2 {}
T {VDD} 55 -16 0 1 0.2 0.2 {}
T {VSS} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -57 0 0 0.2 0.2 {hcenter=true}

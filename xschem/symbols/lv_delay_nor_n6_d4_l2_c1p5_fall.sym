v {xschem version=3.4.7 file_version=1.2
* lv_delay_nor_n6_d4_l2_c1p5_fall.sym
* written by xschem/write_symbols.tcl from netlist/lv_delay_nor_n6_d4_l2_c1p5_fall.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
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
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=OUT dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=Y dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {IN} -55 -26 0 0 0.2 0.2 {}
T {B} -55 -6 0 0 0.2 0.2 {}
T {OUT} -55 14 0 0 0.2 0.2 {}
T {Y} 55 -26 0 1 0.2 0.2 {}
T {VDD} 55 -6 0 1 0.2 0.2 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -57 0 0 0.2 0.2 {hcenter=true}

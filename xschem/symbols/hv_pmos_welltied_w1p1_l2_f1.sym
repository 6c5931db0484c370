v {xschem version=3.4.7 file_version=1.2
* hv_pmos_welltied_w1p1_l2_f1.sym
* written by xschem/write_symbols.tcl from netlist/hv_pmos_welltied_w1p1_l2_f1.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* hv_pmos_welltied_w1p1_l2_f1
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_pmos_welltied_w1p1_l2_f1 D G S W
XMP D G S W sg13_hv_pmos w=1.1u l=2u ng=1 m=1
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
B 5 -82.5 -12.5 -77.5 -7.5 {name=D dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=G dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=S dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=W dir=inout}
T {D} -55 -16 0 0 0.2 0.2 {}
T {G} -55 4 0 0 0.2 0.2 {}
T {S} 55 -16 0 1 0.2 0.2 {}
T {W} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -47 0 0 0.2 0.2 {hcenter=true}

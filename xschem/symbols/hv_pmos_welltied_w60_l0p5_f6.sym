v {xschem version=3.4.7 file_version=1.2
* hv_pmos_welltied_w60_l0p5_f6.sym
* written by xschem/write_symbols.tcl from netlist/hv_pmos_welltied_w60_l0p5_f6.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* hv_pmos_welltied_w60_l0p5_f6
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_pmos_welltied_w60_l0p5_f6 D G S W
XMP D G S W sg13_hv_pmos w=60u l=0.5u ng=6 m=1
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

v {xschem version=3.4.7 file_version=1.2
* hv_switch_pair_w20_l0p6_f4.sym
* written by xschem/write_symbols.tcl from netlist/hv_switch_pair_w20_l0p6_f4.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* hv_switch_pair_w20_l0p6_f4
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt hv_switch_pair_w20_l0p6_f4 TOP MID BOT G2 G3 ISO VSS
XMN2 MID G2 BOT VSS sg13_hv_nmos w=20u l=0.6u ng=4 m=1
XMN3 TOP G3 MID MID sg13_hv_nmos w=20u l=0.6u ng=4 m=1
.ends"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=TOP dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=MID dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=BOT dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=G2 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=G3 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=ISO dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
T {TOP} -55 -36 0 0 0.2 0.2 {}
T {MID} -55 -16 0 0 0.2 0.2 {}
T {BOT} -55 4 0 0 0.2 0.2 {}
T {G2} -55 24 0 0 0.2 0.2 {}
T {G3} 55 -26 0 1 0.2 0.2 {}
T {ISO} 55 -6 0 1 0.2 0.2 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
T {@symname} 0 55 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -67 0 0 0.2 0.2 {hcenter=true}

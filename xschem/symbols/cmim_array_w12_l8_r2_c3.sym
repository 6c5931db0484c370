v {xschem version=3.4.7 file_version=1.2
* cmim_array_w12_l8_r2_c3.sym
* written by xschem/write_symbols.tcl from netlist/cmim_array_w12_l8_r2_c3.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* cmim_array_w12_l8_r2_c3
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt cmim_array_w12_l8_r2_c3 TOP BOT
XC1_1 TOP BOT cap_cmim w=12u l=8u
XC1_2 TOP BOT cap_cmim w=12u l=8u
XC1_3 TOP BOT cap_cmim w=12u l=8u
XC2_1 TOP BOT cap_cmim w=12u l=8u
XC2_2 TOP BOT cap_cmim w=12u l=8u
XC2_3 TOP BOT cap_cmim w=12u l=8u
.ends"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
L 4 -80 0 -60 0 {}
L 4 80 0 60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TOP dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=BOT dir=inout}
T {TOP} -55 -6 0 0 0.2 0.2 {}
T {BOT} 55 -6 0 1 0.2 0.2 {}
T {@symname} 0 25 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -37 0 0 0.2 0.2 {hcenter=true}

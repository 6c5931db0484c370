v {xschem version=3.4.7 file_version=1.2
* cmim_array_w9p2_l9p2_r4_c5.sym
* written by xschem/write_symbols.tcl from netlist/cmim_array_w9p2_l9p2_r4_c5.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* cmim_array_w9p2_l9p2_r4_c5
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt cmim_array_w9p2_l9p2_r4_c5 TOP BOT
XC1_1 TOP BOT cap_cmim w=9.2u l=9.2u
XC1_2 TOP BOT cap_cmim w=9.2u l=9.2u
XC1_3 TOP BOT cap_cmim w=9.2u l=9.2u
XC1_4 TOP BOT cap_cmim w=9.2u l=9.2u
XC1_5 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_1 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_2 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_3 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_4 TOP BOT cap_cmim w=9.2u l=9.2u
XC2_5 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_1 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_2 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_3 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_4 TOP BOT cap_cmim w=9.2u l=9.2u
XC3_5 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_1 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_2 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_3 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_4 TOP BOT cap_cmim w=9.2u l=9.2u
XC4_5 TOP BOT cap_cmim w=9.2u l=9.2u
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

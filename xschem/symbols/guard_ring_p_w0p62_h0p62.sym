v {xschem version=3.4.7 file_version=1.2
* guard_ring_p_w0p62_h0p62.sym
* written by xschem/write_symbols.tcl from netlist/guard_ring_p_w0p62_h0p62.spice
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="* guard_ring_p_w0p62_h0p62
* written by netlist/write_primitives.tcl from magic/primitives.tcl

.subckt guard_ring_p_w0p62_h0p62 VSS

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
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout}
T {VSS} -55 -6 0 0 0.2 0.2 {}
T {@symname} 0 25 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -37 0 0 0.2 0.2 {hcenter=true}

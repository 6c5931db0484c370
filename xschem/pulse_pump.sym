v {xschem version=3.4.7 file_version=1.2
* pulse_pump.sym
* written by xschem/write_schematic.tcl from xschem/pulse_pump.tcl
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
L 4 80 -10 60 -10 {}
L 4 -80 10 -60 10 {}
L 4 80 10 60 10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=EN dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=VOUT dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {EN} -55 -16 0 0 0.2 0.2 {}
T {VOUT} 55 -16 0 1 0.2 0.2 {}
T {VDD} -55 4 0 0 0.2 0.2 {}
T {VSS} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -47 0 0 0.2 0.2 {hcenter=true}

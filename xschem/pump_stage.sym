v {xschem version=3.4.7 file_version=1.2
* pump_stage.sym
* written by xschem/write_schematic.tcl from xschem/pump_stage.tcl
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 80 -50 60 -50 {}
L 4 80 -30 60 -30 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
L 4 80 30 60 30 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 80 50 60 50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=A dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=O dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=OPREV dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=LO dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=MID dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=TAP dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PRE dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CGND dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=CCPL dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=CVDD dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=RST dir=in}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {A} 55 -56 0 1 0.2 0.2 {}
T {O} 55 -36 0 1 0.2 0.2 {}
T {OPREV} 55 -16 0 1 0.2 0.2 {}
T {LO} 55 4 0 1 0.2 0.2 {}
T {MID} 55 24 0 1 0.2 0.2 {}
T {TAP} -55 -56 0 0 0.2 0.2 {}
T {PRE} -55 -36 0 0 0.2 0.2 {}
T {CGND} -55 -16 0 0 0.2 0.2 {}
T {CCPL} -55 4 0 0 0.2 0.2 {}
T {CVDD} -55 24 0 0 0.2 0.2 {}
T {RST} -55 44 0 0 0.2 0.2 {}
T {VSS} 55 44 0 1 0.2 0.2 {}
T {@symname} 0 75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -87 0 0 0.2 0.2 {hcenter=true}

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
L 4 -80 50 -60 50 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 80 40 60 40 {}
B 5 -82.5 47.5 -77.5 52.5 {name=A dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=O dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OPREV dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=LO dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=MID dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=TAP dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=PRE dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CGND dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=CCPL dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=CVDD dir=in}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
T {A} -55 44 0 0 0.2 0.2 {}
T {O} 55 -46 0 1 0.2 0.2 {}
T {OPREV} 55 -26 0 1 0.2 0.2 {}
T {LO} 55 -6 0 1 0.2 0.2 {}
T {MID} 55 14 0 1 0.2 0.2 {}
T {TAP} -55 -56 0 0 0.2 0.2 {}
T {PRE} -55 -36 0 0 0.2 0.2 {}
T {CGND} -55 -16 0 0 0.2 0.2 {}
T {CCPL} -55 4 0 0 0.2 0.2 {}
T {CVDD} -55 24 0 0 0.2 0.2 {}
T {VSS} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 75 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -87 0 0 0.2 0.2 {hcenter=true}

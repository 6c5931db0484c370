magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2150 -2092 2150 2111
rect -2030 -2104 2030 -2092
<< nwell >>
rect -150 -73 150 111
<< pmos >>
rect -20 -11 20 49
<< pdiff >>
rect -88 35 -20 49
rect -88 3 -74 35
rect -42 3 -20 35
rect -88 -11 -20 3
rect 20 35 88 49
rect 20 3 42 35
rect 74 3 88 35
rect 20 -11 88 3
<< pdiffc >>
rect -74 3 -42 35
rect 42 3 74 35
<< poly >>
rect -20 49 20 85
rect -20 -25 20 -11
rect -30 -39 30 -25
rect -30 -71 -16 -39
rect 16 -71 30 -39
rect -30 -85 30 -71
<< polycont >>
rect -16 -71 16 -39
<< metal1 >>
rect -84 3 -74 35
rect -42 3 -32 35
rect 32 3 42 35
rect 74 3 84 35
rect -58 -71 -16 -39
rect 16 -71 58 -39
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

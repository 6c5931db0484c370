magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2150 -2152 2150 2171
rect -2030 -2164 2030 -2152
<< nwell >>
rect -150 -133 150 171
<< pmos >>
rect -20 -71 20 109
<< pdiff >>
rect -88 95 -20 109
rect -88 -57 -74 95
rect -42 -57 -20 95
rect -88 -71 -20 -57
rect 20 95 88 109
rect 20 -57 42 95
rect 74 -57 88 95
rect 20 -71 88 -57
<< pdiffc >>
rect -74 -57 -42 95
rect 42 -57 74 95
<< poly >>
rect -20 109 20 145
rect -20 -85 20 -71
rect -30 -99 30 -85
rect -30 -131 -16 -99
rect 16 -131 30 -99
rect -30 -145 30 -131
<< polycont >>
rect -16 -131 16 -99
<< metal1 >>
rect -84 -57 -74 95
rect -42 -57 -32 95
rect 32 -57 42 95
rect 74 -57 84 95
rect -58 -131 -16 -99
rect 16 -131 58 -99
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

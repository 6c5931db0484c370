magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2208 -2133 2208 2171
rect -2150 -2152 2150 -2133
rect -2030 -2164 2030 -2152
<< nwell >>
rect -208 -133 208 171
<< pmos >>
rect -78 -71 -38 109
rect 38 -71 78 109
<< pdiff >>
rect -146 95 -78 109
rect -146 -57 -132 95
rect -100 -57 -78 95
rect -146 -71 -78 -57
rect -38 95 38 109
rect -38 -57 -16 95
rect 16 -57 38 95
rect -38 -71 38 -57
rect 78 95 146 109
rect 78 -57 100 95
rect 132 -57 146 95
rect 78 -71 146 -57
<< pdiffc >>
rect -132 -57 -100 95
rect -16 -57 16 95
rect 100 -57 132 95
<< poly >>
rect -78 109 -38 145
rect 38 109 78 145
rect -78 -85 -38 -71
rect 38 -85 78 -71
rect -88 -99 -28 -85
rect -88 -131 -74 -99
rect -42 -131 -28 -99
rect -88 -145 -28 -131
rect 28 -99 88 -85
rect 28 -131 42 -99
rect 74 -131 88 -99
rect 28 -145 88 -131
<< polycont >>
rect -74 -131 -42 -99
rect 42 -131 74 -99
<< metal1 >>
rect -142 -57 -132 95
rect -100 -57 -90 95
rect -26 -57 -16 95
rect 16 -57 26 95
rect 90 -57 100 95
rect 132 -57 142 95
rect -116 -131 -74 -99
rect -42 -131 42 -99
rect 74 -131 116 -99
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

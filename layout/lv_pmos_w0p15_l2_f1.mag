magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2336 -2092 2336 2116
rect -2200 -2098 2200 -2092
<< nwell >>
rect -336 -68 336 116
<< pmos >>
rect -200 9 200 39
<< pdiff >>
rect -274 40 -214 54
rect -274 8 -260 40
rect -228 39 -214 40
rect 214 40 274 54
rect 214 39 228 40
rect -228 9 -200 39
rect 200 9 228 39
rect -228 8 -214 9
rect -274 -6 -214 8
rect 214 8 228 9
rect 260 8 274 40
rect 214 -6 274 8
<< pdiffc >>
rect -260 8 -228 40
rect 228 8 260 40
<< poly >>
rect -200 39 200 75
rect -200 -28 200 9
rect -200 -60 -186 -28
rect 186 -60 200 -28
rect -200 -74 200 -60
<< polycont >>
rect -186 -60 186 -28
<< metal1 >>
rect -270 8 -260 40
rect -228 8 -218 40
rect 218 8 228 40
rect 260 8 270 40
rect -244 -60 -186 -28
rect 186 -60 244 -28
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

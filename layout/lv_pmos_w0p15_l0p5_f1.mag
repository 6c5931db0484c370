magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2186 -2092 2186 2116
rect -2050 -2098 2050 -2092
<< nwell >>
rect -186 -68 186 116
<< pmos >>
rect -50 9 50 39
<< pdiff >>
rect -124 40 -64 54
rect -124 8 -110 40
rect -78 39 -64 40
rect 64 40 124 54
rect 64 39 78 40
rect -78 9 -50 39
rect 50 9 78 39
rect -78 8 -64 9
rect -124 -6 -64 8
rect 64 8 78 9
rect 110 8 124 40
rect 64 -6 124 8
<< pdiffc >>
rect -110 8 -78 40
rect 78 8 110 40
<< poly >>
rect -50 39 50 75
rect -50 -28 50 9
rect -50 -60 -36 -28
rect 36 -60 50 -28
rect -50 -74 50 -60
<< polycont >>
rect -36 -60 36 -28
<< metal1 >>
rect -120 8 -110 40
rect -78 8 -68 40
rect 68 8 78 40
rect 110 8 120 40
rect -94 -60 -36 -28
rect 36 -60 94 -28
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

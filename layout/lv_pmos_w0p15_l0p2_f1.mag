magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2156 -2092 2156 2119
rect -2030 -2104 2030 -2092
<< nwell >>
rect -156 -65 156 119
<< pmos >>
rect -20 12 20 42
<< pdiff >>
rect -94 43 -34 57
rect -94 11 -80 43
rect -48 42 -34 43
rect 34 43 94 57
rect 34 42 48 43
rect -48 12 -20 42
rect 20 12 48 42
rect -48 11 -34 12
rect -94 -3 -34 11
rect 34 11 48 12
rect 80 11 94 43
rect 34 -3 94 11
<< pdiffc >>
rect -80 11 -48 43
rect 48 11 80 43
<< poly >>
rect -20 42 20 78
rect -20 -17 20 12
rect -30 -31 30 -17
rect -30 -63 -16 -31
rect 16 -63 30 -31
rect -30 -77 30 -63
<< polycont >>
rect -16 -63 16 -31
<< metal1 >>
rect -90 11 -80 43
rect -48 11 -38 43
rect 38 11 48 43
rect 80 11 90 43
rect -64 -63 -16 -31
rect 16 -63 64 -31
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

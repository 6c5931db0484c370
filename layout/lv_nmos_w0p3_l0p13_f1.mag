magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2030 2090 2030 2104
rect -2051 2030 2051 2090
rect -2081 -2049 2081 2030
rect -2013 -2085 2013 -2049
<< nmos >>
rect -13 -49 13 11
<< ndiff >>
rect -81 -3 -13 11
rect -81 -35 -67 -3
rect -35 -35 -13 -3
rect -81 -49 -13 -35
rect 13 -3 81 11
rect 13 -35 35 -3
rect 67 -35 81 -3
rect 13 -49 81 -35
<< ndiffc >>
rect -67 -35 -35 -3
rect 35 -35 67 -3
<< poly >>
rect -30 71 30 85
rect -30 39 -16 71
rect 16 39 30 71
rect -30 25 30 39
rect -13 11 13 25
rect -13 -85 13 -49
<< polycont >>
rect -16 39 16 71
<< metal1 >>
rect -51 39 -16 71
rect 16 39 51 71
rect -77 -35 -67 -3
rect -35 -35 -25 -3
rect 25 -35 35 -3
rect 67 -35 77 -3
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2030 2120 2030 2134
rect -2051 2060 2051 2120
rect -2081 -2079 2081 2060
rect -2013 -2115 2013 -2079
<< nmos >>
rect -13 -79 13 41
<< ndiff >>
rect -81 27 -13 41
rect -81 -65 -67 27
rect -35 -65 -13 27
rect -81 -79 -13 -65
rect 13 27 81 41
rect 13 -65 35 27
rect 67 -65 81 27
rect 13 -79 81 -65
<< ndiffc >>
rect -67 -65 -35 27
rect 35 -65 67 27
<< poly >>
rect -30 101 30 115
rect -30 69 -16 101
rect 16 69 30 101
rect -30 55 30 69
rect -13 41 13 55
rect -13 -115 13 -79
<< polycont >>
rect -16 69 16 101
<< metal1 >>
rect -51 69 -16 101
rect 16 69 51 101
rect -77 -65 -67 27
rect -35 -65 -25 27
rect 25 -65 35 27
rect 67 -65 77 27
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

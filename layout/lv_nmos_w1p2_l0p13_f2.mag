magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2030 2120 2030 2134
rect -2051 2115 2051 2120
rect -2081 2101 2081 2115
rect -2102 2041 2102 2101
rect -2132 -2079 2132 2041
rect -2064 -2115 2064 -2079
<< nmos >>
rect -64 -79 -38 41
rect 38 -79 64 41
<< ndiff >>
rect -132 27 -64 41
rect -132 -65 -118 27
rect -86 -65 -64 27
rect -132 -79 -64 -65
rect -38 27 38 41
rect -38 -65 -16 27
rect 16 -65 38 27
rect -38 -79 38 -65
rect 64 27 132 41
rect 64 -65 86 27
rect 118 -65 132 27
rect 64 -79 132 -65
<< ndiffc >>
rect -118 -65 -86 27
rect -16 -65 16 27
rect 86 -65 118 27
<< poly >>
rect -81 101 -21 115
rect -81 69 -67 101
rect -35 69 -21 101
rect -81 55 -21 69
rect 21 101 81 115
rect 21 69 35 101
rect 67 69 81 101
rect 21 55 81 69
rect -64 41 -38 55
rect 38 41 64 55
rect -64 -115 -38 -79
rect 38 -115 64 -79
<< polycont >>
rect -67 69 -35 101
rect 35 69 67 101
<< metal1 >>
rect -102 69 -67 101
rect -35 69 35 101
rect 67 69 102 101
rect -128 -65 -118 27
rect -86 -65 -76 27
rect -26 -65 -16 27
rect 16 -65 26 27
rect 76 -65 86 27
rect 118 -65 128 27
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

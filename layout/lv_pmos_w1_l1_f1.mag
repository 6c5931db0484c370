magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2230 -2162 2230 2181
rect -2100 -2174 2100 -2162
<< nwell >>
rect -230 -143 230 181
<< pmos >>
rect -100 -81 100 119
<< pdiff >>
rect -168 105 -100 119
rect -168 -67 -154 105
rect -122 -67 -100 105
rect -168 -81 -100 -67
rect 100 105 168 119
rect 100 -67 122 105
rect 154 -67 168 105
rect 100 -81 168 -67
<< pdiffc >>
rect -154 -67 -122 105
rect 122 -67 154 105
<< poly >>
rect -100 119 100 155
rect -100 -109 100 -81
rect -100 -141 -86 -109
rect 86 -141 100 -109
rect -100 -155 100 -141
<< polycont >>
rect -86 -141 86 -109
<< metal1 >>
rect -164 -67 -154 105
rect -122 -67 -112 105
rect 112 -67 122 105
rect 154 -67 164 105
rect -138 -141 -86 -109
rect 86 -141 138 -109
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2392 -2253 2392 2234
<< nwell >>
rect -392 -253 392 215
<< hvpmos >>
rect -200 -129 200 91
<< hvpdiff >>
rect -268 77 -200 91
rect -268 -115 -254 77
rect -222 -115 -200 77
rect -268 -129 -200 -115
rect 200 77 268 91
rect 200 -115 222 77
rect 254 -115 268 77
rect 200 -129 268 -115
<< hvpdiffc >>
rect -254 -115 -222 77
rect 222 -115 254 77
<< poly >>
rect -200 151 200 165
rect -200 119 -186 151
rect 186 119 200 151
rect -200 91 200 119
rect -200 -165 200 -129
<< polycont >>
rect -186 119 186 151
<< metal1 >>
rect -196 119 -186 151
rect 186 119 196 151
rect -264 -115 -254 77
rect -222 -115 -212 77
rect 212 -115 222 77
rect 254 -115 264 77
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2392 -2243 2392 2224
<< nwell >>
rect -392 -243 392 205
<< hvpmos >>
rect -200 -119 200 81
<< hvpdiff >>
rect -268 67 -200 81
rect -268 -105 -254 67
rect -222 -105 -200 67
rect -268 -119 -200 -105
rect 200 67 268 81
rect 200 -105 222 67
rect 254 -105 268 67
rect 200 -119 268 -105
<< hvpdiffc >>
rect -254 -105 -222 67
rect 222 -105 254 67
<< poly >>
rect -200 141 200 155
rect -200 109 -186 141
rect 186 109 200 141
rect -200 81 200 109
rect -200 -155 200 -119
<< polycont >>
rect -186 109 186 141
<< metal1 >>
rect -196 109 -186 141
rect 186 109 196 141
rect -264 -105 -254 67
rect -222 -105 -212 67
rect 212 -105 222 67
rect 254 -105 264 67
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

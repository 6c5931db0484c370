magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2280 -2212 2280 2231
rect -2150 -2224 2150 -2212
<< nwell >>
rect -280 -193 280 231
<< pmos >>
rect -150 -131 150 169
<< pdiff >>
rect -218 155 -150 169
rect -218 -117 -204 155
rect -172 -117 -150 155
rect -218 -131 -150 -117
rect 150 155 218 169
rect 150 -117 172 155
rect 204 -117 218 155
rect 150 -131 218 -117
<< pdiffc >>
rect -204 -117 -172 155
rect 172 -117 204 155
<< poly >>
rect -150 169 150 205
rect -150 -159 150 -131
rect -150 -191 -136 -159
rect 136 -191 150 -159
rect -150 -205 150 -191
<< polycont >>
rect -136 -191 136 -159
<< metal1 >>
rect -214 -117 -204 155
rect -172 -117 -162 155
rect 162 -117 172 155
rect 204 -117 214 155
rect -188 -191 -136 -159
rect 136 -191 188 -159
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

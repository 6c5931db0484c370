magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2266 -2163 2266 2201
rect -2150 -2182 2150 -2163
rect -2030 -2194 2030 -2182
<< nwell >>
rect -266 -163 266 201
<< pmos >>
rect -136 -101 -96 139
rect -20 -101 20 139
rect 96 -101 136 139
<< pdiff >>
rect -204 125 -136 139
rect -204 -87 -190 125
rect -158 -87 -136 125
rect -204 -101 -136 -87
rect -96 125 -20 139
rect -96 -87 -74 125
rect -42 -87 -20 125
rect -96 -101 -20 -87
rect 20 125 96 139
rect 20 -87 42 125
rect 74 -87 96 125
rect 20 -101 96 -87
rect 136 125 204 139
rect 136 -87 158 125
rect 190 -87 204 125
rect 136 -101 204 -87
<< pdiffc >>
rect -190 -87 -158 125
rect -74 -87 -42 125
rect 42 -87 74 125
rect 158 -87 190 125
<< poly >>
rect -136 139 -96 175
rect -20 139 20 175
rect 96 139 136 175
rect -136 -115 -96 -101
rect -20 -115 20 -101
rect 96 -115 136 -101
rect -146 -129 -86 -115
rect -146 -161 -132 -129
rect -100 -161 -86 -129
rect -146 -175 -86 -161
rect -30 -129 30 -115
rect -30 -161 -16 -129
rect 16 -161 30 -129
rect -30 -175 30 -161
rect 86 -129 146 -115
rect 86 -161 100 -129
rect 132 -161 146 -129
rect 86 -175 146 -161
<< polycont >>
rect -132 -161 -100 -129
rect -16 -161 16 -129
rect 100 -161 132 -129
<< metal1 >>
rect -200 -87 -190 125
rect -158 -87 -148 125
rect -84 -87 -74 125
rect -42 -87 -32 125
rect 32 -87 42 125
rect 74 -87 84 125
rect 148 -87 158 125
rect 190 -87 200 125
rect -174 -161 -132 -129
rect -100 -161 -16 -129
rect 16 -161 100 -129
rect 132 -161 174 -129
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

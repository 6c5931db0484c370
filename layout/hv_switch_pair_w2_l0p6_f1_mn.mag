magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2060 2200 2060 2274
rect -2128 -2219 2128 2200
rect -2060 -2255 2060 -2219
<< hvnmos >>
rect -60 -219 60 181
<< hvndiff >>
rect -128 167 -60 181
rect -128 -205 -114 167
rect -82 -205 -60 167
rect -128 -219 -60 -205
rect 60 167 128 181
rect 60 -205 82 167
rect 114 -205 128 167
rect 60 -219 128 -205
<< hvndiffc >>
rect -114 -205 -82 167
rect 82 -205 114 167
<< poly >>
rect -60 241 60 255
rect -60 209 -46 241
rect 46 209 60 241
rect -60 181 60 209
rect -60 -255 60 -219
<< polycont >>
rect -46 209 46 241
<< metal1 >>
rect -56 209 -46 241
rect 46 209 56 241
rect -124 -205 -114 167
rect -82 -205 -72 167
rect 72 -205 82 167
rect 114 -205 124 167
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

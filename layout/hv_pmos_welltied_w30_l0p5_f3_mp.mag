magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2242 3105 2242 3124
rect -2418 -3143 2418 3105
<< nwell >>
rect -418 -1143 418 1105
<< hvpmos >>
rect -226 -1019 -126 981
rect -50 -1019 50 981
rect 126 -1019 226 981
<< hvpdiff >>
rect -294 967 -226 981
rect -294 -1005 -280 967
rect -248 -1005 -226 967
rect -294 -1019 -226 -1005
rect -126 967 -50 981
rect -126 -1005 -104 967
rect -72 -1005 -50 967
rect -126 -1019 -50 -1005
rect 50 967 126 981
rect 50 -1005 72 967
rect 104 -1005 126 967
rect 50 -1019 126 -1005
rect 226 967 294 981
rect 226 -1005 248 967
rect 280 -1005 294 967
rect 226 -1019 294 -1005
<< hvpdiffc >>
rect -280 -1005 -248 967
rect -104 -1005 -72 967
rect 72 -1005 104 967
rect 248 -1005 280 967
<< poly >>
rect -226 1041 -126 1055
rect -226 1009 -212 1041
rect -140 1009 -126 1041
rect -226 981 -126 1009
rect -50 1041 50 1055
rect -50 1009 -36 1041
rect 36 1009 50 1041
rect -50 981 50 1009
rect 126 1041 226 1055
rect 126 1009 140 1041
rect 212 1009 226 1041
rect 126 981 226 1009
rect -226 -1055 -126 -1019
rect -50 -1055 50 -1019
rect 126 -1055 226 -1019
<< polycont >>
rect -212 1009 -140 1041
rect -36 1009 36 1041
rect 140 1009 212 1041
<< metal1 >>
rect -222 1009 -212 1041
rect -140 1009 -130 1041
rect -46 1009 -36 1041
rect 36 1009 46 1041
rect 130 1009 140 1041
rect 212 1009 222 1041
rect -290 -1005 -280 967
rect -248 -1005 -238 967
rect -114 -1005 -104 967
rect -72 -1005 -62 967
rect 62 -1005 72 967
rect 104 -1005 114 967
rect 238 -1005 248 967
rect 280 -1005 290 967
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2030 2090 2030 2104
rect -2057 2030 2057 2090
rect -2087 -2057 2087 2030
rect -2013 -2078 2013 -2057
<< nmos >>
rect -13 -42 13 -12
<< ndiff >>
rect -87 -11 -27 3
rect -87 -43 -73 -11
rect -41 -12 -27 -11
rect 27 -11 87 3
rect 27 -12 41 -11
rect -41 -42 -13 -12
rect 13 -42 41 -12
rect -41 -43 -27 -42
rect -87 -57 -27 -43
rect 27 -43 41 -42
rect 73 -43 87 -11
rect 27 -57 87 -43
<< ndiffc >>
rect -73 -43 -41 -11
rect 41 -43 73 -11
<< poly >>
rect -30 63 30 77
rect -30 31 -16 63
rect 16 31 30 63
rect -30 17 30 31
rect -13 -12 13 17
rect -13 -78 13 -42
<< polycont >>
rect -16 31 16 63
<< metal1 >>
rect -57 31 -16 63
rect 16 31 57 63
rect -83 -43 -73 -11
rect -41 -43 -31 -11
rect 31 -43 41 -11
rect 73 -43 83 -11
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

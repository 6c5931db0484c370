magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1075 -1053 1075 1063
rect -1015 -1059 1015 -1053
<< nwell >>
rect -75 -44 75 63
<< pmos >>
rect -10 -13 10 32
<< pdiff >>
rect -44 25 -10 32
rect -44 -6 -37 25
rect -21 -6 -10 25
rect -44 -13 -10 -6
rect 10 25 44 32
rect 10 -6 21 25
rect 37 -6 44 25
rect 10 -13 44 -6
<< pdiffc >>
rect -37 -6 -21 25
rect 21 -6 37 25
<< poly >>
rect -10 32 10 50
rect -10 -20 10 -13
rect -15 -27 15 -20
rect -15 -43 -8 -27
rect 8 -43 15 -27
rect -15 -50 15 -43
<< polycont >>
rect -8 -43 8 -27
<< metal1 >>
rect -42 -6 -37 25
rect -21 -6 -16 25
rect 16 -6 21 25
rect 37 -6 42 25
rect -29 -43 -8 -27
rect 8 -43 29 -27
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

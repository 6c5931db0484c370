magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2064 -2064 2188 2188
<< hvpsubdiff >>
rect -64 172 188 188
rect -64 -48 -48 172
rect -16 124 140 140
rect -16 0 0 124
rect 124 0 140 124
rect -16 -16 140 0
rect 172 -48 188 172
rect -64 -64 188 -48
<< hvpsubdiffcont >>
rect -48 140 172 172
rect -48 -16 -16 140
rect 140 -16 172 140
rect -48 -48 172 -16
<< metal1 >>
rect -62 172 186 186
rect -62 -48 -48 172
rect -16 126 140 140
rect -16 -2 -2 126
rect 126 -2 140 126
rect -16 -16 140 -2
rect 172 -48 186 172
rect -62 -62 186 -48
<< labels >>
rlabel metal1 62 -55 62 -55 0 VSS
port 1 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2312 -2312 2436 2436
<< nwell >>
rect -312 124 436 436
rect -312 0 0 124
rect 124 0 436 124
rect -312 -312 436 0
<< hvnsubdiff >>
rect -188 296 312 312
rect -188 -172 -172 296
rect -140 248 264 264
rect -140 -124 -124 248
rect 248 -124 264 248
rect -140 -140 264 -124
rect 296 -172 312 296
rect -188 -188 312 -172
<< hvnsubdiffcont >>
rect -172 264 296 296
rect -172 -140 -140 264
rect 264 -140 296 264
rect -172 -172 296 -140
<< metal1 >>
rect -186 296 310 310
rect -186 -172 -172 296
rect -140 250 264 264
rect -140 -126 -126 250
rect 250 -126 264 250
rect -140 -140 264 -126
rect 296 -172 310 296
rect -186 -186 310 -172
<< labels >>
rlabel metal1 62 -179 62 -179 0 VDD
port 1 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2064 -2064 10064 4864
<< hvpsubdiff >>
rect -64 2848 8064 2864
rect -64 -48 -48 2848
rect -16 2800 8016 2816
rect -16 0 0 2800
rect 8000 0 8016 2800
rect -16 -16 8016 0
rect 8048 -48 8064 2848
rect -64 -64 8064 -48
<< hvpsubdiffcont >>
rect -48 2816 8048 2848
rect -48 -16 -16 2816
rect 8016 -16 8048 2816
rect -48 -48 8048 -16
<< metal1 >>
rect -62 2848 8062 2862
rect -62 -48 -48 2848
rect -16 2802 8016 2816
rect -16 -2 -2 2802
rect 8002 -2 8016 2802
rect -16 -16 8016 -2
rect 8048 -48 8062 2848
rect -62 -62 8062 -48
<< labels >>
rlabel metal1 4000 -55 4000 -55 0 VSS
port 1 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

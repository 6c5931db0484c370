magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1320 1320
<< metal5 >>
rect 0 0 320 320
<< metal6 >>
rect 78 78 242 242
use cmim_array_w2_l2_r1_c1_unit  cmim_array_w2_l2_r1_c1_unit_0
timestamp 0
transform 1 0 160 0 1 160
box -160 -160 160 160
<< labels >>
rlabel metal6 160 160 160 160 0 TOP
port 1 nsew
rlabel metal5 30 160 30 160 0 BOT
port 2 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 3616 2954
<< metal1 >>
rect 0 846 48 906
rect 170 342 202 384
rect 1000 383 1264 384
rect 1000 343 1009 383
rect 1049 343 1264 383
rect 1000 342 1264 343
rect 1450 342 1482 384
rect 0 0 48 60
<< via1 >>
rect 1009 343 1049 383
<< metal2 >>
rect 1279 342 1319 384
use lv_delay_n4_d1_l0p5_c0  lv_delay_n4_d1_l0p5_c0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 1098 954
use lv_nor2_d1  lv_nor2_d1_0
timestamp 0
transform 1 0 1098 0 1 0
box 0 0 518 954
<< labels >>
rlabel metal1 186 363 186 363 0 IN
port 1 nsew
rlabel metal1 1466 363 1466 363 0 B
port 2 nsew
rlabel metal2 1299 363 1299 363 0 Y
port 3 nsew
rlabel metal1 1139 363 1139 363 0 OUT
port 4 nsew
rlabel metal1 24 30 24 30 0 VSS
port 5 nsew
rlabel metal1 24 876 24 876 0 VDD
port 6 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

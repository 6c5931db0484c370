magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 6932 2954
<< metal1 >>
rect 0 846 48 906
rect 320 342 352 384
rect 3794 383 4232 384
rect 3794 343 3803 383
rect 3843 343 4232 383
rect 3794 342 4232 343
rect 4650 342 4682 384
rect 0 0 48 60
<< via1 >>
rect 3803 343 3843 383
<< metal2 >>
rect 4196 342 4236 384
use lv_delay_n6_d4_l2_c1p5_fall  lv_delay_n6_d4_l2_c1p5_fall_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 3950 954
use lv_nor2_d4  lv_nor2_d4_0
timestamp 0
transform 1 0 3950 0 1 0
box 0 0 982 954
<< labels >>
rlabel metal1 336 363 336 363 0 IN
port 1 nsew
rlabel metal1 4666 363 4666 363 0 B
port 2 nsew
rlabel metal2 4216 363 4216 363 0 Y
port 3 nsew
rlabel metal1 4019 363 4019 363 0 OUT
port 4 nsew
rlabel metal1 24 30 24 30 0 VSS
port 5 nsew
rlabel metal1 24 876 24 876 0 VDD
port 6 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

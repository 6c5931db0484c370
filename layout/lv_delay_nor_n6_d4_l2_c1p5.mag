magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 7888 2954
<< metal1 >>
rect 0 846 48 906
rect 320 342 352 384
rect 4750 383 5188 384
rect 4750 343 4759 383
rect 4799 343 5188 383
rect 4750 342 5188 343
rect 5606 342 5638 384
rect 0 0 48 60
<< via1 >>
rect 4759 343 4799 383
<< metal2 >>
rect 5152 342 5192 384
use lv_delay_n6_d4_l2_c1p5  lv_delay_n6_d4_l2_c1p5_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 4906 954
use lv_nor2_d4  lv_nor2_d4_0
timestamp 0
transform 1 0 4906 0 1 0
box 0 0 982 954
<< labels >>
rlabel metal1 336 363 336 363 0 IN
port 1 nsew
rlabel metal1 5622 363 5622 363 0 B
port 2 nsew
rlabel metal2 5172 363 5172 363 0 Y
port 3 nsew
rlabel metal1 4975 363 4975 363 0 OUT
port 4 nsew
rlabel metal1 24 30 24 30 0 VSS
port 5 nsew
rlabel metal1 24 876 24 876 0 VDD
port 6 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 5204 2954
<< metal1 >>
rect 0 846 48 906
rect 320 342 352 384
rect 2356 383 2678 384
rect 2356 343 2365 383
rect 2405 343 2678 383
rect 2356 342 2678 343
rect 2980 342 3012 384
rect 0 0 48 60
<< via1 >>
rect 2365 343 2405 383
<< metal2 >>
rect 2693 342 2733 384
use lv_delay_n4_d2_l2_c1  lv_delay_n4_d2_l2_c1_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 2454 954
use lv_nor2_d2  lv_nor2_d2_0
timestamp 0
transform 1 0 2454 0 1 0
box 0 0 750 954
<< labels >>
rlabel metal1 336 363 336 363 0 IN
port 1 nsew
rlabel metal1 2996 363 2996 363 0 B
port 2 nsew
rlabel metal2 2713 363 2713 363 0 Y
port 3 nsew
rlabel metal1 2524 363 2524 363 0 OUT
port 4 nsew
rlabel metal1 24 30 24 30 0 VSS
port 5 nsew
rlabel metal1 24 876 24 876 0 VDD
port 6 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

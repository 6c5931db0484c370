magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 4840 2780
<< metal5 >>
rect 0 0 3840 1780
<< metal6 >>
rect 80 80 3760 1700
use cmim_array_w12_l8_r2_c3_unit  cmim_array_w12_l8_r2_c3_unit_0
timestamp 0
transform 1 0 660 0 1 460
box -660 -460 660 460
use cmim_array_w12_l8_r2_c3_unit  cmim_array_w12_l8_r2_c3_unit_1
timestamp 0
transform 1 0 1920 0 1 460
box -660 -460 660 460
use cmim_array_w12_l8_r2_c3_unit  cmim_array_w12_l8_r2_c3_unit_2
timestamp 0
transform 1 0 3180 0 1 460
box -660 -460 660 460
use cmim_array_w12_l8_r2_c3_unit  cmim_array_w12_l8_r2_c3_unit_3
timestamp 0
transform 1 0 660 0 1 1320
box -660 -460 660 460
use cmim_array_w12_l8_r2_c3_unit  cmim_array_w12_l8_r2_c3_unit_4
timestamp 0
transform 1 0 1920 0 1 1320
box -660 -460 660 460
use cmim_array_w12_l8_r2_c3_unit  cmim_array_w12_l8_r2_c3_unit_5
timestamp 0
transform 1 0 3180 0 1 1320
box -660 -460 660 460
<< labels >>
rlabel metal6 660 460 660 460 0 TOP
port 1 nsew
rlabel metal5 30 460 30 460 0 BOT
port 2 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

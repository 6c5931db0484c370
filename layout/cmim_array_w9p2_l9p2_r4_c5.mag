magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1000 -1000 5960 4980
<< metal5 >>
rect 0 0 4960 3980
<< metal6 >>
rect 80 80 4880 3900
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_0
timestamp 0
transform 1 0 520 0 1 520
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_1
timestamp 0
transform 1 0 1500 0 1 520
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_2
timestamp 0
transform 1 0 2480 0 1 520
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_3
timestamp 0
transform 1 0 3460 0 1 520
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_4
timestamp 0
transform 1 0 4440 0 1 520
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_5
timestamp 0
transform 1 0 520 0 1 1500
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_6
timestamp 0
transform 1 0 1500 0 1 1500
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_7
timestamp 0
transform 1 0 2480 0 1 1500
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_8
timestamp 0
transform 1 0 3460 0 1 1500
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_9
timestamp 0
transform 1 0 4440 0 1 1500
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_10
timestamp 0
transform 1 0 520 0 1 2480
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_11
timestamp 0
transform 1 0 1500 0 1 2480
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_12
timestamp 0
transform 1 0 2480 0 1 2480
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_13
timestamp 0
transform 1 0 3460 0 1 2480
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_14
timestamp 0
transform 1 0 4440 0 1 2480
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_15
timestamp 0
transform 1 0 520 0 1 3460
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_16
timestamp 0
transform 1 0 1500 0 1 3460
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_17
timestamp 0
transform 1 0 2480 0 1 3460
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_18
timestamp 0
transform 1 0 3460 0 1 3460
box -520 -520 520 520
use cmim_array_w9p2_l9p2_r4_c5_unit  cmim_array_w9p2_l9p2_r4_c5_unit_19
timestamp 0
transform 1 0 4440 0 1 3460
box -520 -520 520 520
<< labels >>
rlabel metal6 520 520 520 520 0 TOP
port 1 nsew
rlabel metal5 30 520 30 520 0 BOT
port 2 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

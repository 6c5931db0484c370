magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2612 -2253 2392 2279
<< nwell >>
rect -612 -253 392 279
<< hvnsubdiff >>
rect -488 77 -428 91
rect -488 -115 -474 77
rect -442 -115 -428 77
rect -488 -129 -428 -115
<< hvnsubdiffcont >>
rect -474 -115 -442 77
<< metal1 >>
rect -43 115 43 155
rect -488 77 -428 87
rect -488 -115 -474 77
rect -442 -115 -428 77
rect -488 -125 -428 -115
<< via1 >>
rect -258 21 -218 67
rect 218 -105 258 -59
<< metal2 >>
rect -268 67 268 77
rect -268 21 -258 67
rect -218 21 268 67
rect -268 11 268 21
rect -268 -59 268 -49
rect -268 -105 218 -59
rect 258 -105 268 -59
rect -268 -115 268 -105
use hv_pmos_welltied_w1p1_l2_f1_mp  hv_pmos_welltied_w1p1_l2_f1_mp_0
timestamp 0
transform 1 0 0 0 1 0
box -392 -253 392 215
<< labels >>
rlabel metal2 0 44 0 44 0 D
port 1 nsew
rlabel metal2 0 -82 0 -82 0 S
port 2 nsew
rlabel metal1 0 135 0 135 0 G
port 3 nsew
rlabel metal1 -458 82 -458 82 0 W
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

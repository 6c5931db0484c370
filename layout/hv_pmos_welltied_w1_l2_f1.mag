magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2612 -2243 2392 2269
<< nwell >>
rect -612 -243 392 269
<< hvnsubdiff >>
rect -488 67 -428 81
rect -488 -105 -474 67
rect -442 -105 -428 67
rect -488 -119 -428 -105
<< hvnsubdiffcont >>
rect -474 -105 -442 67
<< metal1 >>
rect -43 105 43 145
rect -488 67 -428 77
rect -488 -105 -474 67
rect -442 -105 -428 67
rect -488 -115 -428 -105
<< via1 >>
rect -258 21 -218 57
rect 218 -95 258 -59
<< metal2 >>
rect -268 57 268 67
rect -268 21 -258 57
rect -218 21 268 57
rect -268 11 268 21
rect -268 -59 268 -49
rect -268 -95 218 -59
rect 258 -95 268 -59
rect -268 -105 268 -95
use hv_pmos_welltied_w1_l2_f1_mp  hv_pmos_welltied_w1_l2_f1_mp_0
timestamp 0
transform 1 0 0 0 1 0
box -392 -243 392 205
<< labels >>
rlabel metal2 0 39 0 39 0 D
port 1 nsew
rlabel metal2 0 -77 0 -77 0 S
port 2 nsew
rlabel metal1 0 125 0 125 0 G
port 3 nsew
rlabel metal1 -458 72 -458 72 0 W
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

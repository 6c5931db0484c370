magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2638 -3143 2418 3169
<< nwell >>
rect -638 -1143 418 1169
<< hvnsubdiff >>
rect -514 967 -454 981
rect -514 -1005 -500 967
rect -468 -1005 -454 967
rect -514 -1019 -454 -1005
<< hvnsubdiffcont >>
rect -500 -1005 -468 967
<< metal1 >>
rect -219 1005 219 1045
rect -514 967 -454 977
rect -514 -1005 -500 967
rect -468 -1005 -454 967
rect -514 -1015 -454 -1005
<< via1 >>
rect -284 21 -244 957
rect 68 21 108 957
rect -108 -995 -68 -59
rect 244 -995 284 -59
<< metal2 >>
rect -294 957 294 967
rect -294 21 -284 957
rect -244 21 68 957
rect 108 21 294 957
rect -294 11 294 21
rect -294 -59 294 -49
rect -294 -995 -108 -59
rect -68 -995 244 -59
rect 284 -995 294 -59
rect -294 -1005 294 -995
use hv_pmos_welltied_w30_l0p5_f3_mp  hv_pmos_welltied_w30_l0p5_f3_mp_0
timestamp 0
transform 1 0 0 0 1 0
box -418 -1143 418 1105
<< labels >>
rlabel metal2 -176 489 -176 489 0 D
port 1 nsew
rlabel metal2 -176 -527 -176 -527 0 S
port 2 nsew
rlabel metal1 0 1025 0 1025 0 G
port 3 nsew
rlabel metal1 -484 972 -484 972 0 W
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

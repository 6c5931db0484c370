magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -3254 -3143 3034 3169
<< nwell >>
rect -1254 -1143 1034 1169
<< hvnsubdiff >>
rect -1130 967 -1070 981
rect -1130 -1005 -1116 967
rect -1084 -1005 -1070 967
rect -1130 -1019 -1070 -1005
<< hvnsubdiffcont >>
rect -1116 -1005 -1084 967
<< metal1 >>
rect -835 1005 835 1045
rect -1130 967 -1070 977
rect -1130 -1005 -1116 967
rect -1084 -1005 -1070 967
rect -1130 -1015 -1070 -1005
<< via1 >>
rect -900 21 -860 957
rect -548 21 -508 957
rect -196 21 -156 957
rect 156 21 196 957
rect 508 21 548 957
rect 860 21 900 957
rect -724 -995 -684 -59
rect -372 -995 -332 -59
rect -20 -995 20 -59
rect 332 -995 372 -59
rect 684 -995 724 -59
<< metal2 >>
rect -910 957 910 967
rect -910 21 -900 957
rect -860 21 -548 957
rect -508 21 -196 957
rect -156 21 156 957
rect 196 21 508 957
rect 548 21 860 957
rect 900 21 910 957
rect -910 11 910 21
rect -910 -59 910 -49
rect -910 -995 -724 -59
rect -684 -995 -372 -59
rect -332 -995 -20 -59
rect 20 -995 332 -59
rect 372 -995 684 -59
rect 724 -995 910 -59
rect -910 -1005 910 -995
use hv_pmos_welltied_w100_l0p5_f10_mp  hv_pmos_welltied_w100_l0p5_f10_mp_0
timestamp 0
transform 1 0 0 0 1 0
box -1034 -1143 1034 1105
<< labels >>
rlabel metal2 -792 489 -792 489 0 D
port 1 nsew
rlabel metal2 -792 -527 -792 -527 0 S
port 2 nsew
rlabel metal1 0 1025 0 1025 0 G
port 3 nsew
rlabel metal1 -1100 972 -1100 972 0 W
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

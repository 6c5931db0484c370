magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2902 -3143 2682 3169
<< nwell >>
rect -902 -1143 682 1169
<< hvnsubdiff >>
rect -778 967 -718 981
rect -778 -1005 -764 967
rect -732 -1005 -718 967
rect -778 -1019 -718 -1005
<< hvnsubdiffcont >>
rect -764 -1005 -732 967
<< metal1 >>
rect -483 1005 483 1045
rect -778 967 -718 977
rect -778 -1005 -764 967
rect -732 -1005 -718 967
rect -778 -1015 -718 -1005
<< via1 >>
rect -548 21 -508 957
rect -196 21 -156 957
rect 156 21 196 957
rect 508 21 548 957
rect -372 -995 -332 -59
rect -20 -995 20 -59
rect 332 -995 372 -59
<< metal2 >>
rect -558 957 558 967
rect -558 21 -548 957
rect -508 21 -196 957
rect -156 21 156 957
rect 196 21 508 957
rect 548 21 558 957
rect -558 11 558 21
rect -558 -59 558 -49
rect -558 -995 -372 -59
rect -332 -995 -20 -59
rect 20 -995 332 -59
rect 372 -995 558 -59
rect -558 -1005 558 -995
use hv_pmos_welltied_w60_l0p5_f6_mp  hv_pmos_welltied_w60_l0p5_f6_mp_0
timestamp 0
transform 1 0 0 0 1 0
box -682 -1143 682 1105
<< labels >>
rlabel metal2 -440 489 -440 489 0 D
port 1 nsew
rlabel metal2 -440 -527 -440 -527 0 S
port 2 nsew
rlabel metal1 0 1025 0 1025 0 G
port 3 nsew
rlabel metal1 -748 972 -748 972 0 W
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1552 2255 3824 2625
rect -2128 2181 3824 2255
rect -2348 -2219 3824 2181
rect -2128 -2255 3824 -2219
rect -1552 -2669 3824 -2255
<< dnwell >>
rect 548 -569 1724 525
<< nwell >>
rect 448 305 1824 625
rect 448 -349 768 305
rect 1504 -349 1824 305
rect 448 -669 1824 -349
<< pwell >>
rect 768 -349 1504 305
<< hvpsubdiff >>
rect -348 167 -288 181
rect -348 -205 -334 167
rect -302 -205 -288 167
rect -348 -219 -288 -205
rect 1314 167 1374 181
rect 1314 -205 1328 167
rect 1360 -205 1374 167
rect 1314 -219 1374 -205
<< hvnsubdiff >>
rect 1634 167 1694 181
rect 1634 -205 1648 167
rect 1680 -205 1694 167
rect 1634 -219 1694 -205
<< hvpsubdiffcont >>
rect -334 -205 -302 167
rect 1328 -205 1360 167
<< hvnsubdiffcont >>
rect 1648 -205 1680 167
<< metal1 >>
rect -43 205 43 245
rect 983 205 1069 245
rect -348 167 -288 177
rect -348 -205 -334 167
rect -302 -205 -288 167
rect 1314 167 1374 177
rect 1314 157 1328 167
rect 1360 157 1374 167
rect 1314 21 1324 157
rect 1364 21 1374 157
rect -348 -215 -288 -205
rect 1314 -205 1328 21
rect 1360 -205 1374 21
rect 1314 -215 1374 -205
rect 1634 167 1694 177
rect 1634 -205 1648 167
rect 1680 -205 1694 167
rect 1634 -215 1694 -205
<< via1 >>
rect -118 21 -78 157
rect 1104 21 1144 157
rect 1324 21 1328 157
rect 1328 21 1360 157
rect 1360 21 1364 157
rect 78 -195 118 -59
rect 908 -195 948 -59
<< metal2 >>
rect -128 157 1374 167
rect -128 21 -118 157
rect -78 21 1104 157
rect 1144 21 1324 157
rect 1364 21 1374 157
rect -128 11 1374 21
rect -128 -59 128 -49
rect -128 -195 78 -59
rect 118 -195 128 -59
rect -128 -205 128 -195
rect 898 -59 1154 -49
rect 898 -195 908 -59
rect 948 -195 1154 -59
rect 898 -205 1154 -195
use hv_switch_pair_w2_l0p6_f1_mn  hv_switch_pair_w2_l0p6_f1_mn_0
timestamp 0
transform 1 0 0 0 1 0
box -128 -255 128 255
use hv_switch_pair_w2_l0p6_f1_mn  hv_switch_pair_w2_l0p6_f1_mn_1
timestamp 0
transform 1 0 1026 0 1 0
box -128 -255 128 255
<< labels >>
rlabel metal2 721 89 721 89 0 MID
port 1 nsew
rlabel metal2 0 -127 0 -127 0 BOT
port 2 nsew
rlabel metal2 1026 -127 1026 -127 0 TOP
port 3 nsew
rlabel metal1 0 225 0 225 0 G2
port 4 nsew
rlabel metal1 1026 225 1026 225 0 G3
port 5 nsew
rlabel metal1 1664 172 1664 172 0 ISO
port 6 nsew
rlabel metal1 -318 172 -318 172 0 VSS
port 7 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

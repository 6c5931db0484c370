magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1552 2555 3824 2925
rect -2128 2481 3824 2555
rect -2348 -2519 3824 2481
rect -2128 -2555 3824 -2519
rect -1552 -2969 3824 -2555
<< dnwell >>
rect 548 -869 1724 825
<< nwell >>
rect 448 605 1824 925
rect 448 -649 768 605
rect 1504 -649 1824 605
rect 448 -969 1824 -649
<< pwell >>
rect 768 -649 1504 605
<< hvpsubdiff >>
rect -348 467 -288 481
rect -348 -505 -334 467
rect -302 -505 -288 467
rect -348 -519 -288 -505
rect 1314 467 1374 481
rect 1314 -505 1328 467
rect 1360 -505 1374 467
rect 1314 -519 1374 -505
<< hvnsubdiff >>
rect 1634 467 1694 481
rect 1634 -505 1648 467
rect 1680 -505 1694 467
rect 1634 -519 1694 -505
<< hvpsubdiffcont >>
rect -334 -505 -302 467
rect 1328 -505 1360 467
<< hvnsubdiffcont >>
rect 1648 -505 1680 467
<< metal1 >>
rect -43 505 43 545
rect 983 505 1069 545
rect -348 467 -288 477
rect -348 -505 -334 467
rect -302 -505 -288 467
rect 1314 467 1374 477
rect 1314 457 1328 467
rect 1360 457 1374 467
rect 1314 21 1324 457
rect 1364 21 1374 457
rect -348 -515 -288 -505
rect 1314 -505 1328 21
rect 1360 -505 1374 21
rect 1314 -515 1374 -505
rect 1634 467 1694 477
rect 1634 -505 1648 467
rect 1680 -505 1694 467
rect 1634 -515 1694 -505
<< via1 >>
rect -118 21 -78 457
rect 1104 21 1144 457
rect 1324 21 1328 457
rect 1328 21 1360 457
rect 1360 21 1364 457
rect 78 -495 118 -59
rect 908 -495 948 -59
<< metal2 >>
rect -128 457 1374 467
rect -128 21 -118 457
rect -78 21 1104 457
rect 1144 21 1324 457
rect 1364 21 1374 457
rect -128 11 1374 21
rect -128 -59 128 -49
rect -128 -495 78 -59
rect 118 -495 128 -59
rect -128 -505 128 -495
rect 898 -59 1154 -49
rect 898 -495 908 -59
rect 948 -495 1154 -59
rect 898 -505 1154 -495
use hv_switch_pair_w5_l0p6_f1_mn  hv_switch_pair_w5_l0p6_f1_mn_0
timestamp 0
transform 1 0 0 0 1 0
box -128 -555 128 555
use hv_switch_pair_w5_l0p6_f1_mn  hv_switch_pair_w5_l0p6_f1_mn_1
timestamp 0
transform 1 0 1026 0 1 0
box -128 -555 128 555
<< labels >>
rlabel metal2 721 239 721 239 0 MID
port 1 nsew
rlabel metal2 0 -277 0 -277 0 BOT
port 2 nsew
rlabel metal2 1026 -277 1026 -277 0 TOP
port 3 nsew
rlabel metal1 0 525 0 525 0 G2
port 4 nsew
rlabel metal1 1026 525 1026 525 0 G3
port 5 nsew
rlabel metal1 1664 472 1664 472 0 ISO
port 6 nsew
rlabel metal1 -318 472 -318 472 0 VSS
port 7 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

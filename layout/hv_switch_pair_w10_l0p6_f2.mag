magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1454 2555 4118 2925
rect -2226 2481 4118 2555
rect -2446 -2519 4118 2481
rect -2226 -2555 4118 -2519
rect -1454 -2969 4118 -2555
<< dnwell >>
rect 646 -869 2018 825
<< nwell >>
rect 546 605 2118 925
rect 546 -649 866 605
rect 1798 -649 2118 605
rect 546 -969 2118 -649
<< pwell >>
rect 866 -649 1798 605
<< hvpsubdiff >>
rect -446 467 -386 481
rect -446 -505 -432 467
rect -400 -505 -386 467
rect -446 -519 -386 -505
rect 1608 467 1668 481
rect 1608 -505 1622 467
rect 1654 -505 1668 467
rect 1608 -519 1668 -505
<< hvnsubdiff >>
rect 1928 467 1988 481
rect 1928 -505 1942 467
rect 1974 -505 1988 467
rect 1928 -519 1988 -505
<< hvpsubdiffcont >>
rect -432 -505 -400 467
rect 1622 -505 1654 467
<< hvnsubdiffcont >>
rect 1942 -505 1974 467
<< metal1 >>
rect -141 505 141 545
rect 1081 505 1363 545
rect -446 467 -386 477
rect -446 -505 -432 467
rect -400 -505 -386 467
rect 1608 467 1668 477
rect 1608 457 1622 467
rect 1654 457 1668 467
rect 1608 21 1618 457
rect 1658 21 1668 457
rect -446 -515 -386 -505
rect 1608 -505 1622 21
rect 1654 -505 1668 21
rect 1608 -515 1668 -505
rect 1928 467 1988 477
rect 1928 -505 1942 467
rect 1974 -505 1988 467
rect 1928 -515 1988 -505
<< via1 >>
rect -216 21 -176 457
rect 176 21 216 457
rect 1202 21 1242 457
rect 1618 21 1622 457
rect 1622 21 1654 457
rect 1654 21 1658 457
rect -20 -495 20 -59
rect 1006 -495 1046 -59
rect 1398 -495 1438 -59
<< metal2 >>
rect -226 457 1668 467
rect -226 21 -216 457
rect -176 21 176 457
rect 216 21 1202 457
rect 1242 21 1618 457
rect 1658 21 1668 457
rect -226 11 1668 21
rect -226 -59 226 -49
rect -226 -495 -20 -59
rect 20 -495 226 -59
rect -226 -505 226 -495
rect 996 -59 1448 -49
rect 996 -495 1006 -59
rect 1046 -495 1398 -59
rect 1438 -495 1448 -59
rect 996 -505 1448 -495
use hv_switch_pair_w10_l0p6_f2_mn  hv_switch_pair_w10_l0p6_f2_mn_0
timestamp 0
transform 1 0 0 0 1 0
box -226 -555 226 555
use hv_switch_pair_w10_l0p6_f2_mn  hv_switch_pair_w10_l0p6_f2_mn_1
timestamp 0
transform 1 0 1222 0 1 0
box -226 -555 226 555
<< labels >>
rlabel metal2 917 239 917 239 0 MID
port 1 nsew
rlabel metal2 -98 -277 -98 -277 0 BOT
port 2 nsew
rlabel metal2 1124 -277 1124 -277 0 TOP
port 3 nsew
rlabel metal1 0 525 0 525 0 G2
port 4 nsew
rlabel metal1 1222 525 1222 525 0 G3
port 5 nsew
rlabel metal1 1958 472 1958 472 0 ISO
port 6 nsew
rlabel metal1 -416 472 -416 472 0 VSS
port 7 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

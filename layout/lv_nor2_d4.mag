magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2982 2954
<< nwell >>
rect 0 342 982 954
<< psubdiff >>
rect 48 46 934 60
rect 48 14 62 46
rect 920 14 934 46
rect 48 0 934 14
<< nsubdiff >>
rect 48 892 934 906
rect 48 860 62 892
rect 920 860 934 892
rect 48 846 934 860
<< psubdiffcont >>
rect 62 14 920 46
<< nsubdiffcont >>
rect 62 860 920 892
<< metal1 >>
rect 0 892 982 906
rect 0 860 62 892
rect 920 860 982 892
rect 0 846 982 860
rect 76 690 108 846
rect 179 706 237 707
rect 179 666 188 706
rect 228 666 237 706
rect 308 690 340 846
rect 411 706 469 707
rect 179 644 237 666
rect 411 666 420 706
rect 460 666 469 706
rect 411 644 469 666
rect 513 706 571 707
rect 513 666 522 706
rect 562 666 571 706
rect 513 644 571 666
rect 745 706 803 707
rect 745 666 754 706
rect 794 666 803 706
rect 745 644 803 666
rect 629 534 687 556
rect 629 494 638 534
rect 678 494 687 534
rect 629 493 687 494
rect 861 534 919 556
rect 861 494 870 534
rect 910 494 919 534
rect 861 493 919 494
rect 250 274 282 452
rect 700 274 732 452
rect 237 232 295 233
rect 237 192 246 232
rect 286 192 295 232
rect 237 170 295 192
rect 687 232 745 233
rect 687 192 696 232
rect 736 192 745 232
rect 687 170 745 192
rect 148 60 180 156
rect 352 60 384 156
rect 598 60 630 156
rect 802 60 834 156
rect 0 46 982 60
rect 0 14 62 46
rect 920 14 982 46
rect 0 0 982 14
<< via1 >>
rect 188 666 228 706
rect 420 666 460 706
rect 522 666 562 706
rect 754 666 794 706
rect 638 494 678 534
rect 870 494 910 534
rect 246 192 286 232
rect 696 192 736 232
<< metal2 >>
rect 188 855 794 897
rect 188 706 228 855
rect 188 657 228 666
rect 420 706 460 855
rect 420 657 460 666
rect 522 706 562 855
rect 522 657 562 666
rect 754 706 794 855
rect 754 657 794 666
rect 638 534 678 543
rect 638 384 678 494
rect 870 534 910 543
rect 870 384 910 494
rect 246 342 910 384
rect 246 232 286 342
rect 246 183 286 192
rect 696 232 736 342
rect 696 183 736 192
use lv_nmos_w1p2_l0p13_f2  lv_nmos_w1p2_l0p13_f2_0
timestamp 0
transform 1 0 266 0 1 205
box -132 -115 132 115
use lv_nmos_w1p2_l0p13_f2  lv_nmos_w1p2_l0p13_f2_1
timestamp 0
transform 1 0 716 0 1 205
box -132 -115 132 115
use lv_pmos_w3p6_l0p2_f3  lv_pmos_w3p6_l0p2_f3_0
timestamp 0
transform 1 0 266 0 1 581
box -266 -175 266 201
use lv_pmos_w3p6_l0p2_f3  lv_pmos_w3p6_l0p2_f3_1
timestamp 0
transform 1 0 716 0 1 581
box -266 -175 266 201
<< labels >>
rlabel metal1 266 363 266 363 0 A
port 1 nsew
rlabel metal1 716 363 716 363 0 B
port 2 nsew
rlabel metal2 266 363 266 363 0 Y
port 3 nsew
rlabel metal1 24 30 24 30 0 VSS
port 4 nsew
rlabel metal1 24 876 24 876 0 VDD
port 5 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

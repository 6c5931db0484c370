magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 3098 2954
<< nwell >>
rect 0 342 1098 954
<< psubdiff >>
rect 48 46 1050 60
rect 48 14 62 46
rect 1036 14 1050 46
rect 48 0 1050 14
<< nsubdiff >>
rect 48 892 1050 906
rect 48 860 62 892
rect 1036 860 1050 892
rect 48 846 1050 860
<< psubdiffcont >>
rect 62 14 1036 46
<< nsubdiffcont >>
rect 62 860 1036 892
<< metal1 >>
rect 0 892 1098 906
rect 0 860 62 892
rect 1036 860 1098 892
rect 0 846 1098 860
rect 76 504 108 846
rect 251 529 309 551
rect 251 489 260 529
rect 300 489 309 529
rect 366 504 398 846
rect 541 529 599 551
rect 251 488 309 489
rect 541 489 550 529
rect 590 489 599 529
rect 656 510 688 846
rect 759 534 817 556
rect 874 540 906 846
rect 759 494 768 534
rect 808 494 817 534
rect 759 493 817 494
rect 977 534 1035 556
rect 977 494 986 534
rect 1026 494 1035 534
rect 977 493 1035 494
rect 541 488 599 489
rect 170 274 202 452
rect 460 384 492 452
rect 714 384 746 452
rect 932 384 964 452
rect 238 383 492 384
rect 238 343 247 383
rect 287 343 492 383
rect 238 342 492 343
rect 528 383 746 384
rect 528 343 537 383
rect 577 343 746 383
rect 528 342 746 343
rect 782 383 964 384
rect 782 343 791 383
rect 831 343 964 383
rect 782 342 964 343
rect 460 274 492 342
rect 714 274 746 342
rect 932 274 964 342
rect 214 232 272 233
rect 113 60 145 216
rect 214 192 223 232
rect 263 192 272 232
rect 504 232 562 233
rect 214 170 272 192
rect 403 60 435 216
rect 504 192 513 232
rect 553 192 562 232
rect 758 232 816 233
rect 504 170 562 192
rect 657 60 689 216
rect 758 192 767 232
rect 807 192 816 232
rect 970 232 1028 233
rect 758 170 816 192
rect 881 60 913 216
rect 970 192 979 232
rect 1019 192 1028 232
rect 970 170 1028 192
rect 0 46 1098 60
rect 0 14 62 46
rect 1036 14 1098 46
rect 0 0 1098 14
<< via1 >>
rect 260 489 300 529
rect 550 489 590 529
rect 768 494 808 534
rect 986 494 1026 534
rect 247 343 287 383
rect 537 343 577 383
rect 791 343 831 383
rect 223 192 263 232
rect 513 192 553 232
rect 767 192 807 232
rect 979 192 1019 232
<< metal2 >>
rect 260 529 300 538
rect 260 384 300 489
rect 550 529 590 538
rect 550 384 590 489
rect 768 534 808 543
rect 768 384 808 494
rect 986 534 1026 543
rect 986 384 1026 494
rect 223 383 300 384
rect 223 343 247 383
rect 287 343 300 383
rect 223 342 300 343
rect 513 383 590 384
rect 513 343 537 383
rect 577 343 590 383
rect 513 342 590 343
rect 767 383 840 384
rect 767 343 791 383
rect 831 343 840 383
rect 767 342 840 343
rect 979 342 1058 384
rect 223 232 263 342
rect 223 183 263 192
rect 513 232 553 342
rect 513 183 553 192
rect 767 232 807 342
rect 767 183 807 192
rect 979 232 1019 342
rect 979 183 1019 192
use lv_nmos_w0p3_l0p13_f1  lv_nmos_w0p3_l0p13_f1_0
timestamp 0
transform 1 0 948 0 1 235
box -81 -85 81 85
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_0
timestamp 0
transform 1 0 186 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_1
timestamp 0
transform 1 0 476 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_2
timestamp 0
transform 1 0 730 0 1 243
box -87 -78 87 77
use lv_pmos_w0p3_l0p2_f1  lv_pmos_w0p3_l0p2_f1_0
timestamp 0
transform 1 0 730 0 1 491
box -150 -85 150 111
use lv_pmos_w0p15_l0p5_f1  lv_pmos_w0p15_l0p5_f1_0
timestamp 0
transform 1 0 186 0 1 480
box -186 -74 186 116
use lv_pmos_w0p15_l0p5_f1  lv_pmos_w0p15_l0p5_f1_1
timestamp 0
transform 1 0 476 0 1 480
box -186 -74 186 116
use lv_pmos_w0p45_l0p2_f1  lv_pmos_w0p45_l0p2_f1_0
timestamp 0
transform 1 0 948 0 1 506
box -150 -100 150 126
<< labels >>
rlabel metal1 186 363 186 363 0 IN
port 1 nsew
rlabel metal2 999 363 999 363 0 OUT
port 2 nsew
rlabel metal1 24 30 24 30 0 VSS
port 3 nsew
rlabel metal1 24 876 24 876 0 VDD
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

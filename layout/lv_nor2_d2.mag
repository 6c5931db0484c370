magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2750 2954
<< nwell >>
rect 0 342 750 954
<< psubdiff >>
rect 48 46 702 60
rect 48 14 62 46
rect 688 14 702 46
rect 48 0 702 14
<< nsubdiff >>
rect 48 892 702 906
rect 48 860 62 892
rect 688 860 702 892
rect 48 846 702 860
<< psubdiffcont >>
rect 62 14 688 46
<< nsubdiffcont >>
rect 62 860 688 892
<< metal1 >>
rect 0 892 750 906
rect 0 860 62 892
rect 688 860 750 892
rect 0 846 750 860
rect 76 630 108 846
rect 179 646 237 647
rect 179 606 188 646
rect 228 606 237 646
rect 308 630 340 846
rect 397 646 455 647
rect 179 584 237 606
rect 397 606 406 646
rect 446 606 455 646
rect 397 584 455 606
rect 629 646 687 647
rect 629 606 638 646
rect 678 606 687 646
rect 629 584 687 606
rect 513 534 571 556
rect 513 494 522 534
rect 562 494 571 534
rect 513 493 571 494
rect 192 274 224 452
rect 526 274 558 452
rect 230 232 288 233
rect 230 192 239 232
rect 279 192 288 232
rect 230 170 288 192
rect 564 232 622 233
rect 564 192 573 232
rect 613 192 622 232
rect 564 170 622 192
rect 141 60 173 156
rect 475 60 507 156
rect 0 46 750 60
rect 0 14 62 46
rect 688 14 750 46
rect 0 0 750 14
<< via1 >>
rect 188 606 228 646
rect 406 606 446 646
rect 638 606 678 646
rect 522 494 562 534
rect 239 192 279 232
rect 573 192 613 232
<< metal2 >>
rect 188 855 678 897
rect 188 646 228 855
rect 188 597 228 606
rect 406 646 446 855
rect 406 597 446 606
rect 638 646 678 855
rect 638 597 678 606
rect 522 534 562 543
rect 522 384 562 494
rect 239 342 613 384
rect 239 232 279 342
rect 239 183 279 192
rect 573 232 613 342
rect 573 183 613 192
use lv_nmos_w0p6_l0p13_f1  lv_nmos_w0p6_l0p13_f1_0
timestamp 0
transform 1 0 208 0 1 205
box -81 -115 81 115
use lv_nmos_w0p6_l0p13_f1  lv_nmos_w0p6_l0p13_f1_1
timestamp 0
transform 1 0 542 0 1 205
box -81 -115 81 115
use lv_pmos_w1p8_l0p2_f2  lv_pmos_w1p8_l0p2_f2_0
timestamp 0
transform 1 0 208 0 1 551
box -208 -145 208 171
use lv_pmos_w1p8_l0p2_f2  lv_pmos_w1p8_l0p2_f2_1
timestamp 0
transform 1 0 542 0 1 551
box -208 -145 208 171
<< labels >>
rlabel metal1 208 363 208 363 0 A
port 1 nsew
rlabel metal1 542 363 542 363 0 B
port 2 nsew
rlabel metal2 259 363 259 363 0 Y
port 3 nsew
rlabel metal1 24 30 24 30 0 VSS
port 4 nsew
rlabel metal1 24 876 24 876 0 VDD
port 5 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 2518 2954
<< nwell >>
rect 0 342 518 954
<< psubdiff >>
rect 48 46 470 60
rect 48 14 62 46
rect 456 14 470 46
rect 48 0 470 14
<< nsubdiff >>
rect 48 892 470 906
rect 48 860 62 892
rect 456 860 470 892
rect 48 846 470 860
<< psubdiffcont >>
rect 62 14 456 46
<< nsubdiffcont >>
rect 62 860 456 892
<< metal1 >>
rect 0 892 518 906
rect 0 860 62 892
rect 456 860 518 892
rect 0 846 518 860
rect 76 630 108 846
rect 179 646 237 647
rect 179 606 188 646
rect 228 606 237 646
rect 179 584 237 606
rect 281 646 339 647
rect 281 606 290 646
rect 330 606 339 646
rect 281 584 339 606
rect 397 534 455 556
rect 397 494 406 534
rect 446 494 455 534
rect 397 493 455 494
rect 134 274 166 452
rect 352 274 384 452
rect 172 232 230 233
rect 83 60 115 216
rect 172 192 181 232
rect 221 192 230 232
rect 390 232 448 233
rect 172 170 230 192
rect 301 60 333 216
rect 390 192 399 232
rect 439 192 448 232
rect 390 170 448 192
rect 0 46 518 60
rect 0 14 62 46
rect 456 14 518 46
rect 0 0 518 14
<< via1 >>
rect 188 606 228 646
rect 290 606 330 646
rect 406 494 446 534
rect 181 192 221 232
rect 399 192 439 232
<< metal2 >>
rect 188 855 330 897
rect 188 646 228 855
rect 188 597 228 606
rect 290 646 330 855
rect 290 597 330 606
rect 406 534 446 543
rect 406 384 446 494
rect 181 342 446 384
rect 181 232 221 342
rect 181 183 221 192
rect 399 232 439 342
rect 399 183 439 192
use lv_nmos_w0p3_l0p13_f1  lv_nmos_w0p3_l0p13_f1_0
timestamp 0
transform 1 0 150 0 1 235
box -81 -85 81 85
use lv_nmos_w0p3_l0p13_f1  lv_nmos_w0p3_l0p13_f1_1
timestamp 0
transform 1 0 368 0 1 235
box -81 -85 81 85
use lv_pmos_w0p9_l0p2_f1  lv_pmos_w0p9_l0p2_f1_0
timestamp 0
transform 1 0 150 0 1 551
box -150 -145 150 171
use lv_pmos_w0p9_l0p2_f1  lv_pmos_w0p9_l0p2_f1_1
timestamp 0
transform 1 0 368 0 1 551
box -150 -145 150 171
<< labels >>
rlabel metal1 150 363 150 363 0 A
port 1 nsew
rlabel metal1 368 363 368 363 0 B
port 2 nsew
rlabel metal2 201 363 201 363 0 Y
port 3 nsew
rlabel metal1 24 30 24 30 0 VSS
port 4 nsew
rlabel metal1 24 876 24 876 0 VDD
port 5 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 5590 2954
<< nwell >>
rect 0 342 3590 954
<< psubdiff >>
rect 48 46 3542 60
rect 48 14 62 46
rect 3528 14 3542 46
rect 48 0 3542 14
<< nsubdiff >>
rect 48 892 3542 906
rect 48 860 62 892
rect 3528 860 3542 892
rect 48 846 3542 860
<< psubdiffcont >>
rect 62 14 3528 46
<< nsubdiffcont >>
rect 62 860 3528 892
<< metal1 >>
rect 0 892 3590 906
rect 0 860 62 892
rect 3528 860 3590 892
rect 0 846 3590 860
rect 76 510 108 846
rect 191 534 249 556
rect 191 494 200 534
rect 240 494 249 534
rect 306 504 338 846
rect 896 750 928 846
rect 1272 750 1304 846
rect 781 529 839 551
rect 191 493 249 494
rect 781 489 790 529
rect 830 489 839 529
rect 1374 504 1406 846
rect 1849 529 1907 551
rect 781 488 839 489
rect 1849 489 1858 529
rect 1898 489 1907 529
rect 1964 504 1996 846
rect 2554 750 2586 846
rect 2930 750 2962 846
rect 2439 529 2497 551
rect 1849 488 1907 489
rect 2439 489 2448 529
rect 2488 489 2497 529
rect 3032 510 3064 846
rect 3250 630 3282 846
rect 3482 630 3514 846
rect 3135 534 3193 556
rect 3135 494 3144 534
rect 3184 494 3193 534
rect 3135 493 3193 494
rect 3353 534 3411 556
rect 3353 494 3362 534
rect 3402 494 3411 534
rect 3353 493 3411 494
rect 2439 488 2497 489
rect 140 274 172 452
rect 550 384 582 452
rect 1084 384 1116 452
rect 1618 384 1650 452
rect 2208 384 2240 452
rect 2742 384 2774 452
rect 3090 384 3122 452
rect 3366 384 3398 452
rect 208 383 582 384
rect 208 343 217 383
rect 257 343 582 383
rect 208 342 582 343
rect 618 383 1650 384
rect 618 343 627 383
rect 667 343 1650 383
rect 618 342 1650 343
rect 1686 383 2240 384
rect 1686 343 1695 383
rect 1735 343 2240 383
rect 1686 342 2240 343
rect 2276 383 3122 384
rect 2276 343 2285 383
rect 2325 343 3122 383
rect 2276 342 3122 343
rect 3158 383 3398 384
rect 3158 343 3167 383
rect 3207 343 3398 383
rect 3158 342 3398 343
rect 550 274 582 342
rect 1618 274 1650 342
rect 2208 274 2240 342
rect 3090 274 3122 342
rect 3366 274 3398 342
rect 184 232 242 233
rect 83 60 115 216
rect 184 192 193 232
rect 233 192 242 232
rect 594 232 652 233
rect 184 170 242 192
rect 493 60 525 216
rect 594 192 603 232
rect 643 192 652 232
rect 1662 232 1720 233
rect 594 170 652 192
rect 1561 60 1593 216
rect 1662 192 1671 232
rect 1711 192 1720 232
rect 2252 232 2310 233
rect 1662 170 1720 192
rect 2151 60 2183 216
rect 2252 192 2261 232
rect 2301 192 2310 232
rect 3134 232 3192 233
rect 2252 170 2310 192
rect 3033 60 3065 216
rect 3134 192 3143 232
rect 3183 192 3192 232
rect 3134 170 3192 192
rect 3353 232 3411 233
rect 3353 192 3362 232
rect 3402 192 3411 232
rect 3353 170 3411 192
rect 3264 60 3296 156
rect 3468 60 3500 156
rect 0 46 3590 60
rect 0 14 62 46
rect 3528 14 3590 46
rect 0 0 3590 14
<< via1 >>
rect 200 494 240 534
rect 790 489 830 529
rect 1858 489 1898 529
rect 2448 489 2488 529
rect 3144 494 3184 534
rect 3362 494 3402 534
rect 217 343 257 383
rect 627 343 667 383
rect 1695 343 1735 383
rect 2285 343 2325 383
rect 3167 343 3207 383
rect 193 192 233 232
rect 603 192 643 232
rect 1671 192 1711 232
rect 2261 192 2301 232
rect 3143 192 3183 232
rect 3362 192 3402 232
<< metal2 >>
rect 200 534 240 543
rect 200 384 240 494
rect 790 529 830 538
rect 790 384 830 489
rect 1858 529 1898 538
rect 1858 384 1898 489
rect 2448 529 2488 538
rect 2448 384 2488 489
rect 3144 534 3184 543
rect 3144 384 3184 494
rect 3362 534 3402 543
rect 3362 384 3402 494
rect 193 383 266 384
rect 193 343 217 383
rect 257 343 266 383
rect 193 342 266 343
rect 603 383 830 384
rect 603 343 627 383
rect 667 343 830 383
rect 603 342 830 343
rect 1671 383 1898 384
rect 1671 343 1695 383
rect 1735 343 1898 383
rect 1671 342 1898 343
rect 2261 383 2488 384
rect 2261 343 2285 383
rect 2325 343 2488 383
rect 2261 342 2488 343
rect 3143 383 3216 384
rect 3143 343 3167 383
rect 3207 343 3216 383
rect 3143 342 3216 343
rect 3362 342 3492 384
rect 193 232 233 342
rect 193 183 233 192
rect 603 232 643 342
rect 603 183 643 192
rect 1671 232 1711 342
rect 1671 183 1711 192
rect 2261 232 2301 342
rect 2261 183 2301 192
rect 3143 232 3183 342
rect 3143 183 3183 192
rect 3362 232 3402 342
rect 3362 183 3402 192
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_0
timestamp 0
transform 1 0 156 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_1
timestamp 0
transform 1 0 566 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_2
timestamp 0
transform 1 0 1634 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_3
timestamp 0
transform 1 0 2224 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_4
timestamp 0
transform 1 0 3106 0 1 243
box -87 -78 87 77
use lv_nmos_w1p2_l0p13_f2  lv_nmos_w1p2_l0p13_f2_0
timestamp 0
transform 1 0 3382 0 1 205
box -132 -115 132 115
use lv_pmos_w0p3_l0p2_f1  lv_pmos_w0p3_l0p2_f1_0
timestamp 0
transform 1 0 3106 0 1 491
box -150 -85 150 111
use lv_pmos_w0p15_l0p2_f1  lv_pmos_w0p15_l0p2_f1_0
timestamp 0
transform 1 0 156 0 1 483
box -156 -77 156 119
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_0
timestamp 0
transform 1 0 566 0 1 480
box -336 -74 336 116
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_1
timestamp 0
transform 1 0 1634 0 1 480
box -336 -74 336 116
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_2
timestamp 0
transform 1 0 2224 0 1 480
box -336 -74 336 116
use lv_pmos_w1p5_l1p5_f1  lv_pmos_w1p5_l1p5_f1_0
timestamp 0
transform 1 0 1100 0 1 611
box -280 -205 280 231
use lv_pmos_w1p5_l1p5_f1  lv_pmos_w1p5_l1p5_f1_1
timestamp 0
transform 1 0 2758 0 1 611
box -280 -205 280 231
use lv_pmos_w1p8_l0p2_f2  lv_pmos_w1p8_l0p2_f2_0
timestamp 0
transform 1 0 3382 0 1 551
box -208 -145 208 171
<< labels >>
rlabel metal1 156 363 156 363 0 IN
port 1 nsew
rlabel metal2 3382 363 3382 363 0 OUT
port 2 nsew
rlabel metal1 24 30 24 30 0 VSS
port 3 nsew
rlabel metal1 24 876 24 876 0 VDD
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

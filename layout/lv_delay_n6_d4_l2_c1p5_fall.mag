magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 5950 2954
<< nwell >>
rect 0 342 3950 954
<< psubdiff >>
rect 48 46 3902 60
rect 48 14 62 46
rect 3888 14 3902 46
rect 48 0 3902 14
<< nsubdiff >>
rect 48 892 3902 906
rect 48 860 62 892
rect 3888 860 3902 892
rect 48 846 3902 860
<< psubdiffcont >>
rect 62 14 3888 46
<< nsubdiffcont >>
rect 62 860 3888 892
<< metal1 >>
rect 0 892 3950 906
rect 0 860 62 892
rect 3888 860 3950 892
rect 0 846 3950 860
rect 76 504 108 846
rect 666 750 698 846
rect 1042 750 1074 846
rect 551 529 609 551
rect 551 489 560 529
rect 600 489 609 529
rect 1144 504 1176 846
rect 1619 529 1677 551
rect 551 488 609 489
rect 1619 489 1628 529
rect 1668 489 1677 529
rect 1734 504 1766 846
rect 2324 750 2356 846
rect 2700 750 2732 846
rect 2209 529 2267 551
rect 1619 488 1677 489
rect 2209 489 2218 529
rect 2258 489 2267 529
rect 2802 504 2834 846
rect 3277 529 3335 551
rect 2209 488 2267 489
rect 3277 489 3286 529
rect 3326 489 3335 529
rect 3392 510 3424 846
rect 3610 630 3642 846
rect 3842 630 3874 846
rect 3495 534 3553 556
rect 3495 494 3504 534
rect 3544 494 3553 534
rect 3495 493 3553 494
rect 3713 534 3771 556
rect 3713 494 3722 534
rect 3762 494 3771 534
rect 3713 493 3771 494
rect 3277 488 3335 489
rect 320 274 352 452
rect 854 384 886 452
rect 1388 384 1420 452
rect 1978 384 2010 452
rect 2512 384 2544 452
rect 3046 384 3078 452
rect 3450 384 3482 452
rect 3726 384 3758 452
rect 388 383 1420 384
rect 388 343 397 383
rect 437 343 1420 383
rect 388 342 1420 343
rect 1456 383 2010 384
rect 1456 343 1465 383
rect 1505 343 2010 383
rect 1456 342 2010 343
rect 2046 383 3078 384
rect 2046 343 2055 383
rect 2095 343 3078 383
rect 2046 342 3078 343
rect 3114 383 3482 384
rect 3114 343 3123 383
rect 3163 343 3482 383
rect 3114 342 3482 343
rect 3518 383 3758 384
rect 3518 343 3527 383
rect 3567 343 3758 383
rect 3518 342 3758 343
rect 1388 274 1420 342
rect 1978 274 2010 342
rect 3046 274 3078 342
rect 3450 274 3482 342
rect 3726 274 3758 342
rect 364 232 422 233
rect 263 60 295 216
rect 364 192 373 232
rect 413 192 422 232
rect 1432 232 1490 233
rect 364 170 422 192
rect 1331 60 1363 216
rect 1432 192 1441 232
rect 1481 192 1490 232
rect 2022 232 2080 233
rect 1432 170 1490 192
rect 1921 60 1953 216
rect 2022 192 2031 232
rect 2071 192 2080 232
rect 3090 232 3148 233
rect 2022 170 2080 192
rect 2989 60 3021 216
rect 3090 192 3099 232
rect 3139 192 3148 232
rect 3494 232 3552 233
rect 3090 170 3148 192
rect 3393 60 3425 216
rect 3494 192 3503 232
rect 3543 192 3552 232
rect 3494 170 3552 192
rect 3713 232 3771 233
rect 3713 192 3722 232
rect 3762 192 3771 232
rect 3713 170 3771 192
rect 3624 60 3656 156
rect 3828 60 3860 156
rect 0 46 3950 60
rect 0 14 62 46
rect 3888 14 3950 46
rect 0 0 3950 14
<< via1 >>
rect 560 489 600 529
rect 1628 489 1668 529
rect 2218 489 2258 529
rect 3286 489 3326 529
rect 3504 494 3544 534
rect 3722 494 3762 534
rect 397 343 437 383
rect 1465 343 1505 383
rect 2055 343 2095 383
rect 3123 343 3163 383
rect 3527 343 3567 383
rect 373 192 413 232
rect 1441 192 1481 232
rect 2031 192 2071 232
rect 3099 192 3139 232
rect 3503 192 3543 232
rect 3722 192 3762 232
<< metal2 >>
rect 560 529 600 538
rect 560 384 600 489
rect 1628 529 1668 538
rect 1628 384 1668 489
rect 2218 529 2258 538
rect 2218 384 2258 489
rect 3286 529 3326 538
rect 3286 384 3326 489
rect 3504 534 3544 543
rect 3504 384 3544 494
rect 3722 534 3762 543
rect 3722 384 3762 494
rect 373 383 600 384
rect 373 343 397 383
rect 437 343 600 383
rect 373 342 600 343
rect 1441 383 1668 384
rect 1441 343 1465 383
rect 1505 343 1668 383
rect 1441 342 1668 343
rect 2031 383 2258 384
rect 2031 343 2055 383
rect 2095 343 2258 383
rect 2031 342 2258 343
rect 3099 383 3326 384
rect 3099 343 3123 383
rect 3163 343 3326 383
rect 3099 342 3326 343
rect 3503 383 3576 384
rect 3503 343 3527 383
rect 3567 343 3576 383
rect 3503 342 3576 343
rect 3722 342 3852 384
rect 373 232 413 342
rect 373 183 413 192
rect 1441 232 1481 342
rect 1441 183 1481 192
rect 2031 232 2071 342
rect 2031 183 2071 192
rect 3099 232 3139 342
rect 3099 183 3139 192
rect 3503 232 3543 342
rect 3503 183 3543 192
rect 3722 232 3762 342
rect 3722 183 3762 192
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_0
timestamp 0
transform 1 0 336 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_1
timestamp 0
transform 1 0 1404 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_2
timestamp 0
transform 1 0 1994 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_3
timestamp 0
transform 1 0 3062 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_4
timestamp 0
transform 1 0 3466 0 1 243
box -87 -78 87 77
use lv_nmos_w1p2_l0p13_f2  lv_nmos_w1p2_l0p13_f2_0
timestamp 0
transform 1 0 3742 0 1 205
box -132 -115 132 115
use lv_pmos_w0p3_l0p2_f1  lv_pmos_w0p3_l0p2_f1_0
timestamp 0
transform 1 0 3466 0 1 491
box -150 -85 150 111
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_0
timestamp 0
transform 1 0 336 0 1 480
box -336 -74 336 116
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_1
timestamp 0
transform 1 0 1404 0 1 480
box -336 -74 336 116
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_2
timestamp 0
transform 1 0 1994 0 1 480
box -336 -74 336 116
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_3
timestamp 0
transform 1 0 3062 0 1 480
box -336 -74 336 116
use lv_pmos_w1p5_l1p5_f1  lv_pmos_w1p5_l1p5_f1_0
timestamp 0
transform 1 0 870 0 1 611
box -280 -205 280 231
use lv_pmos_w1p5_l1p5_f1  lv_pmos_w1p5_l1p5_f1_1
timestamp 0
transform 1 0 2528 0 1 611
box -280 -205 280 231
use lv_pmos_w1p8_l0p2_f2  lv_pmos_w1p8_l0p2_f2_0
timestamp 0
transform 1 0 3742 0 1 551
box -208 -145 208 171
<< labels >>
rlabel metal1 336 363 336 363 0 IN
port 1 nsew
rlabel metal2 3742 363 3742 363 0 OUT
port 2 nsew
rlabel metal1 24 30 24 30 0 VSS
port 3 nsew
rlabel metal1 24 876 24 876 0 VDD
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

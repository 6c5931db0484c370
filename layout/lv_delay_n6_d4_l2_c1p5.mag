magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 6906 2954
<< nwell >>
rect 0 342 4906 954
<< psubdiff >>
rect 48 46 4858 60
rect 48 14 62 46
rect 4844 14 4858 46
rect 48 0 4858 14
<< nsubdiff >>
rect 48 892 4858 906
rect 48 860 62 892
rect 4844 860 4858 892
rect 48 846 4858 860
<< psubdiffcont >>
rect 62 14 4844 46
<< nsubdiffcont >>
rect 62 860 4844 892
<< metal1 >>
rect 0 892 4906 906
rect 0 860 62 892
rect 4844 860 4906 892
rect 0 846 4906 860
rect 76 504 108 846
rect 666 750 698 846
rect 1042 750 1074 846
rect 551 529 609 551
rect 551 489 560 529
rect 600 489 609 529
rect 1144 504 1176 846
rect 1734 750 1766 846
rect 2110 750 2142 846
rect 1619 529 1677 551
rect 551 488 609 489
rect 1619 489 1628 529
rect 1668 489 1677 529
rect 2212 504 2244 846
rect 2802 750 2834 846
rect 3178 750 3210 846
rect 2687 529 2745 551
rect 1619 488 1677 489
rect 2687 489 2696 529
rect 2736 489 2745 529
rect 3280 504 3312 846
rect 3870 750 3902 846
rect 4246 750 4278 846
rect 3755 529 3813 551
rect 2687 488 2745 489
rect 3755 489 3764 529
rect 3804 489 3813 529
rect 4348 510 4380 846
rect 4566 630 4598 846
rect 4798 630 4830 846
rect 4451 534 4509 556
rect 4451 494 4460 534
rect 4500 494 4509 534
rect 4451 493 4509 494
rect 4669 534 4727 556
rect 4669 494 4678 534
rect 4718 494 4727 534
rect 4669 493 4727 494
rect 3755 488 3813 489
rect 320 274 352 452
rect 854 384 886 452
rect 1388 384 1420 452
rect 1922 384 1954 452
rect 2456 384 2488 452
rect 2990 384 3022 452
rect 3524 384 3556 452
rect 4058 384 4090 452
rect 4406 384 4438 452
rect 4682 384 4714 452
rect 388 383 1420 384
rect 388 343 397 383
rect 437 343 1420 383
rect 388 342 1420 343
rect 1456 383 2488 384
rect 1456 343 1465 383
rect 1505 343 2488 383
rect 1456 342 2488 343
rect 2524 383 3556 384
rect 2524 343 2533 383
rect 2573 343 3556 383
rect 2524 342 3556 343
rect 3592 383 4438 384
rect 3592 343 3601 383
rect 3641 343 4438 383
rect 3592 342 4438 343
rect 4474 383 4714 384
rect 4474 343 4483 383
rect 4523 343 4714 383
rect 4474 342 4714 343
rect 1388 274 1420 342
rect 2456 274 2488 342
rect 3524 274 3556 342
rect 4406 274 4438 342
rect 4682 274 4714 342
rect 364 232 422 233
rect 263 60 295 216
rect 364 192 373 232
rect 413 192 422 232
rect 1432 232 1490 233
rect 364 170 422 192
rect 1331 60 1363 216
rect 1432 192 1441 232
rect 1481 192 1490 232
rect 2500 232 2558 233
rect 1432 170 1490 192
rect 2399 60 2431 216
rect 2500 192 2509 232
rect 2549 192 2558 232
rect 3568 232 3626 233
rect 2500 170 2558 192
rect 3467 60 3499 216
rect 3568 192 3577 232
rect 3617 192 3626 232
rect 4450 232 4508 233
rect 3568 170 3626 192
rect 4349 60 4381 216
rect 4450 192 4459 232
rect 4499 192 4508 232
rect 4450 170 4508 192
rect 4669 232 4727 233
rect 4669 192 4678 232
rect 4718 192 4727 232
rect 4669 170 4727 192
rect 4580 60 4612 156
rect 4784 60 4816 156
rect 0 46 4906 60
rect 0 14 62 46
rect 4844 14 4906 46
rect 0 0 4906 14
<< via1 >>
rect 560 489 600 529
rect 1628 489 1668 529
rect 2696 489 2736 529
rect 3764 489 3804 529
rect 4460 494 4500 534
rect 4678 494 4718 534
rect 397 343 437 383
rect 1465 343 1505 383
rect 2533 343 2573 383
rect 3601 343 3641 383
rect 4483 343 4523 383
rect 373 192 413 232
rect 1441 192 1481 232
rect 2509 192 2549 232
rect 3577 192 3617 232
rect 4459 192 4499 232
rect 4678 192 4718 232
<< metal2 >>
rect 560 529 600 538
rect 560 384 600 489
rect 1628 529 1668 538
rect 1628 384 1668 489
rect 2696 529 2736 538
rect 2696 384 2736 489
rect 3764 529 3804 538
rect 3764 384 3804 489
rect 4460 534 4500 543
rect 4460 384 4500 494
rect 4678 534 4718 543
rect 4678 384 4718 494
rect 373 383 600 384
rect 373 343 397 383
rect 437 343 600 383
rect 373 342 600 343
rect 1441 383 1668 384
rect 1441 343 1465 383
rect 1505 343 1668 383
rect 1441 342 1668 343
rect 2509 383 2736 384
rect 2509 343 2533 383
rect 2573 343 2736 383
rect 2509 342 2736 343
rect 3577 383 3804 384
rect 3577 343 3601 383
rect 3641 343 3804 383
rect 3577 342 3804 343
rect 4459 383 4532 384
rect 4459 343 4483 383
rect 4523 343 4532 383
rect 4459 342 4532 343
rect 4678 342 4808 384
rect 373 232 413 342
rect 373 183 413 192
rect 1441 232 1481 342
rect 1441 183 1481 192
rect 2509 232 2549 342
rect 2509 183 2549 192
rect 3577 232 3617 342
rect 3577 183 3617 192
rect 4459 232 4499 342
rect 4459 183 4499 192
rect 4678 232 4718 342
rect 4678 183 4718 192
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
transform 1 0 2472 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_3
timestamp 0
transform 1 0 3540 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_4
timestamp 0
transform 1 0 4422 0 1 243
box -87 -78 87 77
use lv_nmos_w1p2_l0p13_f2  lv_nmos_w1p2_l0p13_f2_0
timestamp 0
transform 1 0 4698 0 1 205
box -132 -115 132 115
use lv_pmos_w0p3_l0p2_f1  lv_pmos_w0p3_l0p2_f1_0
timestamp 0
transform 1 0 4422 0 1 491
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
transform 1 0 2472 0 1 480
box -336 -74 336 116
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_3
timestamp 0
transform 1 0 3540 0 1 480
box -336 -74 336 116
use lv_pmos_w1p5_l1p5_f1  lv_pmos_w1p5_l1p5_f1_0
timestamp 0
transform 1 0 870 0 1 611
box -280 -205 280 231
use lv_pmos_w1p5_l1p5_f1  lv_pmos_w1p5_l1p5_f1_1
timestamp 0
transform 1 0 1938 0 1 611
box -280 -205 280 231
use lv_pmos_w1p5_l1p5_f1  lv_pmos_w1p5_l1p5_f1_2
timestamp 0
transform 1 0 3006 0 1 611
box -280 -205 280 231
use lv_pmos_w1p5_l1p5_f1  lv_pmos_w1p5_l1p5_f1_3
timestamp 0
transform 1 0 4074 0 1 611
box -280 -205 280 231
use lv_pmos_w1p8_l0p2_f2  lv_pmos_w1p8_l0p2_f2_0
timestamp 0
transform 1 0 4698 0 1 551
box -208 -145 208 171
<< labels >>
rlabel metal1 336 363 336 363 0 IN
port 1 nsew
rlabel metal2 4698 363 4698 363 0 OUT
port 2 nsew
rlabel metal1 24 30 24 30 0 VSS
port 3 nsew
rlabel metal1 24 876 24 876 0 VDD
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

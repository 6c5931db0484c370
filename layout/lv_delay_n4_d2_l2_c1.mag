magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2000 -2000 4454 2954
<< nwell >>
rect 0 342 2454 954
<< psubdiff >>
rect 48 46 2406 60
rect 48 14 62 46
rect 2392 14 2406 46
rect 48 0 2406 14
<< nsubdiff >>
rect 48 892 2406 906
rect 48 860 62 892
rect 2392 860 2406 892
rect 48 846 2406 860
<< psubdiffcont >>
rect 62 14 2392 46
<< nsubdiffcont >>
rect 62 860 2392 892
<< metal1 >>
rect 0 892 2454 906
rect 0 860 62 892
rect 2392 860 2454 892
rect 0 846 2454 860
rect 76 504 108 846
rect 666 650 698 846
rect 942 650 974 846
rect 551 529 609 551
rect 551 489 560 529
rect 600 489 609 529
rect 1044 504 1076 846
rect 1634 650 1666 846
rect 1910 650 1942 846
rect 1519 529 1577 551
rect 551 488 609 489
rect 1519 489 1528 529
rect 1568 489 1577 529
rect 2012 510 2044 846
rect 2230 630 2262 846
rect 2115 534 2173 556
rect 2115 494 2124 534
rect 2164 494 2173 534
rect 2115 493 2173 494
rect 2333 534 2391 556
rect 2333 494 2342 534
rect 2382 494 2391 534
rect 2333 493 2391 494
rect 1519 488 1577 489
rect 320 274 352 452
rect 804 384 836 452
rect 1288 384 1320 452
rect 1772 384 1804 452
rect 2070 384 2102 452
rect 2288 384 2320 452
rect 388 383 1320 384
rect 388 343 397 383
rect 437 343 1320 383
rect 388 342 1320 343
rect 1356 383 2102 384
rect 1356 343 1365 383
rect 1405 343 2102 383
rect 1356 342 2102 343
rect 2138 383 2320 384
rect 2138 343 2147 383
rect 2187 343 2320 383
rect 2138 342 2320 343
rect 1288 274 1320 342
rect 2070 274 2102 342
rect 2288 274 2320 342
rect 364 232 422 233
rect 263 60 295 216
rect 364 192 373 232
rect 413 192 422 232
rect 1332 232 1390 233
rect 364 170 422 192
rect 1231 60 1263 216
rect 1332 192 1341 232
rect 1381 192 1390 232
rect 2114 232 2172 233
rect 1332 170 1390 192
rect 2013 60 2045 216
rect 2114 192 2123 232
rect 2163 192 2172 232
rect 2114 170 2172 192
rect 2326 232 2384 233
rect 2326 192 2335 232
rect 2375 192 2384 232
rect 2326 170 2384 192
rect 2237 60 2269 156
rect 0 46 2454 60
rect 0 14 62 46
rect 2392 14 2454 46
rect 0 0 2454 14
<< via1 >>
rect 560 489 600 529
rect 1528 489 1568 529
rect 2124 494 2164 534
rect 2342 494 2382 534
rect 397 343 437 383
rect 1365 343 1405 383
rect 2147 343 2187 383
rect 373 192 413 232
rect 1341 192 1381 232
rect 2123 192 2163 232
rect 2335 192 2375 232
<< metal2 >>
rect 560 529 600 538
rect 560 384 600 489
rect 1528 529 1568 538
rect 1528 384 1568 489
rect 2124 534 2164 543
rect 2124 384 2164 494
rect 2342 534 2382 543
rect 2342 384 2382 494
rect 373 383 600 384
rect 373 343 397 383
rect 437 343 600 383
rect 373 342 600 343
rect 1341 383 1568 384
rect 1341 343 1365 383
rect 1405 343 1568 383
rect 1341 342 1568 343
rect 2123 383 2196 384
rect 2123 343 2147 383
rect 2187 343 2196 383
rect 2123 342 2196 343
rect 2335 342 2414 384
rect 373 232 413 342
rect 373 183 413 192
rect 1341 232 1381 342
rect 1341 183 1381 192
rect 2123 232 2163 342
rect 2123 183 2163 192
rect 2335 232 2375 342
rect 2335 183 2375 192
use lv_nmos_w0p6_l0p13_f1  lv_nmos_w0p6_l0p13_f1_0
timestamp 0
transform 1 0 2304 0 1 205
box -81 -115 81 115
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_0
timestamp 0
transform 1 0 336 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_1
timestamp 0
transform 1 0 1304 0 1 243
box -87 -78 87 77
use lv_nmos_w0p15_l0p13_f1  lv_nmos_w0p15_l0p13_f1_2
timestamp 0
transform 1 0 2086 0 1 243
box -87 -78 87 77
use lv_pmos_w0p3_l0p2_f1  lv_pmos_w0p3_l0p2_f1_0
timestamp 0
transform 1 0 2086 0 1 491
box -150 -85 150 111
use lv_pmos_w0p9_l0p2_f1  lv_pmos_w0p9_l0p2_f1_0
timestamp 0
transform 1 0 2304 0 1 551
box -150 -145 150 171
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_0
timestamp 0
transform 1 0 336 0 1 480
box -336 -74 336 116
use lv_pmos_w0p15_l2_f1  lv_pmos_w0p15_l2_f1_1
timestamp 0
transform 1 0 1304 0 1 480
box -336 -74 336 116
use lv_pmos_w1_l1_f1  lv_pmos_w1_l1_f1_0
timestamp 0
transform 1 0 820 0 1 561
box -230 -155 230 181
use lv_pmos_w1_l1_f1  lv_pmos_w1_l1_f1_1
timestamp 0
transform 1 0 1788 0 1 561
box -230 -155 230 181
<< labels >>
rlabel metal1 336 363 336 363 0 IN
port 1 nsew
rlabel metal2 2355 363 2355 363 0 OUT
port 2 nsew
rlabel metal1 24 30 24 30 0 VSS
port 3 nsew
rlabel metal1 24 876 24 876 0 VDD
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

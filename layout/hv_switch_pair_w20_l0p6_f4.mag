magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1258 2555 4706 2925
rect -2422 2481 4706 2555
rect -2642 -2519 4706 2481
rect -2422 -2555 4706 -2519
rect -1258 -2969 4706 -2555
<< dnwell >>
rect 842 -869 2606 825
<< nwell >>
rect 742 605 2706 925
rect 742 -649 1062 605
rect 2386 -649 2706 605
rect 742 -969 2706 -649
<< pwell >>
rect 1062 -649 2386 605
<< hvpsubdiff >>
rect -642 467 -582 481
rect -642 -505 -628 467
rect -596 -505 -582 467
rect -642 -519 -582 -505
rect 2196 467 2256 481
rect 2196 -505 2210 467
rect 2242 -505 2256 467
rect 2196 -519 2256 -505
<< hvnsubdiff >>
rect 2516 467 2576 481
rect 2516 -505 2530 467
rect 2562 -505 2576 467
rect 2516 -519 2576 -505
<< hvpsubdiffcont >>
rect -628 -505 -596 467
rect 2210 -505 2242 467
<< hvnsubdiffcont >>
rect 2530 -505 2562 467
<< metal1 >>
rect -337 505 337 545
rect 1277 505 1951 545
rect -642 467 -582 477
rect -642 -505 -628 467
rect -596 -505 -582 467
rect 2196 467 2256 477
rect 2196 457 2210 467
rect 2242 457 2256 467
rect 2196 21 2206 457
rect 2246 21 2256 457
rect -642 -515 -582 -505
rect 2196 -505 2210 21
rect 2242 -505 2256 21
rect 2196 -515 2256 -505
rect 2516 467 2576 477
rect 2516 -505 2530 467
rect 2562 -505 2576 467
rect 2516 -515 2576 -505
<< via1 >>
rect -412 21 -372 457
rect -20 21 20 457
rect 372 21 412 457
rect 1398 21 1438 457
rect 1790 21 1830 457
rect 2206 21 2210 457
rect 2210 21 2242 457
rect 2242 21 2246 457
rect -216 -495 -176 -59
rect 176 -495 216 -59
rect 1202 -495 1242 -59
rect 1594 -495 1634 -59
rect 1986 -495 2026 -59
<< metal2 >>
rect -422 457 2256 467
rect -422 21 -412 457
rect -372 21 -20 457
rect 20 21 372 457
rect 412 21 1398 457
rect 1438 21 1790 457
rect 1830 21 2206 457
rect 2246 21 2256 457
rect -422 11 2256 21
rect -422 -59 422 -49
rect -422 -495 -216 -59
rect -176 -495 176 -59
rect 216 -495 422 -59
rect -422 -505 422 -495
rect 1192 -59 2036 -49
rect 1192 -495 1202 -59
rect 1242 -495 1594 -59
rect 1634 -495 1986 -59
rect 2026 -495 2036 -59
rect 1192 -505 2036 -495
use hv_switch_pair_w20_l0p6_f4_mn  hv_switch_pair_w20_l0p6_f4_mn_0
timestamp 0
transform 1 0 0 0 1 0
box -422 -555 422 555
use hv_switch_pair_w20_l0p6_f4_mn  hv_switch_pair_w20_l0p6_f4_mn_1
timestamp 0
transform 1 0 1614 0 1 0
box -422 -555 422 555
<< labels >>
rlabel metal2 1309 239 1309 239 0 MID
port 1 nsew
rlabel metal2 -294 -277 -294 -277 0 BOT
port 2 nsew
rlabel metal2 1320 -277 1320 -277 0 TOP
port 3 nsew
rlabel metal1 0 525 0 525 0 G2
port 4 nsew
rlabel metal1 1614 525 1614 525 0 G3
port 5 nsew
rlabel metal1 2546 472 2546 472 0 ISO
port 6 nsew
rlabel metal1 -612 472 -612 472 0 VSS
port 7 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2060 2500 2060 2574
rect -2128 -2519 2128 2500
rect -2060 -2555 2060 -2519
<< hvnmos >>
rect -60 -519 60 481
<< hvndiff >>
rect -128 467 -60 481
rect -128 -505 -114 467
rect -82 -505 -60 467
rect -128 -519 -60 -505
rect 60 467 128 481
rect 60 -505 82 467
rect 114 -505 128 467
rect 60 -519 128 -505
<< hvndiffc >>
rect -114 -505 -82 467
rect 82 -505 114 467
<< poly >>
rect -60 541 60 555
rect -60 509 -46 541
rect 46 509 60 541
rect -60 481 60 509
rect -60 -555 60 -519
<< polycont >>
rect -46 509 46 541
<< metal1 >>
rect -56 509 -46 541
rect 46 509 56 541
rect -124 -505 -114 467
rect -82 -505 -72 467
rect 72 -505 82 467
rect 114 -505 124 467
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

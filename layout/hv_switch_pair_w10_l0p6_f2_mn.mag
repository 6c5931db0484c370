magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2060 2555 2060 2574
rect -2158 2481 2158 2555
rect -2226 -2519 2226 2481
rect -2158 -2555 2158 -2519
<< hvnmos >>
rect -158 -519 -38 481
rect 38 -519 158 481
<< hvndiff >>
rect -226 467 -158 481
rect -226 -505 -212 467
rect -180 -505 -158 467
rect -226 -519 -158 -505
rect -38 467 38 481
rect -38 -505 -16 467
rect 16 -505 38 467
rect -38 -519 38 -505
rect 158 467 226 481
rect 158 -505 180 467
rect 212 -505 226 467
rect 158 -519 226 -505
<< hvndiffc >>
rect -212 -505 -180 467
rect -16 -505 16 467
rect 180 -505 212 467
<< poly >>
rect -158 541 -38 555
rect -158 509 -144 541
rect -52 509 -38 541
rect -158 481 -38 509
rect 38 541 158 555
rect 38 509 52 541
rect 144 509 158 541
rect 38 481 158 509
rect -158 -555 -38 -519
rect 38 -555 158 -519
<< polycont >>
rect -144 509 -52 541
rect 52 509 144 541
<< metal1 >>
rect -154 509 -144 541
rect -52 509 -42 541
rect 42 509 52 541
rect 144 509 154 541
rect -222 -505 -212 467
rect -180 -505 -170 467
rect -26 -505 -16 467
rect 16 -505 26 467
rect 170 -505 180 467
rect 212 -505 222 467
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2060 2555 2060 2574
rect -2354 2481 2354 2555
rect -2422 -2519 2422 2481
rect -2354 -2555 2354 -2519
<< hvnmos >>
rect -354 -519 -234 481
rect -158 -519 -38 481
rect 38 -519 158 481
rect 234 -519 354 481
<< hvndiff >>
rect -422 467 -354 481
rect -422 -505 -408 467
rect -376 -505 -354 467
rect -422 -519 -354 -505
rect -234 467 -158 481
rect -234 -505 -212 467
rect -180 -505 -158 467
rect -234 -519 -158 -505
rect -38 467 38 481
rect -38 -505 -16 467
rect 16 -505 38 467
rect -38 -519 38 -505
rect 158 467 234 481
rect 158 -505 180 467
rect 212 -505 234 467
rect 158 -519 234 -505
rect 354 467 422 481
rect 354 -505 376 467
rect 408 -505 422 467
rect 354 -519 422 -505
<< hvndiffc >>
rect -408 -505 -376 467
rect -212 -505 -180 467
rect -16 -505 16 467
rect 180 -505 212 467
rect 376 -505 408 467
<< poly >>
rect -354 541 -234 555
rect -354 509 -340 541
rect -248 509 -234 541
rect -354 481 -234 509
rect -158 541 -38 555
rect -158 509 -144 541
rect -52 509 -38 541
rect -158 481 -38 509
rect 38 541 158 555
rect 38 509 52 541
rect 144 509 158 541
rect 38 481 158 509
rect 234 541 354 555
rect 234 509 248 541
rect 340 509 354 541
rect 234 481 354 509
rect -354 -555 -234 -519
rect -158 -555 -38 -519
rect 38 -555 158 -519
rect 234 -555 354 -519
<< polycont >>
rect -340 509 -248 541
rect -144 509 -52 541
rect 52 509 144 541
rect 248 509 340 541
<< metal1 >>
rect -350 509 -340 541
rect -248 509 -238 541
rect -154 509 -144 541
rect -52 509 -42 541
rect 42 509 52 541
rect 144 509 154 541
rect 238 509 248 541
rect 340 509 350 541
rect -418 -505 -408 467
rect -376 -505 -366 467
rect -222 -505 -212 467
rect -180 -505 -170 467
rect -26 -505 -16 467
rect 16 -505 26 467
rect 170 -505 180 467
rect 212 -505 222 467
rect 366 -505 376 467
rect 408 -505 418 467
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

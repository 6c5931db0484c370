magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2242 -2543 2242 2524
<< nwell >>
rect -242 -543 242 505
<< hvpmos >>
rect -50 -419 50 381
<< hvpdiff >>
rect -118 367 -50 381
rect -118 -405 -104 367
rect -72 -405 -50 367
rect -118 -419 -50 -405
rect 50 367 118 381
rect 50 -405 72 367
rect 104 -405 118 367
rect 50 -419 118 -405
<< hvpdiffc >>
rect -104 -405 -72 367
rect 72 -405 104 367
<< poly >>
rect -50 441 50 455
rect -50 409 -36 441
rect 36 409 50 441
rect -50 381 50 409
rect -50 -455 50 -419
<< polycont >>
rect -36 409 36 441
<< metal1 >>
rect -46 409 -36 441
rect 36 409 46 441
rect -114 -405 -104 367
rect -72 -405 -62 367
rect 62 -405 72 367
rect 104 -405 114 367
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2462 -2543 2242 2569
<< nwell >>
rect -462 -543 242 569
<< hvnsubdiff >>
rect -338 367 -278 381
rect -338 -405 -324 367
rect -292 -405 -278 367
rect -338 -419 -278 -405
<< hvnsubdiffcont >>
rect -324 -405 -292 367
<< metal1 >>
rect -43 405 43 445
rect -338 367 -278 377
rect -338 -405 -324 367
rect -292 -405 -278 367
rect -338 -415 -278 -405
<< via1 >>
rect -108 21 -68 357
rect 68 -395 108 -59
<< metal2 >>
rect -118 357 118 367
rect -118 21 -108 357
rect -68 21 118 357
rect -118 11 118 21
rect -118 -59 118 -49
rect -118 -395 68 -59
rect 108 -395 118 -59
rect -118 -405 118 -395
use hv_pmos_welltied_w4_l0p5_f1_mp  hv_pmos_welltied_w4_l0p5_f1_mp_0
timestamp 0
transform 1 0 0 0 1 0
box -242 -543 242 505
<< labels >>
rlabel metal2 0 189 0 189 0 D
port 1 nsew
rlabel metal2 0 -227 0 -227 0 S
port 2 nsew
rlabel metal1 0 425 0 425 0 G
port 3 nsew
rlabel metal1 -308 372 -308 372 0 W
port 4 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

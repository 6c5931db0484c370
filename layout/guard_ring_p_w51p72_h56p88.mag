magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2064 9376 12408 13440
rect -2064 2001 2000 9376
rect -2064 2000 2001 2001
rect 8344 2000 12408 9376
rect -2064 -2064 12408 2000
<< hvpsubdiff >>
rect -64 11424 10408 11440
rect -64 -48 -48 11424
rect -16 11376 10360 11392
rect -16 0 0 11376
rect 10344 0 10360 11376
rect -16 -16 10360 0
rect 10392 -48 10408 11424
rect -64 -64 10408 -48
<< hvpsubdiffcont >>
rect -48 11392 10392 11424
rect -48 -16 -16 11392
rect 10360 -16 10392 11392
rect -48 -48 10392 -16
<< metal1 >>
rect -62 11424 10406 11438
rect -62 -48 -48 11424
rect -16 11378 10360 11392
rect -16 -2 -2 11378
rect 10346 -2 10360 11378
rect -16 -16 10360 -2
rect 10392 -48 10406 11424
rect -62 -62 10406 -48
<< labels >>
rlabel metal1 5172 -55 5172 -55 0 VSS
port 1 nsew
<< properties >>
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

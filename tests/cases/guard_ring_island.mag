magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< hvpsubdiff >>
rect -64 200 464 264
rect -64 0 0 200
rect 400 0 464 200
rect -64 -64 464 0
rect 600 0 664 64
<< metal1 >>
rect -62 202 462 262
rect -62 -2 -2 202
rect 402 -2 462 202
rect -62 -62 462 -2
<< end >>

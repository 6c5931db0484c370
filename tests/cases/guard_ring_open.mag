magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< hvpsubdiff >>
rect -64 200 400 264
rect -64 0 0 200
rect -64 -64 400 0
<< metal1 >>
rect -62 202 400 262
rect -62 -2 -2 202
rect -62 -62 400 -2
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< hvpsubdiff >>
rect -64 200 464 264
rect -64 0 0 200
rect 400 0 464 200
rect -60 -60 460
<< end >>

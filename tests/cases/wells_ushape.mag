magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 1200 400
rect 0 400 400 1000
rect 800 400 1200 1000
rect 100 100 300 900
<< labels >>
rlabel nwell 600 200 600 200 0 W
port 1 nsew
<< end >>

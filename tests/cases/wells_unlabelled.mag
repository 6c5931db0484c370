magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 600 600
<< metal1 >>
rect 800 0 1200 100
<< labels >>
rlabel metal1 1000 50 1000 50 0 A
port 1 nsew
<< end >>

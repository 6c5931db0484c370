magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 400 100
<< labels >>
rlabel metal1 200 50 200 50 0 A
port 1 nsew
<< end >>

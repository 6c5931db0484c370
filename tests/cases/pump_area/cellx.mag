magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 100 100 300 400
<< end >>

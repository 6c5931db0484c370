magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1660 -1460 1660 1460
<< metal5 >>
rect -660 -460 660 460
<< mimcap >>
rect -600 380 600 400
rect -600 -380 -580 380
rect 580 -380 600 380
rect -600 -400 600 -380
<< mimcapcontact >>
rect -580 -380 580 380
<< properties >>
string FIXED_BBOX -660 -460 660 460
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

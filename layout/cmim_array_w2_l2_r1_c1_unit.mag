magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1160 -1160 1160 1160
<< metal5 >>
rect -160 -160 160 160
<< mimcap >>
rect -100 80 100 100
rect -100 -80 -80 80
rect 80 -80 100 80
rect -100 -100 100 -80
<< mimcapcontact >>
rect -80 -80 80 80
<< metal6 >>
rect -82 80 82 82
rect -82 -80 -80 80
rect 80 -80 82 80
rect -82 -82 82 -80
<< properties >>
string FIXED_BBOX -160 -160 160 160
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

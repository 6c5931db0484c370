magic
tech ihp-sg13g2
timestamp 0
<< checkpaint >>
rect -1520 -1520 1520 1520
<< metal5 >>
rect -520 -520 520 520
<< mimcap >>
rect -460 440 460 460
rect -460 -440 -440 440
rect 440 -440 460 440
rect -460 -460 460 -440
<< mimcapcontact >>
rect -440 -440 440 440
<< properties >>
string FIXED_BBOX -520 -520 520 520
string generator magic/build_primitives.tcl (pumpcells)
<< end >>

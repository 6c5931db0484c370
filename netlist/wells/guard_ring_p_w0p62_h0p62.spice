* well junctions of guard_ring_p_w0p62_h0p62
* written by checks/well_junctions.tcl from layout/guard_ring_p_w0p62_h0p62.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt guard_ring_p_w0p62_h0p62_wells SUB
* no well in this cell, so no diode
.ends

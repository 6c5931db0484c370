* well junctions of guard_ring_p_w40_h14
* written by checks/well_junctions.tcl from layout/guard_ring_p_w40_h14.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt guard_ring_p_w40_h14_wells SUB
* no well in this cell, so no diode
.ends

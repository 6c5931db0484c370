* well junctions of cmim_array_w2_l2_r1_c1
* written by checks/well_junctions.tcl from layout/cmim_array_w2_l2_r1_c1.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt cmim_array_w2_l2_r1_c1_wells SUB
* no well in this cell, so no diode
.ends

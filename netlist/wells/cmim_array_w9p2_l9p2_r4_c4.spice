* well junctions of cmim_array_w9p2_l9p2_r4_c4
* written by checks/well_junctions.tcl from layout/cmim_array_w9p2_l9p2_r4_c4.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt cmim_array_w9p2_l9p2_r4_c4_wells SUB
* no well in this cell, so no diode
.ends

* well junctions of cmim_array_w9p2_l9p2_r4_c5
* written by checks/well_junctions.tcl from layout/cmim_array_w9p2_l9p2_r4_c5.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt cmim_array_w9p2_l9p2_r4_c5_wells SUB
* no well in this cell, so no diode
.ends

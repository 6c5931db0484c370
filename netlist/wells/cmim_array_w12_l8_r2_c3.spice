* well junctions of cmim_array_w12_l8_r2_c3
* written by checks/well_junctions.tcl from layout/cmim_array_w12_l8_r2_c3.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt cmim_array_w12_l8_r2_c3_wells SUB
* no well in this cell, so no diode
.ends

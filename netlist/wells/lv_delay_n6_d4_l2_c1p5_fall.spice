* well junctions of lv_delay_n6_d4_l2_c1p5_fall
* written by checks/well_junctions.tcl from layout/lv_delay_n6_d4_l2_c1p5_fall.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt lv_delay_n6_d4_l2_c1p5_fall_wells VDD SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* VDD: n-well on the substrate, 60.435 um2, 45.62 um
xVDD VDD SUB ddnwpsub ab=60.435p pb=45.62u
.ends

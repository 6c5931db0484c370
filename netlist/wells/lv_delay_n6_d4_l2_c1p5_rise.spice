* well junctions of lv_delay_n6_d4_l2_c1p5_rise
* written by checks/well_junctions.tcl from layout/lv_delay_n6_d4_l2_c1p5_rise.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt lv_delay_n6_d4_l2_c1p5_rise_wells VDD SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* VDD: n-well on the substrate, 54.927 um2, 42.02 um
xVDD VDD SUB ddnwpsub ab=54.927p pb=42.02u
.ends

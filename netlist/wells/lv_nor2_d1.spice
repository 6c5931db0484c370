* well junctions of lv_nor2_d1
* written by checks/well_junctions.tcl from layout/lv_nor2_d1.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt lv_nor2_d1_wells VDD SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* VDD: n-well on the substrate, 7.9254 um2, 11.3 um
xVDD VDD SUB ddnwpsub ab=7.9254p pb=11.3u
.ends

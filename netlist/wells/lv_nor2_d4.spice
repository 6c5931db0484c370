* well junctions of lv_nor2_d4
* written by checks/well_junctions.tcl from layout/lv_nor2_d4.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt lv_nor2_d4_wells VDD SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* VDD: n-well on the substrate, 15.0246 um2, 15.94 um
xVDD VDD SUB ddnwpsub ab=15.0246p pb=15.94u
.ends

* well junctions of hv_switch_pair_w5_l0p6_f1
* written by checks/well_junctions.tcl from layout/hv_switch_pair_w5_l0p6_f1.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt hv_switch_pair_w5_l0p6_f1_wells MID ISO SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* ISO: n-well and nBuLay on the substrate, 65.1536 um2, 32.7 um
* MID: p-well isolated by ISO, 23.0736 um2, 19.9 um
xISO MID ISO SUB isolbox ab=65.1536p pb=32.7u aw=23.0736p pw=19.9u
.ends

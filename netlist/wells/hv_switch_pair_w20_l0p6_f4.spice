* well junctions of hv_switch_pair_w20_l0p6_f4
* written by checks/well_junctions.tcl from layout/hv_switch_pair_w20_l0p6_f4.mag
* kit diodes of cornerDIO.lib, which the deck loads

.subckt hv_switch_pair_w20_l0p6_f4_wells MID ISO SUB
* The kit's subcircuits take ab, pb, aw and pw from the instance and derive
* them from w and l only when they are missing, so w and l are not given.
* ISO: n-well and nBuLay on the substrate, 92.9954 um2, 38.58 um
* MID: p-well isolated by ISO, 41.5074 um2, 25.78 um
xISO MID ISO SUB isolbox ab=92.9954p pb=38.58u aw=41.5074p pw=25.78u
.ends

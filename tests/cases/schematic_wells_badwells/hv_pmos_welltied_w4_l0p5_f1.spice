* -----------------------------------------------------------------------------
* hv_pmos_welltied_w4_l0p5_f1.spice   well include under a name one letter short
* -----------------------------------------------------------------------------

.subckt hv_pmos_welltied_w4_l0p5_f1_well W SUB
xW W SUB ddnwpsub ab=19.5712p pb=18.16u
.ends

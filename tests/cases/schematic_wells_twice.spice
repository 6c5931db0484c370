* -----------------------------------------------------------------------------
* schematic_wells_twice.spice   a primitive defined twice, once with other pins
* -----------------------------------------------------------------------------
* The test copies the primitives' netlists beside this file.

.include hv_pmos_welltied_w4_l0p5_f1.spice

.subckt hv_pmos_welltied_w4_l0p5_f1 D G S B
XMP D G S B sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends

.subckt toy_top A VSS
x1 w g A w hv_pmos_welltied_w4_l0p5_f1
.ends

* -----------------------------------------------------------------------------
* schematic_wells_toy.spice   two-stage toy pump of real primitives
* -----------------------------------------------------------------------------
* The test copies the primitives' netlists beside this file.

.include hv_switch_pair_w5_l0p6_f1.spice
.include "hv_pmos_welltied_w4_l0p5_f1.spice"
.INCLUDE lv_delay_nor_n4_d1_l0p5_c0.spice

.subckt toy_pump EN VOUT VDD VSS
XS1 a1 o1 VDD EN VDD VSS toy_stage tie=1
xs2 o1 VOUT
+ a1 EN VDD VSS
+ TOY_STAGE tie = 2
.ends

.subckt toy_stage A O I EN VDD VSS tie=1
.param half={tie / 2}
* pair with its isolation well on its own mid node
xsgnd A m1 VSS EN A m1 VSS hv_switch_pair_w5_l0p6_f1
* pair with its isolation well on the stage's port I
xdrv O m2 VSS g A I VSS hv_switch_pair_w5_l0p6_f1   $ driver pair
xmp nw g O nw HV_PMOS_WELLTIED_W4_L0P5_F1 ; n-well on an inner node
xnor EN EN d g VDD VSS lv_delay_nor_n4_d1_l0p5_c0
Cload O VSS 10f
.ends

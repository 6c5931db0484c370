* -----------------------------------------------------------------------------
* schematic_wells_refusals.spice   top cells that the include writer refuses
* -----------------------------------------------------------------------------
* The test copies the primitives' netlists beside this file.

.include hv_switch_pair_w5_l0p6_f1.spice
.include hv_pmos_welltied_w4_l0p5_f1.spice

* =============================================================================
* Cells below the tops
* =============================================================================

.subckt good_stage A M VSS
xsgnd A M VSS A A M VSS hv_switch_pair_w5_l0p6_f1
.ends

* a switch pair of a size with no well include
.subckt hv_switch_pair_w7_l0p6_f1 TOP MID BOT G2 G3 ISO VSS
XMN2 MID G2 BOT VSS sg13_hv_nmos w=7u l=0.6u ng=1 m=1
XMN3 TOP G3 MID MID sg13_hv_nmos w=7u l=0.6u ng=1 m=1
.ends

* lv_nor2_d2 with its VDD pin renamed, so its well include has a port too many
.subckt lv_nor2_d2 A B Y VPWR VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XPA S A VPWR VPWR sg13_lv_pmos w=1.8u l=0.2u ng=1 m=1
XPB Y B S VPWR sg13_lv_pmos w=1.8u l=0.2u ng=1 m=1
.ends

.subckt loop_a A VSS
xb A VSS loop_b
.ends

.subckt loop_b A VSS
xa A VSS loop_a
.ends

* =============================================================================
* Tops, one refusal each
* =============================================================================

.subckt top_unknown A VSS
x1 A m VSS good_stage
x2 A m VSS toy_switch
.ends

.subckt top_kit_device A VSS
x1 A m VSS good_stage
xm1 A m A A sg13_hv_pmos w=4u l=0.5u ng=1 m=1
.ends

.subckt top_bare_device A VSS
x1 A m VSS good_stage
m1 A m VSS VSS nmos_model w=1u l=1u
.ends

.subckt top_no_include A VSS
x1 A m VSS good_stage
x2 A m VSS A A m VSS hv_switch_pair_w7_l0p6_f1
.ends

.subckt top_port A VSS
x1 A m VSS good_stage
x2 A A y A VSS lv_nor2_d2
.ends

.subckt top_pins A VSS
x1 A m VSS good_stage
x2 A m VSS A A m hv_switch_pair_w5_l0p6_f1
.ends

.subckt top_loop A VSS
x1 A m VSS good_stage
x2 A VSS loop_a
.ends

.subckt top_m_stage A VSS
x1 A m VSS good_stage m=2
.ends

.subckt top_m_primitive A VSS
x1 A m VSS good_stage
x2 w g A w hv_pmos_welltied_w4_l0p5_f1 m=1
.ends

.subckt top_params A VSS
x1 A m VSS good_stage
x2 w g A w hv_pmos_welltied_w4_l0p5_f1 w=8u
.ends

.subckt top_empty A VSS
R1 A VSS 1k
.ends

.subckt top_pmos A VSS
x1 w g A w hv_pmos_welltied_w4_l0p5_f1
.ends

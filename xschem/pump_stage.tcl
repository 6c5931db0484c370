# ------------------------------------------------------------------------------
# pump_stage.tcl   one stage of the pulse pump
# ------------------------------------------------------------------------------

cell  pump_stage
ports {A inout O inout OPREV inout LO inout MID inout TAP in PRE in CGND in CCPL in CVDD in RST in VSS inout}

# pump capacitor, bottom plate on the stage below
instance XC    cmim_array_w9p2_l9p2_r4_c5     {TOP A BOT OPREV}

# S_VDD and S_CPL, wells on A
instance XMP1  hv_pmos_welltied_w60_l0p5_f6   {D A G G1 S PRE W A}
instance XMP2  hv_pmos_welltied_w100_l0p5_f10 {D O G G2 S A W A}

# S_GND, MN3 on a tap, isolation well on its own mid node. On Enable's fall
# it pulls O_k and the stack above it back to VSS, and the next stage
# waits for that; the 10 um pair settles it in the three delay cells of p_k.
instance XMN   hv_switch_pair_w10_l0p6_f2     {TOP O MID MID BOT VSS G2 CGND G3 TAP ISO MID VSS VSS}

# MP1 driver: pulled to VSS by the lv command, to A once MP2's gate is low
instance XPD1  hv_switch_pair_w5_l0p6_f1      {TOP G1 MID M1 BOT VSS G2 CVDD G3 TAP ISO M1 VSS VSS}
instance XPU1  hv_pmos_welltied_w4_l0p5_f1    {D G1 G G2 S A W A}

# MP2 driver: set to LO by the lv command, held at LO once OPREV has
# risen, pulled to A while MP1 is closed. The pull-up is long and narrow
# because the set path must overcome it with one VDD of drive at ss_cold.
instance XPD2  hv_switch_pair_w20_l0p6_f4     {TOP G2 MID M2 BOT LO G2 CCPL G3 A ISO M2 VSS VSS}
instance XHLD2 hv_switch_pair_w2_l0p6_f1      {TOP G2 MID LO BOT LO G2 VSS G3 OPREV ISO LO VSS VSS}
instance XPU2  hv_pmos_welltied_w1p1_l2_f1    {D G2 G G1 S A W A}

# MP2 reset on Enable's fall: the lv command RST pulls X to VSS through a
# pair stacked like S_GND, and XRS then pulls G2 to A, which S_VDD has
# returned to VDD. XPXO returns X to A once S_GND has pulled O low, and is
# off through the reset while O still sits at A. The weak XPX keeps X at A
# while the stage pumps (its gate on LO, two steps below A), so XRS never
# fights the set.
instance XRS   hv_pmos_welltied_w30_l0p5_f3   {D G2 G X S A W A}
instance XPXO  hv_pmos_welltied_w4_l0p5_f1    {D X G O S A W A}
instance XPX   hv_pmos_welltied_w1p1_l2_f1    {D X G LO S A W A}
instance XNX   hv_switch_pair_w5_l0p6_f1      {TOP X MID MX BOT VSS G2 RST G3 TAP ISO MX VSS VSS}

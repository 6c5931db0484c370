* switch_char: on-resistance, off leakage and blocking of the hv switch primitives
* -----------------------------------------------------------------------------
* switch_char.sp   characterisation bench of the hv switch primitives
* -----------------------------------------------------------------------------

.param vsd=0.05 vblock=3.3 vtap=2.0

* Magic extracts no well junction, so each device instance gets the kit
* diodes of its wells from netlist/wells on the same nodes (wells, then SUB).
* ngspice puts gmin (1 pS by default) across every diode. The six diodes of an
* isolation box would then tie MID to ISO far harder than their fA leakage or
* the off devices do, so gmin is lowered to 1e-18. The plain Newton start of
* the operating point lands on a false solution in which a kit p-well diode
* (nbv = 0.1) breaks down at its inner node, so noopiter starts with gmin
* stepping instead.
.option noopiter gmin=1e-18
.include netlist/wells/hv_pmos_welltied_w4_l0p5_f1.spice
.include netlist/wells/hv_pmos_welltied_w30_l0p5_f3.spice
.include netlist/wells/hv_pmos_welltied_w100_l0p5_f10.spice
.include netlist/wells/hv_switch_pair_w2_l0p6_f1.spice
.include netlist/wells/hv_switch_pair_w5_l0p6_f1.spice
.include netlist/wells/hv_switch_pair_w10_l0p6_f2.spice

* -----------------------------------------------------------------------------
* hv_pmos_welltied, on (gate at VSS) and off (gate at VDD)
* -----------------------------------------------------------------------------

vsup   sup 0 {vdd}
vlo    lo 0 0

xp4on    dp4   lo sup sup hv_pmos_welltied_w4_l0p5_f1
xp30on   dp30  lo sup sup hv_pmos_welltied_w30_l0p5_f3
xp100on  dp100 lo sup sup hv_pmos_welltied_w100_l0p5_f10
vdp4     dp4   0 {vdd-vsd}
vdp30    dp30  0 {vdd-vsd}
vdp100   dp100 0 {vdd-vsd}

xp4off   lp4   sup sup sup hv_pmos_welltied_w4_l0p5_f1
xp30off  lp30  sup sup sup hv_pmos_welltied_w30_l0p5_f3
xp100off lp100 sup sup sup hv_pmos_welltied_w100_l0p5_f10
vlp4     lp4   0 0
vlp30    lp30  0 0
vlp100   lp100 0 0

xw4on    sup 0 hv_pmos_welltied_w4_l0p5_f1_wells
xw30on   sup 0 hv_pmos_welltied_w30_l0p5_f3_wells
xw100on  sup 0 hv_pmos_welltied_w100_l0p5_f10_wells
xw4off   sup 0 hv_pmos_welltied_w4_l0p5_f1_wells
xw30off  sup 0 hv_pmos_welltied_w30_l0p5_f3_wells
xw100off sup 0 hv_pmos_welltied_w100_l0p5_f10_wells

* -----------------------------------------------------------------------------
* hv_switch_pair, on, off at VDD, and blocking with MN3's gate on a tap
* -----------------------------------------------------------------------------

vtn2    tn2  0 {vsd}
vtn5    tn5  0 {vsd}
vtn10   tn10 0 {vsd}
xn2on   tn2  m2a  lo sup sup sup lo hv_switch_pair_w2_l0p6_f1
xn5on   tn5  m5a  lo sup sup sup lo hv_switch_pair_w5_l0p6_f1
xn10on  tn10 m10a lo sup sup sup lo hv_switch_pair_w10_l0p6_f2
xw2on   m2a  sup lo hv_switch_pair_w2_l0p6_f1_wells
xw5on   m5a  sup lo hv_switch_pair_w5_l0p6_f1_wells
xw10on  m10a sup lo hv_switch_pair_w10_l0p6_f2_wells

vln2    ln2  0 {vdd}
vln5    ln5  0 {vdd}
vln10   ln10 0 {vdd}
xn2off  ln2  m2l  lo lo sup sup lo hv_switch_pair_w2_l0p6_f1
xn5off  ln5  m5l  lo lo sup sup lo hv_switch_pair_w5_l0p6_f1
xn10off ln10 m10l lo lo sup sup lo hv_switch_pair_w10_l0p6_f2
xw2off  m2l  sup lo hv_switch_pair_w2_l0p6_f1_wells
xw5off  m5l  sup lo hv_switch_pair_w5_l0p6_f1_wells
xw10off m10l sup lo hv_switch_pair_w10_l0p6_f2_wells

vhigh   high 0 {vblock}
vtap    tap  0 {vtap}
vbn2    bn2  0 {vblock}
vbn5    bn5  0 {vblock}
vbn10   bn10 0 {vblock}
xn2blk  bn2  mid2  lo lo tap high lo hv_switch_pair_w2_l0p6_f1
xn5blk  bn5  mid5  lo lo tap high lo hv_switch_pair_w5_l0p6_f1
xn10blk bn10 mid10 lo lo tap high lo hv_switch_pair_w10_l0p6_f2
xw2blk  mid2  high lo hv_switch_pair_w2_l0p6_f1_wells
xw5blk  mid5  high lo hv_switch_pair_w5_l0p6_f1_wells
xw10blk mid10 high lo hv_switch_pair_w10_l0p6_f2_wells

.control
op

let ron_mp_w4_ohm     = (v(sup) - v(dp4)) / abs(i(vdp4))
let ron_mp_w30_ohm    = (v(sup) - v(dp30)) / abs(i(vdp30))
let ron_mp_w100_ohm   = (v(sup) - v(dp100)) / abs(i(vdp100))
let ron_mp_w4_ohm_um   = ron_mp_w4_ohm * 4
let ron_mp_w30_ohm_um  = ron_mp_w30_ohm * 30
let ron_mp_w100_ohm_um = ron_mp_w100_ohm * 100
let leak_mp_w4_pa     = abs(i(vlp4)) * 1e12
let leak_mp_w30_pa    = abs(i(vlp30)) * 1e12
let leak_mp_w100_pa   = abs(i(vlp100)) * 1e12
let ron_mn_w2_ohm     = v(tn2) / abs(i(vtn2))
let ron_mn_w5_ohm     = v(tn5) / abs(i(vtn5))
let ron_mn_w10_ohm    = v(tn10) / abs(i(vtn10))
let leak_mn_w2_pa     = abs(i(vln2)) * 1e12
let leak_mn_w5_pa     = abs(i(vln5)) * 1e12
let leak_mn_w10_pa    = abs(i(vln10)) * 1e12
let block_leak_w10_pa = abs(i(vbn10)) * 1e12
let block_mid_w2_ratio  = v(mid2) / v(high)
let block_mid_w5_ratio  = v(mid5) / v(high)
let block_mid_w10_ratio = v(mid10) / v(high)
print ron_mp_w4_ohm ron_mp_w30_ohm ron_mp_w100_ohm
print ron_mp_w4_ohm_um ron_mp_w30_ohm_um ron_mp_w100_ohm_um
print leak_mp_w4_pa leak_mp_w30_pa leak_mp_w100_pa
print ron_mn_w2_ohm ron_mn_w5_ohm ron_mn_w10_ohm
print leak_mn_w2_pa leak_mn_w5_pa leak_mn_w10_pa
print block_leak_w10_pa block_mid_w2_ratio block_mid_w5_ratio block_mid_w10_ratio
.endc
.end

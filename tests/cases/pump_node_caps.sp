* pump_node_caps: capacitance of the stage parts on A_k and O_k at tt
* -----------------------------------------------------------------------------
* pump_node_caps.sp   terms of the pump node tables, AC at 1 MHz
* -----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.temp 27
.option noopiter gmin=1e-18

* A nodes sit at 2 VDD, the middle of what A_2 to A_5 hold during the steps
.param vdd=0.8 vnode=1.6

.include hv_pmos_welltied_w30_l0p5_f3.spice
.include hv_pmos_welltied_w30_l0p5_f3_wells.spice
.include hv_switch_pair_w5_l0p6_f1.spice
.include hv_switch_pair_w5_l0p6_f1_wells.spice

vdd  vdd 0 {vdd}

* one n-well of the 30 um cell on the substrate
vw   w 0 dc {vnode} ac 1
xw   w 0 hv_pmos_welltied_w30_l0p5_f3_wells

* MP1 off, 60 um: gate and well on A, the other side on VDD
vm   m 0 dc {vnode} ac 1
xm1  m m vdd m hv_pmos_welltied_w30_l0p5_f3
xm2  m m vdd m hv_pmos_welltied_w30_l0p5_f3

* the same with its gate on a source that follows A, as in the step bench,
* which then supplies the gate's charge in place of A
vb   b 0 dc {vnode} ac 1
egb  gb 0 b 0 1
xb1  b gb vdd b hv_pmos_welltied_w30_l0p5_f3
xb2  b gb vdd b hv_pmos_welltied_w30_l0p5_f3

* MP2 off, 60 um, seen from O: gate and well on a held A
vaf  af 0 {vnode}
vof  of 0 dc {vnode-0.4} ac 1
xf1  of af af af hv_pmos_welltied_w30_l0p5_f3
xf2  of af af af hv_pmos_welltied_w30_l0p5_f3

* MP2 on with its gate one VDD below A, as in the step bench, seen from O
vah  ah 0 {vnode}
voh  oh 0 dc {vnode} ac 1
egh  gh 0 ah 0 1
vgh  gh ghx {vdd}
xh1  oh ghx ah ah hv_pmos_welltied_w30_l0p5_f3
xh2  oh ghx ah ah hv_pmos_welltied_w30_l0p5_f3

* the same seen from A, with O held and the gate following A
va   a 0 dc {vnode} ac 1
voa  oa 0 {vnode}
ega  ga 0 a 0 1
vga  ga gax {vdd}
xa1  oa gax a a hv_pmos_welltied_w30_l0p5_f3
xa2  oa gax a a hv_pmos_welltied_w30_l0p5_f3

* gate of MP2 on, 60 um, channel held
vg   g 0 dc {vnode-vdd} ac 1
vs   s 0 {vnode}
xg1  s g s s hv_pmos_welltied_w30_l0p5_f3
xg2  s g s s hv_pmos_welltied_w30_l0p5_f3

* S_GND open, 5 um pair: TOP on O, BOT and gates on VSS, ISO on MID
vt   t 0 dc {vnode} ac 1
xp   t mid 0 0 0 mid 0 hv_switch_pair_w5_l0p6_f1
xpw  mid mid 0 hv_switch_pair_w5_l0p6_f1_wells

.control
set num_threads=1
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let well_w30_ff   = abs(imag(i(vw))) * scale
let mp1_off_a_ff  = abs(imag(i(vm))) * scale
let mp1_off_b_ff  = abs(imag(i(vb))) * scale
let mp2_off_o_ff  = abs(imag(i(vof))) * scale
let mp2_on_o_ff   = abs(imag(i(voh))) * scale
let mp2_on_a_ff   = abs(imag(i(va))) * scale
let mp2_gate_ff   = abs(imag(i(vg))) * scale
let sgnd_top_ff   = abs(imag(i(vt))) * scale
print well_w30_ff mp1_off_a_ff mp1_off_b_ff mp2_off_o_ff mp2_on_o_ff mp2_on_a_ff mp2_gate_ff sgnd_top_ff
.endc
.end

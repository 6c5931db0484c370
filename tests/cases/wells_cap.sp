* wells_cap: capacitance of the written well-junction includes at 0 V and 1 V
* -----------------------------------------------------------------------------
* wells_cap.sp   kit well diodes of each primitive, AC at 1 MHz
* -----------------------------------------------------------------------------

.lib cornerDIO.lib dio_tt
.temp 27

.include hv_pmos_welltied_w4_l0p5_f1.spice
.include hv_pmos_welltied_w30_l0p5_f3.spice
.include hv_pmos_welltied_w100_l0p5_f10.spice
.include hv_switch_pair_w2_l0p6_f1.spice
.include hv_switch_pair_w5_l0p6_f1.spice
.include hv_switch_pair_w10_l0p6_f2.spice
.include swapped.spice

* n-wells (W SUB), driven on W
vp4a    p4a   0 dc 0 ac 1
vp4b    p4b   0 dc 1 ac 1
vp30a   p30a  0 dc 0 ac 1
vp30b   p30b  0 dc 1 ac 1
vp100a  p100a 0 dc 0 ac 1
vp100b  p100b 0 dc 1 ac 1
xp4a    p4a   0 hv_pmos_welltied_w4_l0p5_f1_wells
xp4b    p4b   0 hv_pmos_welltied_w4_l0p5_f1_wells
xp30a   p30a  0 hv_pmos_welltied_w30_l0p5_f3_wells
xp30b   p30b  0 hv_pmos_welltied_w30_l0p5_f3_wells
xp100a  p100a 0 hv_pmos_welltied_w100_l0p5_f10_wells
xp100b  p100b 0 hv_pmos_welltied_w100_l0p5_f10_wells

* isolation boxes (MID ISO SUB), driven on ISO with MID and SUB at 0 V
vn2a    n2a   0 dc 0 ac 1
vn2b    n2b   0 dc 1 ac 1
vn5a    n5a   0 dc 0 ac 1
vn5b    n5b   0 dc 1 ac 1
vn10a   n10a  0 dc 0 ac 1
vn10b   n10b  0 dc 1 ac 1
xn2a    0 n2a  0 hv_switch_pair_w2_l0p6_f1_wells
xn2b    0 n2b  0 hv_switch_pair_w2_l0p6_f1_wells
xn5a    0 n5a  0 hv_switch_pair_w5_l0p6_f1_wells
xn5b    0 n5b  0 hv_switch_pair_w5_l0p6_f1_wells
xn10a   0 n10a 0 hv_switch_pair_w10_l0p6_f2_wells
xn10b   0 n10b 0 hv_switch_pair_w10_l0p6_f2_wells

* the same two includes with their diode terminals exchanged
vsp30   sp30  0 dc 1 ac 1
vsn5    sn5   0 dc 1 ac 1
xsp30   sp30  0 swapped_pmos_wells
xsn5    0 sn5 0 swapped_pair_wells

.control
set num_threads=1
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let cap_p4_0v_ff         = -imag(i(vp4a)) * scale
let cap_p4_1v_ff         = -imag(i(vp4b)) * scale
let cap_p30_0v_ff        = -imag(i(vp30a)) * scale
let cap_p30_1v_ff        = -imag(i(vp30b)) * scale
let cap_p100_0v_ff       = -imag(i(vp100a)) * scale
let cap_p100_1v_ff       = -imag(i(vp100b)) * scale
let cap_n2_0v_ff         = -imag(i(vn2a)) * scale
let cap_n2_1v_ff         = -imag(i(vn2b)) * scale
let cap_n5_0v_ff         = -imag(i(vn5a)) * scale
let cap_n5_1v_ff         = -imag(i(vn5b)) * scale
let cap_n10_0v_ff        = -imag(i(vn10a)) * scale
let cap_n10_1v_ff        = -imag(i(vn10b)) * scale
let cap_p30_swapped_1v_ff = -imag(i(vsp30)) * scale
let cap_n5_swapped_1v_ff  = -imag(i(vsn5)) * scale
print cap_p4_0v_ff cap_p4_1v_ff cap_p30_0v_ff cap_p30_1v_ff cap_p100_0v_ff cap_p100_1v_ff
print cap_n2_0v_ff cap_n2_1v_ff cap_n5_0v_ff cap_n5_1v_ff cap_n10_0v_ff cap_n10_1v_ff
print cap_p30_swapped_1v_ff cap_n5_swapped_1v_ff
.endc
.end

* schematic_wells_cap: well capacitance on inner nets of the toy pump, AC at 1 MHz
* -----------------------------------------------------------------------------
* schematic_wells_cap.sp   toy pump with and without its schematic well include
* -----------------------------------------------------------------------------

.lib cornerDIO.lib dio_tt
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.temp 27

* the toy netlist and its generated include, written for xdut
.include schematic_wells_toy.spice
.include toy_wells.spice

vsup   vdd_sup 0 1.2
ven    en_in   0 0
vout   out     0 0
xdut   en_in out vdd_sup 0 toy_pump
xbare  en_in out vdd_sup 0 toy_pump

* Each copy has every floating inner net held by a source, so that the only
* difference between xdut and xbare at a measured net is the diodes on it.
* Measured: the n-well of xs2.xmp, the mid node of xs1.xsgnd (its
* isolation well on it too) and a1, the isolation well of xs2.xdrv.
vnw    xdut.xs2.nw   0 dc 1 ac 1
vnwb   xbare.xs2.nw  0 dc 1 ac 1
vm1    xdut.xs1.m1   0 dc 1 ac 1
vm1b   xbare.xs1.m1  0 dc 1 ac 1
va1    xdut.a1       0 dc 1 ac 1
va1b   xbare.a1      0 dc 1 ac 1
vo1    xdut.o1       0 0
vo1b   xbare.o1      0 0
vnw1   xdut.xs1.nw   0 0
vnw1b  xbare.xs1.nw  0 0
vm12   xdut.xs2.m1   0 0
vm12b  xbare.xs2.m1  0 0
vm21   xdut.xs1.m2   0 0
vm21b  xbare.xs1.m2  0 0
vm22   xdut.xs2.m2   0 0
vm22b  xbare.xs2.m2  0 0

* the same wells alone, at the same bias
vrnw   rnw 0 dc 1 ac 1
xrnw   rnw 0 hv_pmos_welltied_w4_l0p5_f1_wells
vrm1   rm1 0 dc 1 ac 1
xrm1   rm1 rm1 0 hv_switch_pair_w5_l0p6_f1_wells
vra1   ra1 0 dc 1 ac 1
vrmid  rmid 0 0
xra1   rmid ra1 0 hv_switch_pair_w5_l0p6_f1_wells

.control
set num_threads=1
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let include_nw_ff  = (imag(i(vnwb)) - imag(i(vnw))) * scale
let include_m1_ff  = (imag(i(vm1b)) - imag(i(vm1))) * scale
let include_a1_ff  = (imag(i(va1b)) - imag(i(va1))) * scale
let alone_nw_ff    = -imag(i(vrnw)) * scale
let alone_m1_ff    = -imag(i(vrm1)) * scale
let alone_a1_ff    = -imag(i(vra1)) * scale
let bare_nw_ff     = -imag(i(vnwb)) * scale
let bare_m1_ff     = -imag(i(vm1b)) * scale
let bare_a1_ff     = -imag(i(va1b)) * scale
print include_nw_ff include_m1_ff include_a1_ff alone_nw_ff alone_m1_ff alone_a1_ff
print bare_nw_ff bare_m1_ff bare_a1_ff
.endc
.end

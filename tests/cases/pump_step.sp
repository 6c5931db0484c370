* pump_step: step of each stage at VOUT, five-stage chain at tt
* -----------------------------------------------------------------------------
* pump_step.sp   stage steps of the chain with S_VDD held closed
* -----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27

.include hv_pmos_welltied_w30_l0p5_f3.spice
.include hv_pmos_welltied_w30_l0p5_f3_wells.spice
.include cmim_array_w9p2_l9p2_r4_c4.spice

* Each stage gets 64 ns: S_GND opens, S_CPL closes 1 ns later, S_VDD stays
* closed for 60 ns (about 14 of the slowest time constants) and opens, and
* the next stage starts 3 ns later. The control block uses the same times.
.param vdd=0.8 hold=60n slot=64n
.param t5=1n t4={t5+slot} t3={t4+slot} t2={t3+slot} t1={t2+slot}

vdd  vdd 0 {vdd}

* S_GND only has to hold O_k at VSS until its stage starts
.model gnd_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ==============================================================================
* One stage: C_k from O_(k-1) to A_k, S_VDD and S_CPL of two 30 um cells each
* ==============================================================================

* The gate sources follow the switch's source, so that |VGS| = VDD as in the
* ron figure. An S_CPL gate held at a fixed voltage would get more drive
* with every stage that has switched.
.subckt stage below a o vdd params: ts=0
xc     a below cmim_array_w9p2_l9p2_r4_c4
xvdd1  a gv vdd a hv_pmos_welltied_w30_l0p5_f3
xvdd2  a gv vdd a hv_pmos_welltied_w30_l0p5_f3
xcpl1  o gc a a hv_pmos_welltied_w30_l0p5_f3
xcpl2  o gc a a hv_pmos_welltied_w30_l0p5_f3
xwell1 a 0 hv_pmos_welltied_w30_l0p5_f3_wells
xwell2 a 0 hv_pmos_welltied_w30_l0p5_f3_wells
xwell3 a 0 hv_pmos_welltied_w30_l0p5_f3_wells
xwell4 a 0 hv_pmos_welltied_w30_l0p5_f3_wells
vgnd   sg 0 pwl(0 1 {ts} 1 {ts+10p} 0)
vcpl   sc 0 pwl(0 0 {ts+1n} 0 {ts+1.01n} 1)
vvdd   sv 0 pwl(0 1 {ts+1n+hold} 1 {ts+1.01n+hold} 0)
sgnd   o 0 sg 0 gnd_switch
bcpl   gc 0 v = v(a) - v(vdd) * v(sc)
bvdd   gv 0 v = v(a) * (1 - v(sv))
.ends

x1     0  a1 o1 vdd stage ts={t1}
x2     o1 a2 o2 vdd stage ts={t2}
x3     o2 a3 o3 vdd stage ts={t3}
x4     o3 a4 o4 vdd stage ts={t4}
x5     o4 a5 o5 vdd stage ts={t5}
cload  o5 0 100f

* ==============================================================================
* 63% time of each step at VOUT, from the middle of the S_CPL gate edge,
* against VOUT just before that edge
* ==============================================================================

.control
set num_threads=1
tran 5p 322n 0 20p
foreach k 5 4 3 2 1
  let edge = 1n + (5 - $k) * 64n + 1n
  let closed = edge + 5p
  let opened = closed + 59.99n
  meas tran before find v(o5) at=$&edge
  meas tran after find v(o5) at=$&opened
  let level = before + 0.632 * (after - before)
  meas tran crossing when v(o5)=$&level rise=1 td=$&closed
  let tau = (crossing - closed) * 1e9
  let share = (after - before) / 0.8
  echo tau63_stage$k = $&tau
  echo step_stage$k = $&share
end
meas tran peak find v(o5) at=320n
let peak_ratio = peak / 0.8
echo peak_ratio = $&peak_ratio
.endc
.end

* timing: switch events of the pulse pump on Enable's rise and fall
* -----------------------------------------------------------------------------
* timing.sp   both switching sequences of the pulse pump
* -----------------------------------------------------------------------------

* The run starts at the rest state with EN low where ngspice finds it by
* Newton with source stepping (tt, ff and fs, and every mismatch sample),
* and keeps both sequences. At ss and sf the stepped supply meets a fold near
* 70 mV, and a transient op from zero stopped at some corners and not at
* others, so there the run starts from zero with the supply ramped over 2 us
* (uic), as the benches did before, and EN rises at 4 us. A trial op picks
* the start. From rest reltol stays at 1e-3 and the steps at most 0.5 ns (at
* 1 ns ngspice stopped in the release in 2 of 3 mismatch samples); the ramp
* needs reltol 1e-4. Enable is high for 300 ns, and its fall is taken once
* q_1 has risen, about 0.25 us into the pulse at ss_cold. The release then
* takes about 0.75 us.
.option gmin=1e-15 method=gear
.include netlist/pulse_pump_wells.spice

.param t_en=20n t_pulse=300n

vdd   vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_pulse} 10u)
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

* ------------------------------------------------------------------------------
* Reference devices
* ------------------------------------------------------------------------------

* One device of each drawn switch size, with VDD across it and the source on
* the bulk, read at the operating point of the run.
vref   ref  0 {vdd}
vrefg  refg 0 {vdd / 2}
xrefn  ref  refg 0   0   sg13_hv_nmos w=10u  l=0.6u ng=2
xrefp1 0    refg ref ref sg13_hv_pmos w=60u  l=0.5u ng=6
xrefp2 0    refg ref ref sg13_hv_pmos w=100u l=0.5u ng=10

.save v(en) v(vout) v(vdd)
.save @n.xrefn.nsg13_hv_nmos[vth] @n.xrefp1.nsg13_hv_pmos[vth] @n.xrefp2.nsg13_hv_pmos[vth]
.save v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5)
.save v(xdut.o1) v(xdut.o2) v(xdut.o3) v(xdut.o4)
.save v(xdut.cgnd1) v(xdut.cgnd2) v(xdut.cgnd3) v(xdut.cgnd4) v(xdut.cgnd5)
.save v(xdut.xs1.g1) v(xdut.xs2.g1) v(xdut.xs3.g1) v(xdut.xs4.g1) v(xdut.xs5.g1)
.save v(xdut.xs1.g2) v(xdut.xs2.g2) v(xdut.xs3.g2) v(xdut.xs4.g2) v(xdut.xs5.g2)

.control
set num_threads=1
set filetype=binary

* start from rest, else from a ramp
optran 1 0 1 1p 2p 0
op
let supply = v(vdd)
let start_from_rest = v(xdut.a5) gt 0.9 * supply
if start_from_rest
  set t_en = 20n
  set from_rest = 1
  optran 1 0 1 2n 3u 0
  tran 0.1n 1.32u 0 0.5n
else
  set t_en = 4u
  set from_rest = 0
  alter @vdd[pwl] = [ 0 0 2u $&supply 1 $&supply ]
  alter @ven[pulse] = [ 0 $&supply 4u 1n 1n 300n 10u ]
  option reltol=1e-4
  tran 0.1n 5.3u 3.9u 1n uic
end
let start_from_rest = $from_rest
print start_from_rest
write timing.raw
let vth_sgnd = @n.xrefn.nsg13_hv_nmos[vth][0]
let vth_svdd = @n.xrefp1.nsg13_hv_pmos[vth][0]
let vth_scpl = @n.xrefp2.nsg13_hv_pmos[vth][0]
print vth_sgnd vth_svdd vth_scpl

* S_CPL_5 closing a second time, by meas on the same waveform
let source5 = v(xdut.a5)
let sg5 = source5 - v(xdut.xs5.g2)
let level = vth_scpl
meas tran check_scpl5_close_s when sg5=$&level rise=1 td=$t_en
.endc
.end

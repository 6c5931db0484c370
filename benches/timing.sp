* timing: switch events of the pulse pump on Enable's rise and fall
* -----------------------------------------------------------------------------
* timing.sp   both switching sequences of the pulse pump
* -----------------------------------------------------------------------------

* The run starts from zero with the supply ramped over 1 us (uic) and EN low,
* and EN rises at 3 us, as in the pulse bench. Before the Enable latch held
* the sequencer in reset, ngspice stopped in the wake at 1.3 us in 1 of the 40
* mismatch samples with this ramp (time step too small on A_5), and the bench
* ramped over 2 us; with the latch as it is, the 1 us ramp ran through the 40
* samples and the five corners (signoff sim of 2026-12-25), and a run costs a
* fifth less. No operating point is taken, since a failed one stops ngspice
* with an error (design review, section 7). Gear integration at reltol 1e-4.
* Enable is high for 300 ns, and its fall is taken once q_1 has risen, about
* 0.25 us into the pulse at ss_cold. The release then takes about 0.75 us, so
* the run ends at 4.3 us. The whole run is kept, because the wake before EN
* rises is judged too: the largest VOUT and every closing of an S_CPL.
.option gmin=1e-15 method=gear reltol=1e-4
.include netlist/pulse_pump_wells.spice

.param t_en=3u t_pulse=300n

vdd   vdd 0 pwl(0 0 1u {vdd})
ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_pulse} 10u)
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

* ------------------------------------------------------------------------------
* Reference devices
* ------------------------------------------------------------------------------

* One device of each drawn switch size, with VDD across it and the source on
* the bulk, read at the end of the run.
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

* times from the delay of EN, so that .param t_en alone sets them
let t_en = @ven[pulse][2]
let t_stop = t_en + 1.3u
tran 0.1n $&t_stop 0 1n uic
write timing.raw
let vth_sgnd = @n.xrefn.nsg13_hv_nmos[vth][length(v(vdd)) - 1]
let vth_svdd = @n.xrefp1.nsg13_hv_pmos[vth][length(v(vdd)) - 1]
let vth_scpl = @n.xrefp2.nsg13_hv_pmos[vth][length(v(vdd)) - 1]
print vth_sgnd vth_svdd vth_scpl

* S_CPL_5 closing, a second time by meas on the same waveform
let source5 = v(xdut.a5)
let sg5 = source5 - v(xdut.xs5.g2)
let level = vth_scpl
meas tran check_scpl5_close_s when sg5=$&level rise=1 td=$&t_en

* the largest VOUT before EN rises, by meas on the same waveform
meas tran check_enlow_vout_v max v(vout) from=0 to=$&t_en
.endc
.end

* energy: two Enable pulses at 10 kHz, return to rest and supply energy
* -----------------------------------------------------------------------------
* energy.sp   two Enable pulses at 10 kHz, output into 100 fF
* -----------------------------------------------------------------------------

* Supply ramp and options are those of the hold bench, which runs at 27 C
* only. At -40 C its largest step of 100 ns stopped ngspice in the supply
* ramp (time step too small on the well of MP1 of stage 5), as did 25 ns, so
* the largest step is 10 ns. Enable is high for half of each 100 us period.
* The rest level is the output 1 ns before the second rise, printed as its
* magnitude because it may sit a fraction of a millivolt under ground. The
* energy of one pulse is that of the first period, from the first rise to
* the second.
.option gmin=1e-14 method=gear reltol=1e-4
.include netlist/pulse_pump_wells.spice

.param t_en=15u t_high=50u t_period=100u

vdd   vdd 0 pwl(0 0 10u {vdd})
ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_high} {t_period})
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

.control
set num_threads=1
tran 1n 116u 0 10n uic

let supply = v(vdd)[length(v(vdd)) - 1]
meas tran peak1_v max v(vout) from=15u to=16u
meas tran rest_v find v(vout) at=114.999u
meas tran peak2_v max v(vout) from=115u to=116u
let peak1_ratio = peak1_v / supply
let rest_mv = abs(rest_v) * 1e3
let peak2_ratio = peak2_v / supply
print peak1_ratio rest_mv peak2_ratio

let power = -v(vdd) * i(vdd)
meas tran energy_j integ power from=15u to=115u
meas tran standby_j integ power from=105u to=115u
let energy_pj = energy_j * 1e12
let standby_pj = standby_j * 1e12
print energy_pj standby_pj
.endc
.end

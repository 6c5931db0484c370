* repeat: return to rest and a second pulse at 10 kHz
* -----------------------------------------------------------------------------
* repeat.sp   two Enable pulses at 10 kHz, output into 100 fF
* -----------------------------------------------------------------------------

* Supply ramp, step and options are those of the hold bench, which runs
* the same 100 ns largest step through a long pulse. Enable is high for half
* of each 100 us period. The rest level is the output 1 ns before the second
* rise, printed as its magnitude because it may sit a fraction of a
* millivolt under ground.
.option gmin=1e-14 method=gear reltol=1e-4
.include netlist/pulse_pump_wells.spice

.param t_en=15u t_high=50u t_period=100u

vdd   vdd 0 pwl(0 0 10u {vdd})
ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_high} {t_period})
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

.control
set num_threads=1
tran 1n 116u 0 100n uic

let supply = v(vdd)[length(v(vdd)) - 1]
meas tran peak1_v max v(vout) from=15u to=16u
meas tran rest_v find v(vout) at=114.999u
meas tran peak2_v max v(vout) from=115u to=116u
let peak1_ratio = peak1_v / supply
let rest_mv = abs(rest_v) * 1e3
let peak2_ratio = peak2_v / supply
print peak1_ratio rest_mv peak2_ratio
.endc
.end

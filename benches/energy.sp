* energy: supply energy of one Enable pulse at 10 kHz
* -----------------------------------------------------------------------------
* energy.sp   supply energy over one 100 us period from rest
* -----------------------------------------------------------------------------

* One period of the repeat bench's Enable train: high for 50 us from 15 us,
* then low to the next rise at 115 us. The repeat bench shows the pump back
* at rest by then, so every period of the train draws this energy.
.option gmin=1e-14 method=gear reltol=1e-4
.include netlist/pulse_pump_wells.spice

.param t_en=15u t_high=50u t_period=100u

vdd   vdd 0 pwl(0 0 10u {vdd})
ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_high} {t_period})
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

.control
set num_threads=1
tran 1n 115u 0 100n uic

let power = -v(vdd) * i(vdd)
meas tran energy_j integ power from=15u to=115u
meas tran standby_j integ power from=105u to=115u
let energy_pj = energy_j * 1e12
let standby_pj = standby_j * 1e12
print energy_pj standby_pj
.endc
.end

* energy: two Enable pulses at 10 kHz, return to rest and supply energy
* -----------------------------------------------------------------------------
* energy.sp   two Enable pulses at 10 kHz, output into 100 fF
* -----------------------------------------------------------------------------

* The run starts at the rest state with EN low. ngspice finds it by source
* stepping where that converges (ff_hot), elsewhere by its transient
* operating point, which ramps the supply over 1 us in steps of 1 ns: in
* steps of 10 ns it failed at fs. reltol is 1e-4, where the timing bench has
* 1e-3: at 1e-3 the release stopped at one corner or another for each
* largest step tried from 10 ns to 100 ns (time step too small on the well of
* MP1 of stage 5), and the energy read 0.7% low at ff_hot. At 1e-4 a largest
* step of 100 ns stopped in the same way at sf, and 50 ns at ss_cold, so the
* largest step is 20 ns.
*
* Enable is high for half of each 100 us period. The rest level is the output
* 1 ns before the second rise, printed as its magnitude because it may sit a
* fraction of a millivolt under ground. The energy of one pulse is that of
* the first period, from the first rise to the second.
.option gmin=1e-14 method=gear reltol=1e-4
.include netlist/pulse_pump_wells.spice

.param t_en=20n t_high=50u t_period=100u

vdd   vdd 0 {vdd}
ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_high} {t_period})
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

.control
set num_threads=1
optran 1 0 1 1n 3u 1u
tran 1n 101.02u 0 20n

let supply = v(vdd)[length(v(vdd)) - 1]
meas tran peak1_v max v(vout) from=20n to=1.02u
meas tran rest_v find v(vout) at=100.019u
meas tran peak2_v max v(vout) from=100.02u to=101.02u
let peak1_ratio = peak1_v / supply
let rest_mv = abs(rest_v) * 1e3
let peak2_ratio = peak2_v / supply
print peak1_ratio rest_mv peak2_ratio

let power = -v(vdd) * i(vdd)
meas tran energy_j integ power from=20n to=100.02u
meas tran standby_j integ power from=90.02u to=100.02u
let energy_pj = energy_j * 1e12
let standby_pj = standby_j * 1e12
print energy_pj standby_pj
.endc
.end

* hold: droop of the output over an Enable pulse of 1 ms
* -----------------------------------------------------------------------------
* hold.sp   output held over a 1 ms Enable pulse into 100 fF
* -----------------------------------------------------------------------------

* The run starts at the rest state with EN low. Where source stepping fails
* to find it (ss, sf), ngspice takes its transient operating point: 3 us in
* 10 ns steps with the supplies ramped over the first 1 us, since without
* the ramp it stopped at sf (time step too small). That leaves the stack mid
* nodes short of rest, which they reach only over milliseconds, and there
* the output droops more than from rest.
* gmin is 1e-14, 10 fS across each junction against the pA that the hold
* loses.
.option gmin=1e-14 method=gear
.include netlist/pulse_pump_wells.spice

.param t_en=20n t_pulse=1m

vdd   vdd 0 {vdd}
ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_pulse} 10m)
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

.control
set num_threads=1
optran 1 0 1 10n 3u 1u

* One largest step serves the whole run, so it is 10 us and the truncation
* error sets the steps of the rise. At tt the droop, 1 - hold_ratio, is
* 0.01588 with it and 0.01580 with a largest step of 100 ns, 0.5% apart
* (signoff sim runs of 2026-12-24).
tran 1n 999.52u 0 10u

* peak in the first microsecond, then the least output to the end of the pulse
meas tran peak_v max v(vout) from=20n to=1.02u
meas tran least_v min v(vout) from=1.02u
let hold_ratio = least_v / peak_v
print hold_ratio
.endc
.end

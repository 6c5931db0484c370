* standby: supply power of the pump with Enable low
* -----------------------------------------------------------------------------
* standby.sp   supply power with Enable low, after settling
* -----------------------------------------------------------------------------

* The run starts at the rest state with EN low. Where source stepping fails
* to find it (ss, sf), ngspice takes its transient operating point: 3 us in
* steps of at most 1 ns with the supplies ramped over the first 1 us, since
* without the ramp it stopped at sf (time step too small), and with 10 ns
* steps it stopped at ss_cold and sf at VDD 1.2 V. That leaves the stack mid
* nodes short of rest, and the supply current falls for about 1 ms after
* it, so EN stays low for 5 ms and the current is averaged over the last
* 10 us.
.option gmin=1e-18 method=gear
.include netlist/pulse_pump_wells.spice

vdd   vdd 0 {vdd}
ven   en  0 0
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

.control
set num_threads=1
optran 1 0 1 1n 3u 1u
tran 10n 5m 0 10u
meas tran supply_a avg i(vdd) from=4.99m to=5m
let supply = v(vdd)[length(v(vdd)) - 1]
let power_nw = -supply_a * supply * 1e9
print power_nw
.endc
.end

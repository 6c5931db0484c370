* standby: supply power of the pump with Enable low
* -----------------------------------------------------------------------------
* standby.sp   supply power with Enable low, after settling
* -----------------------------------------------------------------------------

* The pump starts from zero with the supply ramped over 10 us, because with
* the largest step of 100 ns a faster ramp does not converge at every
* corner. The supply current is averaged over the 10 us that follow 30 us of
* settling.
* Steps of this length fail to converge on the well diodes of the A nodes
* during the supply ramp at some corners, unless the integration is gear and
* reltol is 1e-4.
.option gmin=1e-18 method=gear reltol=1e-4
.include netlist/pulse_pump_wells.spice

vdd   vdd 0 pwl(0 0 10u {vdd})
ven   en  0 0
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

.control
set num_threads=1
tran 0.1n 40u 0 100n uic
meas tran supply_a avg i(vdd) from=30u to=40u
let supply = v(vdd)[length(v(vdd)) - 1]
let power_nw = -supply_a * supply * 1e9
print power_nw
.endc
.end

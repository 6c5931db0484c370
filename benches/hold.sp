* hold: droop of the output over an Enable pulse of 1 ms
* -----------------------------------------------------------------------------
* hold.sp   output held over a 1 ms Enable pulse into 100 fF
* -----------------------------------------------------------------------------

* The well include is that of the pulse bench. The largest
* time step is given as 100 ns, because ngspice would otherwise take the print
* step as its largest step and run for most of an hour. With steps that
* long a fast supply ramp does not converge at every corner, so the supply
* ramps over 10 us and Enable rises at 15 us.
* Steps of this length fail to converge on the well diodes of the A nodes
* during the supply ramp at some corners, unless the integration is gear and
* reltol is 1e-4. With the reset path of MP2 the ramp still stopped at sf
* (time step too small at 4.2 us) with gmin at 1e-18 or 1e-15, so gmin is
* 1e-14, 10 fS across each junction against the pA that the hold loses.
.option gmin=1e-14 method=gear reltol=1e-4
.include netlist/pulse_pump_wells.spice

.param t_en=15u t_pulse=1m

vdd   vdd 0 pwl(0 0 10u {vdd})
ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_pulse} 10m)
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

.control
set num_threads=1
tran 1n 1.0145m 0 100n uic

* peak in the first microsecond, then the least output to the end of the pulse
meas tran peak_v max v(vout) from=15u to=16u
meas tran least_v min v(vout) from=16u to=1.0145m
let hold_ratio = least_v / peak_v
print hold_ratio
.endc
.end

* burst: short Enable pulses and short gaps, each point from rest
* -----------------------------------------------------------------------------
* burst.sp   switching order over short Enable pulses and gaps
* -----------------------------------------------------------------------------

* The run starts at the rest state with EN low and ends once the train has
* released. ngspice finds that state by source stepping at tt, ff and fs, and
* at ss and sf, where the stepped supply meets a fold near 70 mV, by its
* transient operating point: 3 us from zero with the supply at VDD. Options
* and reference devices are those of the timing bench from rest. The largest
* step is 0.5 ns, as there: at 1 ns the timing bench stopped in the release
* in 2 of 3 mismatch samples (time step too small on the well of MP1 of
* stage 5). Enable is the sum of single pulses in series, one source each.
* At ss_cold a lone rise is released once q_1 has
* risen, about 0.12 us after it is taken, and the release and the delay of
* ready take about 0.85 us more, so every point starts from rest 1.3 us after
* a lone rise.
*
*   point        Enable                                    from
*   pulse 5 ns   high 5 ns                                 0.02 us
*   gap 5 ns     high 250 ns, low 5 ns, high 1 us          1.32 us
*   train        three 40 ns pulses, 40 ns apart           3.82 us
*
* The second pulse of the gap point rises while the first is still
* releasing, and is taken once stage 5 has released, about 1.1 us into the
* point at ss_cold. The first pulse of the train is a lone 40 ns pulse, and
* the two after it come while it runs. Every sequence costs about 1.5 min of
* ngspice, so the sweep holds these three points only.
.option gmin=1e-15 method=gear
.include netlist/pulse_pump_wells.spice

vdd   vdd 0 {vdd}
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

ven1  en  en1 pulse(0 {vdd} 0.02u    1n 1n 5n   1)
ven2  en1 en2 pulse(0 {vdd} 1.32u    1n 1n 250n 1)
ven3  en2 en3 pulse(0 {vdd} 1.577u   1n 1n 1u   1)
ven4  en3 en4 pulse(0 {vdd} 3.82u    1n 1n 40n  1)
ven5  en4 en5 pulse(0 {vdd} 3.902u   1n 1n 40n  1)
ven6  en5 0   pulse(0 {vdd} 3.984u   1n 1n 40n  1)

* ------------------------------------------------------------------------------
* Reference devices
* ------------------------------------------------------------------------------

* as in the timing bench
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

optran 1 0 1 10n 3u 0
tran 0.1n 5.22u 0 0.5n
write burst.raw
let vth_sgnd = @n.xrefn.nsg13_hv_nmos[vth][0]
let vth_svdd = @n.xrefp1.nsg13_hv_pmos[vth][0]
let vth_scpl = @n.xrefp2.nsg13_hv_pmos[vth][0]
print vth_sgnd vth_svdd vth_scpl
.endc
.end

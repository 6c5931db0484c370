* burst: short Enable pulses and short gaps, each point from rest
* -----------------------------------------------------------------------------
* burst.sp   switching order over short Enable pulses and gaps
* -----------------------------------------------------------------------------

* The supply ramp over 2 us, the options and the rest at 4 us are those of
* the timing bench. Enable is the sum of single pulses in series, one source each. At
* ss_cold a rise is released about 0.25 us after it is taken, the release
* takes about 0.75 us, and a new rise is taken about 0.1 us later, so every
* point starts from rest 1.3 us after a lone rise.
*
*   point        Enable                                    from
*   pulse 5 ns   high 5 ns                                 4.0 us
*   gap 5 ns     high 250 ns, low 5 ns, high 1 us          5.3 us
*   train        three 40 ns pulses, 40 ns apart           7.8 us
*
* The second pulse of the gap point rises while the first is still
* releasing, and is taken once stage 5 has released, about 1.1 us into the
* point at ss_cold. The first pulse of the train is a lone 40 ns pulse, and
* the two after it come while it runs. Every sequence costs about 1.5 min
* of ngspice, so the sweep holds these three points only.
.option gmin=1e-15 method=gear reltol=1e-4
.include netlist/pulse_pump_wells.spice

vdd   vdd 0 pwl(0 0 2u {vdd})
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

ven1  en  en1 pulse(0 {vdd} 4.0u     1n 1n 5n   1)
ven2  en1 en2 pulse(0 {vdd} 5.3u     1n 1n 250n 1)
ven3  en2 en3 pulse(0 {vdd} 5.557u   1n 1n 1u   1)
ven4  en3 en4 pulse(0 {vdd} 7.8u     1n 1n 40n  1)
ven5  en4 en5 pulse(0 {vdd} 7.882u   1n 1n 40n  1)
ven6  en5 0   pulse(0 {vdd} 7.964u   1n 1n 40n  1)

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
.save v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5)
.save v(xdut.o1) v(xdut.o2) v(xdut.o3) v(xdut.o4)
.save v(xdut.cgnd1) v(xdut.cgnd2) v(xdut.cgnd3) v(xdut.cgnd4) v(xdut.cgnd5)
.save v(xdut.xs1.g1) v(xdut.xs2.g1) v(xdut.xs3.g1) v(xdut.xs4.g1) v(xdut.xs5.g1)
.save v(xdut.xs1.g2) v(xdut.xs2.g2) v(xdut.xs3.g2) v(xdut.xs4.g2) v(xdut.xs5.g2)

.control
set num_threads=1
set filetype=binary

op
let vth_sgnd = @n.xrefn.nsg13_hv_nmos[vth]
let vth_svdd = @n.xrefp1.nsg13_hv_pmos[vth]
let vth_scpl = @n.xrefp2.nsg13_hv_pmos[vth]
print vth_sgnd vth_svdd vth_scpl

tran 0.1n 9.2u 3.9u 1n uic
write burst.raw
.endc
.end

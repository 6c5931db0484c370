* wake_chains: delay chains of the pulse pump woken high, Enable latch reset
* -----------------------------------------------------------------------------
* wake_chains.sp   every output of the delay chains high at the start, EN low
* -----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
.option gmin=1e-15 method=gear reltol=1e-4

.include pulse_pump.spice
.include pulse_pump_wells.spice

vdd   vdd 0 0.8
ven   en  0 0
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

* reference device of S_CPL, read at the end of the run
vref   ref  0 0.8
vrefg  refg 0 0.4
xrefp2 0   refg ref ref sg13_hv_pmos w=100u l=0.5u ng=10
.save @n.xrefp2.nsg13_hv_pmos[vth]

* The operating point holds the .ic nodes, which the test appends: the
* Enable latch reset, por and every r_k low, and every output of the delay
* chains high. The run then releases them.
.save v(vdd) v(vout) v(xdut.enl) v(xdut.r5) v(xdut.p4) v(xdut.h5)
.save v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.a4) v(xdut.a5)
.save v(xdut.xs1.g2) v(xdut.xs2.g2) v(xdut.xs3.g2) v(xdut.xs4.g2) v(xdut.xs5.g2)

.control
set num_threads=1
tran 0.1n 1u 0 1n
let vth_scpl = @n.xrefp2.nsg13_hv_pmos[vth][length(v(vdd)) - 1]
print vth_scpl
let sg1 = v(xdut.a1) - v(xdut.xs1.g2)
let sg2 = v(xdut.a2) - v(xdut.xs2.g2)
let sg3 = v(xdut.a3) - v(xdut.xs3.g2)
let sg4 = v(xdut.a4) - v(xdut.xs4.g2)
let sg5 = v(xdut.a5) - v(xdut.xs5.g2)
meas tran sg_max1 max sg1
meas tran sg_max2 max sg2
meas tran sg_max3 max sg3
meas tran sg_max4 max sg4
meas tran sg_max5 max sg5
meas tran enl_start find v(xdut.enl) at=0
meas tran r5_start find v(xdut.r5) at=0
meas tran p4_start find v(xdut.p4) at=0
meas tran h5_start find v(xdut.h5) at=0
.endc
.end

* pulse: peak, rise and stage steps of the pulse pump into 100 fF
* -----------------------------------------------------------------------------
* pulse.sp   one Enable pulse of 2 us, output into 100 fF
* -----------------------------------------------------------------------------

* The run starts from zero with the supply ramped over 1 us (uic) and EN low,
* and the power-on reset holds the sequencer in reset. The power-up bench has
* the pump at rest 0.39 us after the ramp at the latest (ss_cold), so Enable
* rises at 3 us. No operating point is taken: where ngspice finds none it
* stops with an error, which voids the run, as it did at every corner under
* the fault iso_on_top (design review, section 7). The run stops 1 us into
* the pulse, well after the peak. The fall of Enable is left to the stress,
* timing and energy benches. ngspice puts gmin across every junction of the
* kit's well diodes, and the default 1 pS would tie the isolation wells to
* their neighbours far harder than their leakage, so gmin is 1e-15.
.option gmin=1e-15
.include netlist/pulse_pump_wells.spice

.param t_en=3u t_pulse=2u

vdd   vdd 0 pwl(0 0 1u {vdd})
ven   en  0 pulse(0 {vdd} {t_en} 1n 1n {t_pulse} 10u)
xdut  en vout vdd 0 pulse_pump
cload vout 0 100f

.control
set num_threads=1
* times from the delay of EN, so that .param t_en alone sets them
let t_en = @ven[pulse][2]
let t_end = t_en + 1u
tran 0.1n $&t_end 0 1n uic

* peak and rise
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * supply
meas tran peak_v max v(vout) from=$&t_en to=$&t_end
let peak_ratio = peak_v / supply
let rise_level = 0.9 * peak_v
meas tran rise_s trig v(en) val=$&half td=0 rise=1 targ v(vout) val=$&rise_level td=$&t_en rise=1
print peak_ratio
let rise_ns = rise_s * 1e9
print rise_ns

* the state when Enable rises, against the rest state of the power-up bench
* (every A_k within 10 mV of VDD, VOUT under 40 mV)
meas tran a5_at_en find v(xdut.a5) at=$&t_en
meas tran vout_at_en find v(vout) at=$&t_en
let en_a5_gap_mv = (supply - a5_at_en) * 1e3
let en_vout_mv = vout_at_en * 1e3
print en_a5_gap_mv en_vout_mv

* A stage that never steps (under a fault) leaves its measures undefined,
* so each starts at zero and its tau_k_ns comes out zero or negative.
let start5 = 0
let start4 = 0
let start3 = 0
let start2 = 0
let start1 = 0
let cross5 = 0
let cross4 = 0
let cross3 = 0
let cross2 = 0
let cross1 = 0
let out5 = 0
let out4 = 0
let out3 = 0
let out2 = 0
let out1 = 0
let out0 = 0

* Each stage's step starts when MP2's gate falls through VDD/2 and ends when
* the next stage's starts (stage 1: 500 ns later). tau_k_ns is the time to 63%
* of the step at VOUT.
meas tran start5 when v(xdut.xs5.g2)=$&half fall=1 td=$&t_en
meas tran start4 when v(xdut.xs4.g2)=$&half fall=1 td=$&t_en
meas tran start3 when v(xdut.xs3.g2)=$&half fall=1 td=$&t_en
meas tran start2 when v(xdut.xs2.g2)=$&half fall=1 td=$&t_en
meas tran start1 when v(xdut.xs1.g2)=$&half fall=1 td=$&t_en
let end1 = start1 + 500e-9
meas tran out5 find v(vout) at=$&start5
meas tran out4 find v(vout) at=$&start4
meas tran out3 find v(vout) at=$&start3
meas tran out2 find v(vout) at=$&start2
meas tran out1 find v(vout) at=$&start1
meas tran out0 find v(vout) at=$&end1
let level5 = out5 + 0.63 * (out4 - out5)
let level4 = out4 + 0.63 * (out3 - out4)
let level3 = out3 + 0.63 * (out2 - out3)
let level2 = out2 + 0.63 * (out1 - out2)
let level1 = out1 + 0.63 * (out0 - out1)
meas tran cross5 when v(vout)=$&level5 rise=1 td=$&start5
meas tran cross4 when v(vout)=$&level4 rise=1 td=$&start4
meas tran cross3 when v(vout)=$&level3 rise=1 td=$&start3
meas tran cross2 when v(vout)=$&level2 rise=1 td=$&start2
meas tran cross1 when v(vout)=$&level1 rise=1 td=$&start1
let tau_5_ns = (cross5 - start5) * 1e9
let tau_4_ns = (cross4 - start4) * 1e9
let tau_3_ns = (cross3 - start3) * 1e9
let tau_2_ns = (cross2 - start2) * 1e9
let tau_1_ns = (cross1 - start1) * 1e9
print tau_5_ns tau_4_ns tau_3_ns tau_2_ns tau_1_ns
.endc
.end

* cmim_char: capacitance between TOP and BOT of the cmim_array primitives
* -----------------------------------------------------------------------------
* cmim_char.sp   characterisation bench of the MIM capacitor arrays
* -----------------------------------------------------------------------------

* Each array takes 1 V of AC on TOP with BOT grounded, and C = Im(I) / (2 pi f).
* At 1 kHz the 55 mOhm in series with each cap_cmim is 1e-12 of the reactance,
* so the figure is the capacitance alone. The substrate is ground as well, so
* the extracted TOP-substrate wiring capacitance is counted in.

vc1   t1 0 dc 0 ac 1
vc6   t6 0 dc 0 ac 1
vc16  t16 0 dc 0 ac 1
xc1   t1  0 cmim_array_w2_l2_r1_c1
xc6   t6  0 cmim_array_w12_l8_r2_c3
xc16  t16 0 cmim_array_w9p2_l9p2_r4_c4

.control
ac lin 1 1k 1k
let c_w2_l2_r1_c1_ff      = -imag(i(vc1)) / (2 * pi * real(frequency)) * 1e15
let c_w12_l8_r2_c3_ff     = -imag(i(vc6)) / (2 * pi * real(frequency)) * 1e15
let c_w9p2_l9p2_r4_c4_ff  = -imag(i(vc16)) / (2 * pi * real(frequency)) * 1e15
print c_w2_l2_r1_c1_ff c_w12_l8_r2_c3_ff c_w9p2_l9p2_r4_c4_ff
.endc
.end

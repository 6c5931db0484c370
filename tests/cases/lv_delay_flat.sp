* lv_delay_flat: lv_delay_n4_d2_l2_c1 from kit devices, the second figure for its delays
* -----------------------------------------------------------------------------
* lv_delay_flat.sp   flat n4_d2 delay cell at tt, IN to OUT delays
* -----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27

vdd    vdd 0 0.8
vin    in 0 pulse(0 0.8 10n 100p 100p 199.9n 1u)
cout   out 0 10f

* slow stages with their gate loads
xn1    n1  in  0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xp1    n1  in  vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1
xc1    vdd n1  vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
xn2    n2  n1  0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xp2    n2  n1  vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1
xc2    vdd n2  vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1

* buffer and output
xn3    n3  n2  0   0   sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xp3    n3  n2  vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1
xn4    out n3  0   0   sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xp4    out n3  vdd vdd sg13_lv_pmos w=0.9u l=0.2u ng=1 m=1

* Default integration at 20 ps steps, so that the figures do not share the
* bench's gear and trtol settings.
.control
set num_threads=1
tran 10p 420n 0 20p
meas tran rise_s trig v(in) val=0.4 rise=1 targ v(out) val=0.4 rise=1 > /dev/null
meas tran fall_s trig v(in) val=0.4 fall=1 targ v(out) val=0.4 fall=1 > /dev/null
let flat_rise_ns = rise_s * 1e9
let flat_fall_ns = fall_s * 1e9
print flat_rise_ns flat_fall_ns
.endc
.end

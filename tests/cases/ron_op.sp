* ron_op: DC operating point of one bare hv PMOS, the second figure for ron
* -----------------------------------------------------------------------------
* ron_op.sp   operating point of sg13_hv_pmos w=4u l=0.5u at the bench bias
* -----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.temp 27

vs   s 0 0.8
vg   g 0 0
vd   d 0 0.75
xm1  d g s s sg13_hv_pmos w=4u l=0.5u ng=1 m=1

.control
set num_threads=1
op
let ron_op_ohm = (v(s) - v(d)) / abs(i(vd))
print ron_op_ohm
.endc
.end

* -----------------------------------------------------------------------------
* stress_short.spice   thick-oxide devices at and under their rated lengths
* -----------------------------------------------------------------------------

.subckt short D G S B
XPAT D G S B sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XNSHORT D G S B sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends

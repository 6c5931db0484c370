* -----------------------------------------------------------------------------
* stress_single.spice   one thick-oxide NMOS at its rated length
* -----------------------------------------------------------------------------

.subckt single D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends

* -----------------------------------------------------------------------------
* stress_garbled.spice   a device line cut in the middle of a parameter
* -----------------------------------------------------------------------------

.subckt single D G S B
XM1 D G S B sg13_hv_nmos w=1u l= ng=1 m=1
.ends

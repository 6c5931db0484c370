* -----------------------------------------------------------------------------
* stress_pair.spice   an S_GND stack, MN3 on its own isolated well
* -----------------------------------------------------------------------------

.subckt stack TOP G2 G3 VSS
XPAIR TOP MID VSS G2 G3 MID VSS pair
.ends

.subckt pair TOP MID BOT G2 G3 ISO VSS
XMN2 MID G2 BOT VSS sg13_hv_nmos w=5u l=0.6u ng=1 m=1
XMN3 TOP G3 MID MID sg13_hv_nmos w=5u l=0.6u ng=1 m=1
.ends

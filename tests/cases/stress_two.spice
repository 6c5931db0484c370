* -----------------------------------------------------------------------------
* stress_two.spice   a thick-oxide and a thin-oxide device, with a MIM
* -----------------------------------------------------------------------------

.subckt two HIGH LOW MID
XTHICK HIGH MID 0 0 sg13_hv_nmos
+ w=2u l=0.6u ng=1 m=1
XTHIN LOW LOW 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPLATE HIGH LOW cap_cmim w=2u l=2u
.ends

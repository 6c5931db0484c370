* -----------------------------------------------------------------------------
* power_up_pump.spice   one thick-oxide PMOS on the pump's nets
* -----------------------------------------------------------------------------

.subckt pulse_pump EN VOUT VDD VSS
XMP VOUT EN A1 VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends

* -----------------------------------------------------------------------------
* stress_unknown.spice   a MOS of no kit on this machine
* -----------------------------------------------------------------------------

.subckt single D G S B
XM1 D G S B nokit_nmos w=1u l=0.6u
.ends

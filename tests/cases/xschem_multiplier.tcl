# ------------------------------------------------------------------------------
# xschem_multiplier.tcl   refused: m= on an instance
# ------------------------------------------------------------------------------

cell  refused
ports {A in  B out}

instance XC cmim_array_w2_l2_r1_c1 {TOP A BOT B} m=2

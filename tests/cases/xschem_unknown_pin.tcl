# ------------------------------------------------------------------------------
# xschem_unknown_pin.tcl   refused: a pin that the symbol lacks
# ------------------------------------------------------------------------------

cell  refused
ports {A in  B out}

instance XC cmim_array_w2_l2_r1_c1 {TOP A BOT B BULK B}

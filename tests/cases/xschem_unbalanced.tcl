# ------------------------------------------------------------------------------
# xschem_unbalanced.tcl   refused: a line whose braces do not close
# ------------------------------------------------------------------------------

cell  refused
ports {A in  B out}

instance XC cmim_array_w2_l2_r1_c1 {TOP A BOT B
instance XD cmim_array_w2_l2_r1_c1 {TOP A BOT B}

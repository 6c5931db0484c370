# ------------------------------------------------------------------------------
# xschem_misspelt.tcl   refused: a line that is no command of the description
# ------------------------------------------------------------------------------

cell  refused
ports {A in  B out}

instance XC cmim_array_w2_l2_r1_c1 {TOP A BOT B}
instanse XD cmim_array_w2_l2_r1_c1 {TOP A BOT B}

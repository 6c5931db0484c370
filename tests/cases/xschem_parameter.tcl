# ------------------------------------------------------------------------------
# xschem_parameter.tcl   refused: a parameter inside the pin list
# ------------------------------------------------------------------------------

cell  refused
ports {A in  B out}

instance XC cmim_array_w2_l2_r1_c1 {TOP A BOT B w=4u}

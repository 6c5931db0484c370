# ------------------------------------------------------------------------------
# xschem_name_twice.tcl   refused: an instance name used twice
# ------------------------------------------------------------------------------

cell  refused
ports {A in  B out}

instance XC cmim_array_w2_l2_r1_c1 {TOP A BOT B}
instance XC cmim_array_w2_l2_r1_c1 {TOP B BOT A}

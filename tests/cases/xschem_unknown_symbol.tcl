# ------------------------------------------------------------------------------
# xschem_unknown_symbol.tcl   refused: a cell with no symbol
# ------------------------------------------------------------------------------

cell  refused
ports {A in  B out}

instance XC cmim_array_w2_l2_r1_c1 {TOP A BOT B}
instance XQ cmim_array_w3_l3_r1_c1 {TOP A BOT B}

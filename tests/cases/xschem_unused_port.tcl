# ------------------------------------------------------------------------------
# xschem_unused_port.tcl   refused: a port that no instance uses
# ------------------------------------------------------------------------------

cell  refused
ports {A in  B out}

instance XC cmim_array_w2_l2_r1_c1 {TOP A BOT VSS}

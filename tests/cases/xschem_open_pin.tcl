# ------------------------------------------------------------------------------
# xschem_open_pin.tcl   refused: a pin of the symbol left unconnected
# ------------------------------------------------------------------------------

cell  refused
ports {A in  B out}

instance XP hv_pmos_welltied_w4_l0p5_f1 {D A G B S B}

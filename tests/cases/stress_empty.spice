* -----------------------------------------------------------------------------
* stress_empty.spice   comments alone, no netlist
* -----------------------------------------------------------------------------

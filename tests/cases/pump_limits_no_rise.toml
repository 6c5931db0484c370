# ----------------------------------------------------------------------------
# pump_limits_no_rise.toml   pump limits without the rise row
# ----------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "peak_ratio"
figure = "pulse.peak_ratio"
min    = 3.0
unit   = "V/V"
about  = "peak output over VDD"

[[spec]]
name   = "hold_ratio"
figure = "hold.hold_ratio"
min    = 0.9
unit   = "V/V"
at     = {temp = 27}
about  = "lowest output over a 1 ms pulse, as a share of its peak"

# ------------------------------------------------------------------------------
# test_pump_area.tcl   projected pump area
# ------------------------------------------------------------------------------

source [file join $top analysis pump_area.tcl]

proc pump_area_cli {args} {
    return [script_run analysis/pump_area.tcl {*}$args]
}

# Two stages of 10 um x 20 um in a row 20 um long; three cells of 2 um x
# 3 um, 18 um2, at half fill need 36 um2, a strip 1.8 um high, so the pump
# is 20 um x 21.8 um = 436 um2. At the default 70% fill the strip is
# 18 / 0.7 / 20 = 1.286 um high and the pump 425.7 um2.
set area [pumparea::project tests/cases/pump_area_pump.spice tests/cases/pump_area stage 0.5]
result pump_area:hand [expr {abs([dict get $area pump_area] - 436.0) < 1e-6 && \
    abs([dict get $area strip_height] - 1.8) < 1e-9 && [dict get $area cells] == 3}] "$area"

lassign [pump_area_cli tests/cases/pump_area_pump.spice tests/cases/pump_area stage] code output
result pump_area:cli [expr {$code == 0 && [string match "*strip 1.29 um high at 70% fill*pump           425.7 um2*" $output]}] \
    "exit $code: $output"

foreach {name arguments pattern} {
    no_stage    {tests/cases/pump_area_nostage.spice tests/cases/pump_area stage} {*has no instance of stage*}
    no_layout   {tests/cases/pump_area_nocell.spice tests/cases/pump_area stage}  {*no layout tests/cases/pump_area/celly.mag*}
    no_netlist  {tests/cases/pump_area_absent.spice tests/cases/pump_area stage}  {*cannot read tests/cases/pump_area_absent.spice*}
    fill_zero   {tests/cases/pump_area_pump.spice tests/cases/pump_area stage 0}  {*utilisation '0' is not a number in (0, 1]*}
    fill_over   {tests/cases/pump_area_pump.spice tests/cases/pump_area stage 1.01} {*utilisation '1.01'*}
    fill_word   {tests/cases/pump_area_pump.spice tests/cases/pump_area stage half} {*utilisation 'half'*}
    arguments   {tests/cases/pump_area_pump.spice}                                  {*usage:*}
} {
    lassign [pump_area_cli {*}$arguments] code output
    result pump_area:fail_$name [expr {$code == 1 && [string match $pattern $output]}] \
        "exit $code: [string range $output 0 200]"
}

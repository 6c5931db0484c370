# ------------------------------------------------------------------------------
# test_node_caps.tcl   wiring capacitance per net and the wire estimate
# ------------------------------------------------------------------------------

source [file join $top analysis node_caps.tcl]

proc node_caps_cli {args} {
    return [script_run analysis/node_caps.tcl {*}$args]
}

proc near {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# ==============================================================================
# Sums
# ==============================================================================

# A: 2 fF to B, 1.5 fF to VSS, 3 fF to C; B: 2 fF to A, 0.5 fF to VSS
set pairs [nodecaps::read_caps tests/cases/node_caps_basic.spice]
lassign [nodecaps::summary $pairs A] total ground partner most
result node_caps:total_a [expr {[near $total 6.5] && [near $ground 1.5]}] "A: $total fF, $ground fF to VSS"
result node_caps:partner_a [expr {$partner eq "C" && [near $most 3.0]}] "A: largest $partner $most fF"
lassign [nodecaps::summary $pairs B] total ground partner most
result node_caps:total_b [expr {[near $total 2.5] && [near $ground 0.5] && $partner eq "A"}] \
    "B: $total fF, $ground fF to VSS, largest $partner"

foreach case {larger_first larger_last} {
    set pairs [nodecaps::read_caps tests/cases/node_caps_$case.spice]
    lassign [nodecaps::summary $pairs A] total ground partner most
    result node_caps:$case [expr {$partner eq "B" && [near $most 3.0] && [near $total 5.0]}] \
        "largest $partner $most fF of $total fF"
}

lassign [node_caps_cli tests/cases/node_caps_basic.spice A B] code output
result node_caps:cli [expr {$code == 0 && [regexp -line {^A\s+6\.50\s+1\.50\s+C 3\.00 fF$} $output]}] \
    "exit $code: $output"

# ==============================================================================
# Refusals
# ==============================================================================

foreach {name arguments pattern} {
    garbled    {tests/cases/node_caps_garbled.spice A}    {*line 3:*'2x'*}
    short_line {tests/cases/node_caps_short_line.spice A} {*needs two nets and a value*}
    none       {tests/cases/node_caps_none.spice A}       {*holds no capacitor*}
    missing    {tests/cases/node_caps_absent.spice A}     {*cannot read tests/cases/node_caps_absent.spice*}
    net        {tests/cases/node_caps_basic.spice D}      {*no capacitor on net D*}
    arguments  {tests/cases/node_caps_basic.spice}        {*usage:*}
} {
    lassign [node_caps_cli {*}$arguments] code output
    result node_caps:fail_$name [expr {$code == 1 && [string match $pattern $output]}] \
        "exit $code: [string range $output 0 200]"
}

# ==============================================================================
# Wire estimate of the pump level
# ==============================================================================

# Metal4 in the kit's Magic tech: 8.948 aF/um2 and 29.083 aF/um to
# substrate, so 100 um of a 0.3 um wire is 100 * (0.3 * 8.948 + 2 * 29.083)
# aF = 6.0850 fF.
source [file join $top netlist extracted_pump.tcl]
set estimate [xpump::wire_fF allm4 100.0]
result extracted_pump:wire_hand [expr {abs($estimate - 6.0850) < 0.001}] "$estimate fF"
result extracted_pump:wire_unknown_layer [expr {[catch {xpump::layer_cap allm9} message] && \
    [string match "*no area and perimeter capacitance for allm9*" $message]}] "$message"

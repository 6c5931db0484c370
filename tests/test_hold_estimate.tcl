# ------------------------------------------------------------------------------
# test_hold_estimate.tcl   hold droop estimate against hand and bench
# ------------------------------------------------------------------------------

source [file join $top analysis hold_estimate.tcl]

set hold_work [file join $work hold_estimate]
file mkdir $hold_work
set hold_bias analysis/hold_bias.csv

# Runs the estimate as make hold-estimate does; returns exit code and output.
proc hold_cli {args} {
    return [script_run analysis/hold_estimate.tcl {*}$args]
}

proc hold_close {what value hand tolerance} {
    if {![string is double -strict $value] || abs($value - $hand) > $tolerance * abs($hand)} {
        error "$what: $value against $hand by hand"
    }
}

# ==============================================================================
# Ladder against the hand formula
# ==============================================================================

# Without parasitics a current I out of node k of N equal capacitors C with
# C_L on the top node moves VOUT at k I / (C + N C_L). With C = 2000 fF,
# C_L = 100 fF and N = 5 node k sees 2500 / k fF: 2500, 1250, 833.33, 625
# and 500 fF.
proc hold_hand_ladder {} {
    set parasitic [dict create]
    foreach i {1 2 3 4 5} {
        foreach j {1 2 3 4 5} {
            dict set parasitic $i $j 0.0
        }
    }
    set weights [hold::weights [hold::chain_matrix 5 2000e-15 100e-15 $parasitic]]
    set seen {}
    foreach k {1 2 3 4 5} weight $weights {
        hold_close "node $k" [expr {1e15 / $weight}] [expr {2500.0 / $k}] 1e-9
        lappend seen [format %.2f [expr {1e15 / $weight}]]
    }
    return "C seen by nodes 1 to 5: $seen fF"
}

# 100 fF from node 5 to ground adds to the load, so node k sees
# (2000 + 5 * 200) / k fF: 3000 fF at node 1 and 600 fF at node 5.
proc hold_hand_parasitic {} {
    set parasitic [dict create]
    foreach i {1 2 3 4 5} {
        foreach j {1 2 3 4 5} {
            dict set parasitic $i $j 0.0
        }
    }
    dict set parasitic 5 5 100e-15
    set weights [hold::weights [hold::chain_matrix 5 2000e-15 100e-15 $parasitic]]
    hold_close "node 5, 100 fF more on VOUT" [expr {1e15 / [lindex $weights 4]}] 600.0 1e-9
    hold_close "node 1, 100 fF more on VOUT" [expr {1e15 / [lindex $weights 0]}] 3000.0 1e-9
    return "600.0 fF and 3000.0 fF"
}

# The solver pivots: the same system with its rows in both orders.
proc hold_solve_orders {} {
    set first [hold::solve {{0.0 2.0} {3.0 1.0}} {4.0 5.0}]
    set second [hold::solve {{3.0 1.0} {0.0 2.0}} {5.0 4.0}]
    foreach x [list $first $second] {
        hold_close "x" [lindex $x 0] 1.0 1e-12
        hold_close "y" [lindex $x 1] 2.0 1e-12
    }
    if {![catch {hold::solve {{1.0 2.0} {2.0 4.0}} {1.0 2.0}}]} {
        error "a singular matrix gave a solution"
    }
    return "x = 1, y = 2 in both orders"
}

foreach {name check} {
    hand_ladder     hold_hand_ladder
    hand_parasitic  hold_hand_parasitic
    solve_orders    hold_solve_orders
} {
    if {[catch {$check} message]} {
        result hold_estimate:$name 0 $message
    } else {
        result hold_estimate:$name 1
        puts "        $message"
    }
}

# ==============================================================================
# Band of the comparison
# ==============================================================================

# A bench droop of 40 mV; the band is 1/1.5 to 1.5 of it.
foreach {name estimate inside} [list \
    high_past   [expr {40.0 * 1.5 * 1.001}]   0 \
    high_inside [expr {40.0 * 1.5 * 0.999}]   1 \
    low_past    [expr {40.0 / 1.5 * 0.999}]   0 \
    low_inside  [expr {40.0 / 1.5 * 1.001}]   1 \
    double      80.0                          0 \
    half        20.0                          0 \
    equal       40.0                          1 \
] {
    lassign [hold::judge $estimate 40.0] ratio found
    result hold_estimate:band_$name [expr {$found == $inside}] \
        "estimate $estimate mV against 40 mV (ratio [format %.4f $ratio]) gave inside=$found"
}
foreach {name estimate bench} {garbled 4x0 40.0 empty "" 40.0 zero_bench 40.0 0 negative -3.0 40.0} {
    result hold_estimate:judge_$name [catch {hold::judge $estimate $bench}] \
        "a droop of '$estimate' against '$bench' was judged"
}

# ==============================================================================
# Inputs that must fail
# ==============================================================================

# Copies of the committed bias table with one line changed.
proc hold_case {name pattern replacement} {
    global hold_work hold_bias
    set text [read_file $hold_bias]
    set changed [regsub -line $pattern $text $replacement text]
    if {$changed != 1} {
        error "case $name: '$pattern' not found once in $hold_bias"
    }
    set path [file join $hold_work $name.csv]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

set hold_cases [list \
    bias_missing   tests/cases/hold_bias_absent.csv \
        "*cannot read bias table tests/cases/hold_bias_absent.csv: no such file*" \
    bias_garbled   tests/cases/hold_bias_garbled.csv \
        "*hold_bias_garbled.csv line 8: cannot parse 'least_v 2.671756'*" \
    bias_no_number tests/cases/hold_bias_no_number.csv \
        "*hold_bias_no_number.csv line 7: cannot parse 't_peak,'*" \
    bias_no_header tests/cases/hold_bias_no_header.csv \
        "*hold_bias_no_header.csv line 1: expected the header 'quantity,value', found 'vdd,0.8'*" \
]
if {[catch {
    lappend hold_cases \
        bias_no_window [hold_case no_window {^t_end,.*$} "t_stop,1.0145e-3"] \
            "*no_window.csv has no quantity t_end*" \
        bias_twice     [hold_case twice {^vdd,.*$} "vdd,0.8\nvdd,0.8"] \
            "*twice.csv line * vdd is given twice*" \
        bias_ratio     [hold_case ratio {^hold_ratio,.*$} "hold_ratio,0.99"] \
            "*ratio.csv: hold_ratio 0.99 is not least_v over peak_v*" \
        bias_no_node   [hold_case no_node {^v:xdut\.a3,.*$} ""] \
            "*no_node.csv has no voltage v:xdut.a3*" \
        bias_cpl_open  [hold_case cpl_open {^v:xdut\.a4,.*$} "v:xdut.a4,2.9"] \
            "*cpl_open.csv: A and O of stage 4 differ by * V, so S_CPL is not closed*" \
        bias_command   [hold_case command {^v:xdut\.cgnd5,.*$} "v:xdut.cgnd5,0.4"] \
            "*command.csv: command cgnd5 is at 0.4 V, not at a rail*"
} message]} {
    result hold_estimate:cases 0 $message
}

foreach {name path pattern} $hold_cases {
    lassign [hold_cli -bias $path -work [file join $hold_work $name]] code output
    result hold_estimate:fail_$name [expr {$code == 1 && [string match $pattern $output]}] \
        "exit $code, output: [string range $output 0 300]"
}

lassign [hold_cli -bias $hold_bias -netlist tests/cases/absent -work [file join $hold_work no_netlist]] code output
result hold_estimate:fail_netlist_missing [expr {$code == 1 && [string match "*cannot read netlist tests/cases/absent/pulse_pump.spice: no such file*" $output]}] \
    "exit $code, output: [string range $output 0 300]"

# A part of the pump on VOUT outside the stages would leak uncounted.
proc hold_netlist_extra {} {
    global hold_work
    set folder [file join $hold_work netlist_extra]
    file delete -force $folder
    file copy netlist $folder
    set path [file join $folder pulse_pump.spice]
    set text [read_file $path]
    if {[regsub {\nXS5 } $text "\nXPROBE VOUT VSS VDD VSS VSS VSS lv_nor2_d1\nXS5 " text] != 1} {
        error "no line XS5 in $path"
    }
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return [hold_cli -bias analysis/hold_bias.csv -netlist $folder -work [file join $hold_work extra]]
}
lassign [hold_netlist_extra] code output
result hold_estimate:fail_netlist_extra [expr {$code == 1 && [string match "*XPROBE is on chain net VOUT and is not counted*" $output]}] \
    "exit $code, output: [string range $output 0 300]"

lassign [hold_cli -bias $hold_bias -corner tt] code output
result hold_estimate:fail_option [expr {$code == 2 && [string match "*unknown option or missing value*" $output]}] \
    "an unknown option gave exit $code: [string range $output 0 200]"

# ngspice off the PATH
set hold_empty [file join $hold_work empty_path]
file mkdir $hold_empty
set code [catch {exec env PATH=$hold_empty [info nameofexecutable] analysis/hold_estimate.tcl \
    -bias $hold_bias -work [file join $hold_work no_ngspice] 2>@1} output]
result hold_estimate:fail_no_ngspice [expr {$code == 1 && [string match "*ngspice is not on the PATH*" $output]}] \
    "exit status $code, output: [string range $output 0 300]"

# ==============================================================================
# The estimate against the bench
# ==============================================================================

# The committed bias table, then the same with the bench's droop set for a
# ratio just inside and just past each limit of the band.
proc hold_design_run {} {
    global hold_bias hold_work
    lassign [hold_cli -bias $hold_bias -work [file join $hold_work design]] code output
    if {$code ni {0 3} || [regexp -all -line {^node [1-5] } $output] != 5
            || ![regexp -line {^estimate\s+droop (\S+) mV} $output -> estimate]
            || ![regexp -line {^bench\s+droop (\S+) mV} $output -> bench]
            || ![regexp -line {^ratio\s+(\S+),} $output -> ratio]} {
        error "exit $code: [string range $output end-600 end]"
    }
    return [list $code $estimate $bench $ratio $output]
}

proc hold_scaled_bench {name droop_mv} {
    global hold_bias hold_work
    set bias [hold::read_bias $hold_bias]
    set peak [dict get $bias peak_v]
    set least [format %.9f [expr {$peak - $droop_mv * 1e-3}]]
    set path [hold_case $name {^least_v,.*$} "least_v,$least"]
    set text [read_file $path]
    regsub -line {^hold_ratio,.*$} $text "hold_ratio,[format %.9f [expr {$least / $peak}]]" text
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return [hold_cli -bias $path -work [file join $hold_work $name]]
}

if {[catch {hold_design_run} found]} {
    result hold_estimate:design_run 0 $found
} else {
    lassign $found code estimate bench ratio output
    result hold_estimate:design_run 1
    foreach line [split $output \n] {
        if {[regexp {^(node|steady|estimate|bench|ratio)} $line]} {
            puts "        $line"
        }
    }
    result hold_estimate:bench_band [expr {$code == 0}] \
        "estimate $estimate mV against the bench's $bench mV (ratio $ratio), outside 1/1.5 to 1.5"

    # The estimate's droop is the same in every run, so these move the bench
    # figure alone.
    foreach {name ratio_wanted expected} {high_past 1.51 3 high_inside 1.49 0 low_past 0.66 3 low_inside 0.67 0} {
        lassign [hold_scaled_bench scaled_$name [expr {$estimate / $ratio_wanted}]] code output
        result hold_estimate:cli_$name [expr {$code == $expected}] \
            "a ratio of $ratio_wanted gave exit $code: [string range $output end-200 end]"
    }
}

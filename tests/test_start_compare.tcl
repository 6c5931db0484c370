# ------------------------------------------------------------------------------
# test_start_compare.tcl   rest-started figures against the ramp-started runs
# ------------------------------------------------------------------------------

source [file join $top analysis start_compare.tcl]

set start_ramp tests/cases/start_compare_ramp.csv

# exit code and output of the command line
proc start_compare_cli {args} {
    return [script_run analysis/start_compare.tcl {*}$args]
}

# corner and figure of each FAIL line
proc start_compare_failures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+(\S+)\s.*\sFAIL$} $line -> corner figure]} {
            lappend found "$corner $figure"
        }
    }
    return $found
}

proc start_compare_greatest {output figure} {
    if {![regexp -line "^greatest\\s+[string map {. \\.} $figure]\\s+(\\S+)(?: ns)? at (\\S+)$" $output -> amount corner]} {
        return ""
    }
    return [list $corner $amount]
}

# ==============================================================================
# Limits
# ==============================================================================

# rest case, exit code, comparisons that fail
foreach {name code failures} {
    equal             0 {}
    rise_inside_up    0 {}
    rise_past_up      1 {{tt pulse.rise_ns}}
    rise_inside_down  0 {}
    rise_past_down    1 {{ss_cold pulse.rise_ns}}
    peak_inside       0 {}
    peak_past         1 {{tt pulse.peak_ratio}}
    stress_peak_past  1 {{ss_cold stress.peak_ratio}}
    stress_inside     0 {}
    stress_past       1 {{tt stress.stress_ratio}}
} {
    lassign [start_compare_cli $start_ramp tests/cases/start_compare_$name.csv] found output
    set start_failed [start_compare_failures $output]
    set start_count [llength $failures]
    result start_compare:$name [expr {$found == $code && $start_failed eq $failures
            && [regexp -line "^8 comparisons, $start_count failed$" $output]}] \
        "exit $found, failed '$start_failed', output: [string range $output end-700 end]"
}

# differences of exactly the limit
result start_compare:limit_equal [expr {
    [start_compare::within pulse.rise_ns [start_compare::difference tt pulse.rise_ns 50.0 51.0]]
    && [start_compare::within pulse.rise_ns [start_compare::difference tt pulse.rise_ns 50.0 49.0]]
    && [start_compare::within pulse.peak_ratio [start_compare::difference tt pulse.peak_ratio 3.0 3.015]]
    && [start_compare::within stress.stress_ratio [start_compare::difference tt stress.stress_ratio 0.8 0.792]]}] \
    "a difference of exactly the limit failed"

result start_compare:ramp_zero [catch {start_compare::difference tt pulse.peak_ratio 0 3.0}] \
    "a ramp peak ratio of 0 gave a relative difference"

# ==============================================================================
# Greatest difference of each figure
# ==============================================================================

# rise and peak greatest at opposite corners, both orders
foreach {name rise peak} {
    greatest_tt      {tt +0.600}      {ss_cold -0.400%}
    greatest_ss_cold {ss_cold -0.600} {tt -0.400%}
} {
    lassign [start_compare_cli $start_ramp tests/cases/start_compare_$name.csv] code output
    set found_rise [start_compare_greatest $output pulse.rise_ns]
    set found_peak [start_compare_greatest $output pulse.peak_ratio]
    result start_compare:$name [expr {$code == 0 && $found_rise eq $rise && $found_peak eq $peak}] \
        "exit $code, greatest rise '$found_rise', peak '$found_peak', output: [string range $output end-500 end]"
}

# ==============================================================================
# Inputs that must fail
# ==============================================================================

lassign [start_compare_cli $start_ramp tests/cases/start_compare_no_figure.csv] code output
result start_compare:fail_no_figure [expr {$code == 1
        && [start_compare_failures $output] eq {{ss_cold pulse.rise_ns}}
        && [regexp -line {^ss_cold\s+pulse\.rise_ns\s+100\.0\s+-\s+missing\s} $output]}] \
    "exit $code, output: [string range $output end-700 end]"

lassign [start_compare_cli $start_ramp tests/cases/start_compare_no_corner.csv] code output
result start_compare:fail_no_corner [expr {$code == 1 && [llength [lsearch -all [start_compare_failures $output] "ss_cold *"]] == 4
        && [llength [start_compare_failures $output]] == 4}] \
    "exit $code, output: [string range $output end-700 end]"

foreach {name ramp rest pattern} [list \
    garbled_number  $start_ramp tests/cases/start_compare_garbled_number.csv \
        "*start_compare_garbled_number.csv line 7: cannot parse 'tt,pulse.rise_ns,5O.0'*" \
    garbled_columns $start_ramp tests/cases/start_compare_garbled_columns.csv \
        "*start_compare_garbled_columns.csv line 7: cannot parse 'tt,pulse.rise_ns,50.0,ns'*" \
    garbled_figure  $start_ramp tests/cases/start_compare_garbled_figure.csv \
        "*start_compare_garbled_figure.csv line 7: unknown figure 'pulse.rise_time'*" \
    garbled_ramp    tests/cases/start_compare_garbled_number.csv $start_ramp \
        "*start_compare_garbled_number.csv line 7: cannot parse*" \
    twice           $start_ramp tests/cases/start_compare_twice.csv \
        "*start_compare_twice.csv line 8: pulse.rise_ns at tt is given twice*" \
    rest_empty      $start_ramp tests/cases/start_compare_empty.csv \
        "*start_compare_empty.csv holds no figures*" \
    ramp_empty      tests/cases/start_compare_empty.csv $start_ramp \
        "*start_compare_empty.csv holds no figures*" \
    rest_missing    $start_ramp tests/cases/start_compare_absent.csv \
        "*cannot read rest file tests/cases/start_compare_absent.csv: no such file*" \
    ramp_missing    tests/cases/start_compare_absent.csv $start_ramp \
        "*cannot read ramp file tests/cases/start_compare_absent.csv: no such file*" \
] {
    lassign [start_compare_cli $ramp $rest] code output
    result start_compare:fail_$name [expr {$code == 1 && [string match $pattern $output]}] \
        "exit $code, output: [string range $output 0 300]"
}

lassign [start_compare_cli $start_ramp] code output
result start_compare:fail_arguments [expr {$code == 2 && [string match "usage: *" $output]}] \
    "one argument gave exit $code: [string range $output 0 200]"

# ==============================================================================
# Committed figures
# ==============================================================================

proc start_compare_ramp_file {} {
    set figures [start_compare::read_figures analysis/start_ramp.csv ramp]
    foreach corner {tt ss_cold ss_cold_bcs} {
        foreach figure {pulse.peak_ratio pulse.rise_ns stress.stress_ratio stress.peak_ratio} {
            if {![dict exists $figures $corner $figure]} {
                error "analysis/start_ramp.csv has no $figure at $corner"
            }
        }
    }
    return "[dict size $figures] corners"
}

if {[catch {start_compare_ramp_file} message]} {
    result start_compare:ramp_file 0 $message
} else {
    result start_compare:ramp_file 1
    puts "        analysis/start_ramp.csv: $message"
}

if {![file exists analysis/start_rest.csv]} {
    result start_compare:committed 0 "analysis/start_rest.csv missing"
} else {
    lassign [start_compare_cli analysis/start_ramp.csv analysis/start_rest.csv] code output
    result start_compare:committed [expr {$code == 0}] \
        "exit $code: [string range $output end-1500 end]"
    foreach line [split $output \n] {
        if {[regexp {^(greatest|[0-9]+ comparisons)} $line]} {
            puts "        $line"
        }
    }
}

#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# start_compare.tcl   rest-started pump figures against ramp-started ones
# ------------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval start_compare {
    namespace import ::common::*

    # figure: kind of difference and its limit
    variable limits {
        pulse.peak_ratio    {relative 0.005}
        pulse.rise_ns       {absolute 1.0}
        stress.stress_ratio {relative 0.01}
        stress.peak_ratio   {relative 0.005}
    }
    variable units {pulse.rise_ns ns}
    variable columns {corner figure value}
}

proc start_compare::fail {message} {
    error "start_compare: $message"
}

# ==============================================================================
# Input
# ==============================================================================

# Figures as corner -> figure -> value. Blank lines and lines starting with #
# are skipped; the first other line may name the columns.
proc start_compare::read_figures {path what} {
    variable limits
    variable columns
    set figures [dict create]
    set number 0
    set first 1
    foreach line [split [slurp $path "$what file"] \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {$first && $fields eq $columns} {
            set first 0
            continue
        }
        set first 0
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $number: cannot parse '$line': not corner,figure,value"
        }
        lassign $fields corner figure value
        if {![regexp {^[A-Za-z0-9_]+$} $corner]} {
            fail "$path line $number: cannot parse '$line': no corner"
        }
        if {![dict exists $limits $figure]} {
            fail "$path line $number: unknown figure '$figure' in '$line'"
        }
        if {![number $value]} {
            fail "$path line $number: cannot parse '$line': '$value' is not a number"
        }
        if {[dict exists $figures $corner $figure]} {
            fail "$path line $number: $figure at $corner is given twice"
        }
        dict set figures $corner $figure $value
    }
    if {[dict size $figures] == 0} {
        fail "$path holds no figures"
    }
    return $figures
}

# ==============================================================================
# Comparison
# ==============================================================================

# rest against ramp, relative or in the figure's unit
proc start_compare::difference {corner figure ramp rest} {
    variable limits
    if {[lindex [dict get $limits $figure] 0] eq "absolute"} {
        return [expr {double($rest) - $ramp}]
    }
    if {$ramp <= 0} {
        fail "$figure at $corner is $ramp in the ramp file, which gives no relative difference"
    }
    return [expr {(double($rest) - $ramp) / $ramp}]
}

# A difference of the limit itself passes, whatever the rounding of the
# subtraction.
proc start_compare::within {figure difference} {
    variable limits
    set limit [lindex [dict get $limits $figure] 1]
    return [expr {abs($difference) <= $limit * (1 + 1e-9)}]
}

# rows of corner, figure, ramp, rest, difference, ok
proc start_compare::compare {ramp rest} {
    set rows {}
    dict for {corner figures} $ramp {
        dict for {figure value} $figures {
            if {![dict exists $rest $corner $figure]} {
                lappend rows [list $corner $figure $value "" "" 0]
                continue
            }
            set other [dict get $rest $corner $figure]
            set difference [difference $corner $figure $value $other]
            lappend rows [list $corner $figure $value $other $difference [within $figure $difference]]
        }
    }
    return $rows
}

# corner and greatest difference of each figure, by size
proc start_compare::greatest {rows} {
    set result [dict create]
    foreach row $rows {
        lassign $row corner figure - - difference
        if {$difference eq ""} {
            continue
        }
        if {![dict exists $result $figure]
                || abs($difference) > abs([lindex [dict get $result $figure] 1])} {
            dict set result $figure [list $corner $difference]
        }
    }
    return $result
}

# entries of the rest file alone
proc start_compare::rest_only {ramp rest} {
    set extra {}
    dict for {corner figures} $rest {
        foreach figure [dict keys $figures] {
            if {![dict exists $ramp $corner $figure]} {
                lappend extra "$figure at $corner"
            }
        }
    }
    return $extra
}

# ==============================================================================
# Report
# ==============================================================================

proc start_compare::show {figure amount} {
    variable limits
    variable units
    if {[lindex [dict get $limits $figure] 0] eq "absolute"} {
        return [format "%+.3f %s" $amount [dict get $units $figure]]
    }
    return [format "%+.3f%%" [expr {100 * $amount}]]
}

proc start_compare::show_limit {figure} {
    variable limits
    variable units
    lassign [dict get $limits $figure] kind limit
    if {$kind eq "absolute"} {
        return "[format %g $limit] [dict get $units $figure]"
    }
    return "[format %g [expr {100 * $limit}]]%"
}

# returns the failed count
proc start_compare::report {rows ramp rest} {
    variable limits
    set line "%-12s %-20s %12s %12s %12s %7s  %s"
    puts [string trimright [format $line corner figure ramp rest difference limit ""]]
    set failed 0
    foreach row $rows {
        lassign $row corner figure value other difference ok
        if {$difference eq ""} {
            set other -
            set shown missing
        } else {
            set shown [show $figure $difference]
        }
        if {!$ok} {
            incr failed
        }
        puts [format $line $corner $figure $value $other $shown [show_limit $figure] [expr {$ok ? "ok" : "FAIL"}]]
    }
    puts ""
    set worst [greatest $rows]
    foreach figure [dict keys $limits] {
        set present [lsearch -exact -index 1 $rows $figure]
        if {$present < 0} {
            continue
        }
        if {![dict exists $worst $figure]} {
            puts [format "greatest  %-20s none compared" $figure]
            continue
        }
        lassign [dict get $worst $figure] corner difference
        puts [format "greatest  %-20s %s at %s" $figure [show $figure $difference] $corner]
    }
    foreach entry [rest_only $ramp $rest] {
        puts "not compared, rest file only: $entry"
    }
    puts ""
    puts "[llength $rows] comparisons, $failed failed"
    return $failed
}

# ==============================================================================
# Command line
# ==============================================================================

proc start_compare::main {argv} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh analysis/start_compare.tcl RAMP.csv REST.csv"
        return 2
    }
    lassign $argv ramp_path rest_path
    if {[catch {
        set ramp [read_figures $ramp_path ramp]
        set rest [read_figures $rest_path rest]
        set rows [compare $ramp $rest]
    } message]} {
        puts stderr $message
        return 1
    }
    puts [format "%-6s %s" ramp $ramp_path]
    puts [format "%-6s %s" rest $rest_path]
    puts ""
    return [expr {[report $rows $ramp $rest] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [start_compare::main $argv]
}

# ------------------------------------------------------------------------------
# pump_area.tcl   projected pump area from the stage and sequencer cells
# ------------------------------------------------------------------------------
#
# Usage: tclsh analysis/pump_area.tcl PUMP.spice LAYOUT_DIR STAGE [UTILISATION]
#
# The stages abut in one row. The sequencer cells of the pump netlist lie in
# a strip under the row, as long as the row, filled to UTILISATION (0.7
# unless given) of its area.

set here [file dirname [file normalize [info script]]]
source [file join $here .. magic pump_stage.tcl]

namespace eval pumparea {
    variable utilisation 0.7
}

proc pumparea::fail {message} {
    error "pump_area: $message"
}

proc pumparea::cell_size {dir cell} {
    set path [file join $dir $cell.mag]
    if {[catch {pumpstage::read_mag $path} geo]} {
        fail "no layout $path: $geo"
    }
    lassign [dict get $geo bbox] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Instances of the netlist's first subcircuit, as cell -> count.
proc pumparea::instances {path} {
    if {[catch {pumpstage::read_text $path $path} text]} {
        fail $text
    }
    set counts {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s} $line]} {
            if {$inside} {
                fail "$path: a .subckt inside another"
            }
            set inside 1
            continue
        }
        if {[regexp {^\.ends} $line]} {
            break
        }
        if {$inside && [regexp -nocase {^x\S*\s.*\s(\S+)\s*$} $line -> cell]} {
            dict incr counts $cell
        }
    }
    if {[dict size $counts] == 0} {
        fail "$path holds no instance in its first subcircuit"
    }
    return $counts
}

proc pumparea::project {netlist dir stage {given ""}} {
    variable utilisation
    set fill [expr {$given eq "" ? $utilisation : $given}]
    if {![string is double -strict $fill] || $fill <= 0.0 || $fill > 1.0} {
        fail "utilisation '$fill' is not a number in (0, 1]"
    }
    set counts [instances $netlist]
    if {![dict exists $counts $stage]} {
        fail "$netlist has no instance of $stage"
    }
    lassign [cell_size $dir $stage] width height
    set stages [dict get $counts $stage]
    set cells 0
    set cell_area 0.0
    dict for {cell count} $counts {
        if {$cell eq $stage} continue
        lassign [cell_size $dir $cell] w h
        set cell_area [expr {$cell_area + $count * $w * $h}]
        incr cells $count
    }
    set row [expr {$stages * $width}]
    set strip [expr {$cell_area / $fill / $row}]
    return [dict create stage_area [expr {$width * $height}] stage_width $width stage_height $height \
        stages $stages cells $cells cell_area $cell_area utilisation $fill row_width $row \
        strip_height $strip pump_area [expr {$row * ($height + $strip)}]]
}

proc pumparea::run {argv} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        fail "usage: tclsh analysis/pump_area.tcl PUMP.spice LAYOUT_DIR STAGE \[UTILISATION\]"
    }
    set area [pumparea::project {*}$argv]
    dict with area {}
    puts [format "stage          %.2f um x %.2f um, %.1f um2" $stage_width $stage_height $stage_area]
    puts [format "stage row      %d stages, %.2f um long" $stages $row_width]
    puts [format "sequencer      %d cells, %.1f um2 of cells, strip %.2f um high at %.0f%% fill" \
        $cells $cell_area $strip_height [expr {100 * $utilisation}]]
    puts [format "pump           %.1f um2" $pump_area]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pumparea::run $argv} message]} {
        puts stderr $message
        exit 1
    }
}

# ------------------------------------------------------------------------------
# magic_params_guard.tcl   guard ring checks, run in Magic batch mode
# ------------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top magic pumpcells]
package require pumpcells
source [file join $top magic primitives.tcl]

set outdir $env(TEST_OUT)
file mkdir $outdir

source [file join $top tests magic_harness.tcl]

# ==============================================================================
# Closed ring check
# ==============================================================================

# Reads the rect lines of the given layers from a saved cell (its own paint,
# not its subcells) and returns an empty string when they form one piece with
# a hole that holds the whole box {x1 y1 x2 y2} in um, or else the reason.
# An unreadable cell is an error.
proc ring_fault {path layers box} {
    set fd [open $path r]
    set lines [split [read $fd] \n]
    close $fd
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic cell"
    }
    set scale ""
    set layer ""
    set rects {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            # the kit's Magic lambda is 0.01 um
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[string match "rect *" $line] && $layer in $layers} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                error "$path line $number: unparsed rect '$line'"
            }
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    if {$scale eq ""} {
        error "$path has no magscale line"
    }
    if {$rects eq ""} {
        error "$path holds no rect of [join $layers {, }]"
    }
    set box [lmap value $box {expr {round($value / $scale)}}]

    # grid on every rect and box edge, with a free border all round
    set xs {}
    set ys {}
    foreach r [concat $rects [list $box]] {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    lassign $box bx1 by1 bx2 by2
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set filled($i,$j) 0
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    set filled($i,$j) 1
                    break
                }
            }
            set inbox($i,$j) [expr {$cx > $bx1 && $cx < $bx2 && $cy > $by1 && $cy < $by2}]
            set seen($i,$j) 0
        }
    }

    # pieces of the ring
    set pieces 0
    foreach key [lsort [array names filled]] {
        if {$filled($key) && !$seen($key)} {
            incr pieces
            flood filled seen $key 1
        }
    }
    if {$pieces != 1} {
        return "the ring is in $pieces pieces"
    }

    # free cells that the outside reaches
    flood filled seen 0,0 0
    foreach key [array names inbox] {
        if {$inbox($key) && $filled($key)} {
            return "the ring covers part of the box"
        }
        if {$inbox($key) && $seen($key)} {
            return "the box is not inside a hole of the ring"
        }
    }
    return ""
}

# Marks every cell joined to start by edges through cells of the same fill.
proc flood {filled_name seen_name start fill} {
    upvar 1 $filled_name filled $seen_name seen
    set seen($start) 1
    set stack [list $start]
    while {[llength $stack] > 0} {
        lassign [split [lindex $stack end] ,] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set next "[expr {$i + $di}],[expr {$j + $dj}]"
            if {[info exists filled($next)] && !$seen($next) && $filled($next) == $fill} {
                set seen($next) 1
                lappend stack $next
            }
        }
    }
}

proc closed {name path layers box} {
    if {[catch {ring_fault $path $layers $box} fault]} {
        report $name 0 "check failed: $fault"
    } else {
        report $name [expr {$fault eq ""}] $fault
    }
}

proc open_ring {name pattern path layers box} {
    if {[catch {ring_fault $path $layers $box} fault]} {
        report $name 0 "check failed: $fault"
    } else {
        report $name [string match $pattern $fault] "expected '$pattern', got '$fault'"
    }
}

# ==============================================================================
# Parameters
# ==============================================================================

refused guard_kind_other "*parameter 'kind' = 'pn' is not one of: p, n*" \
    {pumpcells::guard_ring {kind pn w 2.0 h 1.0} $outdir}
refused guard_kind_missing "*missing parameter 'kind'*" \
    {pumpcells::guard_ring {w 2.0 h 1.0} $outdir}
refused guard_missing_h "*missing parameter 'h'*" \
    {pumpcells::guard_ring {kind n w 2.0} $outdir}
refused guard_garbled_w "*'w' is not a number: '2.0um'*" \
    {pumpcells::guard_ring {kind p w 2.0um h 1.0} $outdir}
refused guard_off_grid "*'h' = 1.002 um is off the 0.005 um grid*" \
    {pumpcells::guard_ring {kind p w 2.0 h 1.002} $outdir}
refused guard_unknown_key "*unknown parameter 'width'*" \
    {pumpcells::guard_ring {kind p w 2.0 h 1.0 width 0.3} $outdir}
refused guard_not_dict "*parameters are not a dict*" \
    {pumpcells::guard_ring {kind p w} $outdir}
refused guard_w_negative "*'w' = -1.0 is below its least value 0.0*" \
    {pumpcells::guard_ring_name {kind n w -1.0 h 1.0}}
refused guard_h_above "*'h' = 1000.005 is above its greatest value 1000.0*" \
    {pumpcells::guard_ring_name {kind p w 1.0 h 1000.005}}

# ==============================================================================
# Least box
# ==============================================================================

drawn guard_p_w_least guard_ring {kind p w 0.21 h 1.0}
refused guard_p_w_below "*box w = 0.205 um is below the least 0.210 um for kind p (Activ space*" \
    {pumpcells::guard_ring {kind p w 0.205 h 1.0} $outdir}
drawn guard_p_h_least guard_ring {kind p w 1.0 h 0.21}
refused guard_p_h_below "*box h = 0.205 um is below the least 0.210 um for kind p*" \
    {pumpcells::guard_ring {kind p w 1.0 h 0.205} $outdir}

drawn guard_p_area_least_w guard_ring {kind p w 0.21 h 0.715}
refused guard_p_area_below_w "*box area 0.1491 um2 is below the least 0.15 um2 for kind p*" \
    {pumpcells::guard_ring {kind p w 0.21 h 0.71} $outdir}
drawn guard_p_area_least_h guard_ring {kind p w 0.715 h 0.21}
refused guard_p_area_below_h "*box area 0.1491 um2 is below the least 0.15 um2 for kind p*" \
    {pumpcells::guard_ring {kind p w 0.71 h 0.21} $outdir}

drawn guard_n_w_least guard_ring {kind n w 0.62 h 1.0}
refused guard_n_w_below "*box w = 0.615 um is below the least 0.620 um for kind n (n-well notch*" \
    {pumpcells::guard_ring {kind n w 0.615 h 1.0} $outdir}
drawn guard_n_h_least guard_ring {kind n w 1.0 h 0.62}
refused guard_n_h_below "*box h = 0.615 um is below the least 0.620 um for kind n*" \
    {pumpcells::guard_ring {kind n w 1.0 h 0.615} $outdir}

# ==============================================================================
# Name and schematic
# ==============================================================================

set name [pumpcells::cell_name guard_ring {kind p w 20.0 h 10.0}]
report guard_name_p [expr {$name eq "guard_ring_p_w20_h10"}] "got $name"
set name [pumpcells::cell_name guard_ring {kind n w 2.5 h 0.65}]
report guard_name_n [expr {$name eq "guard_ring_n_w2p5_h0p65"}] "got $name"

set schematic [pumpcells::netlist guard_ring {kind n w 2.0 h 1.0}]
report guard_netlist_n [expr {[dict get $schematic ports] eq "VDD" && [dict get $schematic body] eq ""}] \
    "got $schematic"
set schematic [pumpcells::netlist guard_ring {kind p w 2.0 h 1.0}]
report guard_netlist_p [expr {[dict get $schematic ports] eq "VSS" && [dict get $schematic body] eq ""}] \
    "got $schematic"

# ==============================================================================
# The drawn ring is closed
# ==============================================================================

set pdiff  {hvpsubdiff hvpsubdiffcont}
set pmetal {metal1 hvpsubdiffcont}
set ndiff  {hvnsubdiff hvnsubdiffcont}
set nmetal {metal1 hvnsubdiffcont}

set cell [pumpcells::guard_ring {kind p w 2.0 h 1.0} $outdir]
set path [file join $outdir $cell.mag]
closed guard_closed_p_diff  $path $pdiff  {0 0 2.0 1.0}
closed guard_closed_p_metal $path $pmetal {0 0 2.0 1.0}
open_ring guard_box_wider  "*covers part of the box*" $path $pdiff {0 0 2.005 1.0}
open_ring guard_box_taller "*covers part of the box*" $path $pdiff {0 0 2.0 1.005}
open_ring guard_box_outside "*not inside a hole*" $path $pdiff {3.0 0 4.0 1.0}

set cell [pumpcells::guard_ring {kind n w 2.0 h 1.0} $outdir]
set path [file join $outdir $cell.mag]
closed guard_closed_n_diff  $path $ndiff  {0 0 2.0 1.0}
closed guard_closed_n_metal $path $nmetal {0 0 2.0 1.0}
closed guard_closed_n_well  $path nwell   {0 0 2.0 1.0}

# the check itself
open_ring guard_case_open "*not inside a hole*" $top/tests/cases/guard_ring_open.mag $pdiff {0 0 2.0 1.0}
open_ring guard_case_open_metal "*not inside a hole*" $top/tests/cases/guard_ring_open.mag $pmetal {0 0 2.0 1.0}
open_ring guard_case_island "*in 2 pieces*" $top/tests/cases/guard_ring_island.mag $pdiff {0 0 2.0 1.0}
closed guard_case_island_metal $top/tests/cases/guard_ring_island.mag $pmetal {0 0 2.0 1.0}
refused guard_case_missing "*no such file*" \
    {ring_fault $top/tests/cases/no_such_ring.mag $pdiff {0 0 2.0 1.0}}
refused guard_case_garbled "*unparsed rect 'rect -60 -60 460'*" \
    {ring_fault $top/tests/cases/guard_ring_garbled.mag $pdiff {0 0 2.0 1.0}}
refused guard_case_no_layer "*holds no rect of hvnsubdiff, hvnsubdiffcont*" \
    {ring_fault $top/tests/cases/guard_ring_island.mag $ndiff {0 0 2.0 1.0}}

# ==============================================================================
# Extraction in place of signoff's LVS
# ==============================================================================

# signoff refuses LVS on a schematic with no device, so each ring under test
# is extracted here and must give its one port and no device.
foreach {primitive params} $primitive_sizes {
    if {$primitive ne "guard_ring"} {
        continue
    }
    set cell [pumpcells::guard_ring $params $outdir]
    set port [dict get [pumpcells::netlist guard_ring $params] ports]
    set here [pwd]
    cd $outdir
    load $cell
    select top cell
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    cd $here
    set fd [open [file join $outdir $cell.spice] r]
    set text [read $fd]
    close $fd
    set devices [regexp -all -line {^[A-Za-z]} [regsub -all -line {^(\*|\.).*$} $text ""]]
    set header [regexp -line "^\\.subckt $cell $port\$" $text]
    report extract_$cell [expr {$header && $devices == 0}] \
        "ports or devices differ from the schematic: $text"
}

puts "done magic_params_guard"
quit -noprompt

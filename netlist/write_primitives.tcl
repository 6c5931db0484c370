# ------------------------------------------------------------------------------
# write_primitives.tcl   writes the SPICE schematics of the primitives
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set top  [file dirname $here]
lappend auto_path [file join $top magic pumpcells]
package require pumpcells
source [file join $top magic primitives.tcl]

set outdir [expr {[llength $argv] > 0 ? [lindex $argv 0] : $here}]
file mkdir $outdir

# A cell made of other primitives carries their subcircuits ahead of its own.
proc subcircuits {primitive params} {
    set schematic [pumpcells::netlist $primitive $params]
    set text ""
    if {[dict exists $schematic children]} {
        foreach {child child_params} [dict get $schematic children] {
            append text [subcircuits $child $child_params] \n
        }
    }
    set cell [pumpcells::cell_name $primitive $params]
    append text ".subckt $cell [dict get $schematic ports]\n"
    append text [dict get $schematic body] \n
    append text ".ends\n"
    return $text
}

foreach {primitive params} $primitive_sizes {
    set cell [pumpcells::cell_name $primitive $params]
    set fd [open [file join $outdir $cell.spice] w]
    puts $fd "* $cell"
    puts $fd "* written by netlist/write_primitives.tcl from magic/primitives.tcl"
    puts $fd ""
    puts -nonewline $fd [subcircuits $primitive $params]
    close $fd
    puts "written $cell"
}

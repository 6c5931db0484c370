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

proc write_cell {outdir cell ports body} {
    set fd [open [file join $outdir $cell.spice] w]
    puts $fd "* $cell"
    puts $fd "* written by netlist/write_primitives.tcl from magic/primitives.tcl"
    puts $fd ""
    puts $fd ".subckt $cell $ports"
    puts $fd $body
    puts $fd ".ends"
    close $fd
}

foreach {primitive params} $primitive_sizes {
    set cell [pumpcells::cell_name $primitive $params]
    set schematic [pumpcells::netlist $primitive $params]
    write_cell $outdir $cell [dict get $schematic ports] [dict get $schematic body]
    puts "written $cell"
}

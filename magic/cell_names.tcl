# ------------------------------------------------------------------------------
# cell_names.tcl   prints the cell name of every primitive size
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here pumpcells]
package require pumpcells
source [file join $here primitives.tcl]

foreach {primitive params} $primitive_sizes {
    puts [pumpcells::cell_name $primitive $params]
}

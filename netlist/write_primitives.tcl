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

proc um {value} {
    return "[string trimright [string trimright [format %.3f $value] 0] .]u"
}

proc write_cell {outdir cell ports body} {
    set fd [open [file join $outdir $cell.spice] w]
    puts $fd "* $cell"
    puts $fd "* written by netlist/write_primitives.tcl from magic/primitives.tcl"
    puts $fd ""
    puts $fd ".subckt $cell $ports"
    puts -nonewline $fd $body
    puts $fd ".ends"
    close $fd
}

foreach {primitive params} $primitive_sizes {
    set cell [pumpcells::cell_name $primitive $params]
    dict with params {}
    set size "w=[um $w] l=[um $l] ng=$nf m=1"
    switch -- $primitive {
        hv_switch_pair {
            write_cell $outdir $cell "TOP MID BOT G2 G3 ISO VSS" \
                "XMN2 MID G2 BOT VSS sg13_hv_nmos $size\nXMN3 TOP G3 MID MID sg13_hv_nmos $size\n"
        }
        hv_pmos_welltied {
            write_cell $outdir $cell "D G S W" \
                "XMP D G S W sg13_hv_pmos $size\n"
        }
    }
    puts "written $cell"
}

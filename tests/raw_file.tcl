# ------------------------------------------------------------------------------
# raw_file.tcl   ascii raw files of made-up waveforms for the bench tests
# ------------------------------------------------------------------------------

# Writes DIR/NAME.raw with the vectors given as name {values}. Time, if given,
# comes first and makes a transient plot, else an operating point; names of
# the form i(...) are currents, every other name a node voltage v(name).
proc raw_file {dir name vectors} {
    set names [dict keys $vectors]
    set points [llength [dict get $vectors [lindex $names 0]]]
    set plot [expr {[dict exists $vectors time] ? "Transient Analysis" : "Operating Point"}]
    lappend lines "Title: $name" "Date: none" "Plotname: $plot" "Flags: real"
    lappend lines "No. Variables: [llength $names]" "No. Points: $points" "Variables:"
    set index 0
    foreach vector $names {
        if {$vector eq "time"} {
            lappend lines "\t$index\ttime\ttime"
        } elseif {[string match i(*) $vector]} {
            lappend lines "\t$index\t$vector\tcurrent"
        } else {
            lappend lines "\t$index\tv($vector)\tvoltage"
        }
        incr index
    }
    lappend lines "Values:"
    for {set point 0} {$point < $points} {incr point} {
        set values [lmap vector $names {lindex [dict get $vectors $vector] $point}]
        lappend lines " $point\t[lindex $values 0]"
        foreach value [lrange $values 1 end] {
            lappend lines "\t$value"
        }
    }
    set path [file join $dir $name.raw]
    set fd [open $path w]
    puts $fd [join $lines \n]
    close $fd
    return $path
}

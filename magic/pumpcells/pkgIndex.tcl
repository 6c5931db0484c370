# ------------------------------------------------------------------------------
# pkgIndex.tcl   package index of the pumpcells layout library
# ------------------------------------------------------------------------------

# pumpcells.tcl holds the shared procedures and goes first; every other file
# is one primitive family.
package ifneeded pumpcells 0.1 [list apply {{dir} {
    source [file join $dir pumpcells.tcl]
    foreach file [lsort [glob -directory $dir *.tcl]] {
        if {[file tail $file] ni {pumpcells.tcl pkgIndex.tcl}} {
            source $file
        }
    }
}} $dir]

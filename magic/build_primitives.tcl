# ------------------------------------------------------------------------------
# build_primitives.tcl   draws every primitive size into a folder
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here pumpcells]
package require pumpcells
source [file join $here primitives.tcl]

set kit    [expr {[info exists env(PDK)] ? $env(PDK) : "ihp-sg13g2"}]
set outdir [expr {[info exists env(MAG_OUT)] ? $env(MAG_OUT) : "build/mag"}]
file mkdir $outdir

if {[catch {
    pumpcells::use_kit $kit
    foreach {primitive params} $primitive_sizes {
        set cell [pumpcells::$primitive $params $outdir]
        puts "drawn $cell"
    }
} message]} {
    puts stderr "build_primitives: $message"
    exit 1
}
quit -noprompt

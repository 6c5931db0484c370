# ------------------------------------------------------------------------------
# build_stage.tcl   draws the pump stage from its description
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here pumpcells]
package require pumpcells
source [file join $here .. xschem schematics.tcl]
source [file join $here pump_stage.tcl]

set kit    [expr {[info exists env(PDK)] ? $env(PDK) : "ihp-sg13g2"}]
set outdir [expr {[info exists env(MAG_OUT)] ? $env(MAG_OUT) : "build/mag"}]
set description [expr {[info exists env(STAGE)] ? $env(STAGE) : [file join $here .. xschem pump_stage.tcl]}]
file mkdir $outdir

if {[catch {
    pumpcells::use_kit $kit
    set drawn [pumpstage::draw $description $outdir]
    puts "drawn [dict get $drawn cell] [format %.2f [dict get $drawn width]] um x [format %.2f [dict get $drawn height]] um"
} message]} {
    puts stderr "build_stage: $message"
    exit 1
}
quit -noprompt

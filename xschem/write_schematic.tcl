# ------------------------------------------------------------------------------
# write_schematic.tcl   writes an xschem schematic and symbol from a description
# ------------------------------------------------------------------------------
#
# Usage: tclsh xschem/write_schematic.tcl DESCRIPTION OUTPUT.sch [OUTPUT.sym]
#
# A description is a Tcl script with three commands:
#
#   cell     pump_stage
#   ports    {EN in  VOUT out  VDD inout  VSS inout}
#   instance XMP1 hv_pmos_welltied_w30_l0p5_f3 {D A S VDD G G1 W A}
#
# ports lists each port with its direction (in, out or inout), in the order
# of the subcircuit. instance gives the instance name (X and a plain name),
# the cell and each pin of the cell's symbol with its net. The cells are the
# symbols in the folder of OUTPUT.sch (cells written here before, such as
# pump_stage for pulse_pump) and those in xschem/symbols (the primitives).
# Variables, loops and expressions of a safe Tcl interpreter may be used.
#
# An instance takes no parameter: a cell is repeated, never given m=. The
# description is refused, and nothing is written, for an unknown symbol, a
# pin that the symbol lacks, a pin left unconnected, an instance name used
# twice, a parameter on an instance, a line that does not parse and a port
# that no instance uses.

set here [file dirname [file normalize [info script]]]
source [file join $here schematics.tcl]

proc fail {message} {
    puts stderr "write_schematic: $message"
    exit 1
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh xschem/write_schematic.tcl DESCRIPTION OUTPUT.sch \[OUTPUT.sym\]"
}
lassign $argv description schematic symbol
if {[file extension $schematic] ne ".sch"} {
    fail "$schematic does not end in .sch"
}
if {$symbol eq ""} {
    set symbol [file rootname $schematic].sym
}

# ==============================================================================
# Description
# ==============================================================================

set primitives [file join $here symbols]
set directories [list [file dirname [file normalize $schematic]] $primitives]
if {[catch {schematics::read_description $description $directories} design]} {
    fail $design
}

set cell [dict get $design cell]
if {[file rootname [file tail $schematic]] ne $cell || [file rootname [file tail $symbol]] ne $cell} {
    fail "cell $cell must be written to $cell.sch and $cell.sym, because xschem names the subcircuit after the file"
}
if {[file exists [file join $primitives $cell.sym]]} {
    fail "cell $cell has the name of a primitive"
}
if {[dict exists $design symbols $cell]} {
    fail "cell $cell instantiates itself"
}

# ==============================================================================
# Schematic and symbol
# ==============================================================================

file mkdir [file dirname $schematic] [file dirname $symbol]
set note "written by xschem/write_schematic.tcl from [schematics::shown_path $description]"
schematics::write_schematic $schematic $design $note
schematics::write_symbol $symbol [dict get $design ports] $note
puts "written $schematic $symbol"

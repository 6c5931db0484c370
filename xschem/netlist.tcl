# ------------------------------------------------------------------------------
# netlist.tcl   netlists a schematic with xschem and checks the result
# ------------------------------------------------------------------------------
#
# Usage: tclsh xschem/netlist.tcl SCHEMATIC.sch OUTPUT_FOLDER
# writes OUTPUT_FOLDER/CELL.spice

set here [file dirname [file normalize [info script]]]
source [file join $here schematics.tcl]

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh xschem/netlist.tcl SCHEMATIC.sch OUTPUT_FOLDER"
}
set schematic [file normalize [lindex $argv 0]]
set outdir    [file normalize [lindex $argv 1]]
if {![file exists $schematic]} {
    fail "no schematic $schematic"
}
if {[auto_execok xschem] eq ""} {
    fail "xschem is not installed"
}
set cell [file rootname [file tail $schematic]]
set netlist [file join $outdir $cell.spice]
file mkdir $outdir
file delete $netlist

# ==============================================================================
# xschem
# ==============================================================================

# Symbols beside the schematic are found ahead of the project's.
set library [file dirname $schematic]
if {[info exists env(XSCHEM_USER_LIBRARY_PATH)] && $env(XSCHEM_USER_LIBRARY_PATH) ne ""} {
    append library : $env(XSCHEM_USER_LIBRARY_PATH)
}
set env(XSCHEM_USER_LIBRARY_PATH) $library
set env(PDK) ihp-sg13g2

# xschem keeps a recent_files list under HOME, which two runs at once (the
# faults of signoff build in parallel) corrupt, so each run has a HOME of
# its own, which also holds its temporary folders (xschemrc).
set home [file join [file normalize $outdir] .xschem_home_[pid]]
file mkdir $home
set saved_home [expr {[info exists env(HOME)] ? $env(HOME) : ""}]
set env(HOME) $home
set env(AALPRIM_XSCHEM_TMP) $home
set code [catch {
    exec timeout 300 xschem -r -n -s -q -x --rcfile [file join $here xschemrc] -o $outdir $schematic \
        </dev/null 2>@1
} output]
set env(HOME) $saved_home
file delete -force $home

# xschem can exit 0 with a symbol missing and its instance left out, so every
# line that it prints beyond the usual ones fails the run.
set usual {
    {^$}
    {^Using run time directory XSCHEM_SHAREDIR = }
    {^Sourcing \S+ init file$}
    {^MODELS_NGSPICE: }
    {^MODELS_XYCE: }
    {^Created \S+ dir with template xschemrc$}
}
set problems {}
if {$code} {
    lappend problems "xschem exited with an error"
}
foreach line [split $output \n] {
    set known 0
    foreach pattern $usual {
        if {[regexp $pattern $line]} {
            set known 1
            break
        }
    }
    if {!$known} {
        lappend problems "xschem: $line"
    }
}
if {![file exists $netlist]} {
    lappend problems "xschem wrote no $netlist"
}
if {[llength $problems] > 0} {
    file delete $netlist
    fail [join $problems \n]
}

# ==============================================================================
# Paths and checks
# ==============================================================================

# xschem writes the absolute paths of the schematics and symbols into
# comments. They are made relative to the project root, so that the netlist
# does not depend on where the project lies.
set text ""
foreach line [split [string trimright [schematics::read_text $netlist] \n] \n] {
    if {[regexp {^(\*\* s[cy][hm]_path: )(.*)$} $line -> key path]} {
        set line $key[schematics::shown_path $path]
    }
    append text $line \n
}

# Self-contained: each subcircuit used is defined once, here or by the kit,
# and no instance of an own subcircuit carries m= or another parameter.
if {[catch {schematics::kit_cells} kit_cells]} {
    file delete $netlist
    fail $kit_cells
}
set problems [schematics::netlist_problems $text $kit_cells]
if {[llength $problems] > 0} {
    file delete $netlist
    fail "[schematics::shown_path $schematic]: [join $problems "\n    "]"
}

schematics::write_text $netlist "* $cell\n* written by xschem through xschem/netlist.tcl\n$text"
puts "written $netlist"

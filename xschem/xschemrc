# ------------------------------------------------------------------------------
# xschemrc   xschem set-up of aalprim on the kit's own
# ------------------------------------------------------------------------------

# The machine's environment names another kit, and the kit's xschemrc reads
# PDK and PWD from the environment, so both are set before it is sourced.
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
}
if {![info exists ::env(PWD)]} {
    set ::env(PWD) [pwd]
}
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem names its temporary folder under /tmp with a random generator seeded
# by the second, so two runs started together (the faults of signoff build in
# parallel) pick the same names and one aborts. xschem/netlist.tcl gives each
# run a folder of its own.
if {[info exists ::env(AALPRIM_XSCHEM_TMP)]} {
    set XSCHEM_TMP_DIR $::env(AALPRIM_XSCHEM_TMP)
}

# ==============================================================================
# Project symbols and netlist
# ==============================================================================

set aalprim_xschem [file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :$aalprim_xschem/symbols
append XSCHEM_LIBRARY_PATH :$aalprim_xschem

# The top cell is written as a subcircuit, so that a bench or signoff can
# instantiate it.
set top_is_subckt 1
set netlist_dir   [file join [file dirname $aalprim_xschem] build netlist]

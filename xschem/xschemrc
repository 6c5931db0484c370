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

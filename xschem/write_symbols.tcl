# ------------------------------------------------------------------------------
# write_symbols.tcl   writes the xschem symbols of the primitives
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set top  [file dirname $here]
source [file join $here schematics.tcl]
lappend auto_path [file join $top magic pumpcells]
package require pumpcells
source [file join $top magic primitives.tcl]

set outdir [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $here symbols]}]
file mkdir $outdir

# ==============================================================================
# Subcircuits of every cell
# ==============================================================================

set cells {}
foreach {primitive params} $primitive_sizes {
    lappend cells [pumpcells::cell_name $primitive $params]
}

proc fail {message} {
    puts stderr "write_symbols: $message"
    exit 1
}

set blocks {}
foreach cell $cells {
    set path [file join $top netlist $cell.spice]
    if {![file exists $path]} {
        fail "no netlist/$cell.spice"
    }
    set text [schematics::read_text $path]
    set cell_blocks [schematics::spice_blocks $text]
    if {[lindex $cell_blocks end-1] ne $cell} {
        fail "netlist/$cell.spice does not end with the subcircuit $cell"
    }
    dict set texts $cell $text
    dict set blocks $cell $cell_blocks
}

proc own_block {cell} {
    return [lindex [dict get $::blocks $cell] end]
}

proc ports {cell} {
    set netlist [schematics::parse_netlist [own_block $cell]]
    return [dict get $netlist subckts $cell ports]
}

proc inout {ports} {
    return [concat {*}[lmap port $ports {list $port inout}]]
}

# ==============================================================================
# Leaf cells
# ==============================================================================

# The whole netlist file goes into spice_sym_def, which xschem writes once
# for each cell that a netlist uses. Characters that xschem substitutes or
# quotes in an attribute are refused in place of escaping them, so that the
# text stays as it is.
foreach cell $cells {
    if {[llength [dict get $blocks $cell]] != 2} continue
    set text [dict get $texts $cell]
    if {[regexp {[\\"{}@$]} $text character]} {
        fail "netlist/$cell.spice holds '$character', which xschem would substitute in spice_sym_def"
    }
    schematics::write_symbol [file join $outdir $cell.sym] [inout [ports $cell]] \
        "written by xschem/write_symbols.tcl from netlist/$cell.spice" $text
    puts "written $cell.sym"
}

# ==============================================================================
# Cells made of other primitives
# ==============================================================================

# Such a cell gets a schematic of its children in place of spice_sym_def.
# The children's symbols then define each child once, also where a netlist
# holds a child on its own or two cells share one.
foreach cell $cells {
    set cell_blocks [dict get $blocks $cell]
    if {[llength $cell_blocks] == 2} continue

    set children {}
    foreach {child block} [lrange $cell_blocks 0 end-2] {
        if {$child ni $cells || [llength [dict get $blocks $child]] != 2} {
            fail "netlist/$cell.spice defines $child, which is no leaf cell of magic/primitives.tcl"
        }
        if {$block ne [own_block $child]} {
            fail "netlist/$cell.spice defines $child otherwise than netlist/$child.spice"
        }
        dict set children $child [file join $outdir $child.sym]
    }

    set netlist [schematics::parse_netlist [own_block $cell]]
    if {[llength [dict get $netlist elements]] > 0} {
        fail "$cell holds devices beside its children: [lindex [dict get $netlist elements] 0]"
    }
    set instances {}
    foreach instance [dict get $netlist subckts $cell instances] {
        lassign $instance name nets child params
        if {![dict exists $children $child] || [llength $params] > 0} {
            fail "$cell holds '$name ... $child $params', which is no plain instance of a child"
        }
        set child_ports [ports $child]
        if {[llength $nets] != [llength $child_ports]} {
            fail "$name in $cell has [llength $nets] nets for the [llength $child_ports] ports of $child"
        }
        set pins {}
        foreach port $child_ports net $nets {
            lappend pins $port $net
        }
        lappend instances [list $name $child $pins]
    }

    set note "written by xschem/write_symbols.tcl from netlist/$cell.spice"
    set design [dict create cell $cell ports [inout [ports $cell]] instances $instances symbols $children]
    schematics::write_symbol [file join $outdir $cell.sym] [dict get $design ports] $note
    schematics::write_schematic [file join $outdir $cell.sch] $design $note
    puts "written $cell.sym $cell.sch"
}

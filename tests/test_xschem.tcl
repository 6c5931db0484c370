# ------------------------------------------------------------------------------
# test_xschem.tcl   symbols, schematic writer and xschem netlists
# ------------------------------------------------------------------------------

source [file join $top xschem schematics.tcl]

set xschem_work [file join $work xschem]
file mkdir $xschem_work

# xschem runs with HOME on an empty folder, as in CI.
proc xschem_netlist {schematic outdir} {
    global xschem_work
    set home [file join $xschem_work home[clock clicks]]
    file mkdir $home
    set saved [array get ::env HOME]
    set ::env(HOME) $home
    set code [catch {exec tclsh xschem/netlist.tcl $schematic $outdir 2>@1} output]
    unset ::env(HOME)
    array set ::env $saved
    if {$code} {
        error $output
    }
    return [file join $outdir [file rootname [file tail $schematic]].spice]
}

proc write_schematic {description schematic} {
    exec tclsh xschem/write_schematic.tcl $description $schematic 2>@1
}

# Differences between a description and the subcircuit of its cell in a
# netlist, instance by instance and pin by pin.
proc netlist_differences {design netlist} {
    set cell [dict get $design cell]
    if {![dict exists $netlist subckts $cell]} {
        return [list "no subcircuit $cell"]
    }
    set subckt [dict get $netlist subckts $cell]
    set differences {}
    set ports [dict keys [dict get $design ports]]
    if {[dict get $subckt ports] ne $ports} {
        lappend differences "ports '[dict get $subckt ports]', described '$ports'"
    }
    set found {}
    foreach instance [dict get $subckt instances] {
        lassign $instance name nets child params
        dict set found $name [list $nets $child $params]
    }
    foreach instance [dict get $design instances] {
        lassign $instance name child pins
        if {![dict exists $found $name]} {
            lappend differences "$name is missing"
            continue
        }
        lassign [dict get $found $name] nets netlisted params
        dict unset found $name
        if {$netlisted ne $child} {
            lappend differences "$name is a $netlisted, described $child"
            continue
        }
        if {[llength $params] > 0} {
            lappend differences "$name carries $params"
        }
        set order [dict keys [schematics::symbol_pins [dict get $design symbols $child]]]
        if {[llength $nets] != [llength $order]} {
            lappend differences "$name has [llength $nets] nets for [llength $order] pins"
            continue
        }
        foreach pin $order net $nets {
            if {[dict get $pins $pin] ne $net} {
                lappend differences "$name.$pin on $net, described [dict get $pins $pin]"
            }
        }
    }
    foreach name [dict keys $found] {
        lappend differences "$name is not described"
    }
    return $differences
}

# ==============================================================================
# Symbols of the primitives
# ==============================================================================

set fresh_symbols [file join $xschem_work symbols]
if {[catch {exec tclsh xschem/write_symbols.tcl $fresh_symbols 2>@1} output]} {
    result xschem:symbols:generate 0 $output
} else {
    result xschem:symbols:generate 1
    foreach path [lsort [glob -directory $fresh_symbols *]] {
        set name [file tail $path]
        set difference [schematics::compare_files $path [file join xschem symbols $name]]
        result xschem:symbols:$name [expr {$difference eq ""}] $difference
    }
    set extra {}
    foreach path [glob -nocomplain -directory xschem/symbols *] {
        if {![file exists [file join $fresh_symbols [file tail $path]]]} {
            lappend extra [file tail $path]
        }
    }
    result xschem:symbols:extra [expr {$extra eq ""}] "not written by xschem/write_symbols.tcl: $extra"
}

# Pin order exactly the subcircuit's port order, every pin on the grid
foreach {primitive params} $primitive_sizes {
    set cell [pumpcells::cell_name $primitive $params]
    set symbol [file join xschem symbols $cell.sym]
    if {![file exists $symbol]} {
        result xschem:pins:$cell 0 "no $symbol"
        continue
    }
    set netlist [schematics::parse_netlist [read_file [file join netlist $cell.spice]]]
    set ports [dict get $netlist subckts $cell ports]
    set pins [dict keys [schematics::symbol_pins $symbol]]
    set off_grid {}
    dict for {pin place} [schematics::pin_places $symbol] {
        lassign $place x y
        if {fmod($x, 10) != 0 || fmod($y, 10) != 0} {
            lappend off_grid $pin
        }
    }
    result xschem:pins:$cell [expr {$pins eq $ports && $off_grid eq ""}] \
        "pins '$pins' against ports '$ports', off the grid: '$off_grid'"
}

# ==============================================================================
# Toy cells, two levels
# ==============================================================================

# toy_top holds toy_cell twice and lv_nor2_d1, which lv_delay_nor_n4_d1_l0p5_c0
# inside toy_cell holds too, so lv_nor2_d1 must still be defined once.
set toy [file join $xschem_work toy]
file mkdir $toy
set toy_designs {}
set toy_netlist ""
if {[catch {
    foreach cell {toy_cell toy_top} {
        write_schematic tests/cases/xschem_$cell.tcl [file join $toy $cell.sch]
        dict set toy_designs $cell [schematics::read_description tests/cases/xschem_$cell.tcl \
            [list $toy [file join xschem symbols]]]
    }
    set toy_netlist [xschem_netlist [file join $toy toy_top.sch] [file join $toy netlist]]
} message]} {
    result xschem:toy:netlist 0 $message
} else {
    result xschem:toy:netlist 1
    set text [read_file $toy_netlist]
    set netlist [schematics::parse_netlist $text]
    dict for {cell design} $toy_designs {
        set differences [netlist_differences $design $netlist]
        result xschem:toy:$cell [expr {$differences eq ""}] [join $differences "; "]
    }

    set line "XP OUT IN VDD VDD hv_pmos_welltied_w4_l0p5_f1"
    result xschem:toy:literal_line [regexp -line "^$line\$" $text] "no line '$line' in $toy_netlist"

    set problems [schematics::netlist_problems $text [schematics::kit_cells]]
    result xschem:toy:self_contained [expr {$problems eq ""}] [join $problems "; "]

    set shared [llength [regexp -all -inline -line {^\.subckt lv_nor2_d1 } $text]]
    result xschem:toy:shared_child_once [expr {$shared == 1}] "lv_nor2_d1 defined $shared times"

    # A leaf's subcircuit is its netlist file, word for word
    set altered {}
    foreach cell {hv_pmos_welltied_w4_l0p5_f1 cmim_array_w2_l2_r1_c1 lv_nor2_d1 lv_delay_n4_d1_l0p5_c0} {
        if {[string first [read_file [file join netlist $cell.spice]] $text] < 0} {
            lappend altered $cell
        }
    }
    result xschem:toy:primitive_text [expr {$altered eq ""}] "not as in netlist/: $altered"
}

# ==============================================================================
# Faults that the comparison must catch
# ==============================================================================

# Copies the toy schematics, changes toy_cell.sch with the given command and
# returns the differences of the netlist from the toy_cell description.
proc toy_fault {name change} {
    global toy xschem_work toy_designs
    set folder [file join $xschem_work $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $toy *.sch *.sym] {
        file copy $path $folder
    }
    set path [file join $folder toy_cell.sch]
    set lines [split [string trimright [read_file $path] \n] \n]
    set lines [{*}$change $lines]
    set fd [open $path w]
    puts $fd [join $lines \n]
    close $fd
    set netlist [xschem_netlist [file join $folder toy_top.sch] [file join $folder netlist]]
    return [netlist_differences [dict get $toy_designs toy_cell] \
        [schematics::parse_netlist [read_file $netlist]]]
}

# Swaps the nets of the first two labels
proc swap_labels {lines} {
    set first [lsearch -regexp $lines {lab=}]
    set second [lsearch -start [expr {$first + 1}] -regexp $lines {lab=}]
    regexp {lab=(\S+)\}$} [lindex $lines $first] -> net_first
    regexp {lab=(\S+)\}$} [lindex $lines $second] -> net_second
    if {$net_first eq $net_second} {
        error "the first two labels of toy_cell are both on $net_first"
    }
    lset lines $first [string map [list lab=$net_first lab=$net_second] [lindex $lines $first]]
    lset lines $second [string map [list lab=$net_second lab=$net_first] [lindex $lines $second]]
    return $lines
}

proc drop_label {lines} {
    return [lreplace $lines [lsearch -regexp $lines {lab_pin}] [lsearch -regexp $lines {lab_pin}]]
}

foreach {name change} {swapped_pin swap_labels dropped_label drop_label} {
    if {$toy_netlist eq ""} {
        result xschem:fault:$name 0 "no toy netlist to change"
    } elseif {[catch {toy_fault $name $change} differences]} {
        result xschem:fault:$name 0 $differences
    } else {
        result xschem:fault:$name [expr {$differences ne ""}] "the comparison found no difference"
    }
}

# A symbol that xschem cannot find leaves the instance out, and xschem still
# exits 0, so netlist.tcl must fail on its message.
proc missing_symbol {lines} {
    set index [lsearch -regexp $lines {^C \{cmim_array_w2_l2_r1_c1\.sym\}}]
    lset lines $index [string map {cmim_array_w2_l2_r1_c1 cmim_array_w3_l3_r1_c1} [lindex $lines $index]]
    return $lines
}
if {$toy_netlist eq ""} {
    result xschem:fault:missing_symbol 0 "no toy netlist to change"
} else {
    set caught [catch {toy_fault missing_symbol missing_symbol} message]
    result xschem:fault:missing_symbol [expr {$caught && [string match "*cmim_array_w3_l3_r1_c1*" $message]}] \
        "netlist.tcl did not fail on a missing symbol: $message"
}

# Without PDK_ROOT the kit's xschemrc cannot be read, which must fail.
if {$toy_netlist ne ""} {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set caught [catch {xschem_netlist [file join $toy toy_top.sch] [file join $xschem_work no_kit]} message]
    set env(PDK_ROOT) $saved
    result xschem:fault:no_pdk_root [expr {$caught && [string match "*PDK_ROOT is not set*" $message]}] \
        "netlist.tcl ran without PDK_ROOT: $message"
}

# ==============================================================================
# Descriptions that the writer refuses
# ==============================================================================

set refused [file join $xschem_work refused]
file mkdir $refused
foreach {case expected} {
    unknown_symbol "xschem_unknown_symbol.tcl:9: instance XQ: unknown symbol cmim_array_w3_l3_r1_c1"
    unknown_pin    "instance XC: cmim_array_w2_l2_r1_c1 has no pin BULK"
    open_pin       "instance XP: pin W of hv_pmos_welltied_w4_l0p5_f1 is left unconnected"
    name_twice     "xschem_name_twice.tcl:9: instance XC is used twice"
    multiplier     "instance XC: 'm=2' is a parameter"
    parameter      "instance XC: 'w=4u' is a parameter"
    unbalanced     "xschem_unbalanced.tcl:8: unbalanced braces or quotes"
    misspelt       "xschem_misspelt.tcl:9: invalid command name \"instanse\""
    unused_port    "port B is used by no instance"
    missing        "description tests/cases/xschem_missing.tcl does not exist"
} {
    set schematic [file join $refused refused.sch]
    file delete $schematic [file rootname $schematic].sym
    set code [catch {write_schematic tests/cases/xschem_$case.tcl $schematic} output]
    set written [expr {[file exists $schematic] || [file exists [file rootname $schematic].sym]}]
    result xschem:refuse:$case [expr {$code && [string first $expected $output] >= 0 && !$written}] \
        "expected a refusal with '$expected', got exit $code, files written $written: $output"
}

# ==============================================================================
# Netlists that are not self-contained
# ==============================================================================

set kit_cells [schematics::kit_cells]
foreach {case expected} {
    clean      ""
    multiplier "X1 in toy carries 'm=2' on own subcircuit cell_a"
    undefined  "X2 in toy uses cell_b, which neither the netlist nor the kit defines"
    ideal      "'C1 A B 1p' is no subcircuit instance"
    include    "'.include cell_b.spice' is not allowed"
    duplicate  "subcircuit cell_a is defined more than once"
} {
    set problems [schematics::netlist_problems [read_file tests/cases/xschem_netlist_$case.spice] $kit_cells]
    if {$expected eq ""} {
        result xschem:self_contained:$case [expr {$problems eq ""}] [join $problems "; "]
    } else {
        result xschem:self_contained:$case \
            [expr {[llength $problems] == 1 && [string first $expected [lindex $problems 0]] == 0}] \
            "expected '$expected', found: [join $problems "; "]"
    }
}

# ==============================================================================
# Stale committed files
# ==============================================================================

set stale [file join $xschem_work stale]
file mkdir $stale
if {$toy_netlist eq ""} {
    result xschem:stale 0 "no toy netlist"
} else {
    set committed [file join $stale toy_top.spice]
    file copy -force $toy_netlist $committed
    set same [schematics::compare_files $toy_netlist $committed]

    set text [read_file $toy_netlist]
    set fd [open $committed w]
    puts -nonewline $fd [string map {"XT1 EN N1 VDD VSS toy_cell" "XT1 N1 EN VDD VSS toy_cell"} $text]
    close $fd
    set swapped [schematics::compare_files $toy_netlist $committed]

    file delete $committed
    set missing [schematics::compare_files $toy_netlist $committed]
    result xschem:stale [expr {$same eq "" && [string match "*line 6:*" $swapped] && $missing ne ""}] \
        "equal: '$same', swapped pins: '$swapped', missing: '$missing'"
}

# ==============================================================================
# Committed schematics, symbols and netlists of the Makefile's cells
# ==============================================================================

if {![regexp -line {^SCHEMATIC_CELLS\s*=(.*)$} [read_file Makefile] -> schematic_cells]} {
    result xschem:committed 0 "no SCHEMATIC_CELLS in the Makefile"
    set schematic_cells {}
}
set fresh [file join $xschem_work fresh]
file mkdir $fresh
foreach cell $schematic_cells {
    set description [file join xschem $cell.tcl]
    set committed [list [file join xschem $cell.sch] [file join xschem $cell.sym] [file join netlist $cell.spice]]
    if {![file exists $description]} {
        set present {}
        foreach path $committed {
            if {[file exists $path]} {lappend present $path}
        }
        if {$present ne ""} {
            result xschem:committed:$cell 0 "$present committed without a description $description"
        } else {
            result xschem:committed:$cell 0 "the Makefile lists $cell, which has no description $description"
        }
        continue
    }
    if {[catch {write_schematic $description [file join $fresh $cell.sch]} output]} {
        result xschem:schematic:$cell 0 $output
    } else {
        set differences {}
        foreach extension {sch sym} {
            set difference [schematics::compare_files [file join $fresh $cell.$extension] \
                [file join xschem $cell.$extension]]
            if {$difference ne ""} {lappend differences $difference}
        }
        result xschem:schematic:$cell [expr {$differences eq ""}] [join $differences "; "]
    }
    if {![file exists [file join xschem $cell.sch]]} {
        result xschem:netlist:$cell 0 "no xschem/$cell.sch"
    } elseif {[catch {xschem_netlist [file join xschem $cell.sch] [file join $xschem_work netlist]} netlist]} {
        result xschem:netlist:$cell 0 $netlist
    } else {
        set difference [schematics::compare_files $netlist [file join netlist $cell.spice]]
        result xschem:netlist:$cell [expr {$difference eq ""}] $difference
    }
}

# ==============================================================================
# Committed well-junction include of the pump schematic
# ==============================================================================

# make schematics writes it beside the netlist; the benches include it
set pump_wells [file join $xschem_work pulse_pump_wells.spice]
if {[catch {exec tclsh checks/schematic_wells.tcl -ground VSS -instance "xdut en vout vdd 0 pulse_pump" \
        netlist/pulse_pump.spice pulse_pump netlist/wells $pump_wells 2>@1} output]} {
    result xschem:pump_wells 0 $output
} else {
    set difference [schematics::compare_files $pump_wells netlist/pulse_pump_wells.spice]
    result xschem:pump_wells [expr {$difference eq ""}] $difference
}

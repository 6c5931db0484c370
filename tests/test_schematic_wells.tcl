# ------------------------------------------------------------------------------
# test_schematic_wells.tcl   well include of a schematic netlist
# ------------------------------------------------------------------------------

set swells_work [file join $work schematic_wells]
set swells_cases [file join $swells_work cases]
file mkdir $swells_cases

# The toy netlists include the primitives by file name, so the cases run in a
# folder that holds them and the primitives' committed netlists side by side.
foreach path [glob tests/cases/schematic_wells_*] {
    file copy -force $path $swells_cases
}
foreach cell {hv_switch_pair_w5_l0p6_f1 hv_pmos_welltied_w4_l0p5_f1 lv_delay_nor_n4_d1_l0p5_c0} {
    file copy -force [file join netlist $cell.spice] $swells_cases
}

set swells_bench "xdut en_in out vdd_sup 0 toy_pump"

# Runs checks/schematic_wells.tcl; returns the exit code and what it printed.
proc swells_run {args} {
    set code [catch {exec tclsh checks/schematic_wells.tcl {*}$args 2>@1} output]
    return [list $code $output]
}

# Instance lines of an include as a dict: name -> {cell nets}.
proc swells_instances {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(xwells_\S+) (.*) (\S+)_wells$} $line -> name nets cell]} {
            if {[dict exists $found $name]} {
                error "instance $name appears twice"
            }
            dict set found $name [list $cell $nets]
        }
    }
    return $found
}

# Fails unless the include holds exactly the expected instances, each on its
# nets and with the comment that names its path, cell and pins.
proc swells_compare {text expected} {
    set found [swells_instances $text]
    foreach path [dict keys $expected] {
        lassign [dict get $expected $path] cell ports nets
        set name xwells_[string map {. _} $path]
        if {![dict exists $found $name]} {
            error "no diodes for $path"
        }
        if {[dict get $found $name] ne [list $cell $nets]} {
            error "$path: [dict get $found $name] in place of $cell on $nets"
        }
        set pins [join [lmap port $ports net $nets {string cat $port = $net}] { }]
        if {![regexp -line "^\\* [string map {. \\.} $path]  $cell\\n\\*   pins    [string map {. \\.} $pins]$" $text]} {
            error "$path: no comment with its cell and pins $pins"
        }
    }
    foreach name [dict keys $found] {
        if {$name ni [lmap path [dict keys $expected] {string cat xwells_ [string map {. _} $path]}]} {
            error "unexpected instance $name"
        }
    }
}

# Capacitance within 1%, far inside a factor of 2.
proc swells_cap_agree {what included alone} {
    ratio_agree $what $included $alone 0.99 1.01
}

# ==============================================================================
# Expected nets of the toy pump
# ==============================================================================

set swells_pair  hv_switch_pair_w5_l0p6_f1
set swells_pmos  hv_pmos_welltied_w4_l0p5_f1
set swells_nor   lv_delay_nor_n4_d1_l0p5_c0
set swells_expected [dict create \
    xdut.xs1.xsgnd [list $swells_pair {MID ISO SUB} {xdut.xs1.m1 xdut.xs1.m1 0}] \
    xdut.xs1.xdrv  [list $swells_pair {MID ISO SUB} {xdut.xs1.m2 vdd_sup 0}] \
    xdut.xs1.xmp   [list $swells_pmos {W SUB}       {xdut.xs1.nw 0}] \
    xdut.xs1.xnor  [list $swells_nor  {VDD SUB}     {vdd_sup 0}] \
    xdut.xs2.xsgnd [list $swells_pair {MID ISO SUB} {xdut.xs2.m1 xdut.xs2.m1 0}] \
    xdut.xs2.xdrv  [list $swells_pair {MID ISO SUB} {xdut.xs2.m2 xdut.a1 0}] \
    xdut.xs2.xmp   [list $swells_pmos {W SUB}       {xdut.xs2.nw 0}] \
    xdut.xs2.xnor  [list $swells_nor  {VDD SUB}     {vdd_sup 0}] \
]

# ==============================================================================
# Nets of the toy pump and of a moved tie
# ==============================================================================

# Writes the include of one case and compares it with the expected nets;
# returns the include's path.
proc swells_case {name expected args} {
    global swells_work
    set out [file join $swells_work $name.spice]
    lassign [swells_run {*}$args $out] code output
    if {$code != 0 || ![file exists $out]} {
        result schematic_wells:$name 0 "the script failed: $output"
    } elseif {[catch {swells_compare [read_file $out] $expected} message]} {
        result schematic_wells:$name 0 $message
    } else {
        result schematic_wells:$name 1
    }
    return $out
}

set swells_toy [swells_case toy $swells_expected -instance $swells_bench \
    [file join $swells_cases schematic_wells_toy.spice] toy_pump netlist/wells]

# xs1.xsgnd's isolation well moves from its mid node to the stage's A, which
# is a1 in xs1 and o1 in xs2, and nothing else moves
set swells_moved_expected $swells_expected
dict set swells_moved_expected xdut.xs1.xsgnd [list $swells_pair {MID ISO SUB} {xdut.xs1.m1 xdut.a1 0}]
dict set swells_moved_expected xdut.xs2.xsgnd [list $swells_pair {MID ISO SUB} {xdut.xs2.m1 xdut.o1 0}]
swells_case moved_tie $swells_moved_expected -instance $swells_bench \
    [file join $swells_cases schematic_wells_moved.spice] toy_pump netlist/wells

result schematic_wells:moved_differs \
    [expr {[file exists $swells_toy] && [catch {swells_compare [read_file $swells_toy] $swells_moved_expected}]}] \
    "the include of the toy passed as that of the moved tie"

# default testbench line, xdut on the top's own port names
set plain_expected [dict map {path entry} $swells_expected {
    lset entry 2 [string map {vdd_sup vdd} [lreplace [lindex $entry 2] end end vss]]
}]
set plain [swells_case default_instance $plain_expected \
    [file join $swells_cases schematic_wells_toy.spice] toy_pump netlist/wells]
result schematic_wells:default_header \
    [expr {[file exists $plain] && [regexp -line {^\* testbench xdut EN VOUT VDD VSS toy_pump$} [read_file $plain]]}] \
    "the include does not name the default testbench line"

# the toy stage twice on a netlist's own top level, ground on gnd
set deck_expected [dict create \
    xa.xsgnd [list $swells_pair {MID ISO SUB} {xa.m1 xa.m1 0}] \
    xa.xdrv  [list $swells_pair {MID ISO SUB} {xa.m2 vpwr 0}] \
    xa.xmp   [list $swells_pmos {W SUB}       {xa.nw 0}] \
    xa.xnor  [list $swells_nor  {VDD SUB}     {vpwr 0}] \
    xb.xsgnd [list $swells_pair {MID ISO SUB} {xb.m1 xb.m1 0}] \
    xb.xdrv  [list $swells_pair {MID ISO SUB} {xb.m2 a 0}] \
    xb.xmp   [list $swells_pmos {W SUB}       {xb.nw 0}] \
    xb.xnor  [list $swells_nor  {VDD SUB}     {vpwr 0}]]
swells_case toplevel $deck_expected -toplevel -ground gnd \
    [file join $swells_cases schematic_wells_deck.spice] deck netlist/wells

# ==============================================================================
# Inner node names in ngspice
# ==============================================================================

# By hand, with the loads on x1.x2.n2 (1 kOhm) and x1.n1 (1 MOhm):
#   2 = 3 n2 - n1 and n2 = 1.501 n1, so n1 = 2 / 3.503 and n2 = 1.501 n1.
# Loads that do not reach the inner nodes leave 1.0 V and 1.5 V.
proc swells_names_test {} {
    global swells_work
    set run [file join $swells_work names]
    file mkdir $run
    file copy -force tests/cases/schematic_wells_names.sp $run
    set output [ngspice_in $run schematic_wells_names.sp]
    set n1 [expr {2.0 / 3.503}]
    set n2 [expr {1.501 * $n1}]
    ratio_agree "x1.n1" [op_figure $output inner_n1_v] $n1 0.999 1.001
    ratio_agree "x1.x2.n2" [op_figure $output inner_n2_v] $n2 0.999 1.001
    return [format "x1.n1 %s V, x1.x2.n2 %s V (hand %.4f V, %.4f V)" \
        [op_figure $output inner_n1_v] [op_figure $output inner_n2_v] $n1 $n2]
}

if {[catch {swells_names_test} message]} {
    result schematic_wells:ngspice_names 0 $message
} else {
    result schematic_wells:ngspice_names 1
    puts "        $message"
}

# ==============================================================================
# Capacitance on inner nets in ngspice
# ==============================================================================

# Runs the toy deck with an include; returns {nw m1 a1} as the include adds
# them and {nw m1 a1} of the same wells alone.
proc swells_cap_run {name include} {
    global swells_work swells_cases
    set run [file join $swells_work $name]
    file mkdir $run
    foreach file {schematic_wells_toy.spice schematic_wells_cap.sp hv_switch_pair_w5_l0p6_f1.spice
            hv_pmos_welltied_w4_l0p5_f1.spice lv_delay_nor_n4_d1_l0p5_c0.spice} {
        file copy -force [file join $swells_cases $file] $run
    }
    set fd [open [file join $run toy_wells.spice] w]
    puts -nonewline $fd $include
    close $fd
    set output [ngspice_in $run schematic_wells_cap.sp]
    set included [lmap net {nw m1 a1} {op_figure $output include_${net}_ff}]
    set alone [lmap net {nw m1 a1} {op_figure $output alone_${net}_ff}]

    # A source that missed the inner net would sit on a node of its own with
    # the include's diode and nothing else, and the comparison would still
    # pass; the devices' own capacitance on the bare copy shows that it did not.
    foreach net {nw m1 a1} {
        set bare [op_figure $output bare_${net}_ff]
        if {![string is double -strict $bare] || $bare < 1.0} {
            error "$net of the copy without wells holds $bare fF, so the source is not on the inner net"
        }
    }
    return [list $included $alone]
}

proc swells_cap_test {text} {
    lassign [swells_cap_run cap $text] included alone
    set report {}
    foreach net {nw m1 a1} value $included reference $alone {
        swells_cap_agree "$net: fF that the include adds against the wells alone" $value $reference
        lappend report [format "%s %.3f fF (alone %.3f fF)" $net $value $reference]
    }

    # the same include with xs2.xmp's diode repeated, its diode on xs1's
    # n-well, and xs2.xdrv's MID and ISO exchanged; each must be refused
    set doubled [string map {
        "xwells_xdut_xs2_xmp xdut.xs2.nw 0 "
        "xwells_xdut_xs2_xmp xdut.xs2.nw 0 hv_pmos_welltied_w4_l0p5_f1_wells\nxtwice xdut.xs2.nw 0 "
    } $text]
    set elsewhere [string map {"xwells_xdut_xs2_xmp xdut.xs2.nw " "xwells_xdut_xs2_xmp xdut.xs1.nw "} $text]
    set exchanged [string map {"xwells_xdut_xs2_xdrv xdut.xs2.m2 xdut.a1 " "xwells_xdut_xs2_xdrv xdut.a1 xdut.xs2.m2 "} $text]
    foreach {name mutant index} [list doubled $doubled 0 elsewhere $elsewhere 0 exchanged $exchanged 2] {
        if {$mutant eq $text} {
            error "the $name include could not be made from the toy's include"
        }
        lassign [swells_cap_run cap_$name $mutant] included alone
        set value [lindex $included $index]
        set reference [lindex $alone $index]
        if {![catch {swells_cap_agree $name $value $reference}]} {
            error "the $name include passed ($value fF against $reference fF)"
        }
        lappend report [format "%s %.3f fF" $name $value]
    }
    return [join $report {, }]
}

if {![file exists $swells_toy]} {
    result schematic_wells:capacitance 0 "no include of the toy"
} elseif {[catch {swells_cap_test [read_file $swells_toy]} message]} {
    result schematic_wells:capacitance 0 $message
} else {
    result schematic_wells:capacitance 1
    puts "        $message"
}

# ==============================================================================
# Refusals
# ==============================================================================

# Each case must fail with its message and leave no include behind.
proc swells_refusal {name pattern args} {
    global swells_work
    set out [file join $swells_work refused_$name.spice]
    set fd [open $out w]
    puts $fd "* stale include"
    close $fd
    lassign [swells_run {*}$args $out] code output
    set ok [expr {$code != 0 && [string match $pattern $output] && ![file exists $out]}]
    result schematic_wells:$name $ok "exit $code, include left: [file exists $out], messages: $output"
}

set refusals [file join $swells_cases schematic_wells_refusals.spice]
foreach {name top_cell pattern} {
    unknown_cell      top_unknown      "*line 45: unknown subcircuit toy_switch (instance xdut.x2 in top_unknown)*"
    kit_device        top_kit_device   "*line 50: unknown subcircuit sg13_hv_pmos (instance xdut.xm1 in top_kit_device)*"
    bare_device       top_bare_device  "*line 55: device m1 in top_bare_device lies outside every primitive*"
    no_well_include   top_no_include   "*line 60: hv_switch_pair_w7_l0p6_f1 of xdut.x2 holds devices but has no well include*"
    port_lacking      top_port         "*port VDD of lv_nor2_d2_wells is no pin of lv_nor2_d2*"
    pin_count         top_pins         "*line 70: xdut.x2 gives 6 nets to hv_switch_pair_w5_l0p6_f1, which has 7 pins*"
    recursion         top_loop         "*loop_a instantiates itself through top_loop > loop_a > loop_b > loop_a*"
    m_on_stage        top_m_stage      "*line 79: m=2 on xdut.x1 of own subcircuit good_stage*"
    m_on_primitive    top_m_primitive  "*line 84: m=1 on xdut.x2 of own subcircuit hv_pmos_welltied_w4_l0p5_f1*"
    primitive_params  top_params       "*line 89: parameters w on primitive instance xdut.x2*"
    no_primitive      top_empty        "*no primitive instance below top_empty*"
    no_top            top_absent       "*no .subckt top_absent in *schematic_wells_refusals.spice*"
} {
    swells_refusal $name $pattern -instance "xdut A VSS $top_cell" $refusals $top_cell netlist/wells
}

foreach {name pattern} {
    garbled          "*schematic_wells_garbled.spice line 7: cannot parse '?? A VSS 1k'*"
    unclosed         "*schematic_wells_unclosed.spice: .subckt toy_top has no .ends*"
    continuation     "*schematic_wells_continuation.spice line 4: continuation line with no line to continue*"
    twice            "*schematic_wells_twice.spice line 10: .subckt hv_pmos_welltied_w4_l0p5_f1 is defined again with other contents*"
    include_missing  "*cannot read netlist *schematic_wells_nowhere.spice (included at *schematic_wells_include_missing.spice line 5)*"
    include_self     "*schematic_wells_include_self.spice includes itself*"
} {
    swells_refusal $name $pattern [file join $swells_cases schematic_wells_$name.spice] toy_top netlist/wells
}

swells_refusal garbled_wells "*schematic_wells_badwells/hv_pmos_welltied_w4_l0p5_f1.spice line 5: .subckt hv_pmos_welltied_w4_l0p5_f1_well in place of hv_pmos_welltied_w4_l0p5_f1_wells*" \
    -instance "xdut A VSS top_pmos" $refusals top_pmos tests/cases/schematic_wells_badwells

set toy [file join $swells_cases schematic_wells_toy.spice]
swells_refusal missing_netlist "*cannot read netlist tests/cases/schematic_wells_absent.spice*" \
    tests/cases/schematic_wells_absent.spice toy_pump netlist/wells
swells_refusal binary_netlist "*schematic_wells_binary.spice is not a SPICE netlist (binary content)*" \
    tests/cases/schematic_wells_binary.spice toy_pump netlist/wells
swells_refusal no_wells_folder "*no folder of well includes tests/cases/nowells*" \
    $toy toy_pump tests/cases/nowells
swells_refusal ground_not_port "*ground port GND is no port of toy_pump (EN VOUT VDD VSS)*" \
    -ground GND $toy toy_pump netlist/wells
swells_refusal bench_other_cell "*-instance 'xdut a b c d toy_stage' instantiates toy_stage, not toy_pump*" \
    -instance "xdut a b c d toy_stage" $toy toy_pump netlist/wells
swells_refusal bench_net_count "*gives 3 nets to toy_pump, which has 4 ports*" \
    -instance "xdut a b c toy_pump" $toy toy_pump netlist/wells
swells_refusal bench_m "*m=2 on xdut of own subcircuit toy_pump*" \
    -instance "xdut a b c d toy_pump m=2" $toy toy_pump netlist/wells
swells_refusal toplevel_ground "*ground net VSS is no net of the top level*" \
    -toplevel [file join $swells_cases schematic_wells_deck.spice] deck netlist/wells

# an include path that names an input must leave the input alone
set guard [file join $swells_work guard.spice]
file copy -force $toy $guard
lassign [swells_run $guard toy_pump netlist/wells $guard] code output
result schematic_wells:guard_netlist \
    [expr {$code != 0 && [string match "*would replace the netlist*" $output] && [file exists $guard]}] \
    "exit $code, netlist left: [file exists $guard], messages: $output"
lassign [swells_run $toy toy_pump netlist/wells $swells_work] code output
result schematic_wells:guard_folder \
    [expr {$code != 0 && [string match "*is a folder*" $output] && [file isdirectory $swells_work]}] \
    "exit $code, messages: $output"

lassign [swells_run $toy toy_pump netlist/wells] code output
result schematic_wells:usage [expr {$code != 0 && [string match "*usage: tclsh checks/schematic_wells.tcl*" $output]}] \
    "a run without its output file did not fail with its usage (exit $code)"

# ==============================================================================
# The comparison itself
# ==============================================================================

result schematic_wells:cap_high_inside [expr {![catch {swells_cap_agree c 11.49 11.39}]}] "0.9% high was refused"
result schematic_wells:cap_high_past   [catch {swells_cap_agree c 11.51 11.39}] "1.1% high was accepted"
result schematic_wells:cap_low_inside  [expr {![catch {swells_cap_agree c 11.29 11.39}]}] "0.9% low was refused"
result schematic_wells:cap_low_past    [catch {swells_cap_agree c 11.26 11.39}] "1.1% low was accepted"
result schematic_wells:cap_factor_two  [catch {swells_cap_agree c 22.78 11.39}] "a factor of 2 was accepted"
result schematic_wells:cap_none        [catch {swells_cap_agree c 0.0 11.39}] "no diode was accepted"
result schematic_wells:cap_garbled     [catch {swells_cap_agree c nan 11.39}] "a capacitance of nan was compared"

set one [dict create xdut.xs1.xmp [list $swells_pmos {W SUB} {xdut.xs1.nw 0}]]
set text "* xdut.xs1.xmp  $swells_pmos\n*   pins    W=xdut.xs1.nw SUB=0\nxwells_xdut_xs1_xmp xdut.xs1.nw 0 ${swells_pmos}_wells\n"
result schematic_wells:compare_one     [expr {![catch {swells_compare $text $one}]}] "a matching include was refused"
result schematic_wells:compare_extra   [catch {swells_compare "${text}xwells_xdut_xs9_xmp xdut.xs9.nw 0 ${swells_pmos}_wells\n" $one}] \
    "an unexpected instance was accepted"
result schematic_wells:compare_net     [catch {swells_compare [string map {"xdut.xs1.nw 0 hv" "xdut.xs2.nw 0 hv"} $text] $one}] \
    "an instance on another net was accepted"
result schematic_wells:compare_comment [catch {swells_compare [string map {"W=xdut.xs1.nw" "W=xdut.xs2.nw"} $text] $one}] \
    "a comment with other nets was accepted"
result schematic_wells:compare_twice   [catch {swells_compare "$text[lindex [split $text \n] 2]\n" $one}] \
    "an instance written twice was accepted"

# ------------------------------------------------------------------------------
# magic_params_lv.tcl   lv delay cell and NOR checks, run in Magic batch mode
# ------------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top magic pumpcells]
package require pumpcells

set outdir $env(TEST_OUT)
file mkdir $outdir
pumpcells::use_kit ihp-sg13g2

source [file join $top tests magic_harness.tcl]

# Ports of a schematic that have no metal label in the saved top cell.
proc unlabelled {primitive params} {
    global outdir
    set cell [pumpcells::cell_name $primitive $params]
    set fd [open [file join $outdir $cell.mag] r]
    set text [read $fd]
    close $fd
    set missing {}
    foreach port [dict get [pumpcells::netlist $primitive $params] ports] {
        if {![regexp -line "^rlabel metal\[1-7\] \[-0-9 \]+ $port\$" $text]} {
            lappend missing $port
        }
    }
    return $missing
}

# A draw that must pass and label every port on metal.
proc drawn_labelled {name primitive params} {
    global outdir
    if {[catch {pumpcells::$primitive $params $outdir} cell]} {
        report $name 0 "refused: $cell"
        return
    }
    set missing [unlabelled $primitive $params]
    report $name [expr {$missing eq ""}] "ports not labelled on metal: $missing"
}

# The ng of one instance in a schematic.
proc fingers_of {schematic instance} {
    if {![regexp -line "^$instance \[^\n\]* ng=(\\d+) m=1\$" [dict get $schematic body] -> ng]} {
        error "no instance $instance"
    }
    return $ng
}

proc equal {name got expected} {
    report $name [expr {$got eq $expected}] "got '$got', expected '$expected'"
}

set delay {stages 4 drive 2 lp 2.0 load 1.0}

# ==============================================================================
# Keys
# ==============================================================================

refused lv_missing_load "*missing parameter 'load'*" \
    {pumpcells::lv_delay {stages 4 drive 2 lp 2.0} $outdir}
refused lv_missing_stages "*missing parameter 'stages'*" \
    {pumpcells::lv_delay_nor {drive 2 lp 2.0 load 1.0} $outdir}
refused lv_nor_missing_drive "*missing parameter 'drive'*" \
    {pumpcells::lv_nor2 {} $outdir}
refused lv_unknown_key "*unknown parameter 'wp' (known: stages, drive, lp, load, edge)*" \
    {pumpcells::lv_delay {stages 4 drive 2 lp 2.0 load 1.0 wp 0.3} $outdir}
refused lv_nor_unknown_key "*unknown parameter 'stages' (known: drive)*" \
    {pumpcells::lv_nor2 {drive 2 stages 4} $outdir}
refused lv_not_dict "*parameters are not a dict*" \
    {pumpcells::lv_delay {stages 4 drive} $outdir}
refused lv_garbled_lp "*'lp' is not a number: '2.0um'*" \
    {pumpcells::lv_delay {stages 4 drive 2 lp 2.0um load 1.0} $outdir}
refused lv_garbled_stages "*'stages' is not a whole number: '4.0'*" \
    {pumpcells::lv_delay_nor {stages 4.0 drive 2 lp 2.0 load 1.0} $outdir}
refused lv_nor_garbled_drive "*'drive' is not a whole number: 'x4'*" \
    {pumpcells::lv_nor2 {drive x4} $outdir}
refused lv_load_off_grid "*'load' = 1.002 um is off the 0.005 um grid*" \
    {pumpcells::lv_delay {stages 4 drive 2 lp 2.0 load 1.002} $outdir}

# ==============================================================================
# Ranges
# ==============================================================================

refused lv_stages_odd "*'stages' = 5 is odd*" \
    {pumpcells::lv_delay {stages 5 drive 2 lp 2.0 load 1.0} $outdir}
refused lv_stages_odd_combined "*'stages' = 3 is odd*" \
    {pumpcells::lv_delay_nor {stages 3 drive 1 lp 0.5 load 0.0} $outdir}
refused lv_stages_below "*'stages' = 1 is below its least value 2*" \
    {pumpcells::lv_delay_name {stages 1 drive 1 lp 0.5 load 0.0}}
refused lv_stages_above "*'stages' = 13 is above its greatest value 12*" \
    {pumpcells::lv_delay_name {stages 13 drive 1 lp 0.5 load 0.0}}
refused lv_drive_zero "*'drive' = 0 is below its least value 1*" \
    {pumpcells::lv_delay {stages 4 drive 0 lp 0.5 load 0.0} $outdir}
refused lv_drive_9 "*'drive' = 9 is above its greatest value 8*" \
    {pumpcells::lv_delay_nor_name {stages 4 drive 9 lp 0.5 load 0.0}}
refused lv_nor_drive_9 "*'drive' = 9 is above its greatest value 8*" \
    {pumpcells::lv_nor2 {drive 9} $outdir}
refused lv_nor_drive_zero "*'drive' = 0 is below its least value 1*" \
    {pumpcells::lv_nor2_name {drive 0}}
refused lv_lp_below "*'lp' = 0.125 is below its least value 0.13*" \
    {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.125 load 0.0}}
refused lv_lp_above "*'lp' = 4.005 is above its greatest value 4.0*" \
    {pumpcells::lv_delay_name {stages 4 drive 1 lp 4.005 load 0.0}}
refused lv_load_above "*'load' = 4.005 is above its greatest value 4.0*" \
    {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 4.005}}
refused lv_load_negative "*'load' = -0.5 is below its least value 0.0*" \
    {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load -0.5}}

# a load is either none or at least 0.5 um
refused lv_load_0p005 "*'load' = 0.005 um is neither 0 nor at least 0.50 um*" \
    {pumpcells::lv_delay {stages 4 drive 1 lp 0.5 load 0.005} $outdir}
refused lv_load_0p25 "*'load' = 0.25 um is neither 0 nor at least 0.50 um*" \
    {pumpcells::lv_delay_nor {stages 4 drive 1 lp 0.5 load 0.25} $outdir}
refused lv_load_0p495 "*'load' = 0.495 um is neither 0 nor at least 0.50 um*" \
    {pumpcells::lv_delay {stages 4 drive 1 lp 0.5 load 0.495} $outdir}
accepted lv_load_0p5 {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 0.5}}
accepted lv_load_zero {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 0.0}}

# a load wider than a finger must split on the grid
refused lv_load_unsplit "*load of 1.535 um cannot be split into fingers of at most 1.50 um*" \
    {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 1.535}}
accepted lv_load_split {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 1.505}}

# a cell that holds back one edge needs a load, and edge is one of three words
refused lv_edge_no_load "*'edge' = fall needs a load*" \
    {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 0.0 edge fall}}
refused lv_edge_no_load_combined "*'edge' = rise needs a load*" \
    {pumpcells::lv_delay_nor {stages 4 drive 1 lp 0.5 load 0.0 edge rise} $outdir}
refused lv_edge_word "*'edge' = 'up' is not one of: both, rise, fall*" \
    {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 0.5 edge up}}
refused lv_edge_empty "*'edge' = '' is not one of: both, rise, fall*" \
    {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 0.5 edge {}}}
accepted lv_edge_least_load {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 0.5 edge rise}}
accepted lv_edge_both_no_load {pumpcells::lv_delay_name {stages 4 drive 1 lp 0.5 load 0.0 edge both}}

# ==============================================================================
# Names and fingers
# ==============================================================================

equal lv_name_delay [pumpcells::cell_name lv_delay $delay] lv_delay_n4_d2_l2_c1
equal lv_name_combined [pumpcells::cell_name lv_delay_nor {stages 6 drive 4 lp 2.0 load 1.5}] \
    lv_delay_nor_n6_d4_l2_c1p5
equal lv_name_nor [pumpcells::cell_name lv_nor2 {drive 4}] lv_nor2_d4
equal lv_name_both [pumpcells::cell_name lv_delay [dict merge $delay {edge both}]] lv_delay_n4_d2_l2_c1
equal lv_name_fall [pumpcells::cell_name lv_delay [dict merge $delay {edge fall}]] lv_delay_n4_d2_l2_c1_fall
equal lv_name_combined_rise [pumpcells::cell_name lv_delay_nor {stages 6 drive 4 lp 2.0 load 1.5 edge rise}] \
    lv_delay_nor_n6_d4_l2_c1p5_rise

equal lv_fingers_nmos_0p6 [pumpcells::lv_fingers lv_delay width sg13_lv_nmos 0.6] 1
equal lv_fingers_nmos_0p61 [pumpcells::lv_fingers lv_delay width sg13_lv_nmos 0.61] 2
refused lv_fingers_nmos_0p605 "*lv_delay: width of 0.605 um cannot be split into fingers of at most 0.60 um*" \
    {pumpcells::lv_fingers lv_delay width sg13_lv_nmos 0.605}
equal lv_fingers_pmos_1p5 [pumpcells::lv_fingers lv_delay width sg13_lv_pmos 1.5] 1
equal lv_fingers_pmos_1p505 [pumpcells::lv_fingers lv_delay width sg13_lv_pmos 1.505] 7
equal lv_fingers_pmos_3p6 [pumpcells::lv_fingers lv_delay width sg13_lv_pmos 3.6] 3

set schematic [pumpcells::netlist lv_delay {stages 6 drive 4 lp 2.0 load 1.5}]
equal lv_fingers_out_nmos [fingers_of $schematic XN6] 2
equal lv_fingers_out_pmos [fingers_of $schematic XP6] 2
equal lv_fingers_load [fingers_of $schematic XC1] 1
set schematic [pumpcells::netlist lv_delay {stages 4 drive 1 lp 0.5 load 2.0}]
equal lv_fingers_load_wide [fingers_of $schematic XC2] 2
# loads of one edge: on the odd nodes for a falling output, which rise as it
# falls, and on the even nodes for a rising output
proc loaded_nodes {params} {
    set nodes {}
    foreach line [split [dict get [pumpcells::netlist lv_delay $params] body] \n] {
        if {[regexp {^XC\d+ VDD (\S+) VDD VDD sg13_lv_pmos } $line -> node]} {
            lappend nodes $node
        }
    }
    return $nodes
}
equal lv_loads_both [loaded_nodes {stages 6 drive 4 lp 2.0 load 1.5}] {n1 n2 n3 n4}
equal lv_loads_fall [loaded_nodes {stages 6 drive 4 lp 2.0 load 1.5 edge fall}] {n1 n3}
equal lv_loads_rise [loaded_nodes {stages 6 drive 4 lp 2.0 load 1.5 edge rise}] {n2 n4}
equal lv_loads_fall_n4 [loaded_nodes {stages 4 drive 2 lp 2.0 load 1.0 edge fall}] {n1}
equal lv_loads_rise_n4 [loaded_nodes {stages 4 drive 2 lp 2.0 load 1.0 edge rise}] {n2}

# the first slow PMOS takes the buffer's length where n1 carries no load
proc first_pmos_length {params} {
    if {![regexp -line {^XP1 n1 IN VDD VDD sg13_lv_pmos w=\S+ l=(\S+) } \
            [dict get [pumpcells::netlist lv_delay $params] body] -> l]} {
        error "no XP1"
    }
    return $l
}
equal lv_first_pmos_rise [first_pmos_length {stages 6 drive 4 lp 2.0 load 1.5 edge rise}] 0.2u
equal lv_first_pmos_rise_n4 [first_pmos_length {stages 4 drive 2 lp 1.0 load 1.0 edge rise}] 0.2u
equal lv_first_pmos_fall [first_pmos_length {stages 6 drive 4 lp 2.0 load 1.5 edge fall}] 2u
equal lv_first_pmos_both [first_pmos_length {stages 6 drive 4 lp 2.0 load 1.5}] 2u
equal lv_first_pmos_no_load [first_pmos_length {stages 4 drive 1 lp 0.5 load 0.0}] 0.5u

set schematic [pumpcells::netlist lv_nor2 {drive 4}]
equal lv_fingers_nor_pmos [fingers_of $schematic XPB] 3
equal lv_fingers_nor_nmos [fingers_of $schematic XNA] 2

# ==============================================================================
# Gate contact clearance
# ==============================================================================

# pad and contact boxes in um; the contact's Metal1 reaches 0.05 um past it
equal lv_pad_clear_p [format %.3f [pumpcells::lv_pad_shortfall pmos {-0.47 -0.285 0.47 -0.125} {-0.55 0.055 0.55 0.215}]] 0.000
equal lv_pad_short_p [format %.3f [pumpcells::lv_pad_shortfall pmos {-0.47 -0.285 0.47 -0.125} {-0.55 0.02 0.55 0.18}]] 0.035
equal lv_pad_short_n [format %.3f [pumpcells::lv_pad_shortfall nmos {-0.47 0.125 0.47 0.285} {-0.55 -0.18 0.55 -0.02}]] 0.035
equal lv_pad_clear_n [format %.3f [pumpcells::lv_pad_shortfall nmos {-0.47 0.16 0.47 0.32} {-0.55 -0.18 0.55 -0.02}]] 0.000
equal lv_pad_aside_left [format %.3f [pumpcells::lv_pad_shortfall pmos {-0.2 -0.285 0.2 -0.125} {0.43 0.02 0.75 0.18}]] 0.000
equal lv_pad_near_left [format %.3f [pumpcells::lv_pad_shortfall pmos {-0.2 -0.285 0.2 -0.125} {0.425 0.02 0.75 0.18}]] 0.035
equal lv_pad_aside_right [format %.3f [pumpcells::lv_pad_shortfall pmos {0.2 -0.285 0.6 -0.125} {-0.24 0.02 -0.03 0.18}]] 0.000
equal lv_pad_near_right [format %.3f [pumpcells::lv_pad_shortfall pmos {0.2 -0.285 0.6 -0.125} {-0.24 0.02 -0.025 0.18}]] 0.035

refused lv_schematic_garbled "*unexpected schematic line 'XN1 n1 IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u'*" \
    {pumpcells::lv_devices [dict create ports "IN OUT VDD VSS" body "XN1 n1 IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u"]}
refused lv_schematic_other_device "*unexpected schematic line*" \
    {pumpcells::lv_devices [dict create ports "IN OUT VDD VSS" body "XN1 n1 IN VSS VSS sg13_hv_nmos w=0.15u l=0.13u ng=1 m=1"]}

# ==============================================================================
# Draws
# ==============================================================================

drawn_labelled lv_draw_least_stages lv_delay {stages 2 drive 1 lp 0.13 load 0.0}
drawn_labelled lv_draw_least_load lv_delay {stages 4 drive 1 lp 0.13 load 0.5}
drawn_labelled lv_draw_load_fingers lv_delay {stages 4 drive 3 lp 1.0 load 2.0}
drawn_labelled lv_draw_most_stages lv_delay {stages 12 drive 1 lp 4.0 load 0.0}
drawn_labelled lv_draw_nor_d3 lv_nor2 {drive 3}
drawn_labelled lv_draw_nor_d8 lv_nor2 {drive 8}
drawn_labelled lv_draw_combined_d8 lv_delay_nor {stages 2 drive 8 lp 0.13 load 4.0}
drawn_labelled lv_draw_combined_d3 lv_delay_nor {stages 8 drive 3 lp 1.5 load 0.5}
drawn_labelled lv_draw_fall lv_delay {stages 6 drive 2 lp 1.0 load 1.0 edge fall}
drawn_labelled lv_draw_combined_rise lv_delay_nor {stages 4 drive 1 lp 0.5 load 2.0 edge rise}

# Every lv cell is one row, so that the combined cell abuts its children.
set heights {}
foreach cell [list [pumpcells::cell_name lv_nor2 {drive 8}] \
        [pumpcells::cell_name lv_delay {stages 2 drive 1 lp 0.13 load 0.0}] \
        [pumpcells::cell_name lv_delay {stages 4 drive 3 lp 1.0 load 2.0}] \
        [pumpcells::cell_name lv_delay {stages 6 drive 2 lp 1.0 load 1.0 edge fall}]] {
    load [file join $outdir $cell]
    select top cell
    lappend heights [lindex [box values] 3]
}
report lv_one_row_height [expr {[llength [lsort -unique $heights]] == 1}] "heights $heights"

puts "done magic_params_lv"
quit -noprompt

# ------------------------------------------------------------------------------
# test_pump_stage.tcl   stage layout drawn from its description
# ------------------------------------------------------------------------------

source [file join $top xschem schematics.tcl]
source [file join $top magic pump_stage.tcl]

# ==============================================================================
# Cell names back to primitives
# ==============================================================================

set parsed [pumpstage::primitive_of hv_switch_pair_w10_l0p6_f2]
result pump_stage:name_pair [expr {$parsed eq {hv_switch_pair {w 10 l 0.6 nf 2}}}] "$parsed"
set parsed [pumpstage::primitive_of cmim_array_w9p2_l9p2_r4_c5]
result pump_stage:name_cmim [expr {$parsed eq {cmim_array {w 9.2 l 9.2 rows 4 cols 5}}}] "$parsed"

foreach {name cell pattern} {
    family   lv_nor2_d1                       {*no switch pair, well-tied PMOS or cmim array*}
    garbled  hv_switch_pair_w10_l0p6          {*no switch pair, well-tied PMOS or cmim array*}
    length   hv_pmos_welltied_w4_l0p2_f1      {*shorter than the rated length*}
    padded   hv_switch_pair_w10p0_l0p6_f2     {*does not name its own parameters*}
} {
    result pump_stage:refuse_$name [expr {[catch {pumpstage::primitive_of $cell} message] && \
        [string match $pattern $message]}] "$message"
}

# ==============================================================================
# Metal3 lines
# ==============================================================================

# one line of net A at x = 0 from y = 0 to 10
set lines {{0.0 0.0 10.0 A}}
foreach {name net x y1 y2 clear} {
    pitch_just_clear    B 0.600 2.0 4.0  1
    pitch_just_close    B 0.595 2.0 4.0  0
    pitch_close_left    B -0.595 2.0 4.0 0
    end_just_clear      B 0.0  10.4 12.0 1
    end_just_close      B 0.0  10.395 12.0 0
    end_below_close     B 0.0  -3.0 -0.395 0
    same_net            A 0.0  2.0 4.0   1
} {
    set got [pumpstage::clear_of $lines $net $x $y1 $y2]
    result pump_stage:clear_$name [expr {$got == $clear}] "clear_of gave $got"
}

# ==============================================================================
# Floorplan
# ==============================================================================

proc stage_devices {names} {
    set devices {}
    foreach name $names {
        lappend devices [dict create name $name family hv_switch_pair pins {} geo {bbox {0 0 10 5}}]
    }
    return $devices
}

set saved $pumpstage::floorplan
set pumpstage::floorplan {{XA XB} {XC}}
set rows [pumpstage::floorplan_rows [stage_devices {XA XB XC}]]
set xs [lmap device [lindex $rows 0] {dict get $device x}]
result pump_stage:floorplan_gap [expr {[llength $rows] == 2 && $xs eq "0.0 12.5"}] "rows [llength $rows], x $xs"
foreach {name names pattern} {
    missing  {XA XB XC XD} {*places XD 0 times*}
    unknown  {XA XB}       {*places XC, which the description does not list*}
} {
    result pump_stage:floorplan_$name [expr {[catch {pumpstage::floorplan_rows [stage_devices $names]} message] && \
        [string match $pattern $message]}] "$message"
}
set pumpstage::floorplan {{XA XB} {XA XC}}
result pump_stage:floorplan_twice [expr {[catch {pumpstage::floorplan_rows [stage_devices {XA XB XC}]} message] && \
    [string match {*places XA 2 times*} $message]}] "$message"
set pumpstage::floorplan $saved

# ==============================================================================
# Layout in Magic
# ==============================================================================

set stage_out [file join $work stage]
lassign [run_magic magic/build_stage.tcl $work/stage.log [list MAG_OUT $stage_out PDK ihp-sg13g2]] code output
result pump_stage:build [expr {$code == 0 && [file exists $stage_out/pump_stage.mag]}] \
    "build_stage.tcl failed (exit $code): [string range $output end-300 end]"
if {[file exists $stage_out/pump_stage.mag]} {
    set text [read_file $stage_out/pump_stage.mag]
    regexp -line {^\.subckt pump_stage (.*)$} [read_file netlist/pump_stage.spice] -> stage_ports
    set unlabelled {}
    foreach port $stage_ports {
        if {![regexp "rlabel metal\[1-7\] \[-0-9 \]+ $port\nport " $text]} {
            lappend unlabelled $port
        }
    }
    result pump_stage:ports [expr {[llength $stage_ports] == 12 && $unlabelled eq ""}] \
        "ports not labelled as ports on metal: $unlabelled"
    set probed {}
    foreach net {G1 G2} {
        if {![regexp -line "^rlabel metal\[1-7\] \[-0-9 \]+ $net$" $text]} {
            lappend probed $net
        }
    }
    result pump_stage:probe_labels [expr {$probed eq ""}] "inner nets of the benches not labelled: $probed"

    # the wells of every labelled net, as the extracted pump needs them
    lassign [run_magic checks/well_junctions.tcl $work/stage_wells.log [list \
        WELLS_LAYOUT $stage_out/pump_stage.mag WELLS_OUT $work/pump_stage_wells.spice]] code output
    set wells [expr {[file exists $work/pump_stage_wells.spice] ? [read_file $work/pump_stage_wells.spice] : ""}]
    result pump_stage:wells [expr {$code == 0 && \
        [regexp -line {^\.subckt pump_stage_wells A MID LO M1 M2 MX SUB$} $wells]}] \
        "exit $code: [string range $output end-200 end]"
}

lassign [run_magic magic/build_stage.tcl $work/stage_nokit.log [list MAG_OUT $work/stage_nokit PDK nokit]] code output
result pump_stage:nokit [expr {$code != 0 && [string first "kit 'nokit' is not supported" $output] >= 0}] \
    "a build for kit nokit did not fail with a clear message (exit $code)"

set description [file join $work stage_nocap.tcl]
set fd [open $description w]
puts $fd [join [lmap line [split [read_file xschem/pump_stage.tcl] \n] {
    if {[string match "instance XC *" $line]} continue
    set line
}] \n]
close $fd
lassign [run_magic magic/build_stage.tcl $work/stage_nocap.log [list MAG_OUT $work/stage_nocap PDK ihp-sg13g2 \
    STAGE $description]] code output
result pump_stage:refuse_nocap [expr {$code != 0 && [string first "holds no cmim array" $output] >= 0}] \
    "exit $code: [string range $output end-200 end]"

set description [file join $work stage_badpin.tcl]
set fd [open $description w]
puts $fd [string map {{TOP O MID MID BOT VSS} {TOP O MID MID BOTTOM VSS}} [read_file xschem/pump_stage.tcl]]
close $fd
result pump_stage:refuse_pin [expr {[catch {pumpstage::read_description $description} message] && \
    [string match {*instance XMN: * has no pin BOTTOM*} $message]}] "$message"
result pump_stage:refuse_missing [expr {[catch {pumpstage::read_description $work/absent.tcl} message] && \
    [string match {*description * does not exist*} $message]}] "$message"

set description [file join $work stage_twice.tcl]
set fd [open $description w]
puts $fd "[read_file xschem/pump_stage.tcl]\ninstance XMN hv_switch_pair_w10_l0p6_f2 {TOP O MID MID BOT VSS G2 CGND G3 TAP ISO MID VSS VSS}"
close $fd
result pump_stage:refuse_twice [expr {[catch {pumpstage::read_description $description} message] && \
    [string match {*instance XMN is used twice*} $message]}] "$message"

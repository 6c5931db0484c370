# ------------------------------------------------------------------------------
# test_cmim_over_active.tcl   the MIM array passes the kit's DRC over active
# ------------------------------------------------------------------------------

# The array draws nothing on Metal4 or below and no pblock, and the layout
# rules (Rev. 0.4, 6.11) keep no MIM rule against Activ, so the array may lie
# over a device. The largest array is put over the 30 um hv PMOS, and the
# kit's two KLayout decks, as signoff runs them, must find nothing.

proc klayout_items {deck gds report log} {
    set code [catch {exec timeout 600 klayout -b -r $deck -rd input=$gds -rd report=$report \
        -rd topcell=cmim_over_active -rd top_cell=cmim_over_active -rd run_mode=flat \
        -rd thr=2 -rd threads=2 -rd no_recommended=false -rd log=/dev/null >$log 2>@1} output]
    if {$code || ![file exists $report]} {
        error "KLayout $deck failed: [string range [read_file $log] end-400 end]"
    }
    set items [regexp -all {<item>} [read_file $report]]
    set categories [lsort -unique [regexp -all -inline {<category>'[^<]*'</category>} [read_file $report]]]
    return [list $items $categories]
}

proc over_active_test {} {
    global work env
    set out [file join $work cmim_over_active]
    lassign [run_magic tests/cases/cmim_over_active.tcl $out.log \
        [list MAG_IN [file join $work mag] TEST_OUT $out PDK ihp-sg13g2]] code output
    if {[string first "done cmim_over_active" $output] < 0} {
        error "Magic did not write the GDS (exit $code), see $out.log"
    }
    # the whole PMOS cell must lie within the array
    if {![regexp -line {^bbox pmos (\S+) (\S+) (\S+) (\S+)} $output -> px1 py1 px2 py2]
            || ![regexp -line {^bbox array (\S+) (\S+) (\S+) (\S+)} $output -> ax1 ay1 ax2 ay2]} {
        error "no bbox of the PMOS or of the array in $out.log"
    }
    if {!($px1 > $ax1 && $py1 > $ay1 && $px2 < $ax2 && $py2 < $ay2)} {
        error "the PMOS ($px1 $py1 $px2 $py2) does not lie within the array ($ax1 $ay1 $ax2 $ay2)"
    }
    set drc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc]
    set gds [file join $out cmim_over_active.gds]
    set found {}
    foreach {name deck} [list main [file join $drc ihp-sg13g2.drc] \
                              extra [file join $drc rule_decks sg13g2_maximal.drc]] {
        lassign [klayout_items $deck $gds [file join $out $name.lyrdb] [file join $out $name.log]] items categories
        if {$items > 0} {
            lappend found "$name deck: $items in $categories"
        }
    }
    if {[string first "Rule MIM.b: 0 error" [read_file [file join $out extra.log]]] < 0} {
        error "the extra deck did not run MIM.b, see [file join $out extra.log]"
    }
    if {$found ne ""} {
        error [join $found "; "]
    }
    return "PMOS cell ($px1 $py1 $px2 $py2) within the array ($ax1 $ay1 $ax2 $ay2), no violation"
}

if {[catch {over_active_test} message]} {
    result cmim:over_active 0 $message
} else {
    result cmim:over_active 1
    puts "        $message"
}

# ------------------------------------------------------------------------------
# lv_delay_nor.tcl   lv delay cell, 2-input NOR and the two combined
# ------------------------------------------------------------------------------

namespace eval pumpcells {
    # The lv NMOS leaks more as it gets longer (1.3 nA/um at 0.13 um, about
    # 10 nA/um at 0.5 um, ff and 85 C), so every NMOS stays at the least
    # length and width and the delay is set by long, narrow PMOS, which leak
    # less the longer they are, and by a PMOS gate load on each slow node.
    variable lv_size
    array set lv_size {
        slow_wn   0.15
        slow_ln   0.13
        slow_wp   0.15
        buf_wn    0.15
        buf_ln    0.13
        buf_wp    0.30
        buf_lp    0.20
        out_wn    0.30
        out_ln    0.13
        out_wp    0.45
        out_lp    0.20
        nor_wn    0.30
        nor_ln    0.13
        nor_wp    0.90
        nor_lp    0.20
        load_min  0.50
    }
}

# ==============================================================================
# Parameters and names
# ==============================================================================

# stages counts every inverter: stages - 2 slow ones, then a small buffer and
# the output inverter of the chosen drive. An even count of slow stages puts
# one slow rise in each path per pair, so both edges see the same delay.
proc pumpcells::check_lv_delay {params} {
    variable lv_size
    check_params lv_delay {{stages count 2 12} {drive count 1 8} {lp um 0.13 4.0} {load um 0.0 4.0}} $params
    dict with params {}
    if {$stages % 2 != 0} {
        error "lv_delay: parameter 'stages' = $stages is odd; the cell must not invert"
    }
    if {$load > 0 && $load < $lv_size(load_min) - 1e-9} {
        error "lv_delay: parameter 'load' = $load um is neither 0 nor at least $lv_size(load_min) um"
    }
}

proc pumpcells::check_lv_nor2 {params} {
    check_params lv_nor2 {{drive count 1 8}} $params
}

proc pumpcells::lv_delay_tag {params} {
    dict with params {}
    return "n${stages}_d${drive}_l[size_word $lp]_c[size_word $load]"
}

proc pumpcells::lv_delay_name {params} {
    check_lv_delay $params
    return "lv_delay_[lv_delay_tag $params]"
}

proc pumpcells::lv_nor2_name {params} {
    check_lv_nor2 $params
    return "lv_nor2_d[dict get $params drive]"
}

proc pumpcells::lv_delay_nor_name {params} {
    check_lv_delay $params
    return "lv_delay_nor_[lv_delay_tag $params]"
}

# ==============================================================================
# Schematics
# ==============================================================================

proc pumpcells::lv_device {name d g s b device w l} {
    return "$name $d $g $s $b $device w=[spice_um $w] l=[spice_um $l] ng=1 m=1"
}

proc pumpcells::lv_delay_netlist {params} {
    variable lv_size
    check_lv_delay $params
    dict with params {}
    set lines {}
    set slow [expr {$stages - 2}]
    set nodes [list IN]
    for {set i 1} {$i < $stages} {incr i} {
        lappend nodes "n$i"
    }
    lappend nodes OUT

    # slow stages, each with its gate load to VDD
    for {set i 1} {$i <= $slow} {incr i} {
        set a [lindex $nodes [expr {$i - 1}]]
        set y [lindex $nodes $i]
        lappend lines [lv_device XN$i $y $a VSS VSS sg13_lv_nmos $lv_size(slow_wn) $lv_size(slow_ln)]
        lappend lines [lv_device XP$i $y $a VDD VDD sg13_lv_pmos $lv_size(slow_wp) $lp]
        if {$load > 0} {
            lappend lines [lv_device XC$i VDD $y VDD VDD sg13_lv_pmos $load $load]
        }
    }

    # buffer and output
    set i [expr {$slow + 1}]
    set a [lindex $nodes $slow]
    set y [lindex $nodes $i]
    lappend lines [lv_device XN$i $y $a VSS VSS sg13_lv_nmos $lv_size(buf_wn) $lv_size(buf_ln)]
    lappend lines [lv_device XP$i $y $a VDD VDD sg13_lv_pmos $lv_size(buf_wp) $lv_size(buf_lp)]
    incr i
    set wn [expr {$drive * $lv_size(out_wn)}]
    set wp [expr {$drive * $lv_size(out_wp)}]
    lappend lines [lv_device XN$i OUT $y VSS VSS sg13_lv_nmos $wn $lv_size(out_ln)]
    lappend lines [lv_device XP$i OUT $y VDD VDD sg13_lv_pmos $wp $lv_size(out_lp)]

    return [dict create ports "IN OUT VDD VSS" body [join $lines \n]]
}

proc pumpcells::lv_nor2_netlist {params} {
    variable lv_size
    check_lv_nor2 $params
    set drive [dict get $params drive]
    set wn [expr {$drive * $lv_size(nor_wn)}]
    set wp [expr {$drive * $lv_size(nor_wp)}]
    set lines [list \
        [lv_device XNA Y A VSS VSS sg13_lv_nmos $wn $lv_size(nor_ln)] \
        [lv_device XNB Y B VSS VSS sg13_lv_nmos $wn $lv_size(nor_ln)] \
        [lv_device XPA S A VDD VDD sg13_lv_pmos $wp $lv_size(nor_lp)] \
        [lv_device XPB Y B S VDD sg13_lv_pmos $wp $lv_size(nor_lp)]]
    return [dict create ports "A B Y VDD VSS" body [join $lines \n]]
}

# The delay cell drives input A of the NOR. The children's subcircuits are
# written into the same file, ahead of the combined cell.
proc pumpcells::lv_delay_nor_netlist {params} {
    set delay [lv_delay_name $params]
    set nor [lv_nor2_name [dict create drive [dict get $params drive]]]
    set body [join [list \
        "XDELAY IN OUT VDD VSS $delay" \
        "XNOR OUT B Y VDD VSS $nor"] \n]
    return [dict create ports "IN B OUT Y VDD VSS" body $body children [list \
        lv_delay $params \
        lv_nor2 [dict create drive [dict get $params drive]]]]
}

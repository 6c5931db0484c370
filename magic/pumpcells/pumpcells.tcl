# ------------------------------------------------------------------------------
# pumpcells.tcl   Magic layout primitives of the pulse pump
# ------------------------------------------------------------------------------

package provide pumpcells 0.1

namespace eval pumpcells {
    variable kit      ihp-sg13g2
    variable grid     0.005

    # rated drawn lengths, SG13G2 Process Specification sections 2.1 to 2.6
    variable rated_length
    array set rated_length {
        sg13_hv_nmos 0.60
        sg13_hv_pmos 0.50
    }

    # Magic layer of the gate area of each kit device
    variable gate_layer
    array set gate_layer {
        sg13_hv_nmos hvnfet
        sg13_hv_pmos hvpfet
        sg13_lv_nmos nfet
        sg13_lv_pmos pfet
    }

    # ruled dimensions used below (SG13G2 Layout Rules)
    variable rule
    array set rule {
        cont_activ    0.07
        m1_endcap     0.05
        via1          0.20
        via_margin    0.05
        sd_metal_half 0.15
        sd_diff_half  0.15
        gate_to_cont  0.19
        polycont_gap  0.22
        polycont_half 0.10
        polycont_side 0.215
        tie_width     0.30
        tie_gap       0.80
        nwell_tie_tgo 0.62
        iso_activ_nw  0.65
        iso_ring      1.60
        iso_nbl_in    0.50
        iso_gap       1.60
        bus_gap       0.30
    }
}

# ==============================================================================
# Kit and parameters
# ==============================================================================

proc pumpcells::use_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "pumpcells: kit '$name' is not supported, the library draws for $kit only"
    }
    if {[info commands ::tech] ne "" && [catch {::tech name} loaded] == 0} {
        if {$loaded ne $kit} {
            error "pumpcells: Magic has technology '$loaded' loaded, not $kit"
        }
    }
    return $kit
}

proc pumpcells::fmt {value} {
    return [format %.3f $value]
}

proc pumpcells::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Checks a parameter dict against a spec of {key kind minimum maximum} rows.
# kind is "um" (a length on the manufacturing grid), "count" (an integer) or
# "word" (one of the words listed in place of the minimum).
proc pumpcells::check_params {primitive spec params} {
    if {[catch {dict size $params}]} {
        error "$primitive: parameters are not a dict: '$params'"
    }
    set known {}
    foreach row $spec {
        lassign $row key kind minimum maximum
        lappend known $key
        if {![dict exists $params $key]} {
            error "$primitive: missing parameter '$key'"
        }
        set value [dict get $params $key]
        switch -- $kind {
            um {
                if {![string is double -strict $value]} {
                    error "$primitive: parameter '$key' is not a number: '$value'"
                }
                if {![on_grid $value]} {
                    error "$primitive: parameter '$key' = $value um is off the 0.005 um grid"
                }
            }
            count {
                if {![string is integer -strict $value]} {
                    error "$primitive: parameter '$key' is not a whole number: '$value'"
                }
            }
            word {
                if {$value ni $minimum} {
                    error "$primitive: parameter '$key' = '$value' is not one of: [join $minimum {, }]"
                }
                continue
            }
        }
        if {$value < $minimum - 1e-9} {
            error "$primitive: parameter '$key' = $value is below its least value $minimum"
        }
        if {$value > $maximum + 1e-9} {
            error "$primitive: parameter '$key' = $value is above its greatest value $maximum"
        }
    }
    dict for {key value} $params {
        if {$key ni $known} {
            error "$primitive: unknown parameter '$key' (known: [join $known {, }])"
        }
    }
}

proc pumpcells::check_length {primitive device key length} {
    variable rated_length
    set rated $rated_length($device)
    if {$length < $rated - 1e-9} {
        error "$primitive: parameter '$key' = $length um is shorter than the rated length $rated um of $device"
    }
}

# Each half of a finger carries one Metal2 bus with a Via1 in it (see
# route_fingers). Below this width the via is narrower than Via1 and Magic
# writes no cut, so the source or drain is left open.
proc pumpcells::least_finger {} {
    variable rule
    return [expr {2 * ($rule(cont_activ) + $rule(bus_gap) / 2.0 + 2 * $rule(via_margin) + $rule(via1))}]
}

proc pumpcells::finger_width {primitive w nf} {
    set finger [expr {$w / double($nf)}]
    if {![on_grid $finger]} {
        error "$primitive: finger width w/nf = [format %.4f $finger] um is off the 0.005 um grid"
    }
    set least [least_finger]
    if {$finger < $least - 1e-9} {
        error "$primitive: finger width w/nf = [fmt $finger] um is below [fmt $least] um, the least that holds a Via1 on each bus"
    }
    return $finger
}

# Every finger must lie within 20 um of its tie (LU.a for p+ in an n-well,
# LU.b for n+ in a p-well), and the tie sits on one side only.
proc pumpcells::check_tie_reach {primitive what l nf} {
    variable rule
    set pitch [expr {$l + 2 * $rule(gate_to_cont)}]
    set reach [expr {$rule(tie_gap) + $nf * $pitch + 2 * $rule(sd_metal_half)}]
    if {$reach > 20.0 + 1e-9} {
        error "$primitive: the farthest $what lies [fmt $reach] um from its tie, over the 20 um of the latch-up rules; use fewer fingers"
    }
}

proc pumpcells::size_word {value} {
    set text [string trimright [string trimright [fmt $value] 0] .]
    return [string map {. p} $text]
}

proc pumpcells::size_tag {w l nf} {
    return "w[size_word $w]_l[size_word $l]_f$nf"
}

proc pumpcells::spice_um {value} {
    return "[string trimright [string trimright [fmt $value] 0] .]u"
}

# ==============================================================================
# Primitive families
# ==============================================================================

# Each family file defines PRIMITIVE (draws, in Magic), PRIMITIVE_name
# (checks the parameters, returns the cell name) and PRIMITIVE_netlist
# (ports and devices of the schematic). The last two run in plain tclsh.
proc pumpcells::family_proc {primitive what} {
    set command [namespace current]::${primitive}_$what
    if {![regexp {^[a-z][a-z0-9_]*$} $primitive] || [info commands $command] eq ""} {
        error "pumpcells: unknown primitive '$primitive'"
    }
    return $command
}

proc pumpcells::cell_name {primitive params} {
    return [[family_proc $primitive name] $params]
}

proc pumpcells::netlist {primitive params} {
    return [[family_proc $primitive netlist] $params]
}

# ==============================================================================
# Drawing helpers, all in um
# ==============================================================================

proc pumpcells::paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pumpcells::pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Draws one kit device in a cell of its own and returns the bbox of its gates.
# options are generator parameters that replace the defaults below.
proc pumpcells::device_cell {cell device w l nf {options {}}} {
    variable gate_layer
    if {![info exists gate_layer($device)]} {
        error "pumpcells: no gate layer known for device '$device'"
    }
    fresh_cell $cell
    set params [dict merge [sg13g2::${device}_defaults] [list \
        w $w l $l nf $nf guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0] $options]
    sg13g2::${device}_draw $params
    select clear
    box values -1000um -1000um 1000um 1000um
    select area $gate_layer($device)
    set gates [select bbox]
    select clear
    return $gates
}

# Loads a cell and removes whatever an earlier run left in it.
proc pumpcells::fresh_cell {cell} {
    load $cell -silent
    select top cell
    select area
    delete
    select clear
}

proc pumpcells::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    select clear
}

# Routes a fingered device placed at (x0, 0): gate strap on the top contacts,
# drains and sources to two Metal2 buses. Returns the strip and bus geometry.
proc pumpcells::route_fingers {gates x0 l nf upper_role} {
    variable rule
    lassign $gates gx1 gy1 gx2 gy2
    set gx1 [expr {$gx1 + $x0}]
    set gx2 [expr {$gx2 + $x0}]
    set pitch [expr {$l + 2 * $rule(gate_to_cont)}]
    set half  $rule(sd_metal_half)

    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$gx1 - $rule(gate_to_cont) + $i * $pitch}]
    }
    set xleft  [expr {[lindex $strips 0] - $half}]
    set xright [expr {[lindex $strips end] + $half}]

    # gate strap
    set sy1 [expr {$gy2 + $rule(polycont_gap) - $rule(polycont_half)}]
    set sy2 [expr {$gy2 + $rule(polycont_gap) + $rule(polycont_half)}]
    set side $rule(polycont_side)
    paint_box metal1 [expr {$gx1 + $l / 2.0 - $side}] $sy1 [expr {$gx2 - $l / 2.0 + $side}] $sy2

    # buses
    set ymid [expr {($gy1 + $gy2) / 2.0}]
    set top  [expr {$gy2 - $rule(cont_activ)}]
    set bot  [expr {$gy1 + $rule(cont_activ)}]
    set gap  [expr {$rule(bus_gap) / 2.0}]
    set upper [list $xleft [expr {$ymid + $gap}] $xright $top]
    set lower [list $xleft $bot $xright [expr {$ymid - $gap}]]
    paint_box metal2 {*}$upper
    paint_box metal2 {*}$lower

    # vias: drains are the even strips
    set vh [expr {$rule(via1) / 2.0}]
    set margin $rule(via_margin)
    for {set i 0} {$i <= $nf} {incr i} {
        set x [lindex $strips $i]
        set role [expr {$i % 2 == 0 ? "drain" : "source"}]
        if {$role eq $upper_role} {
            paint_box via1 [expr {$x - $vh}] [expr {$ymid + $gap + $margin}] [expr {$x + $vh}] [expr {$top - $margin}]
        } else {
            paint_box via1 [expr {$x - $vh}] [expr {$bot + $margin}] [expr {$x + $vh}] [expr {$ymid - $gap - $margin}]
        }
    }
    return [dict create strips $strips xleft $xleft xright $xright \
        gy1 $gy1 gy2 $gy2 strap [list $sy1 $sy2] upper $upper lower $lower \
        gx1 $gx1 gx2 $gx2]
}

# A vertical contacted strip of diffusion, the height of the device.
proc pumpcells::tie_strip {diff cont x1 y1 y2} {
    variable rule
    set x2 [expr {$x1 + $rule(tie_width)}]
    paint_box $diff $x1 $y1 $x2 $y2
    set c $rule(cont_activ)
    paint_box $cont [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
    paint_box metal1 $x1 [expr {$y1 + $c - $rule(m1_endcap)}] \
        $x2 [expr {$y2 - $c + $rule(m1_endcap)}]
    return [list $x1 $x2]
}

# A tie's label goes on its Metal1 end cap, clear of the contact.
proc pumpcells::tie_pin_y {y2} {
    variable rule
    return [expr {$y2 - $rule(cont_activ) + $rule(m1_endcap) / 2.0}]
}

# A bus label goes between the first two strips, clear of the vias.
proc pumpcells::bus_pin_x {strips} {
    return [expr {([lindex $strips 0] + [lindex $strips 1]) / 2.0}]
}

# Saves the edit cell with its timestamps zeroed, so that a rebuilt view
# compares equal to the committed one.
proc pumpcells::save_cell {cell outdir {generator "magic/build_primitives.tcl (pumpcells)"}} {
    property generator $generator
    select top cell
    box values 0 0 0 0
    set path [file join $outdir $cell]

    # "save PATH" renames the cell, which Magic refuses without an error
    # once the cell was saved to another folder, so the folder is set first
    # and the file must reappear.
    file delete $path.mag
    cellname filepath $cell [file normalize $outdir]
    save
    if {![file exists $path.mag]} {
        error "pumpcells: Magic did not save $cell to $path.mag"
    }
    set fd [open $path.mag r]
    set text [read $fd]
    close $fd
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set fd [open $path.mag w]
    puts -nonewline $fd $text
    close $fd
}

# ------------------------------------------------------------------------------
# well_junctions.tcl   kit well diodes sized from a Magic layout
# ------------------------------------------------------------------------------

namespace eval wells {
    variable kit    ihp-sg13g2
    variable script checks/well_junctions.tcl
    variable usage [join {
        "usage: WELLS_LAYOUT=DIR/CELL.mag WELLS_OUT=FILE.spice \[WELLS_PATH=DIR:DIR\]"
        "       magic -dnull -noconsole -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
        "       checks/well_junctions.tcl </dev/null"
        "WELLS_PATH lists more folders of subcells; the layout's own folder is searched first."
    } \n]

    # sections of a .mag file that hold no paint
    variable plain_sections {checkpaint labels properties end error_p error_s error_ps}
}

proc wells::fail {message} {
    error "well_junctions: $message"
}

# ==============================================================================
# Layout files
# ==============================================================================

# Reads one .mag file strictly and returns its cell name, magscale, uses and
# labels. Magic reads a broken file silently in part, so every line must parse.
proc wells::read_mag {path} {
    variable kit
    variable plain_sections
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read layout $path"
    }
    if {[catch {
        set fd [open $path r]
        fconfigure $fd -encoding binary
        set text [read $fd]
        close $fd
    } message]} {
        fail "cannot read layout $path: $message"
    }
    if {![string is ascii $text] || [string first \0 $text] >= 0} {
        fail "$path is not a Magic layout (binary content)"
    }

    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        fail "$path is not a Magic layout (first line '[string range [lindex $lines 0] 0 40]')"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        fail "$path is truncated (no '<< end >>' line)"
    }

    set int {-?[0-9]+}
    set rect_re "^rect ($int) ($int) ($int) ($int)$"
    set section ""
    set tech ""
    set magscale {1 1}
    set uses {}
    set labels {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        if {[regexp {^<< ([a-zA-Z0-9_]+) >>$} $line -> section]} {
            if {$section ni $plain_sections && [tech layers $section] eq ""} {
                fail "$where: unknown layer '$section'"
            }
            continue
        }
        set word [lindex [split $line] 0]
        switch -- $word {
            magic {
                if {$number != 1} {
                    fail "$where: stray 'magic' line"
                }
            }
            tech {
                set tech [lindex [split $line] 1]
            }
            magscale {
                if {![regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> a b]} {
                    fail "$where: cannot parse '$line'"
                }
                if {$a == 0 || $b == 0} {
                    fail "$where: cannot parse '$line'"
                }
                set magscale [list $a $b]
            }
            timestamp {
                if {![regexp {^timestamp [0-9]+$} $line]} {
                    fail "$where: cannot parse '$line'"
                }
            }
            rect {
                if {![regexp $rect_re $line -> x1 y1 x2 y2] || $x1 > $x2 || $y1 > $y2} {
                    fail "$where: cannot parse '$line'"
                }
                if {$section in {"" labels properties end}} {
                    fail "$where: rect outside a layer section"
                }
            }
            tri {
                if {$section in {dnwell nwell pwell}} {
                    fail "$where: non-Manhattan $section cannot be measured"
                }
                if {![regexp "^tri $int $int $int $int \[a-z\]+$" $line]} {
                    fail "$where: cannot parse '$line'"
                }
            }
            use {
                if {![regexp {^use (\S+) +(\S+)( +\S+)?$} $line -> child id dir]} {
                    fail "$where: cannot parse '$line'"
                }
                lappend uses [list $child [string trim $dir]]
            }
            transform {
                if {![regexp "^transform( $int){6}$" $line]} {
                    fail "$where: cannot parse '$line'"
                }
            }
            box {
                if {![regexp "^box( $int){4}$" $line]} {
                    fail "$where: cannot parse '$line'"
                }
            }
            array {
                if {![regexp "^array( $int){6}$" $line]} {
                    fail "$where: cannot parse '$line'"
                }
            }
            rlabel {
                if {![regexp "^rlabel (\\S+)( s)? ($int) ($int) ($int) ($int) \[0-9\]+ (\\S.*)$" \
                        $line -> layer sticky x1 y1 x2 y2 name]} {
                    fail "$where: cannot parse '$line'"
                }
                lappend labels [dict create layer $layer rect [list $x1 $y1 $x2 $y2] name $name port ""]
            }
            flabel {
                if {![regexp "^flabel (\\S+)( s)? ($int) ($int) ($int) ($int) \[0-9\]+ \\S+ $int $int $int $int (\\S.*)$" \
                        $line -> layer sticky x1 y1 x2 y2 name]} {
                    fail "$where: cannot parse '$line'"
                }
                lappend labels [dict create layer $layer rect [list $x1 $y1 $x2 $y2] name $name port ""]
            }
            port {
                if {![regexp {^port ([0-9]+)( \S+)*$} $line -> index] || [llength $labels] == 0} {
                    fail "$where: cannot parse '$line'"
                }
                set last [lindex $labels end]
                dict set last port $index
                lset labels end $last
            }
            string - parameters {
                if {$section ne "properties" && $word eq "string"} {
                    fail "$where: property outside the properties section"
                }
            }
            default {
                fail "$where: cannot parse '[string range $line 0 60]'"
            }
        }
    }
    if {$tech ne $kit} {
        fail "$path is drawn for technology '$tech', not $kit"
    }
    return [dict create cell [file rootname [file tail $path]] uses $uses labels $labels \
        magscale $magscale]
}

# Magic writes a file in lambda, or in fractions of it after "magscale N D",
# whichever holds every coordinate, so each file is scaled to internal units.
proc wells::to_internal {path magscale per_lambda values} {
    lassign $magscale numerator denominator
    set scaled {}
    foreach value $values {
        set product [expr {$value * $numerator * $per_lambda}]
        if {$product % $denominator != 0} {
            fail "$path: magscale $numerator $denominator is off the internal grid"
        }
        lappend scaled [expr {$product / $denominator}]
    }
    return $scaled
}

# Checks the layout and every subcell it uses, found as Magic finds them.
proc wells::read_tree {path folders {seen {}}} {
    set layout [read_mag $path]
    dict lappend seen [dict get $layout cell] $path
    set here [file dirname $path]
    foreach use [dict get $layout uses] {
        lassign $use child dir
        if {[dict exists $seen $child]} {
            continue
        }
        set found ""
        set places [list $here {*}$folders]
        if {$dir ne ""} {
            set places [linsert $places 0 [file join $here $dir]]
        }
        foreach folder $places {
            if {[file isfile [file join $folder $child.mag]]} {
                set found [file join $folder $child.mag]
                break
            }
        }
        if {$found eq ""} {
            fail "subcell $child of [dict get $layout cell] is not found in [join $places {, }]"
        }
        set seen [read_tree $found $folders $seen]
    }
    return $seen
}

# Well rectangles of a file saved by Magic, by layer, in internal units.
proc wells::well_rects {path per_lambda} {
    set magscale [dict get [read_mag $path] magscale]
    set rects [dict create dnwell {} nwell {} pwell {}]
    set section ""
    set fd [open $path r]
    foreach line [split [read $fd] \n] {
        if {[regexp {^<< ([a-zA-Z0-9_]+) >>$} $line -> section]} {
            continue
        }
        if {$section in {dnwell nwell pwell} && [string match "rect *" $line]} {
            dict lappend rects $section [to_internal $path $magscale $per_lambda [lrange $line 1 4]]
        }
    }
    close $fd
    return $rects
}

# ==============================================================================
# Regions: unions of rectangles on a compressed grid
# ==============================================================================

proc wells::axes {args} {
    set xs {}
    set ys {}
    foreach rects $args {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    return [list [lsort -integer -unique $xs] [lsort -integer -unique $ys]]
}

# Cells of the grid covered by the rectangles, as a dict keyed "i j".
proc wells::cover {grid rects} {
    lassign $grid xs ys
    set cells [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set i2 [lsearch -exact -integer -sorted $xs $x2]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        set j2 [lsearch -exact -integer -sorted $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                dict set cells "$i $j" 1
            }
        }
    }
    return $cells
}

proc wells::common {a b} {
    set both [dict create]
    dict for {key value} $a {
        if {[dict exists $b $key]} {
            dict set both $key 1
        }
    }
    return $both
}

proc wells::outside {a b} {
    set rest [dict create]
    dict for {key value} $a {
        if {![dict exists $b $key]} {
            dict set rest $key 1
        }
    }
    return $rest
}

# Area and perimeter of a region in internal units. The perimeter counts every
# edge between a covered and an uncovered cell, holes included.
proc wells::measure {grid cells} {
    lassign $grid xs ys
    set area 0
    set perimeter 0
    dict for {key value} $cells {
        lassign $key i j
        set dx [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        set dy [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
        incr area [expr {$dx * $dy}]
        foreach {di dj length} [list -1 0 $dy 1 0 $dy 0 -1 $dx 0 1 $dx] {
            if {![dict exists $cells "[expr {$i + $di}] [expr {$j + $dj}]"]} {
                incr perimeter $length
            }
        }
    }
    return [list $area $perimeter]
}

# A point of a region, for messages.
proc wells::somewhere {grid cells scale} {
    lassign $grid xs ys
    lassign [lindex [dict keys $cells] 0] i j
    return [format "(%.3f, %.3f) um" [expr {[lindex $xs $i] * $scale}] [expr {[lindex $ys $j] * $scale}]]
}

# ==============================================================================
# Nets of the labels, traced by Magic
# ==============================================================================

# Flattens the loaded cell and returns the well rectangles of the net under
# each label, keyed by label name, and of the whole cell, keyed "".
proc wells::trace_nets {cell labels per_lambda work} {
    set flat ${cell}__wells_flat
    flatten -nolabels $flat
    load $flat
    select top cell
    select clear
    units internal

    set nets [dict create]
    set index 0
    foreach label $labels {
        set layer [dict get $label layer]
        if {$layer eq "space"} {
            continue
        }
        lassign [dict get $label internal] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]

        # Select net starts from the first type it finds under the point,
        # often a well, so the label's layer is named. A metal label may sit
        # on a contact, which the kit's aliases allm1 to allm7 include.
        if {[regexp {^metal([1-7])$} $layer -> level]} {
            set layer allm$level
        }
        select clear
        box values $x $y $x $y
        select net $layer
        set saved [file join $work net[incr index]]
        select save $saved
        select clear
        dict lappend nets [dict get $label name] [well_rects $saved.mag $per_lambda]
    }

    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box values [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]
    select area dnwell,nwell,pwell
    set saved [file join $work all]
    select save $saved
    select clear
    dict set nets "" [list [well_rects $saved.mag $per_lambda]]
    return $nets
}

# ==============================================================================
# Diodes
# ==============================================================================

proc wells::layer_union {pieces layers} {
    set rects {}
    foreach piece $pieces {
        foreach layer $layers {
            lappend rects {*}[dict get $piece $layer]
        }
    }
    return $rects
}

# Sorts the well nets into diodes. Returns the ports and the diode rows.
proc wells::diodes {nets order scale} {
    set all [lindex [dict get $nets ""] 0]
    set names [lsort -unique [dict keys [dict remove $nets ""]]]
    foreach name $names {
        set nrects($name) [layer_union [dict get $nets $name] {nwell dnwell}]
        set prects($name) [layer_union [dict get $nets $name] {pwell}]
        set dnwell($name) [layer_union [dict get $nets $name] {dnwell}]
    }
    set everything {}
    foreach layer {dnwell nwell pwell} {
        lappend everything {*}[dict get $all $layer]
    }
    set grid [axes $everything]

    # every piece of well lies on a labelled net
    foreach layer {dnwell nwell pwell} {
        set claimed {}
        foreach name $names {
            lappend claimed {*}[layer_union [dict get $nets $name] $layer]
        }
        set lost [outside [cover $grid [dict get $all $layer]] [cover $grid $claimed]]
        if {[dict size $lost] > 0} {
            fail "$layer at [somewhere $grid $lost $scale] lies on no labelled net"
        }
    }

    # no well lies on two labelled nets
    foreach a $names {
        foreach b $names {
            if {[string compare $a $b] >= 0} {
                continue
            }
            foreach layer {dnwell nwell pwell} {
                set shared [common [cover $grid [layer_union [dict get $nets $a] $layer]] \
                    [cover $grid [layer_union [dict get $nets $b] $layer]]]
                if {[dict size $shared] > 0} {
                    fail "the $layer at [somewhere $grid $shared $scale] lies on two labelled nets, $a and $b"
                }
            }
        }
    }

    # p-wells over nBuLay are isolated, the others are the substrate
    set isolated [dict create]
    foreach pname $names {
        if {$prects($pname) eq ""} {
            continue
        }
        set pcells [cover $grid $prects($pname)]
        set owners {}
        set inside [dict create]
        foreach nname $names {
            set over [common $pcells [cover $grid $dnwell($nname)]]
            if {[dict size $over] > 0} {
                lappend owners $nname
                set inside [dict merge $inside $over]
            }
        }
        if {$owners eq ""} {
            continue
        }
        if {[llength $owners] > 1} {
            fail "the p-well of $pname lies over the nBuLay of more than one net: [join $owners {, }]"
        }
        set out [outside $pcells $inside]
        if {[dict size $out] > 0} {
            fail "the p-well of $pname lies partly off its nBuLay, at [somewhere $grid $out $scale]"
        }
        dict lappend isolated [lindex $owners 0] $pname
    }

    set rows {}
    set ports {}
    foreach name $names {
        if {$nrects($name) eq ""} {
            continue
        }
        lassign [measure $grid [cover $grid $nrects($name)]] area perimeter
        set row [dict create net $name area $area perimeter $perimeter]
        if {[dict exists $isolated $name]} {
            set inner [dict get $isolated $name]
            if {[llength $inner] > 1} {
                fail "the nBuLay of $name isolates more than one p-well net: [join $inner {, }]"
            }
            lassign [measure $grid [cover $grid $prects($inner)]] parea pperimeter
            dict set row model isolbox
            dict set row inner $inner
            dict set row inner_area $parea
            dict set row inner_perimeter $pperimeter
            lappend ports $inner
        } else {
            dict set row model ddnwpsub
        }
        lappend ports $name
        lappend rows $row
    }

    # ports in the cell's port order, unported labels after them by name
    set ranked {}
    foreach name [lsort -unique $ports] {
        set rank [expr {[dict exists $order $name] ? [dict get $order $name] : 1000000}]
        lappend ranked [list $rank $name]
    }
    set ports {}
    foreach item [lsort -integer -index 0 [lsort -index 1 $ranked]] {
        set name [lindex $item 1]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail "well net '$name' is no plain SPICE node name"
        }
        if {$name eq "SUB"} {
            fail "a well net is named SUB, which the include keeps for the substrate"
        }
        lappend ports $name
    }
    return [list $ports $rows]
}

# ==============================================================================
# Include
# ==============================================================================

proc wells::um2 {value scale} {
    return [string trimright [string trimright [format %.5f [expr {$value * $scale * $scale}]] 0] .]
}

proc wells::um {value scale} {
    return [string trimright [string trimright [format %.4f [expr {$value * $scale}]] 0] .]
}

proc wells::include_text {cell layout ports rows scale} {
    variable script
    set text "* well junctions of $cell\n"
    append text "* written by $script from $layout\n"
    append text "* kit diodes of cornerDIO.lib, which the deck loads\n\n"
    append text ".subckt ${cell}_wells [join [concat $ports SUB]]\n"
    if {$rows eq ""} {
        append text "* no well in this cell, so no diode\n"
    } else {
        append text "* The kit's subcircuits take ab, pb, aw and pw from the instance and derive\n"
        append text "* them from w and l only when they are missing, so w and l are not given.\n"
    }
    foreach row $rows {
        dict with row {}
        set ab [um2 $area $scale]
        set pb [um $perimeter $scale]
        if {$model eq "ddnwpsub"} {
            append text "* $net: n-well on the substrate, $ab um2, $pb um\n"
            append text "x$net $net SUB ddnwpsub ab=${ab}p pb=${pb}u\n"
        } else {
            set aw [um2 $inner_area $scale]
            set pw [um $inner_perimeter $scale]
            append text "* $net: n-well and nBuLay on the substrate, $ab um2, $pb um\n"
            append text "* $inner: p-well isolated by $net, $aw um2, $pw um\n"
            append text "x$net $inner $net SUB isolbox ab=${ab}p pb=${pb}u aw=${aw}p pw=${pw}u\n"
        }
    }
    append text ".ends\n"
    return $text
}

# ==============================================================================
# Run
# ==============================================================================

proc wells::run {} {
    global env
    variable usage
    foreach key {WELLS_LAYOUT WELLS_OUT} {
        if {![info exists env($key)] || $env($key) eq ""} {
            fail "$key is not set\n$usage"
        }
    }
    set layout $env(WELLS_LAYOUT)
    set out $env(WELLS_OUT)
    set folders {}
    if {[info exists env(WELLS_PATH)] && $env(WELLS_PATH) ne ""} {
        foreach folder [split $env(WELLS_PATH) :] {
            if {![file isdirectory $folder]} {
                fail "WELLS_PATH folder $folder does not exist"
            }
            lappend folders $folder
        }
    }
    if {[file extension $layout] ne ".mag"} {
        fail "WELLS_LAYOUT must name a .mag file, not '$layout'\n$usage"
    }
    file delete -force $out $out.work

    read_tree $layout $folders
    set top [read_mag $layout]
    set cell [dict get $top cell]
    set order [dict create]
    foreach label [dict get $top labels] {
        set port [dict get $label port]
        set name [dict get $label name]
        if {$port ne "" && (![dict exists $order $name] || $port < [dict get $order $name])} {
            dict set order $name $port
        }
    }

    file mkdir $out.work
    foreach folder [list [file dirname $layout] {*}$folders] {
        addpath [file normalize $folder]
    }
    load [file normalize [file rootname $layout]]
    if {[cellname list self] ne $cell} {
        fail "Magic did not load $cell from $layout"
    }

    # grid after loading, which may refine it
    units internal
    box values 0 0 1um 1um
    set scale [expr {1.0 / [lindex [box values] 2]}]
    units lambda
    box values 0 0 1 1
    units internal
    set per_lambda [lindex [box values] 2]

    set labels {}
    foreach label [dict get $top labels] {
        dict set label internal [to_internal $layout [dict get $top magscale] $per_lambda \
            [dict get $label rect]]
        lappend labels $label
    }
    set nets [trace_nets $cell $labels $per_lambda $out.work]
    lassign [diodes $nets $order $scale] ports rows
    set text [include_text $cell $layout $ports $rows $scale]

    set fd [open $out.part w]
    puts -nonewline $fd $text
    close $fd
    file rename -force $out.part $out
    file delete -force $out.work
    puts "well_junctions: wrote $out, diodes: [llength $rows]"
}

if {[catch {wells::run} message]} {
    if {![string match "well_junctions: *" $message]} {
        set message "well_junctions: $message"
    }
    puts stderr $message
    if {[info exists env(WELLS_OUT)] && $env(WELLS_OUT) ne ""} {
        file delete -force $env(WELLS_OUT) $env(WELLS_OUT).part $env(WELLS_OUT).work
    }
    exit 1
}
quit -noprompt

# ------------------------------------------------------------------------------
# magic_harness.tcl   report procedures of the Magic parameter tests
# ------------------------------------------------------------------------------

proc report {name ok detail} {
    if {$ok} {
        puts "ok $name"
    } else {
        puts "not ok $name: $detail"
    }
}

# A call that must be refused with a message matching the pattern.
proc refused {name pattern script} {
    if {[catch {uplevel #0 $script} message] == 0} {
        report $name 0 "accepted, expected an error matching '$pattern'"
    } elseif {![string match -nocase $pattern $message]} {
        report $name 0 "wrong message: $message"
    } else {
        report $name 1 ""
    }
}

# A call that must pass.
proc accepted {name script} {
    if {[catch {uplevel #0 $script} message]} {
        report $name 0 "refused: $message"
    } else {
        report $name 1 ""
    }
}

# A call that must draw the named cell into the output folder.
proc drawn {name primitive params} {
    global outdir
    if {[catch {pumpcells::$primitive $params $outdir} cell]} {
        report $name 0 "refused: $cell"
        return
    }
    set path [file join $outdir $cell.mag]
    report $name [file exists $path] "no file $path"
}

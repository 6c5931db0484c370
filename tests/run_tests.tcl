# ------------------------------------------------------------------------------
# run_tests.tcl   the project's own tests, run by make check
# ------------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
cd $top
source [file join $top magic primitives.tcl]
lappend auto_path [file join $top magic pumpcells]
package require pumpcells

if {![info exists env(PDK_ROOT)]} {
    puts "PDK_ROOT is not set"
    puts "0 passed, 1 failed"
    exit 1
}
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set work     [file join $top build tests]
file delete -force $work
file mkdir $work

set passed 0
set failed 0
set missed 0
set misses {}
if {[file exists tests/misses.txt]} {
    set fd [open tests/misses.txt r]
    foreach line [split [read $fd] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $fd
}

proc result {name ok {detail ""}} {
    global passed failed missed misses
    if {$ok} {
        incr passed
        puts "ok      $name"
    } elseif {$name in $misses} {
        incr missed
        puts "miss    $name: $detail"
    } else {
        incr failed
        puts "FAIL    $name: $detail"
    }
}

proc run_magic {script out env_pairs} {
    global magicrc
    set saved {}
    foreach {key value} $env_pairs {
        if {[info exists ::env($key)]} {
            lappend saved $key $::env($key)
        } else {
            lappend saved $key ""
        }
        set ::env($key) $value
    }
    set code [catch {exec timeout 600 magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1} output]
    foreach {key value} $saved {
        if {$value eq ""} {
            unset -nocomplain ::env($key)
        } else {
            set ::env($key) $value
        }
    }
    set fd [open $out w]
    puts $fd $output
    close $fd
    return [list $code $output]
}

proc read_file {path} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    return $text
}

# ==============================================================================
# Parameter checks of pumpcells
# ==============================================================================

set params_out [file join $work params]
lassign [run_magic tests/magic_params.tcl $params_out.log [list TEST_OUT $params_out PDK ihp-sg13g2]] code output
set seen 0
foreach line [split $output \n] {
    if {[regexp {^ok (\S+)$} $line -> name]} {
        result params:$name 1
        incr seen
    } elseif {[regexp {^not ok (\S+): (.*)$} $line -> name detail]} {
        result params:$name 0 $detail
        incr seen
    }
}
result params:finished [expr {[string first "done magic_params" $output] >= 0 && $seen > 0}] \
    "Magic did not finish tests/magic_params.tcl (exit $code), see $params_out.log"

# ==============================================================================
# Layout scripts in Magic batch mode
# ==============================================================================

set mag_out [file join $work mag]
lassign [run_magic magic/build_primitives.tcl $work/build.log [list MAG_OUT $mag_out PDK ihp-sg13g2]] code output
result build:exit [expr {$code == 0}] "build_primitives.tcl failed: [string range $output end-300 end]"

foreach {primitive params} $primitive_sizes {
    set cell [pumpcells::cell_name $primitive $params]
    set path [file join $mag_out $cell.mag]
    if {![file exists $path]} {
        result build:$cell 0 "no file $path"
        continue
    }
    set text [read_file $path]
    set netlist [read_file [file join netlist $cell.spice]]
    regexp -line "^\\.subckt $cell (.*)$" $netlist -> ports
    set unlabelled {}
    foreach port $ports {
        if {![regexp -line "^rlabel metal\[12\] \[-0-9 \]+ $port\$" $text]} {
            lappend unlabelled $port
        }
    }
    result build:$cell [expr {[llength $ports] > 0 && $unlabelled eq ""}] \
        "pins not labelled on metal: $unlabelled"
}

lassign [run_magic magic/build_primitives.tcl $work/nokit.log [list MAG_OUT $work/nokit PDK nokit]] code output
result build:nokit [expr {$code != 0 && [string first "kit 'nokit' is not supported" $output] >= 0}] \
    "a build for kit nokit did not fail with a clear message (exit $code)"

# ==============================================================================
# Committed netlists equal the generated ones
# ==============================================================================

set net_out [file join $work netlist]
if {[catch {exec tclsh netlist/write_primitives.tcl $net_out 2>@1} output]} {
    result netlist:generate 0 $output
} else {
    foreach {primitive params} $primitive_sizes {
        set cell [pumpcells::cell_name $primitive $params]
        set fresh [file join $net_out $cell.spice]
        set committed [file join netlist $cell.spice]
        set same [expr {[file exists $committed] && [read_file $fresh] eq [read_file $committed]}]
        result netlist:$cell $same "$committed differs from netlist/write_primitives.tcl"
    }
}

# ==============================================================================
# On-resistance of the bench against an operating point of the bare device
# ==============================================================================

proc bench_figure {text bench name} {
    foreach line [split $text \n] {
        if {[regexp "^$bench tt: (.*)$" $line -> figures]} {
            foreach item [split $figures ,] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $item -> key value] && $key eq $name} {
                    return $value
                }
            }
        }
    }
    error "figure $bench.$name not found in the output of signoff sim"
}

proc op_figure {text name} {
    if {![regexp -line "^$name = (\\S+)" $text -> value]} {
        error "figure $name not found in the ngspice output"
    }
    return $value
}

# Both figures must agree within 5%, far inside a factor of 2.
proc ron_agree {bench single} {
    if {![string is double -strict $bench] || ![string is double -strict $single] || $single <= 0} {
        error "cannot compare '$bench' with '$single'"
    }
    set ratio [expr {double($bench) / $single}]
    if {$ratio < 1 / 1.05 || $ratio > 1.05} {
        error "bench $bench ohm against operating point $single ohm (ratio [format %.3f $ratio])"
    }
}

proc ron_test {} {
    global work
    if {[catch {exec timeout 600 signoff sim signoff/primitives.toml switch --corner tt 2>@1} sim]} {
        error "signoff sim failed: [string range $sim end-400 end]"
    }
    set bench [bench_figure $sim switch ron_mp_w4_ohm]

    set run [file join $work ron_op]
    file mkdir $run
    file copy -force tests/cases/ron_op.sp tests/fixtures/.spiceinit $run
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec sh -c "cd $run && timeout 300 ngspice -b ron_op.sp" 2>@1} op]} {
        error "ngspice failed: [string range $op end-400 end]"
    }
    set single [op_figure $op ron_op_ohm]
    ron_agree $bench $single
    return [format "bench %.1f ohm, operating point %.1f ohm" $bench $single]
}

if {[catch {ron_test} message]} {
    result ron:bench_vs_op 0 $message
} else {
    result ron:bench_vs_op 1
    puts "        $message"
}

# ==============================================================================
# The comparison itself refuses what it cannot read
# ==============================================================================

set garbled "switch tt: ron_mp_w30_ohm=2573"
result ron:missing_figure [catch {bench_figure $garbled switch ron_mp_w4_ohm}] \
    "a missing bench figure was read as a value"
result ron:missing_op [catch {op_figure "ron_op_ohm: nan" ron_op_ohm}] \
    "a garbled ngspice line was read as a value"
result ron:garbled_value [catch {ron_agree 18751 nan}] "a figure of nan was compared"
result ron:high_inside [expr {![catch {ron_agree 1049 1000}]}] "4.9% high was refused"
result ron:high_past [catch {ron_agree 1051 1000}] "5.1% high was accepted"
result ron:low_inside [expr {![catch {ron_agree 1000 1049}]}] "4.7% low was refused"
result ron:low_past [catch {ron_agree 1000 1051}] "4.9% low past 1/1.05 was accepted"
result ron:factor_two [catch {ron_agree 2000 1000}] "a factor of 2 was accepted"

# ==============================================================================
# Summary
# ==============================================================================

if {$missed > 0} {
    puts "$missed listed misses (tests/misses.txt)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

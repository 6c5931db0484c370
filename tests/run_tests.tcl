# ------------------------------------------------------------------------------
# run_tests.tcl   the project's own tests, run by make check
# ------------------------------------------------------------------------------

set top [file dirname [file dirname [file normalize [info script]]]]
cd $top
source [file join $top magic primitives.tcl]
lappend auto_path [file join $top magic pumpcells]
source [file join $top tests raw_file.tcl]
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

# Runs a Tcl script as a command; returns its exit code and output.
proc script_run {script args} {
    set code 0
    if {[catch {exec tclsh $script {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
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

# Each script prints "ok NAME" or "not ok NAME: detail" and ends with
# "done NAME_OF_SCRIPT".
proc magic_results {script prefix} {
    global work
    set stem [file rootname [file tail $script]]
    set out [file join $work $stem]
    lassign [run_magic $script $out.log [list TEST_OUT $out PDK ihp-sg13g2]] code output
    set seen 0
    foreach line [split $output \n] {
        if {[regexp {^ok (\S+)$} $line -> name]} {
            result $prefix:$name 1
            incr seen
        } elseif {[regexp {^not ok (\S+): (.*)$} $line -> name detail]} {
            result $prefix:$name 0 $detail
            incr seen
        }
    }
    result $prefix:finished [expr {[string first "done $stem" $output] >= 0 && $seen > 0}] \
        "Magic did not finish $script (exit $code), see $out.log"
}

foreach script [lsort [glob tests/magic_params*.tcl]] {
    magic_results $script [string map {magic_ ""} [file rootname [file tail $script]]]
}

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
        if {![regexp -line "^rlabel metal\[1-7\] \[-0-9 \]+ $port\$" $text]} {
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
# Fault patches apply to the tree as it is
# ==============================================================================

foreach patch [lsort [glob tests/faults/*.patch]] {
    set name [file rootname [file tail $patch]]
    set code [catch {exec patch -p1 --dry-run --force --silent < $patch 2>@1} output]
    result fault:$name [expr {$code == 0}] "does not apply: $output"
}

# ==============================================================================
# Figures from signoff sim and ngspice
# ==============================================================================

# A bench with a row held at 27 C also prints "tt temp=27", the same
# conditions as tt itself, and may print only that line.
proc bench_figure {text bench name} {
    foreach line [split $text \n] {
        if {[regexp "^$bench tt(?: temp=27)?: (.*)$" $line -> figures]} {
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

# Runs a deck in its run folder, with the kit's .spiceinit beside it, and
# returns what ngspice printed.
proc ngspice_in {run deck} {
    file mkdir $run
    file copy -force tests/fixtures/.spiceinit $run
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec sh -c "cd $run && timeout 600 ngspice -b $deck" 2>@1} output]} {
        error "ngspice failed on $deck: [string range $output end-400 end]"
    }
    return $output
}

# Fails unless measured/reference lies within [low, high].
proc ratio_agree {what measured reference low high} {
    if {![string is double -strict $measured] || ![string is double -strict $reference] || $reference <= 0} {
        error "cannot compare '$measured' with '$reference'"
    }
    set ratio [expr {double($measured) / $reference}]
    if {$ratio < $low || $ratio > $high} {
        error "$what: $measured against $reference (ratio [format %.4f $ratio])"
    }
}

# ==============================================================================
# Test groups, one file each
# ==============================================================================

foreach group [lsort [glob -nocomplain tests/test_*.tcl]] {
    if {[catch {source $group} message]} {
        result group:[file rootname [file tail $group]] 0 "stopped: $message"
    }
}

# ==============================================================================
# Summary
# ==============================================================================

if {$missed > 0} {
    puts "$missed listed misses (tests/misses.txt)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# ------------------------------------------------------------------------------
# common.tcl   number and file reading for the analysis scripts
# ------------------------------------------------------------------------------

namespace eval common {
    namespace export number slurp
}

# A plain decimal number; Tcl would also take nan, inf and hex.
proc common::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,3})?$} $text]
}

# Whole text of a file. A missing file is reported through the caller's own
# fail, so that each script keeps its own message prefix.
proc common::slurp {path what} {
    if {![file isfile $path]} {
        uplevel 1 [list fail "cannot read $what $path: no such file"]
    }
    if {[catch {open $path r} fd]} {
        uplevel 1 [list fail "cannot read $what $path: $fd"]
    }
    set text [read $fd]
    close $fd
    return $text
}

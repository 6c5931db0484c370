# ------------------------------------------------------------------------------
# pkgIndex.tcl   package index of the pumpcells layout library
# ------------------------------------------------------------------------------
package ifneeded pumpcells 0.1 [list source [file join $dir pumpcells.tcl]]

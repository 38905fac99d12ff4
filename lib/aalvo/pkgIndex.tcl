# ----------------------------------------------------------------------------
# pkgIndex.tcl    package index of the aalvo layout library
# ----------------------------------------------------------------------------

package ifneeded aalvo 0.1 [list source [file join $dir aalvo.tcl]]

# ------------------------------------------------------------------------------
# pkgIndex.tcl    irpec package index
# ------------------------------------------------------------------------------
package ifneeded irpec 0.1 [list source [file join $dir irpec.tcl]]

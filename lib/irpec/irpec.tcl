# ------------------------------------------------------------------------------
# irpec.tcl    package loader
# ------------------------------------------------------------------------------
namespace eval irpec {
    variable library [file dirname [file normalize [info script]]]
    variable root    [file dirname [file dirname $library]]
}

foreach part {kit cells deck cache measure characterise liberty pending} {
    source [file join $irpec::library $part.tcl]
}

package provide irpec 0.1

package require Tcl 8.6
package require json::write

namespace eval lysq {
    variable library [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library]]
}

foreach part {check complex paper spec kit spice table track input load bias mismatch sizing verify cells netlist report targets package inductor filament greenhouse spiral im3 op trim} {
    source [file join $lysq::library $part.tcl]
}

package provide lysq 0.1

# Writes the package model of the design's spec with COUNT vss downbonds
# and the totals LG and LS, as bin/lysq package would with that count.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require lysq

lassign $argv count lg ls
dict set lysq::package::geometry vss_downbond_count $count
set entries [lysq::spec::read [file join $root designs lna_uwb spec.tcl]]
puts [lysq::package::library [lysq::package::design $entries $lg $ls]]

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lysq

lassign $argv spec folder
set design [lysq::sizing::design [lysq::spec::read $spec]]
puts [list results [lysq::verify::run $design $folder]]

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lysq

if {![info exists env(SIGNOFF_DIR)]} {
    puts "im3: SIGNOFF_DIR is not set"
    exit 1
}
if {[catch {lysq::im3::report $env(SIGNOFF_DIR)} result]} {
    puts $result
    exit 1
}
lassign $result complete lines
puts [join $lines \n]
exit [expr {!$complete}]

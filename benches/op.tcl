lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lysq

foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts "op: $name is not set"
        exit 1
    }
}
if {[catch {lysq::op::report $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER)} lines]} {
    puts $lines
    exit 1
}
puts [join $lines \n]

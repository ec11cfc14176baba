package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lysq

set scratch [file join [file dirname $here] build tests]
file delete -force $scratch
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -singleproc 1 -verbose {error} {*}$argv
source [file join $here support.tcl]

# A listed miss is a case known to fail: it is printed and counted apart,
# and a listed case that passes again must leave the list.
set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

set failed {}
rename ::tcltest::test ::tcltest::RunOne
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::RunOne $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set unexpected {}
set listed {}
foreach name $failed {
    if {$name in $misses} {
        lappend listed $name
    } else {
        lappend unexpected $name
    }
}
set mended {}
foreach name $misses {
    if {$name ni $failed} {
        lappend mended $name
    }
}
foreach name $listed {
    puts "listed miss: $name"
}
foreach name $mended {
    puts "listed miss passes now, so remove it from tests/misses: $name"
}
cleanupTests
puts "[expr {$passed}] passed, [expr {[llength $unexpected] + [llength $mended]}] failed"
exit [expr {[llength $unexpected] + [llength $mended] > 0}]

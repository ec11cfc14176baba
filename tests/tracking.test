namespace eval tracking {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set lysq [file join $root bin lysq]
    source [file join [testsDirectory] cases tracking.tcl]
    set work [file join $root build tracking]
    file delete -force $work
    file mkdir $work
    set corners [lmap corner [lysq::spec::corners [file join $root signoff lna_uwb.limits.toml]] {dict get $corner name}]

    # Runs each command of JOBS, a dict of names and commands, two at a time, since a sizing is seconds
    # of Tcl and CI has two cores. Returns the exit code and output of each.
    proc pool {jobs} {
        variable pooled [dict create]
        variable waiting [dict keys $jobs]
        variable commands $jobs
        variable outputs [dict create]
        variable active 0
        while {$active < 2 && [llength $waiting]} {
            Start
        }
        while {$active > 0} {
            vwait [namespace current]::active
        }
        return $pooled
    }

    proc Start {} {
        variable waiting
        variable commands
        variable outputs
        variable active
        set waiting [lassign $waiting name]
        set channel [open "|[dict get $commands $name] 2>@1"]
        fconfigure $channel -blocking 0
        dict set outputs $name ""
        fileevent $channel readable [list [namespace current]::Collect $name $channel]
        incr active
    }

    proc Collect {name channel} {
        variable outputs
        variable pooled
        variable waiting
        variable active
        dict append outputs $name [read $channel]
        if {![eof $channel]} {
            return
        }
        fconfigure $channel -blocking 1
        set code 0
        set output [dict get $outputs $name]
        if {[catch {close $channel} message options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] eq "CHILDSTATUS"} {
                set code [lindex $status 2]
            } else {
                set code 1
                append output $message
            }
        }
        dict set pooled $name [list $code [string trimright $output \n]]
        if {[llength $waiting]} {
            Start
        }
        incr active -1
    }

    # each case sized once and simulated at every corner, the unmatched cases and the verify command beside them
    set script [file join [testsDirectory] tracking_case.tcl]
    set jobs [dict create]
    dict for {name edits} $tracking_cases {
        dict set jobs case_$name [list [info nameofexecutable] $script [::variant tracking_$name $edits] [file join $work $name]]
    }
    dict for {name edits} $unmatched_cases {
        dict set jobs unmatched_$name [list $lysq size [::variant tracking_$name $edits] --out [file join [temporaryDirectory] unmatched_$name]]
    }
    dict set jobs verify [list $lysq verify $::default --corner tt --out [file join $work verify_command]]
    set finished [pool $jobs]

    set results [dict create]
    set failures [dict create]
    foreach name [dict keys $tracking_cases] {
        lassign [dict get $finished case_$name] code output
        if {$code} {
            dict set failures $name "$script exited $code: $output"
        } elseif {![regexp {(?:^|\n)results (.*)} $output -> tail] || [catch {lindex $tail 0} list]} {
            dict set failures $name "no results from $script: $output"
        } else {
            foreach result $list {
                dict set results $name [dict get $result corner] $result
            }
        }
    }

    proc result {name corner} {
        variable results
        variable failures
        if {[dict exists $failures $name]} {
            error [dict get $failures $name]
        }
        dict get $results $name $corner
    }

    # the table for doc/tracking.rst
    set lines {}
    dict for {name corners_of} $results {
        dict for {corner result} $corners_of {
            set point [dict get $result worst_point]
            lappend lines [format "%-13s %-8s %8.2f %8.3f %8.2f %8.2f %8.3f %8.3f %8.1f %8.2f" $name $corner [dict get $result s11_error] \
                [expr {[dict get $point f] / 1e9}] [dict get $point predicted] [dict get $point simulated] \
                [dict get $result predicted_q q] [dict get $result simulated_q q] [dict get $result q_error] [dict get $result s21_error]]
        }
    }
    set channel [open [file join $work tracking.txt] w]
    puts $channel [join $lines \n]
    close $channel

    foreach name [dict keys $tracking_cases] {
        foreach corner $corners {
            test tracking-$name-$corner-s11 "Lysq's S11 for $name lies within 2 dB of ngspice's at every point at $corner" -body {
                set error [dict get [result $name $corner] s11_error]
                expr {$error <= $lysq::verify::s11_bound ? "within" : [format "off by %.2f dB" $error]}
            } -result within
            test tracking-$name-$corner-q "Lysq's input Q for $name lies within 20 % of ngspice's at $corner" -body {
                set error [dict get [result $name $corner] q_error]
                expr {$error <= $lysq::verify::q_bound ? "within" : [format "off by %.1f %%" $error]}
            } -result within
        }
    }

    # Lysq's S21 beside a second simulation: the sized network in ngspice
    # with an ideal bias, so that a factor of 2 in the gain budget shows.
    foreach corner $corners {
        test tracking-default-$corner-s21 "Lysq's S21 for the default design lies within 1 dB of ngspice's at every point at $corner" -body {
            set error [dict get [result default $corner] s21_error]
            expr {$error <= 1.0 ? "within" : [format "off by %.2f dB" $error]}
        } -result within
    }

    # cases that cannot be matched
    foreach {name edits} $unmatched_cases {
        test tracking-$name-stops "$name cannot be matched, so lysq size stops with the best S11 and writes nothing" -body {
            set out [file join [temporaryDirectory] unmatched_$name]
            lassign [dict get $finished unmatched_$name] code output
            list $code [string match {lysq: sizing: no R_f, L_g and L_s meets S11 of -13.0 dB over the band; the best is -* dB with R_f * ohm, L_g * nH, L_s * nH} $output] \
                [file exists [file join $out sizes.json]]
        } -result {1 1 0}
    }

    # the verify command on the default design
    test verify-command {lysq verify prints both figures at one corner and says whether they hold} -body {
        lassign [dict get $finished verify] code output
        list [regexp {input Q: Lysq [0-9.]+ at [0-9.]+ GHz, ngspice [0-9.]+ at [0-9.]+ GHz} $output] \
            [regexp -line {^lysq verify: (every figure is within the stated error|[1-3] of 3 figures miss the stated error)$} $output] \
            [llength [regexp -all -inline -line {^  [0-9.]+ +-[0-9.]+ +-[0-9.]+ +[0-9.]+$} $output]]
    } -result {1 1 11}
    # each figure just past its bound, and the three at their bounds
    test verify-misses {a figure just past its bound is a miss, one at its bound is not} -body {
        set at [dict create corner tt s11_error 2.0 q_error 20.0 s21_error 1.0]
        list [lysq::verify::misses [list $at]] \
            [lysq::verify::misses [list [dict replace $at s11_error 2.01]]] \
            [lysq::verify::misses [list [dict replace $at q_error 20.1]]] \
            [lysq::verify::misses [list [dict replace $at s21_error 1.01]]]
    } -result {{} {{tt S11 off by 2.01 dB, more than 2.0 dB}} {{tt Q off by 20.1 %, more than 20 %}} {{tt S21 off by 1.01 dB, more than 1.0 dB}}}
    test verify-unknown-corner {lysq verify stops on a corner that the limits lack} -body {
        ::run $lysq verify $::default --corner nokit --out [file join $work verify_unknown]
    } -result {1 {lysq: verify: no corner nokit in */signoff/lna_uwb.limits.toml}} -match glob
}

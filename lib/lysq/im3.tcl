namespace eval lysq::im3 {
    namespace import ::lysq::check::*

    variable points 1024
    variable source_resistance 50.0
    variable load_resistance 50.0
    variable level_step 10.0
    variable slope_tolerance 0.1
    variable steps_down 3
    variable settle_share 0.01
    variable floor_share 1e-5
    variable drive_tolerance 0.2

    # Amplitude of the cosine at HERTZ in SAMPLES taken STEP apart, from a
    # rectangular window.
    proc amplitude {samples step hertz} {
        set omega [expr {2 * acos(-1) * $hertz * $step}]
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach sample $samples {
            set phase [expr {$omega * $index}]
            set real [expr {$real + $sample * cos($phase)}]
            set imaginary [expr {$imaginary + $sample * sin($phase)}]
            incr index
        }
        expr {2 * hypot($real, $imaginary) / [llength $samples]}
    }

    proc dbm {power} {
        expr {$power > 0 ? 10 * log10($power / 1e-3) : -1000.0}
    }

    # The manifest that the deck writes: the spacing, then one line for
    # each record with its tone frequencies and level per tone in dBm.
    proc manifest {folder} {
        set path [file join $folder im3_runs.txt]
        if {![file exists $path]} {
            fail "im3: no im3_runs.txt in $folder"
        }
        set channel [open $path]
        set lines [split [string trim [read $channel]] \n]
        close $channel

        set spacing ""
        set runs {}
        set number 0
        foreach line $lines {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            set where "im3_runs.txt line $number"
            switch -- [lindex $fields 0] {
                spacing_hz {
                    if {[llength $fields] != 2} {
                        fail "$where: '$line' is not 'spacing_hz HERTZ'"
                    }
                    set spacing [positive $where spacing [lindex $fields 1]]
                }
                run {
                    if {[llength $fields] != 5} {
                        fail "$where: '$line' is not 'run FILE LOW HIGH LEVEL'"
                    }
                    lassign $fields - file low high level
                    lappend runs [dict create file $file \
                        low [positive $where "low tone" $low] \
                        high [positive $where "high tone" $high] \
                        level [number $where level $level]]
                }
                default {
                    fail "$where: '$line' is not a line of the manifest"
                }
            }
        }
        if {$spacing eq ""} {
            fail "im3: im3_runs.txt gives no spacing"
        }
        if {![llength $runs]} {
            fail "im3: im3_runs.txt lists no run"
        }
        dict create spacing $spacing runs $runs
    }

    # The drive and load columns of a record that wrdata wrote, as
    # time, drive and load lists.
    proc record {path} {
        if {![file exists $path]} {
            fail "im3: no record [file tail $path]"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set times {}
        set drive {}
        set load {}
        set number 0
        foreach line [split [string trim $text] \n] {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            set where "[file tail $path] line $number"
            if {[llength $fields] != 4} {
                fail "$where: '$line' is not time, drive, time and load"
            }
            foreach field $fields {
                number $where sample $field
            }
            lassign $fields time drive_sample again load_sample
            if {$time != $again} {
                fail "$where: the two time columns differ"
            }
            lappend times $time
            lappend drive $drive_sample
            lappend load $load_sample
        }
        list $times $drive $load
    }

    # The last two periods of a record, checked for an even step that fits
    # one period of SPACING in the window's points.
    proc periods {path spacing} {
        variable points
        lassign [record $path] times drive load
        set count [expr {2 * $points + 1}]
        if {[llength $times] < $count} {
            fail "im3: [file tail $path] holds [llength $times] points, fewer than the $count of two periods"
        }
        set first [expr {[llength $times] - $count}]
        set times [lrange $times $first end]
        set step [expr {([lindex $times end] - [lindex $times 0]) / (2 * $points)}]
        if {$step <= 0} {
            fail "im3: [file tail $path] does not advance in time"
        }
        for {set index 1} {$index < $count} {incr index} {
            set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
            if {abs($gap - $step) > 1e-4 * $step} {
                fail "im3: [file tail $path] has an uneven step at point [expr {$first + $index}]"
            }
        }
        set window [expr {$step * $points}]
        if {abs($window * $spacing - 1) > 1e-6} {
            fail [format "im3: [file tail $path] has a window of %.9g ns, not one period of the %.6g MHz spacing" \
                [expr {$window * 1e9}] [expr {$spacing / 1e6}]]
        }
        set last [expr {$first + 2 * $points - 1}]
        dict create step $step \
            drive [lrange $drive $first+$points $last] \
            previous [lrange $load $first [expr {$first + $points - 1}]] \
            load [lrange $load $first+$points $last]
    }

    # The levels in dBm of one record: the input level of each tone, and
    # the power into the load at each tone and product.
    proc reading {folder run spacing} {
        variable source_resistance
        variable load_resistance
        variable settle_share
        variable floor_share
        variable drive_tolerance
        set low [dict get $run low]
        set high [dict get $run high]
        set file [dict get $run file]
        foreach tone [list $low $high] {
            set bins [expr {$tone / $spacing}]
            if {abs($bins - round($bins)) > 1e-6} {
                fail "im3: $file has a tone at $tone Hz, off the grid of the $spacing Hz spacing"
            }
        }
        if {abs($high - $low - $spacing) > 1e-6 * $spacing} {
            fail "im3: $file has tones $low and $high Hz, not $spacing Hz apart"
        }

        set period [periods [file join $folder $file] $spacing]
        set step [dict get $period step]
        set frequencies [dict create tone_low $low tone_high $high \
            product_low [expr {2 * $low - $high}] product_high [expr {2 * $high - $low}]]

        # The input level is the manifest's. The drive's record only checks
        # it, because linearize moves every point by the same fraction of a
        # step, which passes a tone up to 0.08 dB low at 5 GHz. Tones and
        # products at the load pass the same filter, so their difference
        # keeps.
        set result [dict create]
        set level [dict get $run level]
        foreach side {low high} tone [list $low $high] {
            set drive [amplitude [dict get $period drive] $step $tone]
            set available [dbm [expr {$drive ** 2 / (8 * $source_resistance)}]]
            if {abs($available - $level) > $drive_tolerance} {
                fail [format "im3: $file drives the tone at %.4g GHz at %.3f dBm, not at its level of %g dBm" \
                    [expr {$tone / 1e9}] $available $level]
            }
            dict set result input_$side $level
        }
        set amplitudes [dict create]
        dict for {name hertz} $frequencies {
            set now [amplitude [dict get $period load] $step $hertz]
            set before [amplitude [dict get $period previous] $step $hertz]
            dict set amplitudes $name [list $now $before]
            dict set result $name [dbm [expr {$now ** 2 / (2 * $load_resistance)}]]
        }
        set floor [expr {$floor_share * max([lindex [dict get $amplitudes tone_low] 0], [lindex [dict get $amplitudes tone_high] 0])}]
        dict for {name pair} $amplitudes {
            lassign $pair now before
            if {abs($now - $before) > max($settle_share * $now, $floor)} {
                fail [format "im3: $file has not settled: the %s at %.4g GHz changed by %.3g %% over the last period" \
                    [string map {_ " "} $name] [expr {[dict get $frequencies $name] / 1e9}] \
                    [expr {100 * abs($now - $before) / max($now, 1e-300)}]]
            }
        }
        return $result
    }

    # IIP3 of each side of one reading.
    proc intercepts {reading} {
        set result [dict create]
        foreach side {low high} {
            dict set result $side [expr {[dict get $reading input_$side] \
                + ([dict get $reading tone_$side] - [dict get $reading product_$side]) / 2}]
        }
        return $result
    }

    # Slopes of the tones and products from the level below to the level
    # above, for each side.
    proc slopes {above below} {
        set rise [expr {([dict get $above input_low] + [dict get $above input_high] \
            - [dict get $below input_low] - [dict get $below input_high]) / 2}]
        set result [dict create]
        foreach side {low high} {
            dict set result tone_$side [expr {([dict get $above tone_$side] - [dict get $below tone_$side]) / $rise}]
            dict set result product_$side [expr {([dict get $above product_$side] - [dict get $below product_$side]) / $rise}]
        }
        return $result
    }

    proc clean {slopes} {
        variable slope_tolerance
        foreach side {low high} {
            if {abs([dict get $slopes tone_$side] - 1) > $slope_tolerance
                || abs([dict get $slopes product_$side] - 3) > 3 * $slope_tolerance} {
                return 0
            }
        }
        return 1
    }

    # The figure of one tone pair from its readings, highest level first:
    # the first pair of adjacent levels whose slopes are clean gives IIP3 at
    # its lower level. The result holds no iip3 when no pair is clean.
    proc pair {readings levels} {
        variable level_step
        variable steps_down
        if {[llength $readings] < 2} {
            fail "im3: a tone pair has [llength $readings] level, and needs two"
        }
        set result [dict create tried {}]
        for {set index 0} {$index + 1 < [llength $readings] && $index <= $steps_down} {incr index} {
            set gap [expr {[lindex $levels $index] - [lindex $levels $index+1]}]
            if {abs($gap - $level_step) > 1e-6} {
                fail "im3: levels [lindex $levels $index] and [lindex $levels $index+1] dBm are not $level_step dB apart"
            }
            set slopes [slopes [lindex $readings $index] [lindex $readings $index+1]]
            dict lappend result tried [list [lindex $levels $index+1] $slopes]
            if {[clean $slopes]} {
                set sides [intercepts [lindex $readings $index+1]]
                dict set result sides $sides
                dict set result iip3 [expr {min([dict get $sides low], [dict get $sides high])}]
                dict set result level [lindex $levels $index+1]
                dict set result steps $index
                break
            }
        }
        return $result
    }

    # Every tone pair of the records in FOLDER, in the order of the
    # manifest, each a dict of low and high tones and its pair result.
    proc measure {folder} {
        set manifest [manifest $folder]
        set spacing [dict get $manifest spacing]
        set order {}
        set groups [dict create]
        foreach run [dict get $manifest runs] {
            set key [list [dict get $run low] [dict get $run high]]
            if {![dict exists $groups $key]} {
                lappend order $key
            }
            dict lappend groups $key $run
        }

        set pairs {}
        foreach key $order {
            set ranked [lsort -real -decreasing -index 0 [lmap run [dict get $groups $key] {list [dict get $run level] $run}]]
            set runs [lmap entry $ranked {lindex $entry 1}]
            set levels [lmap run $runs {dict get $run level}]
            if {[llength [lsort -unique -real $levels]] != [llength $levels]} {
                fail "im3: the pair at [lindex $key 0] Hz has a level twice"
            }
            set readings [lmap run $runs {reading $folder $run $spacing}]
            lappend pairs [dict merge [dict create low [lindex $key 0] high [lindex $key 1]] [pair $readings $levels]]
        }
        return $pairs
    }

    # The lines that the post script prints, and whether a figure was
    # found for every pair.
    proc report {folder} {
        set pairs [measure $folder]
        set lines {}
        set worst ""
        set complete 1
        set number 0
        foreach pair $pairs {
            incr number
            set where [format "%.4g and %.4g GHz" [expr {[dict get $pair low] / 1e9}] [expr {[dict get $pair high] / 1e9}]]
            if {![dict exists $pair iip3]} {
                set complete 0
                set tried [join [lmap step [dict get $pair tried] {
                    lassign $step level slopes
                    format "at %g dBm tones %.3f and %.3f, products %.3f and %.3f" $level \
                        [dict get $slopes tone_low] [dict get $slopes tone_high] \
                        [dict get $slopes product_low] [dict get $slopes product_high]
                }] "; "]
                lappend lines "im3: no clean pair of levels for the tones at $where ($tried)"
                continue
            }
            lappend lines [format "iip3_pair%d_low_dbm = %.4f" $number [dict get $pair sides low]]
            lappend lines [format "iip3_pair%d_high_dbm = %.4f" $number [dict get $pair sides high]]
            lappend lines [format "iip3_pair%d_level_dbm = %g" $number [dict get $pair level]]
            lappend lines [format "iip3_pair%d_steps = %d" $number [dict get $pair steps]]
            # Take a pair as the worst only when it reads more than 1e-6 dB
            # under it, because pairs that tie read apart by rounding and the
            # first in the manifest is named.
            if {$worst eq "" || [dict get $pair iip3] < [dict get $worst iip3] - 1e-6} {
                set worst $pair
            }
        }
        if {$complete} {
            lappend lines [format "iip3_dbm = %.4f" [dict get $worst iip3]]
            lappend lines [format "iip3_at_ghz = %.4g" [expr {[dict get $worst low] / 1e9}]]
        }
        list $complete $lines
    }
}

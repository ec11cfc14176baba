namespace eval im3 {
    namespace import ::tcltest::*

    set pi [expr {acos(-1)}]
    set bench [file join [file dirname [testsDirectory]] benches im3.sp]
    set post [file join [file dirname [testsDirectory]] benches im3.tcl]

    # records written here

    # A folder of records as the deck writes them, from RUNS, each a dict
    # of low and high tone, level in dBm and the powers in dBm at the load
    # of tone_low, tone_high, product_low and product_high. A run may give
    # early, the same powers before the last period, and driven, a level in
    # dBm of the drive other than its own, and the folder may take another
    # STEP or COUNT of points.
    proc folder {name runs {step 9.765625e-12} {count 3073}} {
        variable pi
        set folder [file join [temporaryDirectory] im3_$name]
        file delete -force $folder
        file mkdir $folder
        set manifest [list "spacing_hz 1e8"]
        set number 0
        foreach run $runs {
            incr number
            set low [dict get $run low]
            set high [dict get $run high]
            set driven [expr {[dict exists $run driven] ? [dict get $run driven] : [dict get $run level]}]
            set drive [expr {sqrt(8 * 50 * 1e-3 * 10 ** ($driven / 10.0))}]
            set frequencies [list $low $high [expr {2 * $low - $high}] [expr {2 * $high - $low}]]
            set late [amplitudes [dict get $run powers]]
            set early [expr {[dict exists $run early] ? [amplitudes [dict get $run early]] : $late}]
            set lines {}
            for {set index 0} {$index < $count} {incr index} {
                set time [expr {$index * $step}]
                set source [expr {$drive * (sin(2 * $pi * $low * $time) + sin(2 * $pi * $high * $time))}]
                set load 0.0
                set weights [expr {$time < 20e-9 - $step / 2 ? $early : $late}]
                foreach hertz $frequencies amplitude $weights {
                    set load [expr {$load + $amplitude * cos(2 * $pi * $hertz * $time + 0.3)}]
                }
                lappend lines [format "%.15e %.15e %.15e %.15e" $time $source $time $load]
            }
            set file im3_$number.txt
            write [file join $folder $file] [join $lines \n]
            lappend manifest "run $file $low $high [dict get $run level]"
        }
        write [file join $folder im3_runs.txt] [join $manifest \n]
        return $folder
    }

    proc amplitudes {powers} {
        lmap power $powers {expr {sqrt(2 * 50 * 1e-3 * 10 ** ($power / 10.0))}}
    }

    proc write {path text} {
        set channel [open $path w]
        puts $channel $text
        close $channel
    }

    # Runs at LEVELS of the tones at LOW and LOW + 100 MHz, with powers from
    # the command prefix MODEL called with each level.
    proc pair {low levels model} {
        lmap level $levels {
            dict create low $low high [expr {$low + 1e8}] level $level powers [{*}$model $level]
        }
    }

    # An ideal third-order stage of GAIN dB with IIP3 of LOW and HIGH dBm on
    # the two sides at -40 dBm, its products rising at SLOPE dB a dB.
    proc third {gain low high slope level} {
        set tone [expr {$level + $gain}]
        list $tone $tone \
            [expr {$tone - 2 * ($low - $level) + ($slope - 3) * ($level + 40)}] \
            [expr {$tone - 2 * ($high - $level) + ($slope - 3) * ($level + 40)}]
    }

    set levels {-30 -40 -50 -60 -70}

    proc figures {folder} {
        lassign [lysq::im3::report $folder] complete lines
        set figures [dict create complete $complete]
        foreach line $lines {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        return $figures
    }

    proc within {value wanted tolerance} {
        expr {abs($value - $wanted) <= $tolerance ? "within" : "$value, not $wanted"}
    }

    # spectrum

    # 1024 points of 0.25 cos at bin 31 and 0.5 sin at bin 40: a
    # rectangular window over one period reads each alone, and 0 at bin 30.
    test im3-amplitude-bins {the window reads a tone on its bin and nothing on the next bin} -body {
        set step [expr {1e-8 / 1024}]
        set samples {}
        for {set index 0} {$index < 1024} {incr index} {
            set time [expr {$index * $step}]
            lappend samples [expr {0.25 * cos(2 * $pi * 3.1e9 * $time) + 0.5 * sin(2 * $pi * 4e9 * $time)}]
        }
        list [within [lysq::im3::amplitude $samples $step 3.1e9] 0.25 1e-12] \
            [within [lysq::im3::amplitude $samples $step 4e9] 0.5 1e-12] \
            [within [lysq::im3::amplitude $samples $step 3e9] 0 1e-12]
    } -result {within within within}

    # arithmetic on records written here

    # IIP3 of -8 dBm on both sides at every pair: the first two levels are
    # clean, and IIP3 is read at -40 dBm.
    test im3-ideal {an ideal third-order stage reads its IIP3 of -8 dBm from the first pair of levels} -body {
        set runs [concat [pair 3.1e9 $levels {third 12 -8 -8 3}] [pair 4.0e9 $levels {third 12 -8 -8 3}] [pair 4.9e9 $levels {third 12 -8 -8 3}]]
        set figures [figures [folder ideal $runs]]
        list [within [dict get $figures iip3_dbm] -8 0.001] [dict get $figures iip3_pair1_level_dbm] [dict get $figures iip3_pair2_steps]
    } -result {within -40 0}

    # sides

    test im3-lower-side-worse {a lower product 1 dB higher gives the lower side's IIP3, 0.5 dB under the upper's} -body {
        set figures [figures [folder lower_worse [pair 3.1e9 $levels {third 12 -9 -8 3}]]]
        list [within [dict get $figures iip3_dbm] -9 0.001] [within [dict get $figures iip3_pair1_high_dbm] -8 0.001]
    } -result {within within}
    test im3-upper-side-worse {an upper product 1 dB higher gives the upper side's IIP3} -body {
        set figures [figures [folder upper_worse [pair 3.1e9 $levels {third 12 -8 -9 3}]]]
        list [within [dict get $figures iip3_dbm] -9 0.001] [within [dict get $figures iip3_pair1_low_dbm] -8 0.001]
    } -result {within within}

    # pairs

    test im3-first-pair-worse {of pairs at -9, -8 and -7 dBm the first is taken} -body {
        set runs [concat [pair 3.1e9 $levels {third 12 -9 -9 3}] [pair 4.0e9 $levels {third 12 -8 -8 3}] [pair 4.9e9 $levels {third 12 -7 -7 3}]]
        set figures [figures [folder first_worse $runs]]
        list [within [dict get $figures iip3_dbm] -9 0.001] [dict get $figures iip3_at_ghz]
    } -result {within 3.1}
    test im3-last-pair-worse {of pairs at -7, -8 and -9 dBm the last is taken} -body {
        set runs [concat [pair 3.1e9 $levels {third 12 -7 -7 3}] [pair 4.0e9 $levels {third 12 -8 -8 3}] [pair 4.9e9 $levels {third 12 -9 -9 3}]]
        set figures [figures [folder last_worse $runs]]
        list [within [dict get $figures iip3_dbm] -9 0.001] [dict get $figures iip3_at_ghz]
    } -result {within 4.9}

    # Pairs written at the same IIP3 read apart by rounding, about 1e-10
    # dB, and report takes a pair as the worst only when it reads more than
    # 1e-6 dB under it, so the first pair of a tie is named.
    test im3-tie-first {of pairs at -9, -8 and -9 dBm the first at -9 dBm is named} -body {
        set runs [concat [pair 3.1e9 {-30 -40} {third 12 -9 -9 3}] [pair 4.0e9 {-30 -40} {third 12 -8 -8 3}] [pair 4.9e9 {-30 -40} {third 12 -9 -9 3}]]
        set figures [figures [folder tie_first $runs]]
        list [within [dict get $figures iip3_dbm] -9 0.001] [dict get $figures iip3_at_ghz]
    } -result {within 3.1}
    test im3-tie-reversed {with the same pairs listed from 4.9 GHz down, 4.9 GHz is named} -body {
        set runs [concat [pair 4.9e9 {-30 -40} {third 12 -9 -9 3}] [pair 4.0e9 {-30 -40} {third 12 -8 -8 3}] [pair 3.1e9 {-30 -40} {third 12 -9 -9 3}]]
        set figures [figures [folder tie_reversed $runs]]
        list [within [dict get $figures iip3_dbm] -9 0.001] [dict get $figures iip3_at_ghz]
    } -result {within 4.9}
    test im3-tie-tolerance {a later pair 0.5e-6 dB lower is a tie, and one 2e-6 dB lower is the worst} -body {
        set tie [concat [pair 4.9e9 {-30 -40} {third 12 -9 -9 3}] [pair 3.1e9 {-30 -40} {third 12 -9.0000005 -9.0000005 3}]]
        set lower [concat [pair 4.9e9 {-30 -40} {third 12 -9 -9 3}] [pair 3.1e9 {-30 -40} {third 12 -9.000002 -9.000002 3}]]
        list [dict get [figures [folder tie_inside $tie]] iip3_at_ghz] [dict get [figures [folder tie_outside $lower]] iip3_at_ghz]
    } -result {4.9 3.1}

    # limit of the row

    test im3-row-inside {IIP3 of -11.99 dBm reads over the row's -12 dBm} -body {
        set value [dict get [figures [folder row_inside [pair 3.1e9 $levels {third 12 -11.99 -11.99 3}]]] iip3_dbm]
        list [within $value -11.99 0.001] [expr {$value >= -12}]
    } -result {within 1}
    test im3-row-outside {IIP3 of -12.01 dBm reads under the row's -12 dBm} -body {
        set value [dict get [figures [folder row_outside [pair 3.1e9 $levels {third 12 -12.01 -12.01 3}]]] iip3_dbm]
        list [within $value -12.01 0.001] [expr {$value >= -12}]
    } -result {within 0}

    # slope gate

    # The gate allows 10 %: product slopes of 3.29 and 2.71 pass, and 3.31
    # and 2.69 step down.
    test im3-slope-inside {products rising at 3.29 and at 2.71 dB a dB pass the gate at the first pair} -body {
        list [dict get [figures [folder slope_high_inside [pair 3.1e9 $levels {third 12 -8 -8 3.29}]]] iip3_pair1_steps] \
            [dict get [figures [folder slope_low_inside [pair 3.1e9 $levels {third 12 -8 -8 2.71}]]] iip3_pair1_steps]
    } -result {0 0}
    test im3-slope-outside {products rising at 3.31 or 2.69 dB a dB at every level find no clean pair} -body {
        list [dict get [figures [folder slope_high_outside [pair 3.1e9 $levels {third 12 -8 -8 3.31}]]] complete] \
            [dict get [figures [folder slope_low_outside [pair 3.1e9 $levels {third 12 -8 -8 2.69}]]] complete]
    } -result {0 0}

    # Tones rising at 1.09 dB a dB pass, at 1.11 they do not.
    proc tone_slope {slope level} {
        set tone [expr {$level + 12 + ($slope - 1) * ($level + 40)}]
        set product [expr {$level + 12 - 2 * (-8 - $level)}]
        list $tone $tone $product $product
    }
    test im3-tone-slope {tones rising at 1.09 dB a dB pass the gate, at 1.11 they do not} -body {
        list [dict get [figures [folder tone_inside [pair 3.1e9 $levels {tone_slope 1.09}]]] iip3_pair1_steps] \
            [dict get [figures [folder tone_outside [pair 3.1e9 $levels {tone_slope 1.11}]]] complete]
    } -result {0 0}

    # Products that rise at 5 dB a dB above -50 dBm and at 3 below it: the
    # pairs from -30 and from -40 dBm fail, the one from -50 dBm is clean,
    # and IIP3 is read at -60 dBm, two steps down.
    proc null {level} {
        set tone [expr {$level + 12}]
        set product [expr {$tone - 2 * (-8 - $level) + ($level > -50 ? 2 * ($level + 50) : 0)}]
        list $tone $tone $product $product
    }
    test im3-steps-down {a fifth-order region above -50 dBm steps down twice and reads -8 dBm at -60 dBm} -body {
        set figures [figures [folder null [pair 3.1e9 $levels null]]]
        list [dict get $figures iip3_pair1_steps] [dict get $figures iip3_pair1_level_dbm] [within [dict get $figures iip3_dbm] -8 0.001]
    } -result {2 -60 within}
    test im3-steps-at-most-three {with the fifth-order region down to -60 dBm the fourth pair from -60 dBm is clean, but a region down to -70 dBm leaves none} -body {
        proc deep {bottom level} {
            set tone [expr {$level + 12}]
            set product [expr {$tone - 2 * (-8 - $level) + ($level > $bottom ? 2 * ($level - $bottom) : 0)}]
            list $tone $tone $product $product
        }
        set six [concat [pair 3.1e9 {-30 -40 -50 -60 -70 -80} {deep -70}]]
        list [dict get [figures [folder deep_60 [pair 3.1e9 $levels {deep -60}]]] iip3_pair1_steps] \
            [dict get [figures [folder deep_70 $six]] complete]
    } -result {3 0}

    test im3-no-figure {where no pair is clean, no iip3_dbm is printed and the pair is named} -body {
        lassign [lysq::im3::report [folder none [pair 4.9e9 $levels {third 12 -8 -8 5}]]] complete lines
        list $complete [llength [lsearch -all -glob $lines iip3_dbm*]] [llength [lsearch -all -glob $lines "im3: no clean pair*4.9 and 5 GHz*"]]
    } -result {0 0 1}

    # window and settling

    test im3-window-short {a window of 9.6 ns is not one period of 100 MHz and fails} -body {
        lysq::im3::report [folder short [pair 3.1e9 $levels {third 12 -8 -8 3}] 9.375e-12]
    } -returnCodes error -match glob -result {*window of 9.6 ns, not one period*}
    test im3-record-short {a record of fewer than two periods fails} -body {
        lysq::im3::report [folder few [pair 3.1e9 $levels {third 12 -8 -8 3}] 9.765625e-12 2000]
    } -returnCodes error -match glob -result {*holds 2000 points, fewer than the 2049*}

    # 1024 steps must make 10 ns within 1e-6. A step 1.01e-6 over
    # 9.765625 ps makes 10.0000101 ns and fails, and one 0.99e-6 over passes.
    test im3-window-tolerance {a window 1.01e-6 of a period too long fails, and one 0.99e-6 too long passes} -body {
        set runs [pair 3.1e9 {-30 -40} {third 12 -8 -8 3}]
        list [dict get [figures [folder window_inside $runs [expr {9.765625e-12 * (1 + 0.99e-6)}]]] complete] \
            [catch {lysq::im3::report [folder window_outside $runs [expr {9.765625e-12 * (1 + 1.01e-6)}]]} message] \
            $message
    } -result {1 1 {im3: im3_1.txt has a window of 10.0000101 ns, not one period of the 100 MHz spacing}}

    # The record at PATH with the time of POINT moved by SHARE of a step in
    # both time columns, which makes the step before it longer by that much
    # and the step after it shorter.
    proc shift {path point share} {
        set lines [split [string trim [slurp $path]] \n]
        lassign [lindex $lines $point] time drive - load
        set time [expr {$time + $share * 9.765625e-12}]
        lset lines $point [format "%.15e %s %.15e %s" $time $drive $time $load]
        write $path [join $lines \n]
    }
    test im3-uneven-step {a step longer by 0.99e-4 of a step passes, and one longer by 1.01e-4 fails} -body {
        set even [folder step_inside [pair 3.1e9 {-30 -40} {third 12 -8 -8 3}]]
        shift [file join $even im3_2.txt] 2500 0.99e-4
        set uneven [folder step_outside [pair 3.1e9 {-30 -40} {third 12 -8 -8 3}]]
        shift [file join $uneven im3_2.txt] 2500 1.01e-4
        list [dict get [figures $even] complete] [catch {lysq::im3::report $uneven} message] $message
    } -result {1 1 {im3: im3_2.txt has an uneven step at point 2500}}

    # A product 2 % lower in the period before the window has not settled,
    # and one 0.5 % lower has.
    proc early {share level {intercept -8}} {
        lassign [third 12 $intercept $intercept 3 $level] tone_low tone_high product_low product_high
        list $tone_low $tone_high [expr {$product_low + 20 * log10(1 - $share)}] $product_high
    }
    test im3-settled {a product 0.5 % lower in the period before passes, 2 % lower fails} -body {
        set settled [lmap run [pair 3.1e9 $levels {third 12 -8 -8 3}] {dict set run early [early 0.005 [dict get $run level]]}]
        set unsettled [lmap run [pair 3.1e9 $levels {third 12 -8 -8 3}] {dict set run early [early 0.02 [dict get $run level]]}]
        list [dict get [figures [folder settled $settled]] complete] \
            [catch {lysq::im3::report [folder unsettled $unsettled]} message] [string match "*has not settled: the product low at 3 GHz*" $message]
    } -result {1 1 1}

    # With IIP3 at 0 dBm, the tones at -40 dBm reach the load at -28 dBm,
    # 12.589 mV, and the products at -108 dBm, 1.2589 uV or 1e-4 of the
    # tones. The floor, 1e-5 of the tone or 125.89 nV, is then 10 % of the
    # product, over its 1 % of 12.589 nV. A product 9.99 % lower in the
    # period before changes by 0.999 of the floor and passes, and one
    # 10.01 % lower changes by 1.001 of it and fails.
    test im3-settle-floor {a product 80 dB under the tones 9.99 % lower in the period before passes, 10.01 % lower fails} -body {
        set runs [pair 3.1e9 {-30 -40} {third 12 0 0 3}]
        set settled [lreplace $runs 1 1 [dict replace [lindex $runs 1] early [early 0.0999 -40 0]]]
        set unsettled [lreplace $runs 1 1 [dict replace [lindex $runs 1] early [early 0.1001 -40 0]]]
        list [dict get [figures [folder floor_inside $settled]] complete] \
            [catch {lysq::im3::report [folder floor_outside $unsettled]} message] $message
    } -result {1 1 {im3: im3_2.txt has not settled: the product low at 3 GHz changed by 10 % over the last period}}

    # The drive is checked against the level within 0.2 dB.
    test im3-drive-level {a drive 0.19 dB off its level passes, 0.21 dB off fails} -body {
        set near [lmap run [pair 3.1e9 $levels {third 12 -8 -8 3}] {dict set run driven [expr {[dict get $run level] - 0.19}]}]
        set far [lmap run [pair 3.1e9 $levels {third 12 -8 -8 3}] {dict set run driven [expr {[dict get $run level] + 0.21}]}]
        list [dict get [figures [folder drive_near $near]] complete] \
            [catch {lysq::im3::report [folder drive_far $far]} message] [string match "*drives the tone at 3.1 GHz at -29.790 dBm, not at its level of -30 dBm*" $message]
    } -result {1 1 1}

    # missing or garbled input

    test im3-missing-manifest {a folder without im3_runs.txt fails} -body {
        set folder [file join [temporaryDirectory] im3_empty]
        file delete -force $folder
        file mkdir $folder
        lysq::im3::report $folder
    } -returnCodes error -match glob -result {*no im3_runs.txt*}
    test im3-missing-record {a run whose record is missing fails} -body {
        set folder [folder missing [pair 3.1e9 $levels {third 12 -8 -8 3}]]
        file delete [file join $folder im3_3.txt]
        lysq::im3::report $folder
    } -returnCodes error -match glob -result {*no record im3_3.txt*}
    test im3-garbled-manifest {a manifest line that is not a run fails} -body {
        set folder [folder garbled_manifest [pair 3.1e9 $levels {third 12 -8 -8 3}]]
        set channel [open [file join $folder im3_runs.txt] a]
        puts $channel "run im3_9.txt 3.1e9 3.2e9"
        close $channel
        lysq::im3::report $folder
    } -returnCodes error -match glob -result {*is not 'run FILE LOW HIGH LEVEL'*}
    test im3-garbled-record {a sample that is not a number fails} -body {
        set folder [folder garbled_record [pair 3.1e9 $levels {third 12 -8 -8 3}]]
        set path [file join $folder im3_2.txt]
        write $path [regsub {\n(\S+) (\S+) (\S+) (\S+)\n} [slurp $path] "\n\\1 \\2 \\3 nan\n"]
        lysq::im3::report $folder
    } -returnCodes error -match glob -result {*im3_2.txt line 2: sample is 'nan', not a number*}

    # A manifest of the runs of a pair at -30 and -40 dBm, with each FROM TO
    # pair of EDITS replaced.
    proc edited {name edits} {
        set folder [folder $name [pair 3.1e9 {-30 -40} {third 12 -8 -8 3}]]
        set path [file join $folder im3_runs.txt]
        write $path [string trim [replaced im3_runs.txt [slurp $path] $edits]]
        return $folder
    }
    test im3-manifest-no-spacing {a manifest without its spacing line fails} -body {
        lysq::im3::report [edited no_spacing {"spacing_hz 1e8\n" ""}]
    } -returnCodes error -result {im3: im3_runs.txt gives no spacing}
    test im3-manifest-no-run {a manifest with its spacing alone fails} -body {
        set folder [edited no_run {}]
        write [file join $folder im3_runs.txt] "spacing_hz 1e8"
        lysq::im3::report $folder
    } -returnCodes error -result {im3: im3_runs.txt lists no run}
    test im3-manifest-spacing-form {a spacing line with two values fails} -body {
        lysq::im3::report [edited spacing_form {"spacing_hz 1e8" "spacing_hz 1e8 2e8"}]
    } -returnCodes error -result {im3_runs.txt line 1: 'spacing_hz 1e8 2e8' is not 'spacing_hz HERTZ'}
    test im3-manifest-unknown-line {a line of another kind fails} -body {
        lysq::im3::report [edited unknown_line {"spacing_hz 1e8" "spacing_hz 1e8\nstep 1e-11"}]
    } -returnCodes error -result {im3_runs.txt line 2: 'step 1e-11' is not a line of the manifest}
    test im3-manifest-zero-tone {a tone of zero fails} -body {
        lysq::im3::report [edited zero_tone {" 3.1e9 " " 0 "}]
    } -returnCodes error -match glob -result {im3_runs.txt line 2: *low tone*}

    # a record with LINE put in place of its second line
    proc second {name line} {
        set folder [folder $name [pair 3.1e9 {-30 -40} {third 12 -8 -8 3}]]
        set path [file join $folder im3_1.txt]
        set lines [split [string trim [slurp $path]] \n]
        write $path [join [lreplace $lines 1 1 $line] \n]
        return $folder
    }
    test im3-record-fields {a record line of three fields fails} -body {
        lysq::im3::report [second three_fields "9.765625e-12 0.0 9.765625e-12"]
    } -returnCodes error -result {im3_1.txt line 2: '9.765625e-12 0.0 9.765625e-12' is not time, drive, time and load}
    test im3-record-times-differ {a record whose two time columns differ fails} -body {
        lysq::im3::report [second times_differ "9.765625e-12 0.0 1e-11 0.0"]
    } -returnCodes error -result {im3_1.txt line 2: the two time columns differ}
    test im3-record-backward {a record that runs back in time fails} -body {
        set folder [folder backward [pair 3.1e9 {-30 -40} {third 12 -8 -8 3}]]
        set path [file join $folder im3_1.txt]
        write $path [join [lreverse [split [string trim [slurp $path]] \n]] \n]
        lysq::im3::report $folder
    } -returnCodes error -result {im3: im3_1.txt does not advance in time}
    test im3-one-level {a pair with one level fails} -body {
        lysq::im3::report [folder one_level [pair 3.1e9 {-40} {third 12 -8 -8 3}]]
    } -returnCodes error -match glob -result {*has 1 level, and needs two*}
    test im3-levels-apart {levels 5 dB apart fail} -body {
        lysq::im3::report [folder five_db [pair 3.1e9 {-35 -40} {third 12 -8 -8 3}]]
    } -returnCodes error -match glob -result {*are not 10.0 dB apart*}
    test im3-levels-apart-tolerance {levels 10.0000009 dB apart pass, and 10.0000011 dB apart fail} -body {
        list [dict get [figures [folder level_step_inside [pair 3.1e9 {-30 -40.0000009} {third 12 -8 -8 3}]]] complete] \
            [catch {lysq::im3::report [folder level_step_outside [pair 3.1e9 {-30 -40.0000011} {third 12 -8 -8 3}]]} message] $message
    } -result {1 1 {im3: levels -30 and -40.0000011 dBm are not 10.0 dB apart}}
    test im3-tone-off-grid {a tone off the grid of the spacing fails} -body {
        lysq::im3::report [folder off_grid [pair 3.15e9 {-30 -40} {third 12 -8 -8 3}]]
    } -returnCodes error -match glob -result {*off the grid*}

    # Runs of the tones at LOW and HIGH, with the powers of an IIP3 of -8 dBm.
    proc apart {low high} {
        lmap run [pair 3.1e9 {-30 -40} {third 12 -8 -8 3}] {dict replace $run low $low high $high}
    }

    # A tone may lie 1e-6 of a bin, 100 Hz, off the grid.
    test im3-tone-grid-tolerance {tones 99 Hz over the grid pass, and 101 Hz over fail} -body {
        list [dict get [figures [folder grid_inside [apart 3100000099.0 3200000099.0]]] complete] \
            [catch {lysq::im3::report [folder grid_outside [apart 3100000101.0 3200000101.0]]} message] $message
    } -result {1 1 {im3: im3_1.txt has a tone at 3100000101.0 Hz, off the grid of the 1e8 Hz spacing}}
    test im3-tones-apart {tones at 3.1 and 3.3 GHz, two spacings apart, fail} -body {
        lysq::im3::report [folder two_spacings [apart 3.1e9 3.3e9]]
    } -returnCodes error -result {im3: im3_1.txt has tones 3.1e9 and 3.3e9 Hz, not 1e8 Hz apart}

    # The tones may lie 1e-6 of the spacing, 100 Hz, off one spacing apart.
    # Tones 49 Hz out on each side stay on the grid and lie 98 Hz off, and
    # pass, and 51 Hz out they lie 102 Hz off and fail.
    test im3-tones-apart-tolerance {tones 98 Hz more than one spacing apart pass, and 102 Hz more fail} -body {
        list [dict get [figures [folder apart_inside [apart 3099999951.0 3200000049.0]]] complete] \
            [catch {lysq::im3::report [folder apart_outside [apart 3099999949.0 3200000051.0]]} message] $message
    } -result {1 1 {im3: im3_1.txt has tones 3099999949.0 and 3200000051.0 Hz, not 1e8 Hz apart}}
    test im3-level-twice {a pair given -40 dBm twice, or as -40 and -40.0, fails} -body {
        list [catch {lysq::im3::report [folder level_twice [pair 3.1e9 {-30 -40 -40} {third 12 -8 -8 3}]]} message] $message \
            [catch {lysq::im3::report [folder level_twice_written [pair 3.1e9 {-30 -40 -40.0} {third 12 -8 -8 3}]]} message] $message
    } -result {1 {im3: the pair at 3.1e9 Hz has a level twice} 1 {im3: the pair at 3.1e9 Hz has a level twice}}

    # the deck on known stand-ins

    # The bench from its "* two tones from a 50 ohm source" line down, under
    # NETWORK, with each FROM TO pair of EDITS replaced.
    proc deck {network {edits {}}} {
        variable bench
        bench_deck $bench "* two tones from a 50 ohm source" "im3 test of a known stage" $network $edits
    }

    # The stand-in is y = A1 x + A3 x^3 + A5 x^5 from a matched 50 ohm
    # input into 50 ohm in series with the termination. The powers are
    # written as products, because ngspice's ** takes the magnitude of a
    # negative base, which makes x ** 3 an even function.
    proc polynomial {a1 a3 {a5 0}} {
        join [list \
            "rinput source 0 50" \
            "bpolynomial drive_out 0 v = $a1 * v(source) + $a3 * v(source) * v(source) * v(source) + $a5 * v(source) * v(source) * v(source) * v(source) * v(source)" \
            "routput drive_out load 50"] \n
    }

    variable runs [dict create]

    proc simulated {name network {edits {}}} {
        variable runs
        if {![dict exists $runs $name]} {
            set folder [file join [temporaryDirectory] spice_im3_$name]
            lysq::spice::run $folder [deck $network $edits]
            dict set runs $name $folder
        }
        dict get $runs $name
    }

    # With a tone amplitude a at the input, the tones at the output are
    # A1 a (1 + 9/4 (A3/A1) a^2) / 2 and the products 3/4 abs(A3) a^3 / 2,
    # and P_in = a^2 / 100 W. IIP3 is then A1 / (75 abs(A3)) W, less half
    # the tones' compression. A1 = 4 and A3 = -336 give -7.9934 dBm, and
    # at -40 dBm (a^2 = 1e-5) the tones are 0.0164 dB compressed, so the
    # bench reads -8.0016 dBm.
    test im3-polynomial {the cubic stand-in reads -8.0016 dBm at every pair from the first levels} -body {
        set figures [figures [simulated cubic [polynomial 4 -336]]]
        list [within [dict get $figures iip3_dbm] -8.0016 0.01] [dict get $figures iip3_pair1_steps] \
            [dict get $figures iip3_pair2_steps] [dict get $figures iip3_pair3_steps]
    } -result {within 0 0 0}

    # A3 = -835.6 gives -11.9500 dBm and -855.06 gives -12.0502 dBm, read
    # 0.0205 and 0.0209 dB lower at -40 dBm.
    test im3-polynomial-inside {A3 = -835.6 reads -11.9705 dBm, over the row's -12 dBm} -body {
        set value [dict get [figures [simulated cubic_inside [polynomial 4 -835.6]]] iip3_dbm]
        list [within $value -11.9705 0.01] [expr {$value >= -12}]
    } -result {within 1}
    test im3-polynomial-outside {A3 = -855.06 reads -12.0711 dBm, under the row's -12 dBm} -body {
        set value [dict get [figures [simulated cubic_outside [polynomial 4 -855.06]]] iip3_dbm]
        list [within $value -12.0711 0.01] [expr {$value >= -12}]
    } -result {within 0}

    # The x^5 term gives products of 25/8 A5 a^5 beside the cubic's
    # 3/4 A3 a^3, a share of (25/6) (A5/A3) a^2. With A5/A3 = 7200 that is 3
    # at -30 dBm, 0.3 at -40 dBm and 0.03 at -50 dBm, so the products rise
    # at 3.98 from -40 to -30 dBm and at 3.20 from -50 to -40 dBm. The bench
    # steps down once and reads at -50 dBm: -7.9934 - 10 log10(1.03) less
    # the tones' compression, -8.1226 dBm.
    test im3-polynomial-null {a fifth-order term over a small cubic steps down once and reads -8.1226 dBm} -body {
        set figures [figures [simulated null [polynomial 4 -336 -2419200]]]
        list [dict get $figures iip3_pair1_steps] [dict get $figures iip3_pair1_level_dbm] [within [dict get $figures iip3_dbm] -8.1226 0.01]
    } -result {1 -50 within}

    # With A3 = 0 the products are the fifth-order term's alone and rise at
    # 5 dB a dB at every level, or sink to the record's floor.
    test im3-polynomial-fifth {a fifth-order term without a cubic steps down three times and gives no figure} -body {
        lassign [lysq::im3::report [simulated fifth [polynomial 4 0 -2419200]]] complete lines
        list $complete [llength [lsearch -all -glob $lines iip3_dbm*]] [llength [lsearch -all -glob $lines "im3: no clean pair*"]]
    } -result {0 0 3}

    test im3-polynomial-window {the deck with a 9.6 ns window fails} -body {
        lysq::im3::report [simulated window [polynomial 4 -336] {"tran 9.765625p 30n 0 9.765625p" "tran 9.375p 28.8n 0 9.375p"}]
    } -returnCodes error -match glob -result {*window of 9.6 ns, not one period*}

    # the bench itself

    test im3-bench-pairs {the bench runs tone pairs at 3.1, 4.0 and 4.9 GHz at five levels 10 dB apart} -body {
        set lines [split [string trim [slurp [file join [simulated cubic [polynomial 4 -336]] im3_runs.txt]]] \n]
        list [llength $lines] [lsort -unique [lmap line [lrange $lines 1 end] {format %.4g [lindex $line 2]}]] \
            [lsort -unique -real [lmap line [lrange $lines 1 end] {lindex $line 4}]]
    } -result {16 {3.1e+09 4.9e+09 4e+09} {-70 -60 -50 -40 -30}}
    test im3-bench-short-form {each run of the short form simulates 30 ns} -body {
        regexp -all -line {^\s*tran 9.765625p 30n 0 9.765625p$} [slurp $bench]
    } -result 1
    test im3-post-script {the post script prints the figures and exits 0 on a complete folder} -body {
        set output [exec env SIGNOFF_DIR=[simulated cubic [polynomial 4 -336]] tclsh $post]
        llength [regexp -all -inline -line {^iip3_dbm = -8\.\d+$} $output]
    } -result 1
    test im3-post-script-fails {the post script exits 1 on a folder with no clean pair} -body {
        list [catch {exec env SIGNOFF_DIR=[simulated fifth [polynomial 4 0 -2419200]] tclsh $post} output] \
            [string match "*no clean pair*" $output]
    } -result {1 1}
}
namespace delete im3

namespace eval spec {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set default [file join $root designs lna_uwb spec.tcl]

    proc entries {name} {
        lysq::spec::read [::variant $name]
    }

    # The whole sizing runs on a variant, since one that breaks a limit
    # stops before the search of some seconds.
    proc design {name} {
        lysq::sizing::design [entries $name]
    }

    proc check {name} {
        lysq::cells::check [entries $name]
    }

    # M1 as the sizing's bias step gives it, without the search
    proc input_device {name} {
        set entries [check $name]
        lysq::sizing::input_device $entries [lysq::sizing::bias $entries]
    }

    test default-reads {the design's spec reads and holds its band} -body {
        set entries [lysq::spec::read $default]
        list [dict get $entries spec band_low] [dict get $entries spec band_high] [dict get $entries designer replica_fingers]
    } -result {3.1e9 5.0e9 2}
    test missing-file {a missing spec stops} -body {
        lysq::spec::read [file join [temporaryDirectory] nowhere.tcl]
    } -returnCodes error -match glob -result {spec: no file */nowhere.tcl}
    test garbled {a spec with an open brace stops} -body {
        lysq::spec::read [::variant garbled]
    } -returnCodes error -match glob -result {spec: */garbled.tcl line *: missing close-brace}
    test unknown-command {a spec that runs other commands stops} -body {
        lysq::spec::read [::variant unknown_command]
    } -returnCodes error -match glob -result {spec: */unknown_command.tcl line *: invalid command name "exec"}
    test text-value {a word where a number belongs stops} -body {
        lysq::spec::read [::variant text_value]
    } -returnCodes error -match glob -result {*spec: band_low is 'three', not a number}
    test empty-value {an empty value stops} -body {
        lysq::spec::read [::variant empty_value]
    } -returnCodes error -match glob -result {*spec: supply is '', not a number}
    test missing-entry {a missing entry is named} -body {
        lysq::spec::read [::variant missing_entry]
    } -returnCodes error -match glob -result {spec: * lacks the designer entry m2_width}
    test missing-two {two missing entries are both named} -body {
        lysq::spec::read [::variant missing_two]
    } -returnCodes error -match glob -result {spec: * lacks the spec entries band_low, supply}
    test unknown-entry {an unknown entry stops} -body {
        lysq::spec::read [::variant unknown_entry]
    } -returnCodes error -match glob -result {*unknown designer entry 'm9_width'}
    test given-twice {an entry given twice stops} -body {
        lysq::spec::read [::variant given_twice]
    } -returnCodes error -match glob -result {*designer entry 'm1_finger_width' is given twice}
    test zero-width {a width of zero stops} -body {
        lysq::spec::read [::variant zero_width]
    } -returnCodes error -match glob -result {*designer: m2_width must be above zero, not 0}
    test negative-current {a negative current stops} -body {
        lysq::spec::read [::variant negative_current]
    } -returnCodes error -match glob -result {*spec: core_current must be above zero, not -8e-3}
    test band-inverted {a band whose edges are swapped stops} -body {
        lysq::spec::read [::variant band_inverted]
    } -returnCodes error -match glob -result {spec: * gives band_low 5.0e9 Hz, not below band_high 3.1e9 Hz}

    test default-sizes {the default design is 92 fingers of 4.25 um at N = 46, MB two of them and R_f 5.85 um long} -body {
        set design [sized]
        set cells [lysq::cells::size $design]
        set devices [dict get $cells lna_core devices]
        list [dict get $design m1 ratio] {*}[lmap name {m1 m2 mb mb_cascode dummy} {
            list $name [dict get $devices $name w] [dict get $devices $name ng] [dict get $devices $name finger_width] \
                [expr {[dict exists $devices $name segments] ? [dict get $devices $name segments] : "-"}]
        }] [lmap key {w l b} {dict get $cells lna_feedback devices r_f $key}]
    } -result {46 {m1 391.0 92 4.25 {20 52 20}} {m2 240.0 48 5.0 {10 28 10}} {mb 8.5 2 4.25 {1 1}} {mb_cascode 5.22 2 2.61 {1 1}} {dummy 8.5 2 4.25 -} {1.0 5.85 0}}

    # M1's segments around MB's fingers, by hand: for 94 fingers and two
    # replicas the row holds 96 places, the replicas stand 96/sqrt(3) =
    # 55.43 apart about its middle, so the first at 20.29, and the segment
    # before it is 2 round((20.29 - 0.5)/2) = 20 fingers.
    test segments-hand {94 input fingers about two replicas split 20, 54, 20} -body {
        lysq::cells::input_segments 94 2
    } -result {20 54 20}
    test segments-one {one replica stands in the middle} -body {
        lysq::cells::input_segments 92 1
    } -result {46 46}
    test segments-odd {an odd count that cannot split evenly stops} -body {
        lysq::cells::input_segments 45 2
    } -returnCodes error -result {cells: 45 input fingers do not split into even segments around 2 replica fingers}
    test segments-like {48 cascode fingers split like 20, 52, 20 give 10, 28, 10} -body {
        lysq::cells::like_segments 48 {20 52 20}
    } -result {10 28 10}
    test replica-of-m1 {M1 holds the sizing's fingers, N groups of MB's replica_fingers} -body {
        set design [sized]
        set devices [dict get [lysq::cells::size $design] lna_core devices]
        set replica [dict get $design entries designer replica_fingers]
        list [expr {[dict get $devices m1 ng] == [dict get $design m1 fingers]}] \
            [expr {[dict get $devices m1 ng] == [dict get $design m1 ratio] * $replica}] \
            [expr {[dict get $devices mb ng] == $replica}] \
            [expr {[dict get $devices mb finger_width] == [dict get $devices m1 finger_width]}] \
            [::near [dict get $devices m1 w] [expr {[dict get $devices m1 ng] * [dict get $devices m1 finger_width]}] 1e-9]
    } -result {1 1 1 1 1}
    test cascode-replica {the cascode's replica is M2 over N, one finger on the 5 nm grid over each of MB's} -body {
        set design [sized]
        set devices [dict get [lysq::cells::size $design] lna_core devices]
        set ratio [dict get $design m1 ratio]
        set fingers [dict get $devices mb_cascode ng]
        list [expr {$fingers == [dict get $devices mb ng]}] \
            [expr {round([dict get $devices mb_cascode finger_width] * 1000) % 5}] \
            [expr {abs([dict get $devices mb_cascode w] * $ratio - [dict get $devices m2 w]) <= $fingers * $ratio * 0.0025}]
    } -result {1 0 1}
    test feedback-from-design {R_f is the sizing's length in the designer's width, and C_f the designer's} -body {
        set design [sized]
        set devices [dict get [lysq::cells::size $design] lna_feedback devices]
        set designer [dict get $design entries designer]
        list [::near [dict get $devices r_f l] [expr {[dict get $design r_f l] * 1e6}] 1e-9] \
            [::near [dict get $devices r_f w] [expr {[dict get $designer feedback_resistor_width] * 1e6}] 1e-9] \
            [expr {[dict get $devices r_f b] == [dict get $designer feedback_resistor_bends]}] \
            [::near [dict get $devices c_f w] [expr {[dict get $designer feedback_capacitor_width] * 1e6}] 1e-9] \
            [::near [dict get $devices c_f l] [expr {[dict get $designer feedback_capacitor_length] * 1e6}] 1e-9]
    } -result {1 1 1 1 1}

    test fingers-not-whole {a width that is no whole number of fingers stops} -body {
        design fingers_not_whole
    } -returnCodes error -result {m2: 241.0 um is not a whole number of 5.0 um fingers}
    test finger-too-wide {fingers just over 5 um stop} -body {
        design finger_too_wide
    } -returnCodes error -result {m1: fingers of 5.005 um are wider than 5.0 um}
    test finger-at-limit {fingers of 5 um are allowed and M1 takes whole pairs of them} -body {
        set m1 [input_device finger_at_limit]
        list [dict get $m1 finger] [expr {[dict get $m1 fingers] % 2}]
    } -result {5e-6 0}
    test finger-too-narrow {fingers just under the kit's minimum stop} -body {
        design finger_too_narrow
    } -returnCodes error -result {m1: fingers of 0.145 um are narrower than the kit's 0.15 um}
    test finger-narrow-at-limit {fingers of the kit's 0.15 um are allowed} -body {
        set m1 [input_device finger_narrow_limit]
        list [dict get $m1 finger] [expr {[dict get $m1 fingers] % 2}]
    } -result {0.15e-6 0}
    test off-grid {a finger off the 5 nm grid stops} -body {
        design off_grid
    } -returnCodes error -result {designer: m1_finger_width of 4.252 um is off the 0.005 um grid}
    test replica-zero {a replica of no fingers stops} -body {
        design replica_zero
    } -returnCodes error -match glob -result {*designer: replica_fingers must be above zero, not 0}
    test replica-at-limit {a replica of one finger is allowed and N is then M1's fingers} -body {
        set m1 [input_device replica_one]
        list [dict get $m1 replica] [expr {[dict get $m1 ratio] == [dict get $m1 fingers]}]
    } -result {1 1}
    test replica-whole-groups {M1 is whole groups of a replica of three, so MB is never a part finger} -body {
        set m1 [input_device replica_three]
        list [expr {[dict get $m1 fingers] % 3}] [expr {[dict get $m1 ratio] * 3 == [dict get $m1 fingers]}]
    } -result {0 1}
    test replica-fraction {a replica that is no whole number of fingers stops} -body {
        design replica_fraction
    } -returnCodes error -result {designer: replica_fingers must be a whole number, not 1.5}
    test resistor-too-narrow {rppd just under 0.5 um wide stops} -body {
        design resistor_too_narrow
    } -returnCodes error -result {r_f: rppd width 0.495 um is below the kit's 0.5 um}
    test resistor-at-limit {rppd of 0.5 um is allowed} -body {
        dict get [lysq::cells::size [design resistor_at_limit]] lna_feedback devices r_f w
    } -result 0.5
    test bends-negative {a negative bend count stops} -body {
        design bends_negative
    } -returnCodes error -match glob -result {*designer: feedback_resistor_bends must not be negative, not -1}
    test bends-too-many {101 bends, one over the kit's rppd maximum, stop} -body {
        design bends_too_many
    } -returnCodes error -result {r_f: rppd bend count 101 is above the kit's 100}
    test bends-at-limit {100 bends pass, but no rppd with 100 bends is as low as the sized R_f} -body {
        design bends_at_limit
    } -returnCodes error -match glob -result {sizing: r_f of * ohm cannot be made in rppd 1 um wide with 100 bends, whose bends and contacts alone give * ohm}

    # entries of the load, buffer and decoupling
    test load-too-narrow {R_load in rppd just under 0.5 um wide stops before the search} -body {
        design load_too_narrow
    } -returnCodes error -result {r_load: rppd width 0.495 um is below the kit's 0.5 um}
    test buffer-too-much {a buffer current just over the specification's 4 mA stops} -body {
        lysq::sizing::buffer [check buffer_too_much]
    } -returnCodes error -result {sizing: buffer_current of 0.00401 A is above the specification's 0.004 A}
    test buffer-at-limit {a buffer current of 4 mA is sized} -body {
        dict get [lysq::sizing::buffer [check buffer_at_limit]] current
    } -result 4e-3
    test gain-garbled {a gain target with its unit written on stops} -body {
        lysq::spec::read [::variant gain_garbled]
    } -returnCodes error -match glob -result {*designer: gain_target is '12.5dB', not a number}
    test decoupling-zero {no decoupling capacitance stops} -body {
        lysq::spec::read [::variant decoupling_zero]
    } -returnCodes error -match glob -result {*designer: decoupling_capacitance must be above zero, not 0}
    test inductor-too-small {a load inductor held to 40 um across cannot be made and stops} -body {
        design inductor_too_small
    } -returnCodes error -match glob -result {choose: no inductor2 of 3 nH at * GHz fits within 40 um*}
    test m3-off-grid {M3's width off the 5 nm grid stops} -body {
        design m3_off_grid
    } -returnCodes error -result {designer: m3_width of 120.002 um is off the 0.005 um grid}

    # C_f's limits are checked before the search, so the cases at a limit
    # run that check alone. A whole sizing costs some seconds, and a C_f of 1.14 um
    # leaves the feedback open so that no match is found.
    proc feedback_capacitor {name} {
        set designer [dict get [check $name] designer]
        set width [dict get $designer feedback_capacitor_width]
        lysq::kit::check_capacitor c_f cap_cmim $width [dict get $designer feedback_capacitor_length]
        return $width
    }

    test capacitor-too-large {a MIM just over 5625 um2 stops} -body {
        design capacitor_too_large
    } -returnCodes error -result {c_f: cap_cmim area 5625.375 um2 is above the kit's 5625.0 um2}
    test capacitor-at-limit {a MIM of 75 x 75 um is allowed} -body {
        feedback_capacitor capacitor_at_limit
    } -result 75e-6
    test capacitor-too-small {a MIM side just under 1.14 um stops} -body {
        design capacitor_too_small
    } -returnCodes error -result {c_f: cap_cmim length 1.135 um is below the kit's 1.14 um}
    test capacitor-too-narrow {a MIM width just under 1.14 um stops} -body {
        design capacitor_too_narrow
    } -returnCodes error -result {c_f: cap_cmim width 1.135 um is below the kit's 1.14 um}
    test capacitor-area-too-small {a MIM of 1.14 x 1.14 um, under the kit's 1.3 um2, stops} -body {
        design capacitor_area_small
    } -returnCodes error -result {c_f: cap_cmim area 1.2996 um2 is below the kit's 1.3 um2}
    test capacitor-side-at-limit {a MIM of 1.14 x 1.145 um is allowed} -body {
        feedback_capacitor capacitor_side_limit
    } -result 1.14e-6

    test dc-block-too-large {a C1 just over the largest square cap_cmim stops} -body {
        design dc_block_too_large
    } -returnCodes error -result {sizing: c1 of 8.45e-12 F is above the largest square cap_cmim, 8.449e-12 F}
    test dc-block-at-limit {a C1 of the largest square cap_cmim is one of 75 x 75 um} -body {
        set value [dict get [check dc_block_at_limit] designer dc_block_capacitance]
        set largest [lysq::kit::capacitance cap_cmim 75e-6 75e-6 typ 27]
        set c1 [lysq::sizing::capacitor c1 $value]
        list [::near $value $largest 1e-12] [format %.3f [expr {[dict get $c1 w] * 1e6}]] [format %.3f [expr {[dict get $c1 l] * 1e6}]]
    } -result {1 75.000 75.000}
}
namespace delete spec

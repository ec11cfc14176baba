namespace eval inductor {
    namespace import ::tcltest::*
    namespace import ::lysq::inductor::*

    set root [file dirname [testsDirectory]]
    set library [file join $root models inductor2.lib]
    set pi [expr {acos(-1)}]
    set f0 3.94e9

    # one turn, three turns and five turns
    set geometries {
        one   {10e-6 2.1e-6 200e-6 1}
        three {7.5e-6 2.1e-6 122.24e-6 3}
        five  {6e-6 3e-6 130e-6 5}
    }

    set typical [metal [sheets {}]]

    # the SPICE form, each geometry driven at la with lb and sub grounded
    proc simulate {geometries f0} {
        variable library
        variable typical
        set lines [list "inductor2 against the Tcl model" $typical ".include $library"]
        set control {}
        dict for {name geometry} $geometries {
            lassign $geometry w s d turns
            set l0 [dict get [model $w $s $d $turns $f0] l0]
            lappend lines "V$name $name 0 dc 0 ac 1" "X$name $name 0 0 inductor2 w=$w s=$s d=$d nr_r=$turns f0=$f0 l0=$l0"
            lappend control \
                "let z_$name = v($name)/(-i(V$name))" \
                "let l_$name = imag(z_$name)/(2*3.14159265358979*$f0)" \
                "let q_$name = imag(z_$name)/real(z_$name)" \
                "echo \"l_$name = \$&l_$name\"" \
                "echo \"q_$name = \$&q_$name\""
        }
        lappend lines ".control" "ac lin 1 $f0 $f0" {*}$control "ac dec 4000 1e9 2e11"
        dict for {name geometry} $geometries {
            lappend lines "let x_$name = imag(v($name)/(-i(V$name)))" "meas ac srf_$name when x_$name=0 cross=1" \
                "echo \"srf_$name = \$&srf_$name\""
        }
        lappend lines ".endc" ".end"
        ::ngspice inductor_forms [join $lines \n]
    }

    # the two forms

    set simulated [simulate $geometries $f0]
    dict for {name geometry} $geometries {
        set figures [figures [model {*}$geometry $f0] $f0]
        foreach figure {l q srf} {
            test forms-$name-$figure "Tcl and SPICE agree on $figure of the $name-turn geometry within 1 %" -body {
                near [dict get $simulated ${figure}_$name] [dict get $figures $figure] 0.01
            } -result 1
        }
    }

    test forms-no-l0 {an instance without l0 stops ngspice} -body {
        set deck [list "inductor2 without l0" $typical ".include $library" \
            "V1 a 0 dc 0 ac 1" "X1 a 0 0 inductor2 w=7.5u s=2.1u d=122.24u nr_r=3 f0=$f0" \
            ".control" "ac lin 1 $f0 $f0" "let x = imag(v(a)/(-i(V1)))" "echo \"x = \$&x\"" ".endc" ".end"]
        ::ngspice inductor_no_l0 [join $deck \n]
    } -returnCodes error -match glob -result {ngspice: *}

    # The model's low-frequency inductance, Greenhouse's sum on closed
    # octagons with the leads, against the same sum on the spiral as the
    # kit's PCell draws it, at one, three and five turns.
    foreach turns {1 3 5} {
        test greenhouse-drawn-$turns "the model's l0 of $turns turns lies within 2 % of Greenhouse's sum on the drawn spiral" -body {
            set path [file join [temporaryDirectory] inductor_drawn_$turns.txt]
            lysq::spiral::draw 7e-6 2.1e-6 146.74e-6 $turns $path
            set drawn [dict get [lysq::greenhouse::inductance [lysq::spiral::segments [lysq::spiral::shapes $path] 7]] total]
            file delete $path
            set modelled [inductance [geometry 7e-6 2.1e-6 146.74e-6 $turns]]
            expr {[near $modelled $drawn 0.02] ? "within" : "model $modelled H, drawn $drawn H"}
        } -result within
    }
    test estimate-unknown {an estimate other than greenhouse or wheeler fails} -body {
        inductance [geometry 7e-6 2.1e-6 146.74e-6 3] fasthenry
    } -returnCodes error -result {inductance: estimate 'fasthenry' is neither greenhouse nor wheeler}

    test forms-dc {the SPICE form's DC resistance at 27 and 85 C is the Tcl value} -body {
        set deck [list "inductor2 at DC" $typical ".include $library" \
            "V1 a 0 dc 0.01" "X1 a 0 0 inductor2 w=7.5u s=2.1u d=122.24u nr_r=3 f0=$f0 l0=2.5n" \
            ".control" "op" "let r27 = 0.01/(-i(V1))" "echo \"r27 = \$&r27\"" \
            "set temp = 85" "op" "let r85 = 0.01/(-i(V1))" "echo \"r85 = \$&r85\"" ".endc" ".end"]
        set spice [::ngspice inductor_dc [join $deck \n]]
        set geometry [geometry 7.5e-6 2.1e-6 122.24e-6 3]
        list [near [dict get $spice r27] [dc_resistance $geometry 27] 0.01] [near [dict get $spice r85] [dc_resistance $geometry 85] 0.01]
    } -result {1 1}

    # the metal corners

    test forms-corner {at ss_hot's metal the SPICE form's R_dc at 85 C and Q at f0 are the Tcl values within 1 %} -body {
        set corner [lysq::sizing::corner ss_hot]
        set sheets [sheets $corner]
        set model [at_corner [model 7.5e-6 2.1e-6 122.24e-6 3 $f0] $corner]
        set l0 [dict get $model l0]
        set deck [list "inductor2 at ss_hot's metal" [metal $sheets] ".include $library" ".temp 85" \
            "V1 a 0 dc 0.01 ac 1" "X1 a 0 0 inductor2 w=7.5u s=2.1u d=122.24u nr_r=3 f0=$f0 l0=$l0" \
            ".control" "op" "let r85 = 0.01/(-i(V1))" "echo \"r85 = \$&r85\"" \
            "ac lin 1 $f0 $f0" "let z = v(a)/(-i(V1))" "let q = imag(z)/real(z)" "echo \"q = \$&q\"" ".endc" ".end"]
        set spice [::ngspice inductor_corner [join $deck \n]]
        list [near [dict get $spice r85] [dc_resistance [dict get $model geometry] 85 $sheets] 0.01] \
            [near [dict get $spice q] [dict get [figures $model $f0 85] q] 0.01]
    } -result {1 1}
    test forms-no-metal {a deck without the sheet parameters stops ngspice} -body {
        set deck [list "inductor2 without metal" ".include $library" \
            "V1 a 0 dc 0.01" "X1 a 0 0 inductor2 w=7.5u s=2.1u d=122.24u nr_r=3 f0=$f0 l0=2.5n" \
            ".control" "op" "let r = 0.01/(-i(V1))" "echo \"r = \$&r\"" ".endc" ".end"]
        ::ngspice inductor_no_metal [join $deck \n]
    } -returnCodes error -match glob -result {ngspice: *}
    test sheets-typical {a corner without params takes the typical sheets} -body {
        sheets {name tt process tt vdd 1.2 temp 27}
    } -result {top1_sheet 0.018 top2_sheet 0.011}
    test sheets-corner {a corner's params give its sheets} -body {
        sheets {name x params {topmetal1_sheet 0.021 topmetal2_sheet 0.015}}
    } -result {top1_sheet 0.021 top2_sheet 0.015}
    test sheets-garbled {a sheet that is no number fails} -body {
        sheets {name x params {topmetal1_sheet 0.021 topmetal2_sheet high}}
    } -returnCodes error -result {sheets: topmetal2_sheet is 'high', not a number}
    test sheets-order {the high-end metal lowers Q and the low-end raises it, about the typical} -body {
        set typical_model [model 7.5e-6 2.1e-6 122.24e-6 3 $f0]
        set q [lmap corner {ff_cold tt ss_hot} {dict get [figures [at_corner $typical_model [lysq::sizing::corner $corner]] $f0] q}]
        list [expr {[lindex $q 0] > [lindex $q 1]}] [expr {[lindex $q 1] > [lindex $q 2]}]
    } -result {1 1}
    test sheets-resistance-hand {R_dc scales with TopMetal2's sheet on a single turn, whose leads are TopMetal2 too} -body {
        set geometry [geometry 10e-6 2.1e-6 200e-6 1]
        set ratio [expr {[resistance $geometry 0 {top1_sheet 0.018 top2_sheet 0.022}] / [resistance $geometry 0]}]
        format %.4f $ratio
    } -result 2.0000

    # hand calculations

    test wheeler-hand {three turns of 8 um at 2.1 um from 130 um: 186.44 um outer, 2.465 nH by hand} -body {
        # d_avg 158.22 um, fill 28.22/158.22 = 0.178359,
        # 2.25 x 1.256637e-6 x 9 x 158.22e-6/(1 + 3.55 x 0.178359) = 4.026209e-9/1.633174
        set hand [expr {2.25 * 4e-7 * $pi * 9 * 158.22e-6 / (1 + 3.55 * 28.22 / 158.22)}]
        set geometry [geometry 8e-6 2.1e-6 130e-6 3]
        list [format %.2f [expr {[dict get $geometry outer] * 1e6}]] [format %.3f [expr {$hand * 1e9}]] \
            [near [wheeler [dict get $geometry inner] [dict get $geometry outer] 3] $hand 1e-9]
    } -result {186.44 2.465 1}
    test wheeler-kit {the PCell's default geometry is within 10 % of the PCell's own estimate of 33.303 pH} -body {
        set geometry [geometry 2e-6 2.1e-6 15.48e-6 1]
        near [wheeler [dict get $geometry inner] [dict get $geometry outer] 1] 33.303e-12 0.1
    } -result 1
    test dc-hand {one turn of 10 um from 200 um: 0.011 ohm over 9.86 um squares of 3.3137 x 210 um, and two 40 um leads} -body {
        # winding 695.88 um and leads 2 x 40 um of TopMetal2, 775.88 um in all
        set hand [expr {0.011 * (3.31370849898476 * 210 + 2 * 40) / 9.86}]
        near [dc_resistance [geometry 10e-6 2.1e-6 200e-6 1] 27] $hand 1e-9
    } -result 1
    test dc-hot {85 C raises the DC resistance by 3.8e-3 per kelvin} -body {
        set geometry [geometry 7.5e-6 2.1e-6 122.24e-6 3]
        format %.4f [expr {[dc_resistance $geometry 85] / [dc_resistance $geometry 27]}]
    } -result 1.2204
    test skin-hand {TopMetal2 at 4 GHz: skin depth 1.446 um, factor 1.607 on both faces} -body {
        # delta = sqrt(3.3e-8/1.5791e4) = 1.4456 um, t/(2 delta) = 1.03765,
        # 1.03765/(1 - exp(-1.03765)) = 1.03765/0.64573
        set depth [expr {sqrt(0.011 * 3e-6 / ($pi * 4e9 * 4e-7 * $pi))}]
        list [format %.3f [expr {$depth * 1e6}]] [format %.3f [skin 0.011 3e-6 4e9]]
    } -result {1.446 1.607}
    test skin-dc {the skin factor is 1 at DC} -body {
        skin 0.011 3e-6 0
    } -result 1.0
    test fit-points {the series branch has the skin-effect resistance at f0/sqrt(2) and f0 sqrt(2)} -body {
        set model [model 7.5e-6 2.1e-6 122.24e-6 3 $f0]
        set geometry [dict get $model geometry]
        lmap frequency [list [expr {$f0 / sqrt(2)}] [expr {$f0 * sqrt(2)}]] {
            set omega [expr {2 * $pi * $frequency}]
            set rx [dict get $model rx]
            set lx [dict get $model lx]
            set series [expr {[dict get $model r] + $rx * ($omega * $lx) ** 2 / ($rx ** 2 + ($omega * $lx) ** 2)}]
            near $series [resistance $geometry $frequency] 1e-9
        }
    } -result {1 1}
    test self-resonance-2n4 {a geometry of 2 to 3 nH resonates above 15 GHz} -body {
        set figures [figures [model 7.5e-6 2.1e-6 122.24e-6 3 $f0] $f0]
        list [expr {[dict get $figures l] > 2e-9 && [dict get $figures l] < 3e-9}] [expr {[dict get $figures srf] > 15e9}]
    } -result {1 1}

    # geometries the PCell cannot draw

    test d-minimum {d at the PCell's minimum of 123.965 um for w 8 um, three turns, is drawn} -body {
        dict get [geometry 8e-6 2.1e-6 123.97e-6 3] turns
    } -result 3
    test d-under-minimum {d just under the PCell's minimum is refused} -body {
        geometry 8e-6 2.1e-6 123.96e-6 3
    } -returnCodes error -result {inductor2: d of 123.96 um is below the PCell's minimum of 123.965 um for w 8.0 um, s 2.1 um and 3 turns}
    test d-under-default {d under the PCell's 15.48 um is refused for one turn} -body {
        geometry 2e-6 2.1e-6 15.47e-6 1
    } -returnCodes error -result {inductor2: d of 15.47 um is below the PCell's minimum of 15.48 um for w 2.0 um, s 2.1 um and 1 turns}
    test w-at-minimum {w of 2 um is drawn} -body {
        dict get [geometry 2e-6 2.1e-6 15.48e-6 1] w
    } -result 2e-6
    test w-under-minimum {w of 1.99 um is refused} -body {
        geometry 1.99e-6 2.1e-6 50e-6 1
    } -returnCodes error -result {inductor2: w of 1.99 um is below the PCell's 2.0 um}
    test s-under-minimum {s of 2.095 um is refused} -body {
        geometry 5e-6 2.095e-6 50e-6 1
    } -returnCodes error -result {inductor2: s of 2.095 um is below the PCell's 2.1 um}
    test w-off-grid {w off the 0.01 um grid is refused} -body {
        geometry 5.005e-6 2.1e-6 50e-6 1
    } -returnCodes error -result {inductor2: w of 5.005 um is off the PCell's 0.01 um grid}
    test turns-zero {no turns is refused} -body {
        geometry 5e-6 2.1e-6 50e-6 0
    } -returnCodes error -result {inductor2: nr_r must be at least 1, not 0}
    test turns-part {a part turn is refused} -body {
        geometry 5e-6 2.1e-6 50e-6 1.5
    } -returnCodes error -result {inductor2: nr_r must be a whole number, not 1.5}
    test garbled {a garbled d is refused} -body {
        geometry 5e-6 2.1e-6 100um 2
    } -returnCodes error -result {inductor2: d is '100um', not a number}
    test missing {a missing argument is refused} -body {
        geometry 5e-6 2.1e-6 100e-6
    } -returnCodes error -match glob -result {wrong # args*}
    test no-resonance {a network with no reactance zero below 1e4 f0 fails} -body {
        figures {l 1e-9 r 1 rx 1 lx 1e-12 cp 1e-30 cox 1e-30 csi 1e-30 rsi 1e3} $f0
    } -returnCodes error -result {figures: no self-resonance below 39400000000000.0 Hz}

    # the choice of geometry

    test best-either-order {the higher Q wins whichever comes first} -body {
        set low {q 7 srf 20e9 name low}
        set high {q 9 srf 20e9 name high}
        list [dict get [best [list $low $high] 15e9] name] [dict get [best [list $high $low] 15e9] name]
    } -result {high high}
    test best-resonance-floor {a higher Q that resonates under the floor loses} -body {
        set early {q 9 srf 14.9e9 name early}
        set late {q 7 srf 15.1e9 name late}
        list [dict get [best [list $early $late] 15e9] name] [dict get [best [list $late $early] 15e9] name]
    } -result {late late}
    test best-none {no candidate over the floor gives nothing} -body {
        best {{q 9 srf 14.9e9}} 15e9
    } -result {}
    test choose-2n4 {2.4 nH at 3.94 GHz within 250 um comes within 0.1 % and inside the limit} -body {
        set chosen [choose 2.4e-9 $f0 250e-6 15e9]
        list [near [dict get $chosen l] 2.4e-9 1e-3] [expr {[dict get $chosen outer] <= 250e-6}] [expr {[dict get $chosen srf] >= 15e9}]
    } -result {1 1 1}
    test choose-too-small {20 nH within 100 um stops with a clear message} -body {
        choose 20e-9 $f0 100e-6 15e9
    } -returnCodes error -result {choose: no inductor2 of 20 nH at 3.94 GHz fits within 100 um with a self-resonance of at least 15 GHz}

    # the command

    proc lysq {args} {
        variable root
        ::run [info nameofexecutable] [file join $root bin lysq] {*}$args
    }

    test command {lysq inductor prints the geometry, L, R, Q, the self-resonance and the DC resistance} -body {
        lassign [lysq inductor --l 2.4n --f0 3.94e9 --dmax 250u] code output
        list $code [regexp {^inductor2 w=\S+u s=\S+u d=\S+u nr_r=\d+\n} $output] \
            [regexp -all -line {^(L at f0|R at f0|Q at f0|self-resonance|R at DC, 27 C|R at DC, 85 C) } $output]
    } -result {0 1 6}
    foreach {name arguments message} {
        garbled {--l 2.4n --f0 3.94x --dmax 250u} {lysq: inductor: --f0 is '3.94x', not a number with an optional scale (f p n u m k meg g t)}
        missing {--l 2.4n --dmax 250u} {lysq: inductor: --f0 is needed}
        unknown {--l 2.4n --f0 3.94g --dmax 250u --q 10} {lysq: inductor: unknown option '--q'; it takes --l, --f0, --dmax, --srf-min}
        no-value {--l 2.4n --f0 3.94g --dmax} {lysq: inductor: --dmax needs a value}
        negative {--l -2.4n --f0 3.94g --dmax 250u} {lysq: choose: L must be above zero, not -2.4e-9}
    } {
        test command-$name "lysq inductor with a $name argument stops" -body {
            lysq inductor {*}$arguments
        } -result [list 1 $message]
    }
}
namespace delete inductor

namespace eval mismatch {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

    # a copy of the kit's two mismatch files in a folder of their own, with
    # each FROM TO pair of EDITS replaced in the file NAME
    proc kit_copy {folder name edits} {
        variable models
        set path [file join [temporaryDirectory] $folder]
        file delete -force $path
        file mkdir $path
        foreach file {sg13g2_moslv_mismatch.lib sg13g2_moslv_mod_mismatch.lib} {
            set text [::slurp [file join $models $file]]
            if {$file eq $name} {
                foreach {from to} $edits {
                    if {[string first $from $text] < 0} {
                        error "kit_copy: '$from' is not in $file"
                    }
                    set text [string map [list $from $to] $text]
                }
            }
            set channel [open [file join $path $file] w]
            puts -nonewline $channel $text
            close $channel
        }
        return $path
    }

    # the kit's parameters

    test kit-reads {the kit gives sg13_lv_nmos 3.9 mV um, 0.5 % um, 4 nm and 2 nm} -body {
        dict get [lysq::mismatch::parameters $models] nmos
    } -result {vth 0.0039 mobility 0.005 width 4e-9 length 2e-9}
    test kit-missing-file {a folder without the kit's mismatch file stops, naming the file} -body {
        set empty [file join [temporaryDirectory] kit_empty]
        file mkdir $empty
        lysq::mismatch::parameters $empty
    } -returnCodes error -match glob -result {mismatch: no file */kit_empty/sg13g2_moslv_mismatch.lib}
    test kit-missing-parameter {a mismatch file without the length sigma of sg13_lv_pmos stops, naming the file} -body {
        lysq::mismatch::parameters [kit_copy kit_no_length sg13g2_moslv_mismatch.lib {sg13g2_lv_pmos_dl_mm sg13g2_lv_pmos_dl}]
    } -returnCodes error -match glob -result {mismatch: */kit_no_length/sg13g2_moslv_mismatch.lib has no parameter sg13g2_lv_pmos_dl_mm}
    test kit-garbled-parameter {a sigma that is no number stops} -body {
        lysq::mismatch::parameters [kit_copy kit_garbled sg13g2_moslv_mismatch.lib {"= 0.0039" "= 3.9m"}]
    } -returnCodes error -match glob -result {mismatch: */kit_garbled/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm is '3.9m', not a number}
    test kit-other-form {a model file that scales the threshold draw otherwise stops, naming the file} -body {
        lysq::mismatch::parameters [kit_copy kit_form sg13g2_moslv_mod_mismatch.lib {sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12) sg13g2_lv_nmos_delvto_mm/sqrt(l*w*1e12)}]
    } -returnCodes error -match glob -result {mismatch: */kit_form/sg13g2_moslv_mod_mismatch.lib does not draw sg13_lv_nmos as Lysq assumes: no delvto=*}

    # one device by hand

    # w 8.5 um, l 0.13 um: sqrt(w l) = sqrt(1.105) = 1.051190 um. At gm/ID
    # of 12 /V and d ln(I_D)/dL of 1.3e7 /m the terms are
    # threshold 12 x 3.9 mV/1.051190 = 0.044521,
    # mobility 0.005/1.051190 = 0.004757,
    # width 4 nm/8.5 um = 0.000471,
    # length 1.3e7 x 2 nm = 0.026,
    # and their root sum of squares 0.051778.
    test device-hand {a device of 8.5 by 0.13 um at gm/ID 12 has a sigma of 5.178 % of its current} -body {
        set terms [lysq::mismatch::device [lysq::mismatch::parameters $models] nmos 8.5e-6 0.13e-6 {gm_id 12 dlnid_dl 1.3e7}]
        lmap name {vth mobility width length total} {format %.6f [dict get $terms $name]}
    } -result {0.044521 0.004757 0.000471 0.026000 0.051778}
    test device-area {four times the area halves the threshold and mobility terms and leaves the length term} -body {
        set kit [lysq::mismatch::parameters $models]
        set small [lysq::mismatch::device $kit nmos 8.5e-6 0.13e-6 {gm_id 12 dlnid_dl 1.3e7}]
        set large [lysq::mismatch::device $kit nmos 17e-6 0.26e-6 {gm_id 12 dlnid_dl 1.3e7}]
        lmap name {vth mobility length} {format %.4f [expr {[dict get $large $name] / [dict get $small $name]}]}
    } -result {0.5000 0.5000 1.0000}
    test device-garbled {a device of no width stops} -body {
        lysq::mismatch::device [lysq::mismatch::parameters $models] nmos 0 0.13e-6 {gm_id 12 dlnid_dl 1.3e7}
    } -returnCodes error -result {mismatch: w must be above zero, not 0}

    # The same device drawn by the kit: 300 instances of it in one ngspice
    # run at a fixed V_GS at ff_cold, where the table gives the point.
    test device-spice {the sigma of one device at 15 A/m at ff_cold is within 15 % of 300 kit draws} -body {
        set corner [lysq::sizing::corner ff_cold]
        set point [lysq::table::at [lysq::table::load [file join $root data] $corner] 0.13e-6 15]
        set lines [list "* 300 draws of one device" ".lib cornerMOSlv.lib mos_ff_mismatch" ".temp -40" ".option seed=7" \
            "vg g 0 dc [format %.6f [dict get $point vgs]]"]
        for {set index 0} {$index < 300} {incr index} {
            lappend lines "vd$index d$index 0 dc 0.3" "x$index d$index g 0 0 sg13_lv_nmos w=8.5u l=0.13u ng=2"
        }
        lappend lines .control op
        for {set index 0} {$index < 300} {incr index} {
            lappend lines "echo \"i$index = \$&i(vd$index)\""
        }
        lappend lines .endc .end
        set currents [dict values [::ngspice mismatch_draws [join $lines \n]]]
        set mean [expr {[tcl::mathop::+ {*}$currents] / 300.0}]
        set sum 0.0
        foreach current $currents {
            set sum [expr {$sum + ($current - $mean) ** 2}]
        }
        set drawn [expr {sqrt($sum / 299) / abs($mean)}]
        set predicted [dict get [lysq::mismatch::device [lysq::mismatch::parameters $models] nmos 8.5e-6 0.13e-6 $point] total]
        expr {[near $predicted $drawn 0.15] ? "within" : "predicted $predicted, drawn $drawn"}
    } -result within

    # the largest contributor

    test largest-forward {of two contributors the greater is named} -body {
        lysq::mismatch::Largest {replica 0.3e-3 input 0.1e-3}
    } -result replica
    test largest-backward {the same two in the other order name the same} -body {
        lysq::mismatch::Largest {input 0.1e-3 replica 0.3e-3}
    } -result replica
    test largest-none {no contributor stops} -body {
        lysq::mismatch::Largest {}
    } -returnCodes error -result {mismatch: no contributor to name}

    # the default design

    test design-budget {the default design's mean plus three sigma at code 15 fits 8 mA at every corner} -body {
        set design [sized]
        lmap corner {tt ss_hot ff_cold} {
            set prediction [dict get $design currents $corner 15]
            expr {[dict get $prediction mean] + 3 * [dict get $prediction sigma] <= 8e-3}
        }
    } -result {1 1 1}
    test design-replica-largest {MB and its cascode are the largest contributor at every corner and code} -body {
        set design [sized]
        set names {}
        dict for {corner codes} [dict get $design currents] {
            dict for {code prediction} $codes {
                lappend names [dict get $prediction largest]
            }
        }
        lsort -unique $names
    } -result replica
    test design-codes {the mean and the sigma rise with the code at every corner} -body {
        set design [sized]
        lmap corner {tt ss_hot ff_cold} {
            set mean [lmap code {0 12 15} {dict get $design currents $corner $code mean}]
            set sigma [lmap code {0 12 15} {dict get $design currents $corner $code sigma}]
            expr {$mean eq [lsort -real $mean] && $sigma eq [lsort -real $sigma]}
        }
    } -result {1 1 1}

    # The 200-sample run of studies/bias/trim_mismatch on the committed
    # design at ff_cold and code 15, recorded in tests/cases.
    test design-study {the predicted sigma at ff_cold and code 15 lies within 25 % of the 200-sample run} -body {
        set channel [open [file join [testsDirectory] cases trim_mismatch_ff_cold.txt]]
        set text [read $channel]
        close $channel
        if {![regexp -line {^design 200 (\S+) (\S+) } $text -> mean sigma]} {
            error "no 200-sample design line in trim_mismatch_ff_cold.txt"
        }
        set prediction [dict get [sized] currents ff_cold 15]
        near [expr {[dict get $prediction sigma] * 1e3}] $sigma 0.25
    } -result 1

    # the miss lines

    proc with_current {figure} {
        set design [sized]
        set prediction [dict get $design currents ff_cold 15]
        dict set prediction mean [expr {$figure - 3 * [dict get $prediction sigma]}]
        dict set design currents ff_cold 15 $prediction
        lmap miss [lysq::targets::misses $design $lysq::sizing::limits] {lysq::targets::describe $miss}
    }
    test miss-just-past {a mean plus three sigma 0.01 mA over 8 mA at ff_cold and code 15 is a miss} -body {
        with_current 8.01e-3
    } -result {{core current at ff_cold and code 15, predicted mean plus three sigma 8.01 mA, the specification's row needs at most 8 mA}}
    test miss-just-inside {0.01 mA under 8 mA is none} -body {
        with_current 7.99e-3
    } -result {}
    test miss-shown-past {a figure 0.002 mA over the budget is printed past it} -body {
        with_current 8.002e-3
    } -result {{core current at ff_cold and code 15, predicted mean plus three sigma 8.002 mA, the specification's row needs at most 8 mA}}
    test miss-no-prediction {a design without the prediction of the core current stops} -body {
        set design [sized]
        dict unset design currents
        lysq::targets::misses $design $lysq::sizing::limits
    } -returnCodes error -result {targets: the design has no prediction of the core current}
    test miss-garbled-sigma {a sigma that is no number stops} -body {
        set design [sized]
        dict set design currents ff_cold 15 sigma high
        lysq::targets::misses $design $lysq::sizing::limits
    } -returnCodes error -result {targets: the core current at ff_cold and code 15: sigma is 'high', not a number}

    # bin/lysq size with the kit's mismatch file gone stops before it writes
    test size-no-kit {lysq size with a PDK_ROOT that lacks the mismatch files stops, naming the file, and writes nothing} -body {
        set kit [file join [temporaryDirectory] kit_root]
        file delete -force $kit
        file mkdir [file join $kit ihp-sg13g2 libs.tech ngspice models]
        set out [file join [temporaryDirectory] size_no_kit]
        file delete -force $out
        set code [catch {exec env PDK_ROOT=$kit tclsh [file join $root bin lysq] size [file join $root designs lna_uwb spec.tcl] --out $out 2>@1} output]
        list $code [string match "*mismatch: no file $kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib*" $output] [file exists $out]
    } -result {1 1 0}

    foreach folder {kit_empty kit_no_length kit_garbled kit_form kit_root size_no_kit} {
        file delete -force [file join [temporaryDirectory] $folder]
    }
}

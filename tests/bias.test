namespace eval bias {
    namespace import ::tcltest::*

    proc circuit {} {
        dict get [sized] bias_circuit
    }

    # lysq::bias::size on the default design with VARIABLE of NAMESPACE set
    # to VALUE for the call
    proc sized_with {namespace variable value} {
        set saved [set ${namespace}::$variable]
        set ${namespace}::$variable $value
        try {
            lysq::bias::size [sized]
        } finally {
            set ${namespace}::$variable $saved
        }
    }

    # M1's current at a trim code from the op bench on the schematic at tt
    proc simulated {code} {
        set deck [schematic_deck op tt [list \
            ".param code=12" ".param code=$code" \
            "print gate_v src_v mid_v out_v vb2_v m1_current_a > op_nodes.txt" "print m1_current_a"]]
        dict get [::ngspice bias_code_$code $deck] m1_current_a
    }

    # legs

    test units-codes {the legs hold 22 units at code 0, 34 at 12 and 37 at 15} -body {
        lmap code {0 1 2 4 8 12 15} {lysq::bias::units $code}
    } -result {22 23 24 26 30 34 37}
    test units-past-top {code 16 is past the four bits} -body {
        lysq::bias::units 16
    } -returnCodes error -result {bias: trim code '16' is not a whole number from 0 to 15}
    test units-negative {code -1 is refused} -body {
        lysq::bias::units -1
    } -returnCodes error -result {bias: trim code '-1' is not a whole number from 0 to 15}
    test units-garbled {a code that is not a whole number is refused} -body {
        lysq::bias::units 1.5
    } -returnCodes error -result {bias: trim code '1.5' is not a whole number from 0 to 15}

    # the mirror's arithmetic

    # N = 92/2 = 46 and G = 20/8 = 2.5, so I1 = 46 x 2.5 x 50 uA x
    # (22 + code)/34: 3.7206, 5.7500 and 6.2574 mA.
    test i1-hand {I1 at codes 0, 12 and 15 against a hand calculation} -body {
        set circuit [circuit]
        list [dict get $circuit ratio] [dict get $circuit pmos diode] [dict get $circuit pmos output] [dict get $circuit diode_units] \
            {*}[lmap code {0 12 15} {format %.4f [expr {[lysq::bias::i1 $circuit $code] * 1e3}]}]
    } -result {46 8 20 34 3.7206 5.7500 6.2574}
    test i1-printed {the I1 that Lysq prints at each code is the arithmetic's} -body {
        set circuit [circuit]
        dict for {code i1} [dict get $circuit i1_at] {
            if {$i1 != [lysq::bias::i1 $circuit $code]} {
                return "code $code: $i1"
            }
        }
        dict keys [dict get $circuit i1_at]
    } -result {0 12 15}
    test feed-scales {the Vb2 feed and the buffer's sink are outputs of the trimmed PMOS diode} -body {
        set devices [dict get [lysq::cells::size [sized]] lna_bias devices]
        lmap name {pmos_feed pmos_sink pmos_output} {dict get $devices $name g}
    } -result {pmos_gate pmos_gate pmos_gate}
    test mirror-length {every mirror device is at least 0.5 um long} -body {
        set short {}
        dict for {name device} [dict get [lysq::cells::size [sized]] lna_bias devices] {
            set mirror [expr {[string match sg13_lv_* [dict get $device model]] && ![string match *switch* $name]
                && $name ni {vb2_replica triode}}]
            if {$mirror && [dict get $device l] < 0.5} {
                lappend short $name
            }
        }
        return $short
    } -result {}
    test triode-minimum-length {the triode device of the Vb2 branch is at the kit's least length} -body {
        dict get [lysq::cells::size [sized]] lna_bias devices triode l
    } -result 0.13

    # budget of the branches

    test branches-just-inside {branches just under reference_branch pass} -body {
        set others [dict get [circuit] others]
        dict get [sized_with lysq::sizing reference_branch [expr {$others * 1.0001}]] others
    } -result [dict get [circuit] others]
    test branches-just-past {branches just over reference_branch stop the sizing} -body {
        set others [dict get [circuit] others]
        sized_with lysq::sizing reference_branch [expr {$others * 0.9999}]
    } -returnCodes error -match glob -result {sizing: the bias branches draw 0.376 mA at code 15, above the 0.376 mA that*}

    # The triode device's width is the feed over the table's density at
    # Vb2, on the 5 nm grid, so a feed in proportion lands it at 0.150 um
    # and one a little less at 0.145 um.
    proc density {} {
        set table [lysq::table::load $lysq::sizing::tables [lysq::sizing::corner tt] triode]
        dict get [lysq::table::at_voltage $table 0.13e-6 [dict get [circuit] vb2]] id_w
    }

    test triode-just-wide-enough {a feed that gives 0.15 um passes} -body {
        set density [density]
        format %.3f [expr {[dict get [sized_with lysq::bias reference_current [expr {0.1515e-6 * $density}]] triode_width] * 1e6}]
    } -result 0.150
    test triode-too-narrow {a feed that gives 0.145 um stops the sizing} -body {
        set density [density]
        sized_with lysq::bias reference_current [expr {0.1455e-6 * $density}]
    } -returnCodes error -result {sizing: the triode device of the Vb2 branch would be 0.145 um wide, under the kit's 0.15 um}

    # against the op bench (findings R1 and R2 of the shared design review)

    foreach code {0 12 15} {
        test i1-bench-$code "Lysq's I1 at code $code lies within 5 % of the op bench at tt" -body {
            set predicted [lysq::bias::i1 [circuit] $code]
            set value [simulated $code]
            expr {abs($value / $predicted - 1) <= 0.05 ? "within" : "bench [format %.4f [expr {$value * 1e3}]] mA against [format %.4f [expr {$predicted * 1e3}]] mA"}
        } -result within
    }
}
namespace delete bias

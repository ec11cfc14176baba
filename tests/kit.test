namespace eval kit {
    namespace import ::tcltest::*

    proc kit {call args} {
        lysq::kit::[lindex $call 0] {*}[lrange $call 1 end] {*}$args
    }

    # Each point is the kit's instance in the deck and the same device in Lysq.
    variable points {
        rppd_short {rppd w=1u l=3.6u b=0} {resistance rppd 1e-6 3.6e-6 0}
        rppd_bent {rppd w=2u l=20u b=2} {resistance rppd 2e-6 20e-6 2}
        rsil_long {rsil w=1u l=10u b=0} {resistance rsil 1e-6 10e-6 0}
        rhigh_bent {rhigh w=0.5u l=0.96u b=1} {resistance rhigh 0.5e-6 0.96e-6 1}
        cmim_square {cap_cmim w=36.5u l=36.5u} {capacitance cap_cmim 36.5e-6 36.5e-6}
        cmim_strip {cap_cmim w=1.14u l=20u} {capacitance cap_cmim 1.14e-6 20e-6}
    }

    # Resistors take 10 mV at DC and capacitors 1 V at 1 MHz, where the
    # 55 mohm in series with the MIM changes nothing.
    proc deck {corner temperature} {
        variable points
        set lines [list "* kit passives at $corner and $temperature C" \
            ".lib cornerRES.lib res_$corner" ".lib cornerCAP.lib cap_$corner" ".temp $temperature"]
        set resistors {}
        set capacitors {}
        set index 0
        foreach {name instance call} $points {
            incr index
            if {[lindex $call 0] eq "resistance"} {
                lappend lines "V$index n$index 0 dc 0.01" "X$index n$index 0 0 $instance"
                lappend resistors "let $name = -0.01 / i(v$index)" "echo \"$name = \$&$name\""
            } else {
                lappend lines "V$index n$index 0 dc 0 ac 1" "X$index n$index 0 $instance"
                lappend capacitors "let $name = -imag(i(v$index)) / (2 * pi * 1e6)" "echo \"$name = \$&$name\""
            }
        }
        join [list {*}$lines .control op {*}$resistors "ac lin 1 1e6 1e6" {*}$capacitors .endc .end] \n
    }

    variable simulated {}

    proc simulated {corner temperature} {
        variable simulated
        if {![dict exists $simulated $corner $temperature]} {
            set run kit_${corner}_[string map {- m} $temperature]
            dict set simulated $corner $temperature [::ngspice $run [deck $corner $temperature]]
        }
        dict get $simulated $corner $temperature
    }

    # against the kit's models in ngspice

    foreach {corner temperature} {typ 27 wcs 85 bcs -40} {
        foreach {name instance call} $points {
            test spice-$name-$corner-$temperature "$instance at $corner and $temperature C is within 2 % of ngspice" -body {
                set spice [dict get [simulated $corner $temperature] $name]
                near [kit $call $corner $temperature] $spice 0.02
            } -result 1
        }
    }

    # hand values

    test design-resistor {the design's R_f of 1 x 3.6 um is 994.9 ohm at typ and 27 C} -body {
        format %.1f [lysq::kit::resistance rppd 1e-6 3.6e-6 0 typ 27]
    } -result 994.9
    test design-capacitor {the design's C_f of 36.5 x 36.5 um is 2004.215 fF at typ and 27 C} -body {
        format %.3f [expr {[lysq::kit::capacitance cap_cmim 36.5e-6 36.5e-6 typ 27] * 1e15}]
    } -result 2004.215
    test capacitor-sides-swapped {a 1.14 x 20 um MIM equals a 20 x 1.14 um one} -body {
        near [lysq::kit::capacitance cap_cmim 1.14e-6 20e-6 wcs 85] [lysq::kit::capacitance cap_cmim 20e-6 1.14e-6 wcs 85] 1e-12
    } -result 1
    test head-contacts-hand {a 4 um head holds 11 contacts, (4 - 2 x 0.07 + 0.18)/0.34 rounded down} -body {
        list [lysq::kit::head_contacts 4e-6] [lysq::kit::head_contacts 15.6e-6] [lysq::kit::head_contacts 15.59e-6] \
            [lysq::kit::head_contacts 0.5e-6]
    } -result {11 46 45 1}

    test head-current-by-model {rsil's contacts carry 0.11 mA each, rppd's and rhigh's 0.30 mA, three on a 1 um head} -body {
        list [format %.3f [expr {[lysq::kit::head_current rsil 4e-6] * 1e3}]] \
            [format %.3f [expr {[lysq::kit::head_current rppd 4e-6] * 1e3}]] \
            [format %.3f [expr {[lysq::kit::head_current rhigh 1e-6] * 1e3}]]
    } -result {1.210 3.300 0.900}

    test head-width-just-past {a current just past 46 rsil contacts takes the width of 47} -body {
        set fits [lysq::kit::head_width rsil [expr {46 * 0.11e-3}]]
        set past [lysq::kit::head_width rsil [expr {46 * 0.11e-3 + 1e-7}]]
        list [format %.2f [expr {$fits * 1e6}]] [lysq::kit::head_contacts $fits] \
            [format %.2f [expr {$past * 1e6}]] [lysq::kit::head_contacts $past]
    } -result {15.60 46 15.94 47}

    test head-garbled {an unknown model or a current that is no number stops} -body {
        list [catch {lysq::kit::head_width nokit 1e-3} one] $one [catch {lysq::kit::head_width rsil abc} two] $two
    } -match glob -result {1 {head_width: *nokit*} 1 {head_width: *abc*}}

    # The kit's PCells read the same values from their technology file.
    test head-from-kit {the head rule's values are the kit's technology parameters} -body {
        package require json
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
        set text [::slurp $path]
        set values {}
        foreach key {Cnt_d Cnt_a Cnt_b rsilG2_ikspec rppdG2_ikspec rhighG2_ikspec} {
            if {![regexp "\"$key\": \"?(\[0-9.\]+)(m?)\"?" $text -> number milli]} {
                error "$key is not in $path"
            }
            lappend values [expr {$milli eq "m" ? $number * 1e-3 : $number}]
        }
        lassign $values enclosure size space rsil rppd rhigh
        list [expr {[dict create enclosure $enclosure size $size space $space] eq $lysq::kit::head}] \
            [expr {$lysq::kit::contact_current eq [list rppd [format %.2fe-3 [expr {$rppd * 1e3}]] rsil [format %.2fe-3 [expr {$rsil * 1e3}]] rhigh [format %.2fe-3 [expr {$rhigh * 1e3}]]]}]
    } -result {1 1}

    test check-resistor-passes {a resistor within the limits returns nothing} -body {
        lysq::kit::check_resistor r_f rppd 1e-6 3.6e-6 0
    } -result {}
    test check-capacitor-passes {a MIM within the limits returns nothing} -body {
        lysq::kit::check_capacitor c_f cap_cmim 36.5e-6 36.5e-6
    } -result {}

    # limits, each met and then passed

    foreach {name description call message} {
        rppd-width-at-minimum {rppd of 0.5 um width is allowed}
            {resistance rppd 0.5e-6 1e-6 0 typ 27} {}
        rppd-width-below {rppd of 0.495 um width stops}
            {resistance rppd 0.495e-6 1e-6 0 typ 27} {resistance: rppd width 0.495 um is below the kit's 0.5 um}
        rppd-length-at-minimum {rppd of 0.5 um length is allowed}
            {resistance rppd 1e-6 0.5e-6 0 typ 27} {}
        rppd-length-below {rppd of 0.495 um length stops}
            {resistance rppd 1e-6 0.495e-6 0 typ 27} {resistance: rppd length 0.495 um is below the kit's 0.5 um}
        rppd-width-at-maximum {rppd of 1000 um width is allowed}
            {resistance rppd 1000e-6 1e-6 0 typ 27} {}
        rppd-width-above {rppd of 1000.005 um width stops}
            {resistance rppd 1000.005e-6 1e-6 0 typ 27} {resistance: rppd width 1000.005 um is above the kit's 1000.0 um}
        rppd-length-at-maximum {rppd of 1000 um length is allowed}
            {resistance rppd 1e-6 1000e-6 0 typ 27} {}
        rppd-length-above {rppd of 1000.005 um length stops}
            {resistance rppd 1e-6 1000.005e-6 0 typ 27} {resistance: rppd length 1000.005 um is above the kit's 1000.0 um}
        rppd-bends-at-maximum {rppd with 100 bends is allowed}
            {resistance rppd 1e-6 1e-6 100 typ 27} {}
        rppd-bends-above {rppd with 101 bends stops}
            {resistance rppd 1e-6 1e-6 101 typ 27} {resistance: rppd bend count 101 is above the kit's 100}

        rsil-width-at-minimum {rsil of 0.5 um width is allowed}
            {resistance rsil 0.5e-6 1e-6 0 typ 27} {}
        rsil-width-below {rsil of 0.495 um width stops}
            {resistance rsil 0.495e-6 1e-6 0 typ 27} {resistance: rsil width 0.495 um is below the kit's 0.5 um}
        rsil-length-at-minimum {rsil of 0.5 um length is allowed}
            {resistance rsil 1e-6 0.5e-6 0 typ 27} {}
        rsil-length-below {rsil of 0.495 um length stops}
            {resistance rsil 1e-6 0.495e-6 0 typ 27} {resistance: rsil length 0.495 um is below the kit's 0.5 um}
        rsil-width-at-maximum {rsil of 1000 um width is allowed}
            {resistance rsil 1000e-6 1e-6 0 typ 27} {}
        rsil-width-above {rsil of 1000.005 um width stops}
            {resistance rsil 1000.005e-6 1e-6 0 typ 27} {resistance: rsil width 1000.005 um is above the kit's 1000.0 um}
        rsil-length-at-maximum {rsil of 1000 um length is allowed}
            {resistance rsil 1e-6 1000e-6 0 typ 27} {}
        rsil-length-above {rsil of 1000.005 um length stops}
            {resistance rsil 1e-6 1000.005e-6 0 typ 27} {resistance: rsil length 1000.005 um is above the kit's 1000.0 um}
        rsil-bends-at-maximum {rsil without bends is allowed}
            {resistance rsil 1e-6 1e-6 0 typ 27} {}
        rsil-bends-above {rsil with one bend stops, as its PCell draws none}
            {resistance rsil 1e-6 1e-6 1 typ 27} {resistance: rsil bend count 1 is above the kit's 0}

        rhigh-width-at-minimum {rhigh of 0.5 um width is allowed}
            {resistance rhigh 0.5e-6 1e-6 0 typ 27} {}
        rhigh-width-below {rhigh of 0.495 um width stops}
            {resistance rhigh 0.495e-6 1e-6 0 typ 27} {resistance: rhigh width 0.495 um is below the kit's 0.5 um}
        rhigh-length-at-minimum {rhigh of 0.96 um length is allowed}
            {resistance rhigh 1e-6 0.96e-6 0 typ 27} {}
        rhigh-length-below {rhigh of 0.955 um length stops}
            {resistance rhigh 1e-6 0.955e-6 0 typ 27} {resistance: rhigh length 0.955 um is below the kit's 0.96 um}
        rhigh-width-at-maximum {rhigh of 1000 um width is allowed}
            {resistance rhigh 1000e-6 1e-6 0 typ 27} {}
        rhigh-width-above {rhigh of 1000.005 um width stops}
            {resistance rhigh 1000.005e-6 1e-6 0 typ 27} {resistance: rhigh width 1000.005 um is above the kit's 1000.0 um}
        rhigh-length-at-maximum {rhigh of 1000 um length is allowed}
            {resistance rhigh 1e-6 1000e-6 0 typ 27} {}
        rhigh-length-above {rhigh of 1000.005 um length stops}
            {resistance rhigh 1e-6 1000.005e-6 0 typ 27} {resistance: rhigh length 1000.005 um is above the kit's 1000.0 um}
        rhigh-bends-at-maximum {rhigh with 100 bends is allowed}
            {resistance rhigh 1e-6 1e-6 100 typ 27} {}
        rhigh-bends-above {rhigh with 101 bends stops}
            {resistance rhigh 1e-6 1e-6 101 typ 27} {resistance: rhigh bend count 101 is above the kit's 100}

        cmim-width-at-minimum {a MIM of 1.14 x 20 um is allowed}
            {capacitance cap_cmim 1.14e-6 20e-6 typ 27} {}
        cmim-width-below {a MIM of 1.135 x 20 um stops on its width}
            {capacitance cap_cmim 1.135e-6 20e-6 typ 27} {capacitance: cap_cmim width 1.135 um is below the kit's 1.14 um}
        cmim-length-at-minimum {a MIM of 20 x 1.14 um is allowed}
            {capacitance cap_cmim 20e-6 1.14e-6 typ 27} {}
        cmim-length-below {a MIM of 20 x 1.135 um stops on its length}
            {capacitance cap_cmim 20e-6 1.135e-6 typ 27} {capacitance: cap_cmim length 1.135 um is below the kit's 1.14 um}
        cmim-width-at-maximum {a MIM of 1000 x 5 um is allowed}
            {capacitance cap_cmim 1000e-6 5e-6 typ 27} {}
        cmim-width-above {a MIM of 1000.005 x 5 um stops on its width}
            {capacitance cap_cmim 1000.005e-6 5e-6 typ 27} {capacitance: cap_cmim width 1000.005 um is above the kit's 1000.0 um}
        cmim-length-at-maximum {a MIM of 5 x 1000 um is allowed}
            {capacitance cap_cmim 5e-6 1000e-6 typ 27} {}
        cmim-length-above {a MIM of 5 x 1000.005 um stops on its length}
            {capacitance cap_cmim 5e-6 1000.005e-6 typ 27} {capacitance: cap_cmim length 1000.005 um is above the kit's 1000.0 um}
        cmim-area-at-maximum {a MIM of 75 x 75 um is allowed}
            {capacitance cap_cmim 75e-6 75e-6 typ 27} {}
        cmim-area-above {a MIM of 75.005 x 75 um stops on its area}
            {capacitance cap_cmim 75.005e-6 75e-6 typ 27} {capacitance: cap_cmim area 5625.375 um2 is above the kit's 5625.0 um2}
        cmim-area-above-swapped {a MIM of 75 x 75.005 um stops on its area}
            {capacitance cap_cmim 75e-6 75.005e-6 typ 27} {capacitance: cap_cmim area 5625.375 um2 is above the kit's 5625.0 um2}
        cmim-area-at-minimum {a MIM of 1.3 um2 with both sides at least 1.14 um is allowed}
            {capacitance cap_cmim 1.14e-6 1.1403508771929824e-6 typ 27} {}
        cmim-area-below {a MIM of 1.14 x 1.14 um stops on its area}
            {capacitance cap_cmim 1.14e-6 1.14e-6 typ 27} {capacitance: cap_cmim area 1.2996 um2 is below the kit's 1.3 um2}

        resistor-temperature-at-minimum {a resistor at -40 C is allowed}
            {resistance rppd 1e-6 1e-6 0 typ -40} {}
        resistor-temperature-below {a resistor at -40.5 C stops}
            {resistance rppd 1e-6 1e-6 0 typ -40.5} {resistance: temperature -40.5 C is below the kit's -40 C}
        resistor-temperature-at-maximum {a resistor at 125 C is allowed}
            {resistance rppd 1e-6 1e-6 0 typ 125} {}
        resistor-temperature-above {a resistor at 125.5 C stops}
            {resistance rppd 1e-6 1e-6 0 typ 125.5} {resistance: temperature 125.5 C is above the kit's 125 C}
        capacitor-temperature-at-minimum {a MIM at -40 C is allowed}
            {capacitance cap_cmim 10e-6 10e-6 typ -40} {}
        capacitor-temperature-below {a MIM at -40.5 C stops}
            {capacitance cap_cmim 10e-6 10e-6 typ -40.5} {capacitance: temperature -40.5 C is below the kit's -40 C}
        capacitor-temperature-at-maximum {a MIM at 125 C is allowed}
            {capacitance cap_cmim 10e-6 10e-6 typ 125} {}
        capacitor-temperature-above {a MIM at 125.5 C stops}
            {capacitance cap_cmim 10e-6 10e-6 typ 125.5} {capacitance: temperature 125.5 C is above the kit's 125 C}
    } {
        if {$message eq ""} {
            test $name $description -body {
                expr {[kit $call] > 0}
            } -result 1
        } else {
            test $name $description -body {
                kit $call
            } -returnCodes error -result $message
        }
    }

    # unknown, missing and garbled inputs

    foreach {name description call message} {
        resistor-unknown-model {a resistor model the kit lacks stops}
            {resistance rpoly 1e-6 1e-6 0 typ 27} {resistance: unknown model 'rpoly', not one of rppd, rsil, rhigh}
        resistor-given-capacitor {a MIM asked for its resistance stops}
            {resistance cap_cmim 1e-6 1e-6 0 typ 27} {resistance: unknown model 'cap_cmim', not one of rppd, rsil, rhigh}
        capacitor-unknown-model {a resistor asked for its capacitance stops}
            {capacitance rppd 10e-6 10e-6 typ 27} {capacitance: unknown model 'rppd', not one of cap_cmim}
        resistor-unknown-corner {a corner the kit lacks stops}
            {resistance rppd 1e-6 1e-6 0 tt 27} {resistance: unknown corner 'tt', not one of typ, bcs, wcs}
        capacitor-library-corner {the library's own section name is no corner}
            {capacitance cap_cmim 10e-6 10e-6 cap_typ 27} {capacitance: unknown corner 'cap_typ', not one of typ, bcs, wcs}
        resistor-missing-argument {a resistance without its temperature stops}
            {resistance rppd 1e-6 1e-6 0 typ} {wrong # args: should be "lysq::kit::resistance model w l b corner temperature"}
        capacitor-missing-argument {a capacitance without its temperature stops}
            {capacitance cap_cmim 10e-6 10e-6 typ} {wrong # args: should be "lysq::kit::capacitance model w l corner temperature"}
        resistor-scaled-width {a width with a SPICE suffix stops, as the kit takes metres}
            {resistance rppd 1u 1e-6 0 typ 27} {resistance: w is '1u', not a number}
        resistor-empty-length {an empty length stops}
            {resistance rppd 1e-6 {} 0 typ 27} {resistance: l is '', not a number}
        resistor-text-bends {a word for the bend count stops}
            {resistance rppd 1e-6 1e-6 two typ 27} {resistance: b is 'two', not a number}
        resistor-negative-bends {a negative bend count stops}
            {resistance rppd 1e-6 1e-6 -1 typ 27} {resistance: b must not be negative, not -1}
        resistor-part-bend {a bend count that is not whole stops}
            {resistance rppd 1e-6 1e-6 1.5 typ 27} {resistance: b must be a whole number, not 1.5}
        resistor-text-temperature {a word for the temperature stops}
            {resistance rppd 1e-6 1e-6 0 typ hot} {resistance: temperature is 'hot', not a number}
        capacitor-nan-width {a width of NaN stops}
            {capacitance cap_cmim NaN 10e-6 typ 27} {capacitance: w is 'NaN', not a number}
        capacitor-text-length {a word for the length stops}
            {capacitance cap_cmim 10e-6 ten typ 27} {capacitance: l is 'ten', not a number}
    } {
        test $name $description -body {
            kit $call
        } -returnCodes error -result $message
    }
}
namespace delete kit

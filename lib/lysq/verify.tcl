namespace eval lysq::verify {
    namespace import ::lysq::check::*

    # The stated error of the prediction. S21 has no bound in the plan;
    # 1 dB catches a factor of 2 in any stage of the gain budget.
    variable s11_bound 2.0
    variable q_bound 20.0
    variable s21_bound 1.0

    # The sized network in ngspice: C1, M1, the cascode M2 and the feedback,
    # load, buffer and decoupling cells as the schematic has them, and the
    # package model.
    # The bias is ideal: the gate voltage is swept until M1 carries I1 and
    # then Vb2 until M1's drain sits at 0.3 V, twice, since each moves the
    # other a little.
    proc deck {design corner package} {
        set entries [dict get $design entries]
        set spec [dict get $entries spec]
        set prediction [dict get $design predictions [dict get $corner name]]
        set source [dict get $spec source_resistance]
        set vdd [expr {[dict exists $corner vdd] ? [dict get $corner vdd] : [dict get $spec supply]}]
        set i1 [dict get $design i1]
        set vgs [dict get $prediction vgs]
        set low [dict get $spec band_low]
        set high [dict get $spec band_high]
        set sweep [lysq::sizing::sweep $design]
        set points [llength [dict get $prediction band]]
        set sizes [lysq::cells::size $design]
        set cells {}
        foreach cell {lna_feedback lna_load lna_buffer lna_decoupling} {
            lappend cells [lysq::netlist::subcircuit $cell $sizes [dict get $entries path]]
        }
        set devices [concat \
            [lysq::netlist::device c1 [dict get $sizes lna_uwb devices c1]] \
            [lysq::netlist::device m1 [dict get $sizes lna_core devices m1]] \
            [lysq::netlist::device m2 [dict get $sizes lna_core devices m2]]]

        set lines [list \
            "lysq verify of [dict get $entries path] at [dict get $corner name]" \
            ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
            ".lib cornerRES.lib res_[dict get $corner res]" \
            ".lib cornerCAP.lib cap_[dict get $corner cap]" \
            ".include $package" \
            [lysq::inductor::metal [lysq::inductor::sheets $corner]] \
            ".include [file join $::lysq::root models inductor2.lib]" \
            ".temp [dict get $corner temp]" \
            {*}$cells \
            "vemf emf 0 dc 0 ac 1" \
            "rsource emf source $source" \
            "xpackage source load supply supply_buf rf_in src rf_out vdd vdd_buf vss package" \
            "rterminate load 0 $lysq::sizing::termination" \
            "vsupply supply 0 $vdd" \
            "vsupply_buf supply_buf 0 $vdd" \
            "" \
            {*}$devices \
            "xfeedback out gate vss lna_feedback" \
            "xload out vdd vss lna_load" \
            "xbuffer out rf_out vdd_buf sink vss lna_buffer" \
            "isink 0 sink dc [dict get $design buffer reference]" \
            "xdecouple vdd vss lna_decoupling" \
            "xdecouple_buf vdd_buf vss lna_decoupling" \
            "vvb2 vb2 0 dc [format %.4f [expr {$vgs + 0.3}]]" \
            "vgate gate_bias 0 dc [format %.4f $vgs]" \
            "rgate gate_bias gate 1e6" \
            "" \
            ".control" \
            "set wr_singlescale"]
        for {set pass 0} {$pass < 2} {incr pass} {
            lappend lines \
                [format "dc vgate %.4f %.4f 0.2m" [expr {$vgs - 0.1}] [expr {$vgs + 0.1}]] \
                "meas dc gate_voltage when i(vsupply)=-$i1" \
                "set gate = \"\$&gate_voltage\"" \
                "alter vgate dc = \$gate" \
                [format "dc vvb2 %.4f %.4f 0.5m" [expr {$vgs}] [expr {min($vgs + 0.7, $vdd)}]] \
                "meas dc cascode_voltage when v(mid)=0.3" \
                "set cascode = \"\$&cascode_voltage\"" \
                "alter vvb2 dc = \$cascode"
        }
        lappend lines \
            "op" \
            "let drain_current = -i(vsupply)" \
            "let drain_voltage = v(mid)" \
            "echo \"drain_current = \$&drain_current\"" \
            "echo \"drain_voltage = \$&drain_voltage\"" \
            "echo \"gate_voltage = \$gate\"" \
            "ac lin $points $low $high" \
            "let zin = v(source)/((v(emf)-v(source))/$source)" \
            "let resistance = real(zin)" \
            "let reactance = imag(zin)" \
            "wrdata band.txt resistance reactance" \
            "let gain = db(2*v(load)/v(emf))" \
            "wrdata gain.txt gain" \
            [format "ac dec 200 %.6g %.6g" [lindex $sweep 0] [lindex $sweep end]] \
            "let zin = v(source)/((v(emf)-v(source))/$source)" \
            "let resistance = real(zin)" \
            "let reactance = imag(zin)" \
            "wrdata wide.txt resistance reactance" \
            ".endc" \
            ".end"
        join $lines \n
    }

    proc Points {path {columns 3}} {
        if {![file isfile $path]} {
            fail "verify: ngspice wrote no $path"
        }
        set channel [open $path r]
        set points {}
        set number 0
        foreach line [split [read $channel] \n] {
            incr number
            if {[string trim $line] eq ""} {
                continue
            }
            if {[llength $line] != $columns} {
                close $channel
                fail "verify: $path line $number is '$line', not $columns columns"
            }
            lappend points $line
        }
        close $channel
        return $points
    }

    proc Figure {output name} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value]} {
            fail "verify: ngspice printed no $name"
        }
        number verify $name $value
    }

    # One corner in ngspice beside the prediction, as a dict of the band's
    # points and the two Q figures.
    proc corner {design corner folder} {
        set name [dict get $corner name]
        set entries [dict get $design entries]
        set source [dict get $entries spec source_resistance]
        file mkdir $folder
        set package [file normalize [lysq::report::save [file join $folder package.spice] \
            [lysq::package::library [lysq::package::design $entries [dict get $design lg] [dict get $design ls]]]]]
        set run [file join $folder $name]
        set output [lysq::spice::run $run [deck $design $corner $package]]
        set current [Figure $output drain_current]
        set drain [Figure $output drain_voltage]
        if {abs($current / [dict get $design i1] - 1) > 0.02 || abs($drain - 0.3) > 0.01} {
            fail [format "verify: at %s the bias reached %.3f mA and %.3f V at M1's drain, not %.3f mA and 0.3 V" \
                $name [expr {$current * 1e3}] $drain [expr {[dict get $design i1] * 1e3}]]
        }

        set prediction [dict get $design predictions $name]
        set simulated [Points [file join $run band.txt]]
        if {[llength $simulated] != [llength [dict get $prediction band]]} {
            fail "verify: ngspice gave [llength $simulated] band points at $name, not [llength [dict get $prediction band]]"
        }
        set rows {}
        set worst 0.0
        set at {}
        foreach point [dict get $prediction band] sample $simulated {
            lassign $sample f r x
            if {abs($f / [dict get $point f] - 1) > 1e-6} {
                fail "verify: ngspice's point at $f Hz is not Lysq's at [dict get $point f] Hz"
            }
            set measured [lysq::track::s11_db $r $x $source]
            set error [expr {abs($measured - [dict get $point s11])}]
            set row [dict create f $f predicted [dict get $point s11] simulated $measured error $error]
            if {$at eq "" || $error > $worst} {
                set worst $error
                set at $row
            }
            lappend rows $row
        }
        set gains [Points [file join $run gain.txt] 2]
        if {[llength $gains] != [llength $rows]} {
            fail "verify: ngspice gave [llength $gains] gain points at $name, not [llength $rows]"
        }
        set gain_error 0.0
        set gain_at {}
        foreach point [dict get $prediction band] sample $gains {
            lassign $sample f simulated
            set error [expr {abs($simulated - [dict get $point s21])}]
            if {$gain_at eq "" || $error > $gain_error} {
                set gain_error $error
                set gain_at [dict create f $f predicted [dict get $point s21] simulated $simulated error $error]
            }
        }
        set q [lysq::track::q "ngspice Zin at $name" [Points [file join $run wide.txt]] $source [dict get $design f0]]
        set predicted [dict get $prediction q]
        set q_error [expr {100 * abs([dict get $predicted q] / [dict get $q q] - 1)}]
        dict create corner $name rows $rows s11_error $worst worst_point $at predicted_q $predicted simulated_q $q q_error $q_error \
            drain_current $current s21_error $gain_error s21_point $gain_at
    }

    # every corner of the specification, or those named
    proc run {design folder {names {}}} {
        set results {}
        foreach corner [lysq::spec::corners $lysq::sizing::limits] {
            if {[llength $names] && [dict get $corner name] ni $names} {
                continue
            }
            lappend results [corner $design $corner $folder]
        }
        foreach name $names {
            if {$name ni [lmap result $results {dict get $result corner}]} {
                fail "verify: no corner $name in $lysq::sizing::limits"
            }
        }
        return $results
    }

    # the figures of RESULTS that miss the stated error
    proc misses {results} {
        variable s11_bound
        variable q_bound
        variable s21_bound
        set misses {}
        foreach result $results {
            if {[dict get $result s21_error] > $s21_bound} {
                lappend misses [format "%s S21 off by %.2f dB, more than %.1f dB" [dict get $result corner] [dict get $result s21_error] $s21_bound]
            }
            if {[dict get $result s11_error] > $s11_bound} {
                lappend misses [format "%s S11 off by %.2f dB, more than %.1f dB" [dict get $result corner] [dict get $result s11_error] $s11_bound]
            }
            if {[dict get $result q_error] > $q_bound} {
                lappend misses [format "%s Q off by %.1f %%, more than %.0f %%" [dict get $result corner] [dict get $result q_error] $q_bound]
            }
        }
        return $misses
    }
}

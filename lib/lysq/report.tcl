namespace eval lysq::report {
    variable order {model w l ng finger_width segments count space diameter turns f0 l0 d g s b plus minus bulk top bottom}

    proc json_value {key value} {
        if {$key in {model d g s b plus minus top bottom bulk} && ![string is double -strict $value]} {
            return [json::write string $value]
        }
        if {$key eq "segments"} {
            return [json::write array {*}$value]
        }
        return $value
    }

    proc device_json {device} {
        variable order
        set pairs {}
        foreach key $order {
            if {[dict exists $device $key]} {
                lappend pairs $key [json_value $key [dict get $device $key]]
            }
        }
        json::write object {*}$pairs
    }

    proc Number {value} {
        format %.6g $value
    }

    # the input network, the paper's figures and the predictions
    proc input_json {design} {
        set c1 [dict get $design c1]
        set paper [dict get $design paper]
        set predicted {}
        dict for {corner prediction} [dict get $design predictions] {
            set q [dict get $prediction q]
            lappend predicted $corner [json::write object \
                q [Number [dict get $q q]] \
                q_f0_hz [Number [dict get $q f0]] \
                density_a_per_m [Number [dict get $prediction density]] \
                cascode_voltage_v [Number [dict get $prediction cascode_voltage]] \
                s11_db [json::write array {*}[lmap point [dict get $prediction band] {format %.3f [dict get $point s11]}]] \
                s21_db [json::write array {*}[lmap point [dict get $prediction band] {format %.3f [dict get $point s21]}]]]
        }
        json::write object \
            f0_hz [Number [dict get $design f0]] \
            i1_a [Number [dict get $design i1]] \
            density_a_per_m [Number [dict get $design bias density]] \
            mirror_ratio [dict get $design m1 ratio] \
            gate_inductance_h [Number [dict get $design lg]] \
            source_inductance_h [Number [dict get $design ls]] \
            c1 [json::write object model [json::write string cap_cmim] w [Number [expr {[dict get $c1 w] * 1e6}]] \
                l [Number [expr {[dict get $c1 l] * 1e6}]]] \
            paper [json::write object \
                omega_t [Number [dict get $paper omega_t]] a_v [Number [dict get $paper a_v]] \
                r_fm_ohm [Number [dict get $paper r_fm]] q_nb [Number [dict get $paper q_nb]] q_wb [Number [dict get $paper q_wb]]] \
            load_resistance_ohm [Number [Value [dict get $design load r_load]]] \
            load_inductance_h [Number [dict get $design load inductor l]] \
            gain_target_db [Number [dict get $design entries designer gain_target]] \
            buffer_current_a [Number [dict get $design bias_circuit buffer_current]] \
            i1_at_code_a [json::write object {*}[concat {*}[lmap {code i1} [dict get $design bias_circuit i1_at] {list $code [Number $i1]}]]] \
            supply_tank_q [json::write object {*}[concat {*}[lmap {corner q} [dict get $design decoupling q] {list $corner [Number $q]}]]] \
            band_hz [json::write array {*}[lmap point [dict get [lindex [dict values [dict get $design predictions]] 0] band] {Number [dict get $point f]}]] \
            predicted [json::write object {*}$predicted]
    }

    proc sizes_json {sizes source {design {}}} {
        set cells {}
        dict for {cell body} $sizes {
            set devices {}
            dict for {name device} [dict get $body devices] {
                lappend devices $name [device_json $device]
            }
            set ports [json::write array {*}[lmap port [dict get $body ports] {json::write string $port}]]
            lappend cells $cell [json::write object ports $ports devices [json::write object {*}$devices]]
        }
        json::write indented 1
        json::write aligned 0
        set units [json::write object w [json::write string um] l [json::write string um] finger_width [json::write string um] \
            space [json::write string um] diameter [json::write string um] f0 [json::write string Hz] l0 [json::write string H]]
        return "[json::write object \
            design [json::write string lna_uwb] \
            generator [json::write string "bin/lysq size $source"] \
            units $units \
            cells [json::write object {*}$cells] \
            {*}[expr {$design eq "" ? {} : [list input [input_json $design]]}]]\n"
    }

    # a realised resistor or capacitor of the sizing at typ and 27 C, in
    # ohm or farad
    proc Value {part} {
        if {[dict get $part model] eq "cap_cmim"} {
            return [lysq::sizing::Capacitance $part typ 27]
        }
        lysq::sizing::Resistance $part typ 27
    }

    # a kit passive's value at the typical corner and 27 C
    proc value {device} {
        set model [dict get $device model]
        set w [expr {[dict get $device w] * 1e-6}]
        set l [expr {[dict exists $device l] ? [dict get $device l] * 1e-6 : 0}]
        switch -- $model {
            rppd - rsil - rhigh {
                return [format "%.1f ohm" [lysq::kit::resistance $model $w $l [dict get $device b] typ 27]]
            }
            cap_cmim {
                return [format "%.3f pF" [expr {[lysq::kit::capacitance $model $w $l typ 27] * 1e12}]]
            }
            inductor2 {
                set model [lysq::inductor::model $w [expr {[dict get $device space] * 1e-6}] [expr {[dict get $device diameter] * 1e-6}] \
                    [dict get $device turns] [dict get $device f0]]
                return [format "%.3f nH" [expr {[lysq::inductor::effective $model [dict get $device f0]] * 1e9}]]
            }
        }
        return -
    }

    proc table {sizes} {
        set lines [list [format "%-15s %-14s %-13s %10s %8s %5s %9s %11s  %s" cell device model "w (um)" "l (um)" ng "fw (um)" value nets]]
        dict for {cell body} $sizes {
            dict for {name device} [dict get $body devices] {
                set nets {}
                # b is the bulk of a transistor but the bend count of a resistor
                set keys [expr {[string match sg13_* [dict get $device model]] ? {d g s b} : {plus minus top bottom bulk}}]
                set length [expr {[dict exists $device l] ? [dict get $device l] : "-"}]
                foreach key $keys {
                    if {[dict exists $device $key]} {
                        lappend nets $key=[dict get $device $key]
                    }
                }
                set fingers [expr {[dict exists $device ng] ? [dict get $device ng] : "-"}]
                set finger [expr {[dict exists $device finger_width] ? [dict get $device finger_width] : "-"}]
                if {[dict exists $device count]} {
                    set name "$name x[dict get $device count]"
                }
                if {[dict exists $device segments]} {
                    set name "$name [join [dict get $device segments] +]"
                }
                lappend lines [format "%-15s %-14s %-13s %10s %8s %5s %9s %11s  %s" $cell $name [dict get $device model] \
                    [dict get $device w] $length $fingers $finger [value $device] [join $nets]]
            }
        }
        lappend lines "" "Values of the kit's resistors and capacitors are at the typical corner and 27 C."
        join $lines \n
    }

    # the input network and its predictions beside the size table
    proc input {design} {
        set package [dict get $design package]
        set paper [dict get $design paper]
        set c1 [dict get $design c1]
        set bias [dict get $design bias]
        set nulls [dict get $bias nulls]
        set least [lindex [lsort -real -stride 2 -index 1 $nulls] 0]
        set lines [list "Input network" \
            [format "  %-30s %9.4f GHz" f0 [expr {[dict get $design f0] / 1e9}]] \
            [format "  %-30s %9.3f mA" "I1 at code 12" [expr {[dict get $design i1] * 1e3}]] \
            [format "  %-30s %9.2f A/m, 0.7 of the g3 null at %s (%.2f A/m) at code 15" "M1 current density" \
                [dict get $bias density] $least [dict get $nulls $least]] \
            [format "  %-30s %9d" "N, M1 over MB" [dict get $design m1 ratio]] \
            [format "  %-30s %9.4f nH, the rf_in wire's %.4f nH included" "L_g total" [expr {[dict get $design lg] * 1e9}] \
                [expr {[dict get $package wire] * 1e9}]] \
            [format "  %-30s %9.4f nH, the src downbonds' %.4f nH included" "L_s total" [expr {[dict get $design ls] * 1e9}] \
                [expr {[dict get $package bundle] * 1e9}]] \
            [format "  %-30s %9.3f pF, cap_cmim %g x %g um" C1 \
                [expr {[lysq::kit::capacitance cap_cmim [dict get $c1 w] [dict get $c1 l] typ 27] * 1e12}] \
                [expr {[dict get $c1 w] * 1e6}] [expr {[dict get $c1 l] * 1e6}]] \
            "" \
            "The paper's figures at f0, tt" \
            [format "  %-30s %9.2f GHz" "omega_T/2 pi = g_m/(2 pi C_gs)" [expr {[dict get $paper omega_t] / (2 * acos(-1)) / 1e9}]] \
            [format "  %-30s %9.2f" "A_v, open loop" [dict get $paper a_v]] \
            [format "  %-30s %9.1f ohm" "R_fM = R_f/(1 - A_v)" [dict get $paper r_fm]] \
            [format "  %-30s %9.3f" "Q_NB, equation (1)" [dict get $paper q_nb]] \
            [format "  %-30s %9.3f" "Q_WB, equation (2)" [dict get $paper q_wb]] \
            ""]
        set corners [dict keys [dict get $design predictions]]
        set header [format "%-30s" "Predicted by Lysq's model"]
        foreach corner $corners {
            append header [format " %9s" $corner]
        }
        lappend lines $header
        set row [format "  %-28s" "input Q"]
        foreach corner $corners {
            append row [format " %9.3f" [dict get $design predictions $corner q q]]
        }
        lappend lines $row
        set row [format "  %-28s" "at (GHz)"]
        foreach corner $corners {
            append row [format " %9.3f" [expr {[dict get $design predictions $corner q f0] / 1e9}]]
        }
        lappend lines $row
        foreach {key label} {s11 S11 s21 S21} {
            set first [lindex $corners 0]
            set count [llength [dict get $design predictions $first band]]
            for {set index 0} {$index < $count} {incr index} {
                set f [dict get [lindex [dict get $design predictions $first band] $index] f]
                set row [format "  %-28s" [format "%s at %.2f GHz (dB)" $label [expr {$f / 1e9}]]]
                foreach corner $corners {
                    append row [format " %9.2f" [dict get [lindex [dict get $design predictions $corner band] $index] $key]]
                }
                lappend lines $row
            }
        }
        join $lines \n
    }

    # The load, buffer, decoupling and bias, and the gain budget
    # at each corner's least S21 in the band: S21 = 2 G_m |Z_L| A_f.
    proc gain {design} {
        set load [dict get $design load]
        set inductor [dict get $load inductor]
        set buffer [dict get $design buffer]
        set decoupling [dict get $design decoupling]
        set bias [dict get $design bias_circuit]
        set corner [lysq::sizing::corner $lysq::sizing::gain_corner]
        set hot [lysq::sizing::Resistance [dict get $load r_load] [dict get $corner res] [dict get $corner temp]]
        set i1 [dict get $design i1]
        set lines [list "Load, buffer and decoupling" \
            [format "  %-30s %9.1f ohm, %.1f ohm at %s" R_load [Value [dict get $load r_load]] $hot [dict get $corner name]] \
            [format "  %-30s %9.3f nH, Q %.2f at f0, R_dc %.2f ohm at %s" L_load [expr {[dict get $inductor l] * 1e9}] \
                [dict get $inductor q] [lysq::inductor::dc_resistance [dict get $inductor model geometry] [dict get $corner temp] \
                [lysq::inductor::sheets $corner]] [dict get $corner name]] \
            [format "  %-30s %s" "Q of L_load at f0" [join [lmap name {tt ss_hot ff_cold} {
                set metal [lysq::sizing::corner $name]
                format "%.2f at %s" [dict get [lysq::inductor::figures [lysq::inductor::at_corner [dict get $inductor model] $metal] \
                    [dict get $design f0] [dict get $metal temp]] q] $name}] ", "]] \
            [format "  %-30s %9.2f dB, least S21 in the band at %s" "gain target" [dict get $design entries designer gain_target] [dict get $corner name]] \
            [format "  %-30s %9.2f dB, peaking %.2f dB above the band's least at worst (limit %.1f dB)" "reached" [dict get $load gain] \
                [dict get $load peaking] $lysq::sizing::peaking_limit] \
            [format "  %-30s %9.3f V with I1 three sigma high, %.3f V at code 15" "V_DS of M2 at [dict get $corner name]" \
                [lysq::sizing::cascode_voltage $design $corner [expr {$i1 * (1 + 3 * $lysq::sizing::mismatch_sigma)}]] \
                [lysq::sizing::cascode_voltage $design $corner [expr {$i1 * [lysq::sizing::trim_scale $lysq::sizing::top_code]}]]] \
            [format "  %-30s %9.3f mA" "buffer current" [expr {[dict get $bias buffer_current] * 1e3}]] \
            [format "  %-30s %9.3f pF" "C_sf" [expr {[Value [dict get $buffer c_sf]] * 1e12}]] \
            [format "  %-30s %9.3f pF" "C2" [expr {[Value [dict get $buffer c2]] * 1e12}]] \
            [format "  %-30s %9.3f pF plain, %.3f pF behind %.2f ohm" "decoupling of each supply" \
                [expr {[Value [dict get $decoupling plain]] * 1e12}] [expr {[Value [dict get $decoupling damped]] * 1e12}] \
                [Value [dict get $decoupling damping]]] \
            [format "  %-30s %s" "supply tank Q" [join [lmap {name q} [dict get $decoupling q] {format "%s %.2f" $name $q}] ", "]] \
            "" \
            "Bias" \
            [format "  %-30s %d units of %.2f/%.2f um, legs of %d and %s units" "reference diode and legs" [dict get $bias diode_units] \
                [expr {[dict get $bias nmos width] * 1e6}] [expr {[dict get $bias nmos length] * 1e6}] [dict get $bias always_on] \
                [join [dict get $bias trim_units] ", "]] \
            [format "  %-30s %d:%d fingers of %.2f/%.2f um, G %.3f where %.3f is wanted" "PMOS mirror" [dict get $bias pmos diode] \
                [dict get $bias pmos output] [expr {[dict get $bias pmos_finger width] * 1e6}] [expr {[dict get $bias pmos_finger length] * 1e6}] \
                [expr {double([dict get $bias pmos output]) / [dict get $bias pmos diode]}] [dict get $bias gain]] \
            [format "  %-30s %s" "I1 at trim codes" [join [lmap {code i1} [dict get $bias i1_at] {format "%d: %.3f mA" $code [expr {$i1 * 1e3}]}] ", "]] \
            [format "  %-30s %.3f mA at code %d, %.3f mA allowed" "bias branches" [expr {[dict get $bias others] * 1e3}] \
                $lysq::sizing::top_code [expr {$lysq::sizing::reference_branch * 1e3}]] \
            [format "  %-30s %.0f uA, replica %.3f um, triode device %.3f um, Vb2 %.3f V at tt" "Vb2 branch" \
                [expr {[dict get $bias feed] * 1e6}] [expr {[dict get $bias replica_width] * 1e6}] \
                [expr {[dict get $bias triode_width] * 1e6}] [dict get $bias vb2]] \
            "" \
            "Gain budget at the least S21 in the band" \
            [format "  %-8s %8s %10s %11s %9s %9s %10s" corner "f (GHz)" "G_m (mS)" "|Z_L| (ohm)" follower "S21 (dB)" "V_DS2 (V)"]]
        dict for {name prediction} [dict get $design predictions] {
            set least {}
            foreach point [dict get $prediction band] {
                if {$least eq "" || [dict get $point s21] < [dict get $least s21]} {
                    set least $point
                }
            }
            lappend lines [format "  %-8s %8.2f %10.1f %11.1f %9.3f %9.2f %10.3f" $name [expr {[dict get $least f] / 1e9}] \
                [expr {[dict get $least gm] * 1e3}] [dict get $least load] [dict get $least follower] [dict get $least s21] \
                [dict get $prediction cascode_voltage]]
        }
        join $lines \n
    }

    # Lysq's prediction beside ngspice for each corner
    proc tracking {results} {
        set lines {}
        foreach result $results {
            lappend lines "Input network at [dict get $result corner]" \
                [format "  %-10s %14s %14s %10s" "f (GHz)" "S11 Lysq (dB)" "ngspice (dB)" "error (dB)"]
            foreach row [dict get $result rows] {
                lappend lines [format "  %-10.3f %14.2f %14.2f %10.2f" [expr {[dict get $row f] / 1e9}] \
                    [dict get $row predicted] [dict get $row simulated] [dict get $row error]]
            }
            set predicted [dict get $result predicted_q]
            set simulated [dict get $result simulated_q]
            lappend lines [format "  input Q: Lysq %.3f at %.3f GHz, ngspice %.3f at %.3f GHz, error %.1f %%" \
                [dict get $predicted q] [expr {[dict get $predicted f0] / 1e9}] \
                [dict get $simulated q] [expr {[dict get $simulated f0] / 1e9}] [dict get $result q_error]]
            set gain [dict get $result s21_point]
            lappend lines [format "  S21: largest difference %.2f dB, Lysq %.2f dB and ngspice %.2f dB at %.3f GHz" \
                [dict get $result s21_error] [dict get $gain predicted] [dict get $gain simulated] [expr {[dict get $gain f] / 1e9}]] ""
        }
        join $lines \n
    }

    proc save {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    # Lysq's prediction of the core current at each corner and code, with
    # the four groups of devices whose mismatch makes its sigma
    proc currents {design} {
        set lines [list "Core current over mismatch, predicted from the kit's mismatch parameters" \
            [format "  %-8s %5s %10s %11s %16s  %s" corner code "mean (mA)" "sigma (mA)" "mean + 3 sigma" "sigma of each group (mA), largest first"]]
        dict for {corner codes} [dict get $design currents] {
            dict for {code prediction} $codes {
                set groups [lsort -stride 2 -index 1 -real -decreasing [dict get $prediction groups]]
                lappend lines [format "  %-8s %5s %10.3f %11.3f %16.3f  %s" $corner $code [expr {[dict get $prediction mean] * 1e3}] \
                    [expr {[dict get $prediction sigma] * 1e3}] [expr {([dict get $prediction mean] + 3 * [dict get $prediction sigma]) * 1e3}] \
                    [join [lmap {group sigma} $groups {format "%s %.3f" $group [expr {$sigma * 1e3}]}] ", "]]
            }
        }
        join $lines \n
    }

    proc inductor {best f0} {
        set geometry [dict get $best model geometry]
        set lines [list \
            [format "inductor2 w=%gu s=%gu d=%gu nr_r=%d" [expr {[dict get $best w] * 1e6}] [expr {[dict get $best s] * 1e6}] \
                [expr {[dict get $best d] * 1e6}] [dict get $best turns]] \
            [format "%-26s %10.2f um" "outer diameter" [expr {[dict get $geometry outer] * 1e6}]] \
            [format "%-26s %10.4f nH" "L at f0 = [format %g [expr {$f0 / 1e9}]] GHz" [expr {[dict get $best l] * 1e9}]] \
            [format "%-26s %10.3f ohm" "R at f0" [dict get $best r]] \
            [format "%-26s %10.2f" "Q at f0" [dict get $best q]] \
            [format "%-26s %10.2f GHz" "self-resonance" [expr {[dict get $best srf] / 1e9}]]]
        foreach temperature {27 85} {
            lappend lines [format "%-26s %10.3f ohm" "R at DC, $temperature C" [lysq::inductor::dc_resistance $geometry $temperature]]
        }
        join $lines \n
    }
}

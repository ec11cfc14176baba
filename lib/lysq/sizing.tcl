namespace eval lysq::sizing {
    namespace import ::lysq::check::*

    variable pi [expr {acos(-1)}]

    # The schematic's S11 target at tt leaves 3 dB of the -10 dB limit for
    # the corners and the extraction (the plan's Operating point).
    variable s11_target -13.0

    # The core current at the top trim code plus three sigma of its
    # mismatch, and the reference branch, must fit in the budget. The sigma
    # and the branch are the plan's estimates until the bias is sized.
    variable default_code 12
    variable top_code 15
    variable mismatch_sigma 0.048
    variable reference_branch 0.4e-3

    # M1 runs at no more than this share of the g3-null density.
    variable null_share 0.7

    variable points 11
    variable tables [file join $::lysq::root data]
    variable limits [file join $::lysq::root signoff lna_uwb.limits.toml]

    proc trim_scale {code} {
        variable default_code
        expr {(22.0 + $code) / (22.0 + $default_code)}
    }

    proc band {low high count} {
        set frequencies {}
        for {set index 0} {$index < $count} {incr index} {
            lappend frequencies [expr {$low + ($high - $low) * $index / double($count - 1)}]
        }
        return $frequencies
    }

    proc logspace {low high count} {
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            lappend values [expr {$low * ($high / $low) ** ($index / double($count - 1))}]
        }
        return $values
    }

    proc corner {name} {
        variable limits
        foreach corner [lysq::spec::corners $limits] {
            if {[dict get $corner name] eq $name} {
                return $corner
            }
        }
        fail "sizing: $limits has no corner $name"
    }

    # small-signal values of a device of WIDTH carrying CURRENT, with its
    # capacitance matrix as c_gg to c_ss
    proc device {corner length width current {bias input}} {
        variable tables
        set point [lysq::table::at [lysq::table::load $tables $corner $bias] $length [expr {$current / $width}]]
        set device [dict create \
            vgs [dict get $point vgs] \
            density [dict get $point id_w] \
            gm [expr {[dict get $point gm_id] * $current}] \
            ft [dict get $point ft] \
            cgs [expr {[dict get $point cgs_w] * $width}] \
            cgd [expr {[dict get $point cgd_w] * $width}] \
            gds [expr {[dict get $point gds_w] * $width}] \
            gmb [expr {[dict get $point gmb_w] * $width}]]
        foreach row {g d s} {
            foreach column {g d s} {
                dict set device c_$row$column [expr {[dict get $point c_$row${column}_w] * $width}]
            }
        }
        return $device
    }

    # Step 3: the density stays a null share under the g3 null at every
    # corner with the top code's current, and I1 at the default code fits
    # the budget with the top code and three sigma.
    proc bias {entries} {
        variable mismatch_sigma
        variable reference_branch
        variable null_share
        variable top_code
        variable tables
        variable limits
        set budget [dict get $entries spec core_current]
        set length [dict get $entries designer gate_length]
        set i1 [expr {($budget - $reference_branch) / ([trim_scale $top_code] * (1 + 3 * $mismatch_sigma))}]
        if {$i1 <= 0} {
            fail "sizing: core_current $budget A leaves nothing for I1 after the reference branch of $reference_branch A"
        }
        set nulls {}
        foreach corner [lysq::spec::corners $limits] {
            dict set nulls [dict get $corner name] [lysq::table::null [lysq::table::load $tables $corner] $length]
        }
        set least [tcl::mathfunc::min {*}[dict values $nulls]]
        set density [expr {$null_share * $least / [trim_scale $top_code]}]
        dict create i1 $i1 density $density nulls $nulls
    }

    # M1 in a whole number of replica groups of full fingers, rounded up so
    # that the density stays at or under its limit.
    proc input_device {entries bias} {
        set finger [dict get $entries designer m1_finger_width]
        set replica [whole designer replica_fingers [dict get $entries designer replica_fingers]]
        if {$replica < 1} {
            fail "designer: replica_fingers must be at least 1, not $replica"
        }
        set width [expr {[dict get $bias i1] / [dict get $bias density]}]
        set groups [expr {int(ceil($width / ($finger * $replica) - 1e-9))}]
        set fingers [expr {$groups * $replica}]
        dict create fingers $fingers finger $finger width [expr {$fingers * $finger}] ratio $groups replica $replica
    }

    # the package's elements that the input model needs
    proc package_values {entries} {
        set model [lysq::package::model [lysq::package::design $entries]]
        set count [dict get $model src count]
        set share [lysq::package::share [dict get $model src matrix] 0]
        dict create \
            wire [dict get $model rf_in inductance] \
            wire_resistance [dict get $model rf_in resistance] \
            bundle [dict get $model src parallel] \
            bundle_resistance [expr {[dict get $model src resistance] / $count}] \
            mutual [expr {-[dict get $model rf_in mutual] * $share}] \
            circulation [lysq::package::circulation [dict get $model src matrix] 0 [dict get $model rf_in mutual]] \
            vss [dict get $model vss parallel] \
            vss_resistance [expr {[dict get $model vss resistance] / [dict get $model vss count]}] \
            pad [lysq::package::pad_capacitance] \
            source_pads $count \
            q [lysq::package::inductor_q] \
            f0 [dict get $model f0]
    }

    proc lg_resistance {package lg} {
        expr {[dict get $package wire_resistance] + 2 * acos(-1) * [dict get $package f0] * ($lg - [dict get $package wire]) / [dict get $package q]}
    }

    proc ls_resistance {package ls} {
        expr {[dict get $package bundle_resistance] + 2 * acos(-1) * [dict get $package f0] * ($ls - [dict get $package bundle]) / [dict get $package q]}
    }

    # the input model's elements at a corner, for a design of the sizing
    proc network {design corner} {
        set entries [dict get $design entries]
        set length [dict get $entries designer gate_length]
        set i1 [dict get $design i1]
        set m1 [device $corner $length [dict get $design m1 width] $i1]
        set m2 [device $corner $length [dict get $entries designer m2_width] $i1 cascode]
        set package [dict get $design package]
        set temperature [dict get $corner temp]
        set r_f [dict get $design r_f]
        set c1 [dict get $design c1]
        set c_f [dict get $design c_f]
        dict create \
            source_resistance [dict get $entries spec source_resistance] \
            pad_capacitance [dict get $package pad] \
            c1 [lysq::kit::capacitance cap_cmim [dict get $c1 w] [dict get $c1 l] [dict get $corner cap] $temperature] \
            load_resistance [dict get $entries designer load_resistance] \
            load_inductance [dict get $entries designer load_inductance] \
            r_f [lysq::kit::resistance rppd [dict get $r_f w] [dict get $r_f l] [dict get $r_f b] [dict get $corner res] $temperature] \
            c_f [lysq::kit::capacitance cap_cmim [dict get $c_f w] [dict get $c_f l] [dict get $corner cap] $temperature] \
            source_pad_capacitance [expr {[dict get $package source_pads] * [dict get $package pad]}] \
            ls [dict get $design ls] ls_resistance [ls_resistance $package [dict get $design ls]] \
            lg [dict get $design lg] lg_resistance [lg_resistance $package [dict get $design lg]] \
            mutual [dict get $package mutual] circulation [dict get $package circulation] \
            vss_inductance [dict get $package vss] vss_resistance [dict get $package vss_resistance] \
            m1 $m1 m2 $m2
    }

    # Zin, S11 and the gain from the source's available voltage to the out
    # node, at each frequency
    proc response {network frequencies} {
        set source [dict get $network source_resistance]
        set points {}
        foreach f $frequencies {
            lassign [lysq::input::Rest $network $f] rest out
            set r [expr {[dict get $network lg_resistance] + [lindex $rest 0]}]
            set x [expr {2 * acos(-1) * $f * [dict get $network lg] + [lindex $rest 1]}]
            set gain [expr {2 * hypot([lindex $out 0], [lindex $out 1]) / hypot($r + $source, $x)}]
            lappend points [dict create f $f r $r x $x s11 [lysq::track::s11_db $r $x $source] gain $gain]
        }
        return $points
    }

    # Step 6 for one grid: each R_f and L_s needs the model solved at every
    # frequency, and L_g then only adds its own series impedance.
    proc Grid {network package frequencies rfs lss lgs target} {
        set source [dict get $network source_resistance]
        set omegas [lmap f $frequencies {expr {2 * acos(-1) * $f}}]
        set best {}
        set closest {}
        foreach r_f $rfs {
            foreach ls $lss {
                dict set network r_f $r_f
                dict set network ls $ls
                dict set network ls_resistance [ls_resistance $package $ls]
                set rests {}
                foreach f $frequencies {
                    lassign [lysq::input::Rest $network $f] rest out
                    lappend rests [lindex $rest 0] [lindex $rest 1] [expr {hypot([lindex $out 0], [lindex $out 1])}]
                }
                foreach lg $lgs {
                    set lr [lg_resistance $package $lg]
                    set worst 0.0
                    set least Inf
                    foreach omega $omegas {rr rx out} $rests {
                        set r [expr {$rr + $lr}]
                        set x [expr {$rx + $omega * $lg}]
                        set denominator [expr {($r + $source) ** 2 + $x * $x}]
                        set reflection [expr {(($r - $source) ** 2 + $x * $x) / $denominator}]
                        if {$reflection > $worst} {
                            set worst $reflection
                        }
                        set gain [expr {$out * $out / $denominator}]
                        if {$gain < $least} {
                            set least $gain
                        }
                    }
                    set s11 [expr {10 * log10($worst)}]
                    if {$closest eq "" || $s11 < [dict get $closest s11]} {
                        set closest [dict create s11 $s11 r_f $r_f ls $ls lg $lg gain $least]
                    }
                    if {$s11 <= $target && ($best eq "" || $least > [dict get $best gain])} {
                        set best [dict create s11 $s11 r_f $r_f ls $ls lg $lg gain $least]
                    }
                }
            }
        }
        list $best $closest
    }

    proc Around {values index count} {
        set low [lindex $values [expr {max($index - 1, 0)}]]
        set high [lindex $values [expr {min($index + 1, [llength $values] - 1)}]]
        logspace $low $high $count
    }

    proc choose {network package frequencies start} {
        variable s11_target
        set bundle [dict get $package bundle]
        set wire [dict get $package wire]
        set rfs [logspace 200.0 20e3 25]
        set lss [logspace [expr {$bundle * 1.02}] [expr {max(4 * [dict get $start ls], 4 * $bundle)}] 15]
        set lgs [logspace [expr {$wire * 1.02}] [expr {max(4 * [dict get $start lg], 4 * $wire)}] 41]
        lassign [Grid $network $package $frequencies $rfs $lss $lgs $s11_target] best closest
        set centre [expr {$best ne "" ? $best : $closest}]

        # finer grid around the coarse choice
        set fine [band [lindex $frequencies 0] [lindex $frequencies end] 21]
        lassign [Grid $network $package $fine \
            [Around $rfs [lsearch -exact $rfs [dict get $centre r_f]] 9] \
            [Around $lss [lsearch -exact $lss [dict get $centre ls]] 9] \
            [Around $lgs [lsearch -exact $lgs [dict get $centre lg]] 21] $s11_target] best closest
        if {$best eq ""} {
            fail [format "sizing: no R_f, L_g and L_s meets S11 of %.1f dB over the band; the best is %.2f dB with R_f %.0f ohm, L_g %.3f nH, L_s %.3f nH" \
                $s11_target [dict get $closest s11] [dict get $closest r_f] [expr {[dict get $closest lg] * 1e9}] [expr {[dict get $closest ls] * 1e9}]]
        }
        return $best
    }

    # the kit resistor of VALUE at typ and 27 C, by its length
    proc resistor {where model value w b} {
        set r1 [lysq::kit::resistance $model $w 10e-6 $b typ 27]
        set r2 [lysq::kit::resistance $model $w 20e-6 $b typ 27]
        set slope [expr {($r2 - $r1) / 10e-6}]
        set length [expr {10e-6 + ($value - $r1) / $slope}]
        if {$length <= 0} {
            fail [format "sizing: %s of %.0f ohm cannot be made in %s %g um wide with %d bends, whose bends and contacts alone give %.0f ohm" \
                $where $value $model [expr {$w * 1e6}] $b [expr {$r1 - 10e-6 * $slope}]]
        }
        set length [expr {round($length * 1e9 / 5.0) * 5e-9}]
        lysq::kit::check_resistor $where $model $w $length $b
        dict create model $model w $w l $length b $b
    }

    # the square cap_cmim of VALUE at typ and 27 C
    proc capacitor {where value} {
        set low 1.2e-6
        set high 75e-6
        set largest [lysq::kit::capacitance cap_cmim $high $high typ 27]
        if {$value > $largest} {
            fail [format "sizing: %s of %.4g F is above the largest square cap_cmim, %.4g F" $where $value $largest]
        }
        for {set step 0} {$step < 60} {incr step} {
            set side [expr {sqrt($low * $high)}]
            if {[lysq::kit::capacitance cap_cmim $side $side typ 27] < $value} {
                set low $side
            } else {
                set high $side
            }
        }
        set side [expr {round($side * 1e9 / 5.0) * 5e-9}]
        lysq::kit::check_capacitor $where cap_cmim $side $side
        dict create model cap_cmim w $side l $side
    }

    # Steps 2 to 6 of the plan's Flow.
    proc design {entries} {
        variable points
        variable pi
        lysq::cells::check $entries
        set spec [dict get $entries spec]
        set designer [dict get $entries designer]
        set low [dict get $spec band_low]
        set high [dict get $spec band_high]
        set f0 [expr {sqrt($low * $high)}]
        set omega0 [expr {2 * $pi * $f0}]
        set source [dict get $spec source_resistance]
        set typical [corner tt]

        set bias [bias $entries]
        set m1 [input_device $entries $bias]
        set package [package_values $entries]
        set design [dict create entries $entries f0 $f0 i1 [dict get $bias i1] bias $bias m1 $m1 package $package \
            r_f [dict create model rppd w [dict get $designer feedback_resistor_width] l 10e-6 b [dict get $designer feedback_resistor_bends]] \
            c1 [capacitor c1 [dict get $designer dc_block_capacitance]] \
            c_f [dict create model cap_cmim w [dict get $designer feedback_capacitor_width] l [dict get $designer feedback_capacitor_length]] \
            ls [expr {2 * [dict get $package bundle]}] lg [expr {2 * [dict get $package wire]}]]
        lysq::kit::check_capacitor c_f cap_cmim [dict get $design c_f w] [dict get $design c_f l]
        lysq::kit::check_resistor r_f rppd [dict get $design r_f w] [dict get $design r_f l] [dict get $design r_f b]

        # step 4, the narrowband start
        set network [network $design $typical]
        set device [dict get $network m1]
        set omega_t [expr {[dict get $device gm] / [dict get $device cgs]}]
        set ls0 [lysq::paper::l_s_match $source $omega_t]
        set miller [expr {[dict get $device cgs] + [dict get $device cgd] * (1 + [dict get $device gm] / [dict get $network m2 gm])}]
        set effective [expr {1.0 / (1.0 / [dict get $network c1] + 1.0 / $miller)}]
        set lg0 [expr {1.0 / ($omega0 ** 2 * $effective) - $ls0}]
        dict set design start [dict create ls $ls0 lg $lg0 omega_t $omega_t]

        # step 6
        set chosen [choose $network $package [band $low $high $points] [dict create ls $ls0 lg [expr {max($lg0, [dict get $package wire] * 1.5)}]]]
        dict set design r_f [resistor r_f rppd [dict get $chosen r_f] [dict get $design r_f w] [dict get $design r_f b]]
        dict set design ls [expr {round([dict get $chosen ls] * 1e15) * 1e-15}]
        dict set design lg [expr {round([dict get $chosen lg] * 1e15) * 1e-15}]

        # step 5, the paper's figures at f0 with the chosen values
        set network [network $design $typical]
        set open $network
        dict set open r_f 1e15
        lassign [lysq::input::Rest $open $f0] - out gate
        set gain [expr {-hypot([lindex $out 0], [lindex $out 1]) / hypot([lindex $gate 0], [lindex $gate 1])}]
        set r_fm [lysq::paper::r_fm [dict get $network r_f] $gain]
        dict set design paper [dict create \
            omega_t $omega_t a_v $gain r_fm $r_fm \
            q_nb [lysq::paper::q_nb $source $omega_t [dict get $design ls] $omega0 [dict get $device cgs]] \
            q_wb [lysq::paper::q_wb $source $omega_t [dict get $design ls] [dict get $design lg] $r_fm $omega0 [dict get $device cgs]]]
        dict set design predictions [predict $design]
        return $design
    }

    proc sweep {design} {
        set f0 [dict get $design f0]
        logspace [expr {$f0 / 3}] [expr {$f0 * 3}] 400
    }

    # the predicted S11 at the band's points and the Q at each corner
    proc predict {design} {
        variable limits
        variable points
        set spec [dict get $design entries spec]
        set frequencies [band [dict get $spec band_low] [dict get $spec band_high] $points]
        set source [dict get $spec source_resistance]
        set predictions [dict create]
        foreach corner [lysq::spec::corners $limits] {
            set network [network $design $corner]
            set band [response $network $frequencies]
            set wide [response $network [sweep $design]]
            set q [lysq::track::q "predicted Zin at [dict get $corner name]" \
                [lmap point $wide {list [dict get $point f] [dict get $point r] [dict get $point x]}] $source [dict get $design f0]]
            dict set predictions [dict get $corner name] [dict create band $band q $q \
                density [dict get $network m1 density] vgs [dict get $network m1 vgs]]
        }
        return $predictions
    }
}

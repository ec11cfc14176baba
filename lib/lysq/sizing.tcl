namespace eval lysq::sizing {
    namespace import ::lysq::check::*

    variable pi [expr {acos(-1)}]

    # The schematic's S11 target at tt leaves 3 dB of the -10 dB limit for
    # the corners and the extraction (the plan's Operating point).
    variable s11_target -13.0

    # The first pass fits the core current at the top trim code plus three
    # sigma of the plan's estimate, and the reference branch, in the budget.
    # The bias step stops where its branches draw more than
    # reference_branch. Later passes lower I1 until Lysq's prediction of the
    # mean plus three sigma fits the budget at every corner. Nothing more is
    # held back, because the prediction reads both the mean and the sigma
    # above a 200-sample run at ff_cold and code 15 (doc/trim_bench.rst).
    variable default_code 12
    variable top_code 15
    variable mismatch_sigma 0.048
    variable reference_branch 0.4e-3
    variable current_passes 4

    # M1 runs at no more than this share of the g3-null density.
    variable null_share 0.7

    variable points 11

    # The load is sized at ss_hot, where the gain and the headroom are
    # least. M1's drain sits at drain_voltage, and M2 keeps cascode_margin
    # with I1 three sigma high at the default code and top_margin at the top
    # code.
    variable gain_corner ss_hot
    variable drain_voltage 0.3
    variable cascode_margin 0.35
    variable top_margin 0.3
    variable load_inductances {1.5e-9 6e-9 11}
    variable load_steps 16
    variable load_span 0.3
    variable peaking_limit 1.7
    variable peaking_points 9
    variable load_refinements 7
    variable rounds 4

    # The follower's coupling capacitor is this many times M3's gate
    # capacitance, C2's reactance at the lower band edge this share of the
    # 50 ohm termination, and the sink a mirror of this ratio from a diode
    # that the bias feeds, its gate bypassed by bypass_capacitance.
    variable follower_gate_resistance 20e3
    variable coupling_ratio 20
    variable output_reactance 0.2
    variable sink_length 0.2e-6
    variable sink_density 15.0
    variable sink_ratio 40
    variable bypass_capacitance 4e-12
    variable termination 50.0

    # M3's drain is fed from vdd_buf through drain_resistance of rsil, which
    # isolates it from vdd_buf's decoupling: the follower's current returns
    # through that decoupling and the vss downbonds that M1's body shares,
    # and with eight downbonds and no resistor this loop put mu under 1 near
    # 7.4 GHz on a mismatch sample at ff_cold. Its heads' contacts carry the
    # specification's buffer current at the top trim code plus three sigma
    # of the plan's estimate.
    variable drain_resistance 10.0

    # the side of the largest square cap_cmim
    variable largest_side 75e-6

    # The damped capacitor is damped_ratio times the plain one, behind
    # sqrt(L_bond/C_plain) of rsil, and no supply tank may have a Q above
    # tank_q_limit at any corner.
    variable damped_ratio 4
    variable damping_width 2e-6
    variable tank_q_limit 2.0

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
        variable devices
        set key [list [dict get $corner name] $length $width $current $bias]
        if {[info exists devices($key)]} {
            return $devices($key)
        }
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
        set devices($key) $device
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
            f0 [dict get $model f0] \
            supply_wire [dict get $model vdd inductance] \
            supply_wire_resistance [dict get $model vdd resistance] \
            output_wire [dict get $model rf_out inductance] \
            output_wire_resistance [dict get $model rf_out resistance]
    }

    proc lg_resistance {package lg} {
        expr {[dict get $package wire_resistance] + 2 * acos(-1) * [dict get $package f0] * ($lg - [dict get $package wire]) / [dict get $package q]}
    }

    proc ls_resistance {package ls} {
        expr {[dict get $package bundle_resistance] + 2 * acos(-1) * [dict get $package f0] * ($ls - [dict get $package bundle]) / [dict get $package q]}
    }

    # The out node's surroundings at a corner: R_load and the inductor to
    # the die's vdd, its bond wire and decoupling, and the follower.
    proc load_network {design corner} {
        variable termination
        set entries [dict get $design entries]
        set temperature [dict get $corner temp]
        set res [dict get $corner res]
        set cap [dict get $corner cap]
        set load [dict get $design load]
        set buffer [dict get $design buffer]
        set decoupling [dict get $design decoupling]
        set package [dict get $design package]
        set length [dict get $entries designer gate_length]
        set current [dict get $entries designer buffer_current]
        set sink [dict get $buffer m4]
        dict create \
            key [lysq::load::key] \
            temperature $temperature \
            r_load [Resistance [dict get $load r_load] $res $temperature] \
            inductor [lysq::inductor::at_corner [dict get $load inductor model] $corner] \
            supply [dict create \
                wire_inductance [dict get $package supply_wire] \
                wire_resistance [dict get $package supply_wire_resistance] \
                plain [Capacitance [dict get $decoupling plain] $cap $temperature] \
                damped [Capacitance [dict get $decoupling damped] $cap $temperature] \
                damping [Resistance [dict get $decoupling damping] $res $temperature]] \
            follower [dict create \
                m3 [device $corner $length [dict get $buffer m3 width] $current follower] \
                m4 [device $corner [dict get $sink length] [dict get $sink width] $current] \
                c_sf [Capacitance [dict get $buffer c_sf] $cap $temperature] \
                c2 [Capacitance [dict get $buffer c2] $cap $temperature] \
                r_gate [Resistance [dict get $buffer r_gate] $res $temperature] \
                r_drain [Resistance [dict get $buffer r_drain] $res $temperature] \
                pad [dict get $package pad] \
                wire_inductance [dict get $package output_wire] \
                wire_resistance [dict get $package output_wire_resistance] \
                termination $termination]
    }

    # a realised resistor's or capacitor array's value at a corner
    proc Resistance {resistor corner temperature} {
        lysq::kit::resistance [dict get $resistor model] [dict get $resistor w] [dict get $resistor l] [dict get $resistor b] $corner $temperature
    }

    proc Capacitance {capacitor corner temperature} {
        set count [expr {[dict exists $capacitor count] ? [dict get $capacitor count] : 1}]
        expr {$count * [lysq::kit::capacitance cap_cmim [dict get $capacitor w] [dict get $capacitor l] $corner $temperature]}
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
            load [load_network $design $corner] \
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
    # node, at each frequency, and S21 to the termination with its three
    # factors: the current into the out node's load per volt of the source,
    # the load's impedance and the follower's gain.
    proc response {network frequencies} {
        set source [dict get $network source_resistance]
        set load [dict get $network load]
        set points {}
        foreach f $frequencies {
            lassign [lysq::input::Rest $network $f] rest out
            set r [expr {[dict get $network lg_resistance] + [lindex $rest 0]}]
            set x [expr {2 * acos(-1) * $f * [dict get $network lg] + [lindex $rest 1]}]
            set gain [expr {2 * hypot([lindex $out 0], [lindex $out 1]) / hypot($r + $source, $x)}]
            lassign [lysq::load::admittance $load $f] yr yi
            set impedance [expr {1.0 / hypot($yr, $yi)}]
            lassign [lysq::load::transfer $load $f] hr hi
            set follower [expr {hypot($hr, $hi)}]
            lappend points [dict create f $f r $r x $x s11 [lysq::track::s11_db $r $x $source] gain $gain \
                s21 [expr {20 * log10($gain * $follower)}] \
                gm [expr {$gain / 2 / $impedance}] load $impedance follower $follower]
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
        variable largest_side
        set low 1.2e-6
        set high $largest_side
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

    # VALUE in equal squares of cap_cmim, as few as the largest square allows
    proc capacitors {where value} {
        variable largest_side
        set largest [lysq::kit::capacitance cap_cmim $largest_side $largest_side typ 27]
        set count [expr {int(ceil($value / $largest - 1e-9))}]
        dict merge [capacitor $where [expr {$value / $count}]] [dict create count $count]
    }

    # Step 9, the buffer: M3 from the designer's width at the buffer's
    # current with its drain resistor, C_sf from M3's gate capacitance, C2
    # from the lower band edge, and the sink M4 mirrored from a diode that
    # the bias feeds from iref.
    # The sink's gate is bypassed, because its C_gd otherwise drives the
    # diode's node and M4 then loads the follower's source with a further
    # third of the termination's conductance at 3 GHz.
    proc buffer {entries} {
        variable pi
        variable follower_gate_resistance
        variable drain_resistance
        variable top_code
        variable mismatch_sigma
        variable coupling_ratio
        variable output_reactance
        variable sink_length
        variable sink_density
        variable sink_ratio
        variable bypass_capacitance
        variable termination
        variable limits
        set designer [dict get $entries designer]
        set spec [dict get $entries spec]
        set current [dict get $designer buffer_current]
        set ceiling [expr {[lysq::spec::limit $limits buffer_current max] * 1e-3}]
        if {$current > $ceiling * (1 + 1e-9)} {
            fail [format "sizing: buffer_current of %g A is above the specification's %g A" $current $ceiling]
        }
        set typical [corner tt]
        set width [dict get $designer m3_width]
        set finger [dict get $designer m3_finger_width]
        set m3 [device $typical [dict get $designer gate_length] $width $current follower]

        set c_sf [capacitor c_sf [expr {$coupling_ratio * [dict get $m3 c_gg]}]]
        set c2 [capacitors c2 [expr {1.0 / (2 * $pi * [dict get $spec band_low] * $output_reactance * $termination)}]]
        set r_gate [resistor r_gate rhigh $follower_gate_resistance 1e-6 0]
        set drain_current [expr {$ceiling * [trim_scale $top_code] * (1 + 3 * $mismatch_sigma)}]
        set r_drain [resistor r_drain rsil $drain_resistance [lysq::kit::head_width rsil $drain_current] 0]

        set diode_fingers [expr {int(ceil($current / $sink_density / ($sink_ratio * $finger) - 1e-9))}]
        set diode_width [expr {$diode_fingers * $finger}]
        dict create current $current \
            m3 [dict create width $width finger $finger fingers [expr {int(round($width / $finger))}]] \
            m4 [dict create width [expr {$sink_ratio * $diode_width}] finger $finger fingers [expr {$sink_ratio * $diode_fingers}] length $sink_length] \
            m5 [dict create width $diode_width finger $finger fingers $diode_fingers length $sink_length] \
            c_sf $c_sf c2 $c2 r_gate $r_gate r_drain $r_drain reference [expr {$current / $sink_ratio}] \
            c_sink [capacitor c_sink $bypass_capacitance]
    }

    # Step 9, the decoupling of each supply, with the Q of its tanks with the
    # bond wire at every corner.
    proc decoupling {entries package} {
        variable damped_ratio
        variable damping_width
        variable limits
        set plain_value [dict get $entries designer decoupling_capacitance]
        set inductance [dict get $package supply_wire]
        set plain [capacitors c_plain $plain_value]
        set damped [capacitors c_damped [expr {$damped_ratio * $plain_value}]]
        set damping [resistor r_damping rsil [expr {sqrt($inductance / $plain_value)}] $damping_width 0]
        set q [dict create]
        foreach corner [lysq::spec::corners $limits] {
            set temperature [dict get $corner temp]
            set value [lysq::load::tank_q $inductance [dict get $package supply_wire_resistance] \
                [Capacitance $plain [dict get $corner cap] $temperature] \
                [Resistance $damping [dict get $corner res] $temperature] \
                [Capacitance $damped [dict get $corner cap] $temperature]]
            dict set q [dict get $corner name] [check_tank $plain_value $value [dict get $corner name]]
        }
        dict create plain $plain damped $damped damping $damping q $q
    }

    proc check_tank {plain q corner} {
        variable tank_q_limit
        if {$q > $tank_q_limit} {
            fail [format "sizing: the decoupling of %.3g F leaves a supply tank with a Q of %.2f at %s, above %.1f" \
                $plain $q $corner $tank_q_limit]
        }
        return $q
    }

    # the load of R_LOAD ohm at typ and L_LOAD henry
    proc load_values {entries r_load inductor} {
        dict create \
            r_load [resistor r_load rppd $r_load [dict get $entries designer load_resistor_width] 0] \
            inductor $inductor
    }

    proc load_inductor {entries inductance f0} {
        variable inductors
        set key "$inductance [dict get $entries designer load_inductor_diameter] $f0"
        if {![info exists inductors($key)]} {
            set inductors($key) [lysq::inductor::choose $inductance $f0 [dict get $entries designer load_inductor_diameter] \
                [expr {3 * [dict get $entries spec band_high]}]]
        }
        return $inductors($key)
    }

    # V_DS of M2 at a corner for a current, with R_load and the inductor's
    # DC resistance at its temperature and metal
    proc cascode_voltage {design corner current} {
        variable drain_voltage
        set temperature [dict get $corner temp]
        set load [dict get $design load]
        set resistance [expr {[Resistance [dict get $load r_load] [dict get $corner res] $temperature]
            + [lysq::inductor::dc_resistance [dict get $load inductor model geometry] $temperature [lysq::inductor::sheets $corner]]}]
        lysq::load::headroom [dict get $corner vdd] $current $resistance $drain_voltage
    }

    # Both headroom rules at ss_hot: cascode_margin with I1 three sigma high
    # at the default code, top_margin at the top code.
    proc headroom_holds {design} {
        variable gain_corner
        variable mismatch_sigma
        variable cascode_margin
        variable top_margin
        variable top_code
        set corner [corner $gain_corner]
        set i1 [dict get $design i1]
        expr {[cascode_voltage $design $corner [expr {$i1 * (1 + 3 * $mismatch_sigma)}]] >= $cascode_margin
            && [cascode_voltage $design $corner [expr {$i1 * [trim_scale $top_code]}]] >= $top_margin}
    }

    # The least S21 in the band at the gain corner, and the peaking: at each
    # corner the greatest S21 from the lower band edge to twice the upper
    # less the least in the band, and the most of those.
    proc band_gain {design frequencies} {
        variable peaking_points
        variable gain_corner
        variable limits
        set above [lrange [logspace [lindex $frequencies end] [expr {2 * [lindex $frequencies end]}] $peaking_points] 1 end]
        set peaking -Inf
        foreach corner [lysq::spec::corners $limits] {
            set points [response [network $design $corner] [concat $frequencies $above]]
            set least [tcl::mathfunc::min {*}[lmap point [lrange $points 0 [llength $frequencies]-1] {dict get $point s21}]]
            set peaking [expr {max($peaking, [tcl::mathfunc::max {*}[lmap point $points {dict get $point s21}]] - $least)}]
            if {[dict get $corner name] eq $gain_corner} {
                set gain $least
            }
        }
        list $gain $peaking
    }

    # Step 7: for each R_load within the headroom, the L_load of most gain
    # whose S21 peaks by no more than peaking_limit above the band's least
    # at any corner, and of those the R_load whose least S21 in the band at
    # the gain corner comes nearest the gain target. Peaking above the band
    # moves the lower -3 dB edge up and costs stability. The most gain is not
    # the aim, because the drain's swing limits IIP3 (finding L1).
    proc choose_load {design frequencies} {
        variable gain_corner
        variable load_inductances
        variable load_steps
        variable load_span
        variable drain_voltage
        set entries [dict get $design entries]
        set target [dict get $entries designer gain_target]
        set corner [corner $gain_corner]
        set ceiling [expr {([dict get $corner vdd] - $drain_voltage) / [dict get $design i1]}]
        set rows {}
        foreach inductance [logspace {*}$load_inductances] {
            set inductor [load_inductor $entries $inductance [dict get $design f0]]
            set grid [logspace [expr {$load_span * $ceiling}] $ceiling $load_steps]
            foreach r_load [concat $grid [headroom_load $design $entries $inductor [lindex $grid 0] $ceiling]] {
                set r_load [expr {round($r_load * 10) / 10.0}]

                # A value that the kit's rppd cannot make at this width is
                # left out of the grid; any other error stops the sizing.
                try {
                    set candidate [load_values $entries $r_load $inductor]
                } trap {LYSQ INPUT} {} {
                    continue
                }
                dict set design load $candidate
                if {![headroom_holds $design]} {
                    continue
                }
                lappend rows [list $r_load $inductance {*}[band_gain $design $frequencies] $candidate]
            }
        }
        if {![llength $rows]} {
            fail "sizing: no R_load from [format %.1f [expr {$load_span * $ceiling}]] ohm keeps M2's headroom at $gain_corner"
        }

        lassign [pick_load $rows $target] r_load inductance gain peaking candidate
        dict set candidate gain $gain
        dict set candidate peaking $peaking
        refine_load $design $frequencies $candidate $target
    }

    # The largest R_load with this inductor that keeps the headroom, to 0.1
    # ohm, or none. The grid's step is about 8 %, so without it an inductor
    # whose peaking holds only near the headroom's limit would be passed over.
    proc headroom_load {design entries inductor low high} {
        dict set design load [load_values $entries $low $inductor]
        if {![headroom_holds $design]} {
            return {}
        }
        while {$high - $low > 0.05} {
            set middle [expr {($low + $high) / 2}]
            try {
                dict set design load [load_values $entries $middle $inductor]
            } trap {LYSQ INPUT} {} {
                set high $middle
                continue
            }
            if {[headroom_holds $design]} {
                set low $middle
            } else {
                set high $middle
            }
        }
        expr {floor($low * 10) / 10.0}
    }

    # R_load between the grid's neighbours of the pick, with its inductor,
    # by bisection on the least S21 at the gain corner, so that the target
    # is met more closely than the grid's step allows. A resistance that
    # breaks the headroom counts as too large, and one that peaks past the
    # limit, where the pick did not, as too small, since less resistance
    # raises the Q of the out node's tank.
    proc refine_load {design frequencies candidate target} {
        variable load_steps
        variable load_span
        variable load_refinements
        variable peaking_limit
        set entries [dict get $design entries]
        set within [expr {[dict get $candidate peaking] <= $peaking_limit}]
        set step [expr {(1 / $load_span) ** (1.0 / ($load_steps - 1))}]
        set r_load [Resistance [dict get $candidate r_load] typ 27]
        set low [expr {$r_load / $step}]
        set high [expr {$r_load * $step}]
        set best $candidate
        for {set index 0} {$index < $load_refinements} {incr index} {
            set middle [expr {round(sqrt($low * $high) * 100) / 100.0}]
            dict set design load [load_values $entries $middle [dict get $candidate inductor]]
            if {![headroom_holds $design]} {
                set high $middle
                continue
            }
            lassign [band_gain $design $frequencies] gain peaking
            if {$within && $peaking > $peaking_limit} {
                set low $middle
                continue
            }
            set trial [dict merge [dict get $design load] [dict create gain $gain peaking $peaking]]
            if {abs($gain - $target) < abs([dict get $best gain] - $target)} {
                set best $trial
            }
            if {$gain < $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return $best
    }

    # From rows of R_load, L_load, least S21, peaking and the load: for each
    # R_load the inductor of most gain among those that peak by no more
    # than peaking_limit, or the one that peaks least where none does, and
    # of those the R_load whose least S21 is nearest the target, taking only
    # rows within the limit where there are any. Ties keep the first row.
    proc pick_load {rows target} {
        variable peaking_limit
        if {![llength $rows]} {
            fail "sizing: no load to pick from"
        }
        set chosen [dict create]
        foreach row $rows {
            lassign $row r_load - gain peaking
            set within [expr {$peaking <= $peaking_limit}]
            if {![dict exists $chosen $r_load]} {
                dict set chosen $r_load $row
                continue
            }
            lassign [dict get $chosen $r_load] - - kept_gain kept_peaking
            set kept_within [expr {$kept_peaking <= $peaking_limit}]
            if {($within && !$kept_within) || ($within && $gain > $kept_gain) || (!$within && !$kept_within && $peaking < $kept_peaking)} {
                dict set chosen $r_load $row
            }
        }
        set kept [dict values $chosen]
        set within {}
        foreach row $kept {
            if {[lindex $row 3] <= $peaking_limit} {
                lappend within $row
            }
        }
        if {[llength $within]} {
            set kept $within
        }
        set best {}
        foreach row $kept {
            set miss [expr {abs([lindex $row 2] - $target)}]
            if {$best eq "" || $miss < [lindex $best 0]} {
                set best [list $miss $row]
            }
        }
        lindex $best 1
    }

    # The sizing with I1 from the budget's rule, then again with I1 lowered
    # while Lysq's prediction of the core current at the top code, its mean
    # plus three sigma at the worst corner, lies above the budget. The
    # mirror's whole-finger ratios move the current that the bias gives from
    # the sizing's I1, so it may take more than one pass.
    proc design {entries} {
        variable current_passes
        variable top_code
        set design [Pass $entries]
        set allowed [dict get $entries spec core_current]
        for {set pass 1} {$pass <= $current_passes} {incr pass} {
            set worst [worst_current $design $top_code]
            set excess [expr {[dict get $worst mean] + 3 * [dict get $worst sigma]}]
            if {$excess <= $allowed} {
                break
            }
            set fixed [dict get $worst fixed]
            set i1 [expr {[dict get $design i1] * ($allowed - $fixed) / ($excess - $fixed)}]
            set design [Pass $entries $i1]
        }
        dict set design currents [currents $design]
        return $design
    }

    # the prediction at CODE of the corner where mean plus three sigma is greatest
    proc worst_current {design code} {
        variable limits
        set worst {}
        foreach corner [lysq::spec::corners $limits] {
            set prediction [lysq::mismatch::predict $design $corner $code]
            set figure [expr {[dict get $prediction mean] + 3 * [dict get $prediction sigma]}]
            if {$worst eq "" || $figure > [dict get $worst mean] + 3 * [dict get $worst sigma]} {
                set worst $prediction
            }
        }
        return $worst
    }

    # Lysq's prediction of the core current at codes 0, the default and the
    # top, at every corner
    proc currents {design} {
        variable limits
        variable default_code
        variable top_code
        set currents {}
        foreach corner [lysq::spec::corners $limits] {
            foreach code [list 0 $default_code $top_code] {
                dict set currents [dict get $corner name] $code [lysq::mismatch::predict $design $corner $code]
            }
        }
        return $currents
    }

    # Steps 2 to 7 and 9 of the plan's Flow, with I1 given or from step 3's
    # rule. The input search and the load search take turns, since R_f moves
    # the gain that the load is sized for and the load moves the Miller
    # capacitance and R_fM that the match sees.
    proc Pass {entries {i1 ""}} {
        variable points
        variable pi
        variable rounds
        variable drain_voltage
        variable gain_corner
        variable s11_target
        lysq::cells::check $entries
        set spec [dict get $entries spec]
        set designer [dict get $entries designer]
        set low [dict get $spec band_low]
        set high [dict get $spec band_high]
        set f0 [expr {sqrt($low * $high)}]
        set omega0 [expr {2 * $pi * $f0}]
        set source [dict get $spec source_resistance]
        set typical [corner tt]
        set frequencies [band $low $high $points]

        set bias [bias $entries]
        if {$i1 ne ""} {
            dict set bias i1 $i1
        }
        set m1 [input_device $entries $bias]
        set package [package_values $entries]
        set design [dict create entries $entries f0 $f0 i1 [dict get $bias i1] bias $bias m1 $m1 package $package \
            r_f [dict create model rppd w [dict get $designer feedback_resistor_width] l 10e-6 b [dict get $designer feedback_resistor_bends]] \
            c1 [capacitor c1 [dict get $designer dc_block_capacitance]] \
            c_f [dict create model cap_cmim w [dict get $designer feedback_capacitor_width] l [dict get $designer feedback_capacitor_length]] \
            ls [expr {2 * [dict get $package bundle]}] lg [expr {2 * [dict get $package wire]}]]
        lysq::kit::check_capacitor c_f cap_cmim [dict get $design c_f w] [dict get $design c_f l]
        lysq::kit::check_resistor r_f rppd [dict get $design r_f w] [dict get $design r_f l] [dict get $design r_f b]
        lysq::kit::check_resistor r_load rppd [dict get $designer load_resistor_width] 10e-6 0
        dict set design buffer [buffer $entries]
        dict set design decoupling [decoupling $entries $package]

        # a first load within the headroom
        set inductor [load_inductor $entries 3e-9 $f0]
        set r_load [expr {([dict get [corner $gain_corner] vdd] - $drain_voltage) / [dict get $design i1]}]
        for {set step 0} {$step < 40} {incr step} {
            dict set design load [load_values $entries [expr {round($r_load * 10) / 10.0}] $inductor]
            if {[headroom_holds $design]} {
                break
            }
            set r_load [expr {$r_load * 0.95}]
        }

        # step 4, the narrowband start
        set network [network $design $typical]
        set device [dict get $network m1]
        set omega_t [expr {[dict get $device gm] / [dict get $device cgs]}]
        set ls0 [lysq::paper::l_s_match $source $omega_t]
        set miller [expr {[dict get $device cgs] + [dict get $device cgd] * (1 + [dict get $device gm] / [dict get $network m2 gm])}]
        set effective [expr {1.0 / (1.0 / [dict get $network c1] + 1.0 / $miller)}]
        set lg0 [expr {1.0 / ($omega0 ** 2 * $effective) - $ls0}]
        dict set design start [dict create ls $ls0 lg $lg0 omega_t $omega_t]
        set start [dict create ls $ls0 lg [expr {max($lg0, [dict get $package wire] * 1.5)}]]

        # Steps 6 and 7 in turn, until the input network sized for one load
        # still meets the S11 target with the next, so that the load is
        # chosen last and the gain target holds.
        set rounds_taken 0
        for {set round 1} {$round <= $rounds} {incr round} {
            set design [input_search $design $frequencies $start]
            dict set design load [choose_load $design $frequencies]
            set rounds_taken $round
            if {[worst_s11 $design $typical $frequencies] <= $s11_target} {
                break
            }
            if {$round == $rounds} {
                set design [input_search $design $frequencies $start]
            }
        }
        dict set design rounds $rounds_taken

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
        dict set design bias_circuit [lysq::bias::size $design]
        dict set design predictions [predict $design]
        return $design
    }

    proc worst_s11 {design corner frequencies} {
        tcl::mathfunc::max {*}[lmap point [response [network $design $corner] $frequencies] {dict get $point s11}]
    }

    # step 6 with the design's load
    proc input_search {design frequencies start} {
        set chosen [choose [network $design [corner tt]] [dict get $design package] $frequencies $start]
        dict set design r_f [resistor r_f rppd [dict get $chosen r_f] [dict get $design r_f w] [dict get $design r_f b]]
        dict set design ls [expr {round([dict get $chosen ls] * 1e15) * 1e-15}]
        dict set design lg [expr {round([dict get $chosen lg] * 1e15) * 1e-15}]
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
                density [dict get $network m1 density] vgs [dict get $network m1 vgs] \
                cascode_voltage [cascode_voltage $design $corner [dict get $design i1]]]
        }
        return $predictions
    }
}

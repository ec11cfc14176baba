namespace eval lysq::package {
    namespace export self_inductance mutual mutual_unequal matrix rates parallel share circulation resistance coupling model library design
    namespace import ::lysq::check::*

    variable pi [expr {acos(-1)}]
    variable mu0 [expr {4 * acos(-1) * 1e-7}]
    variable gold_resistivity 2.44e-8

    # The src downbonds come from the design's entries, everything else
    # about the package from here.
    variable geometry {
        wire_diameter 25e-6
        lead_length {rf_in 1.1e-3 rf_out 1.1e-3 vdd 1.1e-3 vdd_buf 1.1e-3}
        vss_downbond_count 12
        vss_downbond_length 0.5e-3
        vss_downbond_pitch 150e-6
        pad_capacitance 50e-15
        inductor_q 30
    }

    proc pad_capacitance {} {
        variable geometry
        dict get $geometry pad_capacitance
    }

    proc inductor_q {} {
        variable geometry
        dict get $geometry inductor_q
    }

    # Grover's formulas for round wires at low frequency, in free space.

    proc self_inductance {length diameter} {
        variable pi
        variable mu0
        positive self_inductance length $length
        positive self_inductance diameter $diameter
        set radius [expr {$diameter / 2.0}]
        set diagonal [expr {hypot($length, $radius)}]
        expr {$mu0 / (2 * $pi) * ($length * log(($length + $diagonal) / $radius) - $diagonal + $length / 4.0 + $radius)}
    }

    # Tcl has no asinh, so asinh(l/d) is written as its logarithm.
    proc Filaments {length distance} {
        variable pi
        variable mu0
        set diagonal [expr {hypot($length, $distance)}]
        expr {$mu0 / (2 * $pi) * ($length * log(($length + $diagonal) / $distance) - $diagonal + $distance)}
    }

    proc mutual {length distance} {
        positive mutual length $length
        positive mutual distance $distance
        Filaments $length $distance
    }

    # two parallel filaments that start on one perpendicular
    proc mutual_unequal {length1 length2 distance} {
        positive mutual_unequal length1 $length1
        positive mutual_unequal length2 $length2
        positive mutual_unequal distance $distance
        set overhang [expr {abs($length1 - $length2)}]
        expr {([Filaments $length1 $distance] + [Filaments $length2 $distance] - [Filaments $overhang $distance]) / 2.0}
    }

    # equal wires side by side in one row
    proc matrix {count length diameter pitch} {
        set count [whole matrix count $count]
        positive matrix length $length
        positive matrix diameter $diameter
        positive matrix pitch $pitch
        if {$count < 1} {
            fail "matrix: count must be at least 1, not $count"
        }
        if {$pitch <= $diameter} {
            fail "matrix: pitch $pitch m must be above the diameter $diameter m"
        }
        if {$length < $pitch} {
            fail "matrix: length $length m is shorter than the pitch $pitch m"
        }

        set self [self_inductance $length $diameter]
        set rows {}
        for {set row 0} {$row < $count} {incr row} {
            set entries {}
            for {set column 0} {$column < $count} {incr column} {
                if {$row == $column} {
                    lappend entries $self
                } else {
                    lappend entries [Filaments $length [expr {abs($row - $column) * $pitch}]]
                }
            }
            lappend rows $entries
        }
        return $rows
    }

    # With one volt across wires in parallel, their currents rise at the
    # rates x of M x = 1, so the bundle is 1/sum(x). With a volt on one wire
    # alone, RIGHT holds a one at that wire and zeros elsewhere.
    proc rates {matrix {right {}}} {
        set size [llength $matrix]
        if {$size == 0} {
            fail "parallel: the matrix is empty"
        }
        set row 0
        foreach entries $matrix {
            incr row
            if {[llength $entries] != $size} {
                fail "parallel: row $row holds [llength $entries] entries, not $size, so the matrix is not square"
            }
            set column 0
            foreach entry $entries {
                incr column
                number parallel "entry $row,$column" $entry
            }
        }

        # symmetry
        for {set i 0} {$i < $size} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set upper [lindex $matrix $i $j]
                set lower [lindex $matrix $j $i]
                if {abs($upper - $lower) > 1e-9 * max(abs($upper), abs($lower))} {
                    fail "parallel: the matrix is not symmetric, entry [expr {$i + 1}],[expr {$j + 1}] is $upper and entry [expr {$j + 1}],[expr {$i + 1}] is $lower"
                }
            }
        }

        # elimination
        set a $matrix
        set b [expr {[llength $right] ? $right : [lrepeat $size 1.0]}]
        for {set k 0} {$k < $size} {incr k} {
            set pivot [lindex $a $k $k]
            # A pivot within rounding of zero is taken as zero, so that a
            # singular matrix is refused rather than divided by noise.
            if {$pivot <= 1e-12 * abs([lindex $matrix $k $k])} {
                fail "parallel: the matrix is not positive definite, pivot [expr {$k + 1}] is $pivot"
            }
            for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
                set factor [expr {[lindex $a $i $k] / $pivot}]
                for {set j $k} {$j < $size} {incr j} {
                    lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
                }
                lset b $i [expr {[lindex $b $i] - $factor * [lindex $b $k]}]
            }
        }

        # back substitution
        set x [lrepeat $size 0.0]
        for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
            set sum [lindex $b $i]
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
            }
            lset x $i [expr {$sum / [lindex $a $i $i]}]
        }
        return $x
    }

    proc parallel {matrix} {
        expr {1.0 / [tcl::mathop::+ {*}[rates $matrix]]}
    }

    # The change of a coupled wire's inductance when a bundle that it
    # couples to by MUTUAL at wire INDEX is in the loop: the voltage it
    # induces in that wire drives a current that circulates among the
    # bundle's wires and does not reach the bundle's ends.
    proc circulation {matrix index mutual} {
        set size [llength $matrix]
        set unit [lrepeat $size 0.0]
        lset unit $index 1.0
        set rates [rates $matrix]
        set own [lindex [rates $matrix $unit] $index]
        expr {$mutual ** 2 * ([lindex $rates $index] ** 2 / [tcl::mathop::+ {*}$rates] - $own)}
    }

    # the share of the bundle's current that wire INDEX carries
    proc share {matrix index} {
        set rates [rates $matrix]
        expr {[lindex $rates $index] / [tcl::mathop::+ {*}$rates]}
    }

    # gold wire with the skin effect
    proc resistance {length diameter frequency} {
        variable pi
        variable mu0
        variable gold_resistivity
        positive resistance length $length
        positive resistance diameter $diameter
        positive resistance frequency $frequency
        set radius [expr {$diameter / 2.0}]
        set depth [expr {sqrt($gold_resistivity / ($pi * $frequency * $mu0))}]
        if {$depth < $radius} {
            set area [expr {$pi * (2 * $radius * $depth - $depth ** 2)}]
        } else {
            set area [expr {$pi * $radius ** 2}]
        }
        expr {$gold_resistivity * $length / $area}
    }

    proc coupling {mutual self1 self2} {
        number coupling mutual $mutual
        positive coupling self1 $self1
        positive coupling self2 $self2
        expr {$mutual / sqrt($self1 * $self2)}
    }

    # The writer's entries from a design spec, with the sized totals of L_g
    # and L_s where the library is to be written, and f0 at the band's
    # geometric centre.
    proc design {entries {gate_inductance ""} {source_inductance ""}} {
        set result [dict create]
        if {$gate_inductance ne ""} {
            dict set result gate_inductance $gate_inductance
            dict set result source_inductance $source_inductance
        }
        foreach {kind name} {
            designer src_downbond_count designer src_downbond_length designer src_downbond_pitch
            spec band_low spec band_high
        } {
            if {![dict exists $entries $kind $name]} {
                fail "design: the spec entries lack $kind $name"
            }
            dict set result $name [dict get $entries $kind $name]
        }
        if {![dict exists $entries path]} {
            fail "design: the spec entries lack the path"
        }
        set low [positive design band_low [dict get $result band_low]]
        set high [positive design band_high [dict get $result band_high]]
        dict set result f0 [expr {sqrt($low * $high)}]
        dict set result source [dict get $entries path]
        dict unset result band_low
        dict unset result band_high
        return $result
    }

    proc model {design} {
        variable geometry
        foreach name {src_downbond_count src_downbond_length src_downbond_pitch f0 source} {
            if {![dict exists $design $name]} {
                fail "model: the design lacks $name"
            }
        }
        set count [whole model src_downbond_count [dict get $design src_downbond_count]]
        set length [positive model src_downbond_length [dict get $design src_downbond_length]]
        set pitch [positive model src_downbond_pitch [dict get $design src_downbond_pitch]]
        set f0 [positive model f0 [dict get $design f0]]
        set diameter [dict get $geometry wire_diameter]
        set model [dict create f0 $f0 source [dict get $design source]]

        # leads
        dict for {name lead} [dict get $geometry lead_length] {
            dict set model $name length $lead
            dict set model $name inductance [self_inductance $lead $diameter]
            dict set model $name resistance [resistance $lead $diameter $f0]
        }

        # downbonds
        foreach {name count length pitch} [list \
            src $count $length $pitch \
            vss [dict get $geometry vss_downbond_count] [dict get $geometry vss_downbond_length] [dict get $geometry vss_downbond_pitch]] {
            set inductance [matrix $count $length $diameter $pitch]
            dict set model $name count $count
            dict set model $name length $length
            dict set model $name pitch $pitch
            dict set model $name matrix $inductance
            dict set model $name inductance [lindex $inductance 0 0]
            dict set model $name resistance [resistance $length $diameter $f0]
            dict set model $name parallel [parallel $inductance]
        }

        # rf_in to the nearest src downbond
        set mutual [mutual_unequal [dict get $geometry lead_length rf_in] [dict get $model src length] [dict get $model src pitch]]
        dict set model rf_in mutual $mutual
        dict set model rf_in coupling [coupling $mutual [dict get $model rf_in inductance] [dict get $model src inductance]]
        return $model
    }

    proc Number {value} {
        format %.6g $value
    }

    proc library {design} {
        variable geometry
        variable pi
        set model [model $design]
        foreach name {gate_inductance source_inductance} {
            if {![dict exists $design $name]} {
                fail "library: the design lacks $name"
            }
            set $name [positive library $name [dict get $design $name]]
        }
        if {$source_inductance <= [dict get $model src parallel]} {
            fail "library: source_inductance $source_inductance H is not above the src downbonds' [Number [dict get $model src parallel]] H"
        }
        if {$gate_inductance <= [dict get $model rf_in inductance]} {
            fail "library: gate_inductance $gate_inductance H is not above the rf_in wire's [Number [dict get $model rf_in inductance]] H"
        }

        set q [dict get $geometry inductor_q]
        set turn [Number [expr {2 * $pi}]]
        set pad [Number [dict get $geometry pad_capacitance]]
        set gate_wire [Number [dict get $model rf_in inductance]]
        set source_wires [Number [dict get $model src parallel]]

        set lines [list \
            "* package, written by bin/lysq package from [dict get $model source]" \
            "* Each wire's inductor starts at its die pad, so the dots of every K element lie on the die edge." \
            "* The src downbonds land on a node of their own, not on the grounded paddle, so that the off-chip L_s can sit between them and ground." \
            "* ngspice knows no pi in expressions, so 2 pi is written as a number." \
            [format ".subckt package source load supply supply_buf rf_in src rf_out vdd vdd_buf vss lg=%s ls=%s f0=%s" \
                [Number $gate_inductance] [Number $source_inductance] [Number [dict get $model f0]]]]

        # gate side
        lappend lines \
            "Lg source lg_loss {lg-$gate_wire}" \
            "Rg lg_loss rf_in_lead {$turn*f0*(lg-$gate_wire)/$q}" \
            "Lrf_in rf_in rf_in_wire [Number [dict get $model rf_in inductance]]" \
            "Rrf_in rf_in_wire rf_in_lead [Number [dict get $model rf_in resistance]]"

        # src downbonds and off-chip L_s
        lappend lines {*}[Bundle src src_landing $model]
        lappend lines \
            "Ls src_landing ls_loss {ls-$source_wires}" \
            "Rs ls_loss 0 {$turn*f0*(ls-$source_wires)/$q}" \
            "Krf_in_src1 Lrf_in Lsrc1 [Number [dict get $model rf_in coupling]]"

        # supplies and output
        foreach {name from to} {vdd vdd supply vdd_buf vdd_buf supply_buf rf_out rf_out load} {
            lappend lines \
                "L$name $from ${name}_wire [Number [dict get $model $name inductance]]" \
                "R$name ${name}_wire $to [Number [dict get $model $name resistance]]"
        }

        # vss downbonds to the paddle
        lappend lines {*}[Bundle vss 0 $model]

        # pads
        lappend lines "Crf_in rf_in vss $pad"
        for {set index 1} {$index <= [dict get $model src count]} {incr index} {
            lappend lines "Csrc$index src vss $pad"
        }
        lappend lines "Crf_out rf_out vss $pad" ".ends package"
        return "[join $lines \n]\n"
    }

    # downbonds from the pad net to their landing, each coupled to every other
    proc Bundle {name landing model} {
        set lines {}
        set count [dict get $model $name count]
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines \
                "L$name$index $name ${name}_wire$index [Number [dict get $model $name inductance]]" \
                "R$name$index ${name}_wire$index $landing [Number [dict get $model $name resistance]]"
        }
        lappend lines {*}[Couplings $name $count [dict get $model $name matrix]]
    }

    proc Couplings {name count matrix} {
        set lines {}
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set factor [coupling [lindex $matrix $i $j] [lindex $matrix $i $i] [lindex $matrix $j $j]]
                lappend lines "K$name[expr {$i + 1}]_[expr {$j + 1}] L$name[expr {$i + 1}] L$name[expr {$j + 1}] [Number $factor]"
            }
        }
        return $lines
    }
}

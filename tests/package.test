namespace eval package {
    namespace import ::tcltest::*
    namespace import ::lysq::package::*

    set pi [expr {acos(-1)}]
    set design [design [lysq::spec::read $::default] 2.07e-9 0.465e-9]

    proc nano {value} {
        format %.2f [expr {$value * 1e9}]
    }

    # the design's entries with some of them changed
    proc changed {args} {
        variable design
        dict merge $design $args
    }

    # hand calculations

    test self-hand {a 1.1 mm wire of 25 um is 2e-7 (l ln((l + 1.100071e-3)/r) - 1.100071e-3 + l/4 + r)} -body {
        set hand [expr {2e-7 * (1.1e-3 * log((1.1e-3 + 1.10007102043459e-3) / 12.5e-6) - 1.10007102043459e-3 + 1.1e-3 / 4 + 12.5e-6)}]
        list [near [self_inductance 1.1e-3 25e-6] $hand 1e-6] [format %.4e $hand]
    } -result {1 9.7500e-10}
    test self-long-wire {the same wire is within 0.5 % of l (ln(2l/r) - 3/4), 0.9725 nH} -body {
        near [self_inductance 1.1e-3 25e-6] [expr {2e-7 * 1.1e-3 * (log(2 * 1.1e-3 / 12.5e-6) - 0.75)}] 5e-3
    } -result 1
    test mutual-hand {two 1.1 mm filaments 50 um apart are 2e-7 (l asinh(22) - 1.101136e-3 + d)} -body {
        set hand [expr {2e-7 * (1.1e-3 * 3.7847057630994327 - 1.1011357772772621e-3 + 50e-6)}]
        list [near [mutual 1.1e-3 50e-6] $hand 1e-6] [format %.4e $hand]
    } -result {1 6.2241e-10}
    test unequal-equal-lengths {unequal filaments of one length are the equal-filament mutual} -body {
        near [mutual_unequal 0.5e-3 0.5e-3 150e-6] [mutual 0.5e-3 150e-6] 1e-12
    } -result 1
    test unequal-both-orders {the unequal mutual is the same with the lengths swapped} -body {
        expr {[mutual_unequal 1.1e-3 0.5e-3 150e-6] == [mutual_unequal 0.5e-3 1.1e-3 150e-6]}
    } -result 1
    test unequal-hand {1.1 mm and 0.5 mm at 150 um are half of M(1.1) + M(0.5) - M(0.6)} -body {
        set hand [expr {([mutual 1.1e-3 150e-6] + [mutual 0.5e-3 150e-6] - [mutual 0.6e-3 150e-6]) / 2}]
        near [mutual_unequal 1.1e-3 0.5e-3 150e-6] $hand 1e-6
    } -result 1
    test unequal-between {the unequal mutual lies between those of the shorter and the longer pair} -body {
        set value [mutual_unequal 1.1e-3 0.5e-3 150e-6]
        expr {$value > [mutual 0.5e-3 150e-6] && $value < [mutual 1.1e-3 150e-6]}
    } -result 1
    test coupling-hand {0.3 nH between 0.9 nH and 0.4 nH is a coupling of 0.5} -body {
        near [coupling 0.3e-9 0.9e-9 0.4e-9] 0.5 1e-6
    } -result 1

    # wires in parallel

    test matrix-entries {three wires at 150 um hold M(150 um) beside and M(300 um) across} -body {
        set rows [matrix 3 0.5e-3 25e-6 150e-6]
        list [near [lindex $rows 0 0] [self_inductance 0.5e-3 25e-6] 1e-6] \
            [near [lindex $rows 0 1] [mutual 0.5e-3 150e-6] 1e-6] \
            [near [lindex $rows 0 2] [mutual 0.5e-3 300e-6] 1e-6] \
            [expr {[lindex $rows 2 0] == [lindex $rows 0 2]}]
    } -result {1 1 1 1}
    test parallel-two-hand {two coupled wires in parallel are (L + M)/2} -body {
        near [parallel {{9.75e-10 6.22e-10} {6.22e-10 9.75e-10}}] [expr {(9.75e-10 + 6.22e-10) / 2}] 1e-6
    } -result 1
    test parallel-three-hand {three unequal coupled wires agree with Cramer's rule} -body {
        set entries {{4.0 1.0 0.5} {1.0 3.0 0.8} {0.5 0.8 2.0}}
        lassign $entries row1 row2 row3
        lassign $row1 a b c
        lassign $row2 - e f
        lassign $row3 - - i
        set cofactors [list [expr {$e * $i - $f * $f}] [expr {$a * $i - $c * $c}] [expr {$a * $e - $b * $b}] \
            [expr {$c * $f - $b * $i}] [expr {$b * $f - $c * $e}] [expr {$b * $c - $a * $f}]]
        lassign $cofactors c11 c22 c33 c12 c13 c23
        set determinant [expr {$a * $c11 + $b * $c12 + $c * $c13}]
        set sum [expr {($c11 + $c22 + $c33 + 2 * ($c12 + $c13 + $c23)) / $determinant}]
        near [parallel $entries] [expr {1 / $sum}] 1e-6
    } -result 1
    test parallel-above-two {two coupled downbonds in parallel are above L/2} -body {
        set rows [matrix 2 0.5e-3 25e-6 150e-6]
        expr {[parallel $rows] > [lindex $rows 0 0] / 2}
    } -result 1
    test parallel-above-four {four coupled downbonds in parallel are above L/4} -body {
        set rows [matrix 4 0.5e-3 25e-6 150e-6]
        expr {[parallel $rows] > [lindex $rows 0 0] / 4}
    } -result 1
    test parallel-diagonal-two {two uncoupled wires are L/2} -body {
        near [parallel {{4e-10 0} {0 4e-10}}] 2e-10 1e-12
    } -result 1
    test parallel-diagonal-four {four uncoupled wires are L/4} -body {
        near [parallel {{4e-10 0 0 0} {0 4e-10 0 0} {0 0 4e-10 0} {0 0 0 4e-10}}] 1e-10 1e-12
    } -result 1
    test parallel-diagonal-unequal {unequal uncoupled wires are L1 L2/(L1 + L2) in both orders} -body {
        list [near [parallel {{3e-10 0} {0 6e-10}}] 2e-10 1e-12] [near [parallel {{6e-10 0} {0 3e-10}}] 2e-10 1e-12]
    } -result {1 1}
    test parallel-one {one wire is its own inductance} -body {
        near [parallel [matrix 1 0.5e-3 25e-6 150e-6]] [self_inductance 0.5e-3 25e-6] 1e-12
    } -result 1
    test c1-two-wires {two 1.1 mm wires 50 um apart are 0.80 nH together, not 0.49 nH} -body {
        nano [parallel [matrix 2 1.1e-3 25e-6 50e-6]]
    } -result 0.80
    test c1-four-downbonds {four 0.5 mm downbonds at 150 um are 0.159 nH, within 0.155 to 0.175 nH} -body {
        set value [parallel [matrix 4 0.5e-3 25e-6 150e-6]]
        list [format %.3f [expr {$value * 1e9}]] [expr {$value > 0.155e-9 && $value < 0.175e-9}]
    } -result {0.159 1}

    # resistance

    test resistance-skin-hand {1.1 mm of gold at 4 GHz with a skin depth of 1.243 um is 0.289 ohm} -body {
        set depth [expr {sqrt(2.44e-8 / ($pi * 4e9 * 4e-7 * $pi))}]
        set hand [expr {2.44e-8 * 1.1e-3 / ($pi * (2 * 12.5e-6 * $depth - $depth ** 2))}]
        list [near [resistance 1.1e-3 25e-6 4e9] $hand 1e-6] [format %.3f $hand] [format %.4f [expr {$depth * 1e6}]]
    } -result {1 0.289 1.2430}
    test resistance-direct-current {at 1 MHz the skin depth exceeds the radius and R is rho l/(pi r^2)} -body {
        near [resistance 1.1e-3 25e-6 1e6] [expr {2.44e-8 * 1.1e-3 / ($pi * 12.5e-6 ** 2)}] 1e-6
    } -result 1
    test resistance-crossing {just either side of a skin depth equal to the radius, at 39.56 MHz, R is the same} -body {
        set below [resistance 1.1e-3 25e-6 39.55e6]
        set above [resistance 1.1e-3 25e-6 39.56e6]
        list [near $below [expr {2.44e-8 * 1.1e-3 / ($pi * 12.5e-6 ** 2)}] 1e-6] [near $above $below 1e-3] [expr {$above > $below}]
    } -result {1 1 1}

    # guards, each just past and just inside

    test matrix-shorter-than-pitch {a wire shorter than its pitch stops} -body {
        matrix 2 149e-6 25e-6 150e-6
    } -returnCodes error -result {matrix: length 149e-6 m is shorter than the pitch 150e-6 m}
    test matrix-length-at-pitch {a wire as long as its pitch is allowed} -body {
        llength [matrix 2 150e-6 25e-6 150e-6]
    } -result 2
    test matrix-pitch-at-diameter {a pitch equal to the diameter stops} -body {
        matrix 2 0.5e-3 25e-6 25e-6
    } -returnCodes error -result {matrix: pitch 25e-6 m must be above the diameter 25e-6 m}
    test matrix-pitch-above-diameter {a pitch just above the diameter is allowed} -body {
        llength [matrix 2 0.5e-3 25e-6 25.001e-6]
    } -result 2
    test matrix-count-zero {a count of zero stops} -body {
        matrix 0 0.5e-3 25e-6 150e-6
    } -returnCodes error -result {matrix: count must be at least 1, not 0}
    test matrix-count-fraction {a count that is not whole stops} -body {
        matrix 2.5 0.5e-3 25e-6 150e-6
    } -returnCodes error -result {matrix: count must be a whole number, not 2.5}
    test matrix-diameter-zero {a diameter of zero stops} -body {
        matrix 2 0.5e-3 0 150e-6
    } -returnCodes error -result {matrix: diameter must be above zero, not 0}
    test self-diameter-zero {a wire of no diameter stops} -body {
        self_inductance 1.1e-3 0
    } -returnCodes error -result {self_inductance: diameter must be above zero, not 0}
    test self-diameter-negative {a negative diameter stops} -body {
        self_inductance 1.1e-3 -25e-6
    } -returnCodes error -result {self_inductance: diameter must be above zero, not -25e-6}
    test self-garbled {a length with its unit written on stops} -body {
        self_inductance 1.1mm 25e-6
    } -returnCodes error -result {self_inductance: length is '1.1mm', not a number}
    test mutual-missing {a missing distance stops} -body {
        mutual 1.1e-3
    } -returnCodes error -match glob -result {wrong # args*}
    test mutual-distance-zero {filaments at no distance stop} -body {
        mutual 1.1e-3 0
    } -returnCodes error -result {mutual: distance must be above zero, not 0}
    test unequal-garbled {a garbled length stops} -body {
        mutual_unequal 1.1e-3 {} 150e-6
    } -returnCodes error -result {mutual_unequal: length2 is '', not a number}
    test resistance-frequency-zero {a frequency of zero stops} -body {
        resistance 1.1e-3 25e-6 0
    } -returnCodes error -result {resistance: frequency must be above zero, not 0}
    test resistance-nan {NaN stops} -body {
        resistance NaN 25e-6 4e9
    } -returnCodes error -result {resistance: length is 'NaN', not a number}
    test coupling-self-zero {a coupling to a wire of no inductance stops} -body {
        coupling 1e-10 0 1e-9
    } -returnCodes error -result {coupling: self1 must be above zero, not 0}
    test parallel-not-symmetric {a matrix that is not symmetric stops} -body {
        parallel {{1e-9 2e-10} {3e-10 1e-9}}
    } -returnCodes error -result {parallel: the matrix is not symmetric, entry 1,2 is 2e-10 and entry 2,1 is 3e-10}
    test parallel-singular {a singular matrix stops} -body {
        parallel {{1e-9 1e-9} {1e-9 1e-9}}
    } -returnCodes error -match glob -result {parallel: the matrix is not positive definite, pivot 2 is *}
    test parallel-indefinite {an indefinite matrix stops} -body {
        parallel {{1e-9 2e-9} {2e-9 1e-9}}
    } -returnCodes error -match glob -result {parallel: the matrix is not positive definite, pivot 2 is -*}
    test parallel-nearly-singular {a matrix just inside positive definite is allowed} -body {
        near [parallel {{1.0 0.999999} {0.999999 1.0}}] 0.9999995 1e-9
    } -result 1
    test parallel-first-pivot {a matrix with a zero first entry stops} -body {
        parallel {{0 1e-10} {1e-10 1e-9}}
    } -returnCodes error -result {parallel: the matrix is not positive definite, pivot 1 is 0}
    test parallel-not-square {a matrix with a short row stops} -body {
        parallel {{1e-9 2e-10} {2e-10}}
    } -returnCodes error -result {parallel: row 2 holds 1 entries, not 2, so the matrix is not square}
    test parallel-empty {an empty matrix stops} -body {
        parallel {}
    } -returnCodes error -result {parallel: the matrix is empty}
    test parallel-garbled {a word in the matrix stops} -body {
        parallel {{1e-9 x} {x 1e-9}}
    } -returnCodes error -result {parallel: entry 1,2 is 'x', not a number}

    # the design's package

    test design-entries {the design's spec gives four 0.5 mm downbonds at 150 um and f0 at 3.937 GHz} -body {
        list [dict get $design src_downbond_count] [dict get $design src_downbond_length] [dict get $design src_downbond_pitch] \
            [format %.4g [dict get $design f0]]
    } -result {4 0.5e-3 150e-6 3.937e+09}
    test design-missing {spec entries without a band stop} -body {
        design [dict remove [lysq::spec::read $::default] spec] 2.07e-9 0.465e-9
    } -returnCodes error -result {design: the spec entries lack spec band_low}
    test model-values {the rf_in wire, the src and vss bundles and the rf_in coupling} -body {
        set model [model $design]
        list [format %.4f [expr {[dict get $model rf_in inductance] * 1e9}]] \
            [format %.4f [expr {[dict get $model src parallel] * 1e9}]] \
            [format %.4f [expr {[dict get $model vss parallel] * 1e9}]] \
            [format %.4f [dict get $model rf_in coupling]] \
            [format %.4f [dict get $model rf_in resistance]]
    } -result {0.9750 0.1588 0.0776 0.3011 0.2871}
    test model-missing {a design without f0 stops} -body {
        model [dict remove $design f0]
    } -returnCodes error -result {model: the design lacks f0}
    test model-count-garbled {a count of 4.5 downbonds stops} -body {
        model [changed src_downbond_count 4.5]
    } -returnCodes error -result {model: src_downbond_count must be a whole number, not 4.5}
    test model-pitch-garbled {a pitch with its unit written on stops} -body {
        model [changed src_downbond_pitch 150um]
    } -returnCodes error -result {model: src_downbond_pitch is '150um', not a number}
    test model-pitch-too-long {src downbonds shorter than their pitch stop} -body {
        model [changed src_downbond_pitch 0.6e-3]
    } -returnCodes error -result {matrix: length 0.5e-3 m is shorter than the pitch 0.6e-3 m}

    test library-first-lines {the library names its generator and holds one subcircuit with the design's values} -body {
        set lines [split [library $design] \n]
        list [lindex $lines 0] [lsearch -inline -all -glob $lines .subckt*] [lsearch -inline -all -glob $lines .ends*]
    } -result [list "* package, written by bin/lysq package from $::default" \
        {{.subckt package source load supply supply_buf rf_in src rf_out vdd vdd_buf vss lg=2.07e-09 ls=4.65e-10 f0=3.937e+09}} \
        {{.ends package}}]
    test library-elements {the library holds every wire, coupling and pad of the design} -body {
        set text [library $design]
        lmap prefix {L R K C} {llength [regexp -all -inline -line "^$prefix\\S*" $text]}
    } -result {22 22 73 6}
    test library-wire-values {each wire in the library carries the Tcl value at six digits} -body {
        set model [model $design]
        set text [library $design]
        set wanted [dict create \
            Lrf_in [dict get $model rf_in inductance] Rrf_in [dict get $model rf_in resistance] \
            Lvdd [dict get $model vdd inductance] Lvdd_buf [dict get $model vdd_buf inductance] \
            Lrf_out [dict get $model rf_out inductance] Rrf_out [dict get $model rf_out resistance] \
            Lsrc4 [dict get $model src inductance] Rsrc4 [dict get $model src resistance] \
            Lvss2 [dict get $model vss inductance] Rvss2 [dict get $model vss resistance] \
            Ksrc1_2 [coupling [mutual 0.5e-3 150e-6] [dict get $model src inductance] [dict get $model src inductance]] \
            Ksrc1_4 [coupling [mutual 0.5e-3 450e-6] [dict get $model src inductance] [dict get $model src inductance]] \
            Kvss1_2 [coupling [mutual 0.5e-3 150e-6] [dict get $model vss inductance] [dict get $model vss inductance]] \
            Krf_in_src1 [dict get $model rf_in coupling]]
        set wrong {}
        dict for {name value} $wanted {
            if {![regexp -line "^$name \\S+ \\S+ (\\S+)$" $text -> written] || ![near $written $value 1e-5]} {
                lappend wrong $name
            }
        }
        return $wrong
    } -result {}

    test library-source-just-below {source_inductance just below the src downbonds' 0.1588 nH stops} -body {
        set bundle [dict get [model $design] src parallel]
        library [changed source_inductance [expr {$bundle * (1 - 1e-6)}]]
    } -returnCodes error -match glob -result {library: source_inductance 1.5877*e-10 H is not above the src downbonds' 1.58773e-10 H}
    test library-source-just-above {source_inductance just above the src downbonds is written} -body {
        set bundle [dict get [model $design] src parallel]
        string match "* package*" [library [changed source_inductance [expr {$bundle * (1 + 1e-6)}]]]
    } -result 1
    test library-gate-just-below {gate_inductance just below the rf_in wire's 0.975 nH stops} -body {
        set wire [dict get [model $design] rf_in inductance]
        library [changed gate_inductance [expr {$wire * (1 - 1e-6)}]]
    } -returnCodes error -match glob -result {library: gate_inductance 9.7499*e-10 H is not above the rf_in wire's 9.74999e-10 H}
    test library-gate-just-above {gate_inductance just above the rf_in wire is written} -body {
        set wire [dict get [model $design] rf_in inductance]
        string match "* package*" [library [changed gate_inductance [expr {$wire * (1 + 1e-6)}]]]
    } -result 1
    test library-missing {a design without source_inductance writes nothing} -body {
        library [dict remove $design source_inductance]
    } -returnCodes error -result {library: the design lacks source_inductance}
    test library-review-s1 {an L_s of 0.15 nH, below four downbonds, stops} -body {
        library [changed source_inductance 0.15e-9]
    } -returnCodes error -match glob -result {library: source_inductance 0.15e-9 H is not above*}

    # complex arithmetic for the impedance check, numbers as {real imaginary}

    proc plus {a b} {
        list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
    }
    proc times {a b} {
        lassign $a p q
        lassign $b r s
        list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
    }
    proc over {a b} {
        lassign $a p q
        lassign $b r s
        set size [expr {$r * $r + $s * $s}]
        list [expr {($p * $r + $q * $s) / $size}] [expr {($q * $r - $p * $s) / $size}]
    }
    proc solve {matrix vector} {
        set size [llength $vector]
        for {set k 0} {$k < $size} {incr k} {
            for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
                set factor [over [lindex $matrix $i $k] [lindex $matrix $k $k]]
                for {set j $k} {$j < $size} {incr j} {
                    lset matrix $i $j [plus [lindex $matrix $i $j] [times {-1 0} [times $factor [lindex $matrix $k $j]]]]
                }
                lset vector $i [plus [lindex $vector $i] [times {-1 0} [times $factor [lindex $vector $k]]]]
            }
        }
        set result [lrepeat $size {0 0}]
        for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
            set sum [lindex $vector $i]
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set sum [plus $sum [times {-1 0} [times [lindex $matrix $i $j] [lindex $result $j]]]]
            }
            lset result $i [over $sum [lindex $matrix $i $i]]
        }
        return $result
    }

    # The impedance into src at a frequency, with a 1 A source there and
    # vss on ground, and the voltage this induces along the open rf_in wire.
    proc source_side {model frequency ls f0} {
        variable pi
        set omega [expr {2 * $pi * $frequency}]
        set count [dict get $model src count]
        set wire [dict get $model src resistance]
        set impedance [lmap row [dict get $model src matrix] {
            lmap entry $row {list 0.0 [expr {$omega * $entry}]}
        }]
        for {set i 0} {$i < $count} {incr i} {
            lset impedance $i $i [plus [lindex $impedance $i $i] [list $wire 0.0]]
        }
        set share [solve $impedance [lrepeat $count {1.0 0.0}]]
        set total {0 0}
        foreach current $share {
            set total [plus $total $current]
        }
        set bundle [over {1 0} $total]
        set offchip [expr {$ls - [dict get $model src parallel]}]
        set chain [plus $bundle [list [expr {2 * $pi * $f0 * $offchip / 30}] [expr {$omega * $offchip}]]]
        set pads [list 0.0 [expr {$omega * $count * 50e-15}]]
        set input [over {1 0} [plus [over {1 0} $chain] $pads]]
        set first [times [lindex $share 0] [times $bundle [over $input $chain]]]
        set induced [times [list 0.0 [expr {$omega * [dict get $model rf_in mutual]}]] $first]
        list $input $induced
    }

    test library-ngspice-4ghz {ngspice gives the src impedance and the voltage induced on rf_in at 4 GHz, within 1 %} -body {
        set model [model $design]
        set path [makeFile [library $design] package.spice]
        set figures [::ngspice package [join [list \
            "package impedance at 4 GHz" \
            ".include $path" \
            "X1 source 0 0 0 rf_in src rf_out vdd vdd_buf 0 package" \
            "Rsource source 0 1e9" \
            "I1 0 src dc 0 ac 1" \
            "X2 source2 0 0 0 rf_in2 src2 rf_out2 vdd2 vdd_buf2 0 package ls=0.7e-9 f0=5e9" \
            "Rsource2 source2 0 1e9" \
            "I2 0 src2 dc 0 ac 1" \
            ".ac lin 1 4e9 4e9" \
            ".control" \
            "run" \
            "let src_real = real(v(src))" \
            "let src_imaginary = imag(v(src))" \
            "let induced_real = real(v(rf_in) - v(source))" \
            "let induced_imaginary = imag(v(rf_in) - v(source))" \
            "let changed_real = real(v(src2))" \
            "let changed_imaginary = imag(v(src2))" \
            {echo "src_real = $&src_real"} \
            {echo "src_imaginary = $&src_imaginary"} \
            {echo "induced_real = $&induced_real"} \
            {echo "induced_imaginary = $&induced_imaginary"} \
            {echo "changed_real = $&changed_real"} \
            {echo "changed_imaginary = $&changed_imaginary"} \
            ".endc" \
            ".end"] \n]]
        lassign [source_side $model 4e9 [dict get $design source_inductance] [dict get $model f0]] input induced
        lassign [source_side $model 4e9 0.7e-9 5e9] changed
        set wrong {}
        foreach {name value} [list \
            src_real [lindex $input 0] src_imaginary [lindex $input 1] \
            induced_real [lindex $induced 0] induced_imaginary [lindex $induced 1] \
            changed_real [lindex $changed 0] changed_imaginary [lindex $changed 1]] {
            if {![near [dict get $figures $name] $value 0.01]} {
                lappend wrong "$name [dict get $figures $name] against $value"
            }
        }
        return $wrong
    } -result {}

    # the command

    proc lysq {args} {
        ::run [info nameofexecutable] [file join [file dirname [testsDirectory]] bin lysq] {*}$args
    }

    test package-writes-committed {lysq package writes the committed models/package.spice} -body {
        set out [file join [temporaryDirectory] package_out]
        lysq package designs/lna_uwb/spec.tcl --out $out
        set channels [list [open [file join $out package.spice]] [open [file join [file dirname [testsDirectory]] models package.spice]]]
        set texts [lmap channel $channels {read $channel}]
        foreach channel $channels {
            close $channel
        }
        string equal {*}$texts
    } -setup {
        set here [pwd]
        cd [file dirname [testsDirectory]]
    } -cleanup {
        cd $here
        file delete -force $out
    } -result 1
    foreach {name variant message} {
        count-fraction downbonds_fraction {lysq: designer: src_downbond_count must be a whole number, not 2.5}
        dc-block dc_block_too_large {lysq: sizing: c1 of 8.45e-12 F is above the largest square cap_cmim, 8.449e-12 F}
        garbled garbled {lysq: spec: *garbled.tcl line *: missing close-brace}
    } {
        test package-$name-writes-nothing "lysq package stops on $name and writes nothing" -body {
            set out [file join [temporaryDirectory] package_$name]
            lassign [lysq package [::variant $variant] --out $out] code output
            list $code [string match $message $output] [file exists $out]
        } -result {1 1 0}
    }
}
namespace delete package

namespace eval track {
    namespace import ::tcltest::*
    namespace path ::lysq::track

    set pi [expr {acos(-1)}]

    # the capacitance that tunes L to f0
    proc tuned {inductance f0} {
        variable pi
        expr {1 / ((2 * $pi * $f0) ** 2 * $inductance)}
    }

    proc series {resistance inductance capacitance f} {
        variable pi
        set omega [expr {2 * $pi * $f}]
        list $f $resistance [expr {$omega * $inductance - 1 / ($omega * $capacitance)}]
    }

    proc parallel {resistance inductance capacitance f} {
        variable pi
        set omega [expr {2 * $pi * $f}]
        set conductance [expr {1.0 / $resistance}]
        set susceptance [expr {$omega * $capacitance - 1 / ($omega * $inductance)}]
        set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
        list $f [expr {$conductance / $magnitude}] [expr {-$susceptance / $magnitude}]
    }

    # Zeros of X at f1 and f3 with a pole at f2 between them, as a series
    # LC in series with a tank would give.
    # X = A (f^2 - f1^2)(f^2 - f3^2) / (f (f^2 - f2^2)).
    proc foster {resistance slope f1 f2 f3 f} {
        list $f $resistance [expr {$slope * ($f ** 2 - $f1 ** 2) * ($f ** 2 - $f3 ** 2) / ($f * ($f ** 2 - $f2 ** 2))}]
    }

    # COUNT points from FIRST to LAST Hz, each from IMPEDANCE with f appended
    proc sweep {first last count impedance} {
        set points {}
        for {set index 0} {$index < $count} {incr index} {
            lappend points [{*}$impedance [expr {$first + $index * ($last - $first) / ($count - 1.0)}]]
        }
        return $points
    }

    # series resonance against hand values

    # L = 2 nH tuned to 4 GHz takes C = 0.7916 pF. omega_0 L is
    # 2 pi 4e9 x 2e-9 = 50.27 ohm, so Q = 50.27 / (50 + 10) = 0.8378.
    test q-series-hand {2 nH, 0.79 pF and 10 ohm from 50 ohm have a Q of 0.8378 at 4 GHz} -body {
        set found [q series [sweep 2e9 6e9 201 [list series 10 2e-9 [tuned 2e-9 4e9]]] 50 4e9]
        list [near [dict get $found q] 0.8378 0.01] [near [dict get $found f0] 4e9 0.002] [near [dict get $found r] 10 1e-9]
    } -result {1 1 1}

    # omega_0 L is 2 pi 4e9 x 1e-9 = 25.13 ohm, so Q = 25.13 / (50 + 200) = 0.1005.
    test q-below-one {1 nH and 200 ohm from 50 ohm have a Q of 0.1005 at 4 GHz} -body {
        set found [q series [sweep 2e9 6e9 201 [list series 200 1e-9 [tuned 1e-9 4e9]]] 50 4e9]
        list [near [dict get $found q] 0.1005 0.01] [near [dict get $found f0] 4e9 0.002]
    } -result {1 1}

    # The same 2 nH tuned to 3.31 GHz, halfway between two points of the sweep.
    # omega_0 L is 2 pi 3.31e9 x 2e-9 = 41.60 ohm, so Q = 41.60 / 60 = 0.6933.
    test q-between-points {a resonance between two points is read at 3.31 GHz with a Q of 0.6933} -body {
        set found [q series [sweep 2e9 6e9 201 [list series 10 2e-9 [tuned 2e-9 3.31e9]]] 50 4e9]
        list [near [dict get $found q] 0.6933 0.01] [near [dict get $found f0] 3.31e9 0.002]
    } -result {1 1}

    # Whole numbers pass the input checks, so they must give what the same
    # values written with a point give. From -5 to 5 ohm the zero is halfway,
    # at 1.5 GHz, and the slope is 10 ohm per 2 pi GHz, so
    # Q = 2 pi 1.5e9 x 10 / (2 pi 1e9) / (2 x 60) = 0.125.
    test q-whole-numbers {whole numbers give the zero halfway at 1.5 GHz and a Q of 0.125} -body {
        set found [q whole {{1000000000 10 -5} {2000000000 10 5}} 50 1500000000]
        list [near [dict get $found f0] 1.5e9 1e-9] [near [dict get $found q] 0.125 1e-9]
    } -result {1 1}

    # no rising zero

    test q-all-inductive {a resonance below the sweep leaves X positive throughout and stops} -body {
        q inductive [sweep 2e9 6e9 201 [list series 10 2e-9 [tuned 2e-9 1e9]]] 50 4e9
    } -returnCodes error -match glob -result {inductive: the reactance has no rising zero from 2e+09 to 6e+09 Hz}
    test q-all-capacitive {a resonance above the sweep leaves X negative throughout and stops} -body {
        q capacitive [sweep 2e9 6e9 201 [list series 10 2e-9 [tuned 2e-9 8e9]]] 50 4e9
    } -returnCodes error -match glob -result {capacitive: * has no rising zero *}
    test q-parallel-only {a parallel resonance, where X falls through zero, stops} -body {
        q parallel [sweep 2e9 6e9 201 [list parallel 200 2e-9 [tuned 2e-9 4e9]]] 50 4e9
    } -returnCodes error -match glob -result {parallel: * has no rising zero *}
    test q-parallel-check {the parallel network does cross zero within the sweep} -body {
        set signs [lsort -unique [lmap point [sweep 2e9 6e9 201 [list parallel 200 2e-9 [tuned 2e-9 4e9]]] {
            expr {[lindex $point 2] > 0}
        }]]
    } -result {0 1}

    # two rising zeros

    # Zeros at 3 and 5 GHz with the pole at 4 GHz, A = 1e-8 ohm/Hz and
    # 10 ohm. dX/df is 2 A (f1^2 - f3^2) / (f1^2 - f2^2) = 2 A 16/7 at 3 GHz
    # and 2 A 16/9 at 5 GHz, and Q = f0 (dX/df) / (2 (R_s + R)). So Q is
    # 3e9 x 1e-8 x 16/7 / 60 = 1.1429 at 3 GHz and 5e9 x 1e-8 x 16/9 / 60 = 1.4815 at 5 GHz.
    # Take 400 points so that the pole falls between two of them and the
    # slopes near it are read to well within 1 %.
    variable twin [sweep 2e9 6e9 400 {foster 10 1e-8 3e9 4e9 5e9}]

    test q-twin-check {the network has two rising zeros and a pole between them} -body {
        set crossings {}
        set previous {}
        foreach point $twin {
            if {$previous ne ""} {
                set before [expr {[lindex $previous 2] >= 0}]
                set after [expr {[lindex $point 2] >= 0}]
                if {$before != $after} {
                    lappend crossings [expr {$after ? "rise" : "fall"}]
                }
            }
            set previous $point
        }
        return $crossings
    } -result {rise fall rise}
    test q-twin-first {with the centre at 3.2 GHz the zero at 3 GHz is taken, with a Q of 1.1429} -body {
        set found [q twin $twin 50 3.2e9]
        list [near [dict get $found f0] 3e9 0.002] [near [dict get $found q] 1.1429 0.01]
    } -result {1 1}
    test q-twin-second {with the centre at 4.8 GHz the zero at 5 GHz is taken, with a Q of 1.4815} -body {
        set found [q twin $twin 50 4.8e9]
        list [near [dict get $found f0] 5e9 0.002] [near [dict get $found q] 1.4815 0.01]
    } -result {1 1}
    test q-twin-centre-outside {a centre past the sweep takes the nearer end's zero} -body {
        list [near [dict get [q twin $twin 50 1e9] f0] 3e9 0.002] [near [dict get [q twin $twin 50 10e9] f0] 5e9 0.002]
    } -result {1 1}

    # worst S11

    # 25 ohm against 50 ohm gives Gamma = -25/75, |Gamma| = 1/3, 20 log10(1/3) = -9.542 dB.
    test s11_db-hand {25 ohm against 50 ohm is -9.542 dB} -body {
        format %.3f [s11_db 25.0 0.0 50.0]
    } -result -9.542

    # 50 + j50 against 50 ohm gives |Gamma|^2 = 2500 / 12500 = 0.2, -6.990 dB.
    test s11_db-reactive {50 + j50 ohm against 50 ohm is -6.990 dB} -body {
        format %.3f [s11_db 50.0 50.0 50.0]
    } -result -6.990

    # 50 + j10 against 50 ohm gives |Gamma|^2 = 100 / 10100, -20.043 dB.
    test worst_s11-first {the worse point first is taken} -body {
        set worst [worst_s11 first {{3e9 25.0 0.0} {4e9 50.0 10.0}} 50]
        list [dict get $worst f] [format %.3f [dict get $worst db]]
    } -result {3e9 -9.542}
    test worst_s11-second {the worse point second is taken} -body {
        set worst [worst_s11 second {{3e9 50.0 10.0} {4e9 25.0 0.0}} 50]
        list [dict get $worst f] [format %.3f [dict get $worst db]]
    } -result {4e9 -9.542}
    test worst_s11-whole-numbers {whole numbers give the same -9.542 dB as the same values written with a point} -body {
        set worst [worst_s11 whole {{3000000000 25 0} {4000000000 50 10}} 50]
        list [dict get $worst f] [format %.3f [dict get $worst db]]
    } -result {3000000000 -9.542}
    test worst_s11-sweep {over the 2 nH series sweep the worst S11 is at the 2 GHz end} -body {
        set worst [worst_s11 sweep [sweep 2e9 6e9 201 [list series 10 2e-9 [tuned 2e-9 4e9]]] 50]
        list [dict get $worst f] [expr {[dict get $worst db] < 0}]
    } -result {2000000000.0 1}

    # garbled input

    variable good {{3e9 10.0 -5.0} {4e9 10.0 5.0}}

    foreach {name description call message} {
        q-no-points {an empty list stops}
            {q w {} 50 4e9} {w: 0 impedance points, at least 2 are needed}
        q-one-point {a single point stops}
            {q w {{3e9 10.0 -5.0}} 50 4e9} {w: 1 impedance points, at least 2 are needed}
        q-two-fields {a point of f and R only stops}
            {q w {{3e9 10.0 -5.0} {4e9 10.0}} 50 4e9} {w: point 2 is '4e9 10.0', not f R X}
        q-four-fields {a point of four fields stops}
            {q w {{3e9 10.0 -5.0 1} {4e9 10.0 5.0}} 50 4e9} {w: point 1 is '3e9 10.0 -5.0 1', not f R X}
        q-text-resistance {a word for R stops}
            {q w {{3e9 10.0 -5.0} {4e9 ten 5.0}} 50 4e9} {w: R of point 2 is 'ten', not a number}
        q-nan-reactance {NaN for X stops}
            {q w {{3e9 10.0 NaN} {4e9 10.0 5.0}} 50 4e9} {w: X of point 1 is 'NaN', not a number}
        q-zero-frequency {a frequency of zero stops}
            {q w {{0 10.0 -5.0} {4e9 10.0 5.0}} 50 4e9} {w: f of point 1 must be above zero, not 0}
        q-repeated-frequency {a frequency repeated stops}
            {q w {{3e9 10.0 -5.0} {3e9 10.0 5.0}} 50 4e9} {w: f of point 2 (3e9 Hz) does not rise}
        q-falling-frequency {a frequency that falls stops}
            {q w {{4e9 10.0 -5.0} {3e9 10.0 5.0}} 50 4e9} {w: f of point 2 (3e9 Hz) does not rise}
        q-source-zero {a source resistance of zero stops}
            {q w $good 0 4e9} {w: source resistance must be above zero, not 0}
        q-source-negative {a negative source resistance stops}
            {q w $good -50 4e9} {w: source resistance must be above zero, not -50}
        q-centre-zero {a centre of zero stops}
            {q w $good 50 0} {w: centre must be above zero, not 0}
        q-centre-text {a centre with a unit stops}
            {q w $good 50 4GHz} {w: centre is '4GHz', not a number}
        q-loop-negative {an input resistance that cancels the source stops}
            {q w {{3e9 -60.0 -5.0} {4e9 -60.0 5.0}} 50 4e9} {w: R_s + R_in is -10.0 ohm at 3.5e+09 Hz}
        worst_s11-one-point {a single point stops}
            {worst_s11 w {{3e9 25.0 0.0}} 50} {w: 1 impedance points, at least 2 are needed}
        worst_s11-two-fields {a point of f and R only stops}
            {worst_s11 w {{3e9 25.0} {4e9 50.0 0.0}} 50} {w: point 1 is '3e9 25.0', not f R X}
        worst_s11-text-resistance {a word for R stops}
            {worst_s11 w {{3e9 25.0 0.0} {4e9 fifty 0.0}} 50} {w: R of point 2 is 'fifty', not a number}
        worst_s11-falling-frequency {a frequency that falls stops}
            {worst_s11 w {{4e9 25.0 0.0} {3e9 50.0 0.0}} 50} {w: f of point 2 (3e9 Hz) does not rise}
        worst_s11-source-zero {a source resistance of zero stops}
            {worst_s11 w $good 0} {w: source resistance must be above zero, not 0}
        worst_s11-source-negative {a negative source resistance stops}
            {worst_s11 w $good -50} {w: source resistance must be above zero, not -50}
    } {
        test $name $description -body [list eval $call] -returnCodes error -match glob -result $message
    }

    test checked-returns-points {good points come back as they were} -body {
        checked w $good
    } -result {{3e9 10.0 -5.0} {4e9 10.0 5.0}}
}
namespace delete track

namespace eval lysq::load {
    namespace import ::lysq::check::*

    variable pi [expr {acos(-1)}]

    # Loads already solved, by load and frequency. Each load that the sizing
    # builds gets a number of its own, so that the search, which solves one
    # load at many feedback and source values, solves it once.
    variable count 0
    variable solved

    proc key {} {
        variable count
        incr count
    }

    # The die's supply node: the bond wire to the board's supply beside the
    # plain decoupling capacitor and the damped one behind its resistor.
    proc supply {supply f} {
        variable pi
        set w [expr {2 * $pi * $f}]
        lysq::complex::parallel \
            [list [dict get $supply wire_resistance] [expr {$w * [dict get $supply wire_inductance]}]] \
            [list 0 [expr {-1.0 / ($w * [dict get $supply plain])}]] \
            [list [dict get $supply damping] [expr {-1.0 / ($w * [dict get $supply damped])}]]
    }

    # The follower with the out node held at one volt: C_sf to M3's gate,
    # biased through its resistor from vdd_buf, M3 with its drain behind
    # its drain resistor on vdd_buf and the sink M4 at its source, C2 to
    # the rf_out pad and the output wire into the 50 ohm termination.
    # Returns the admittance that it puts on the out node and the voltage
    # across the termination.
    proc follower {follower f} {
        variable pi
        set w [expr {2 * $pi * $f}]
        set gate 0
        set source 1
        set pad 2
        set drain 3
        set y [lrepeat 4 [lrepeat 4 {0.0 0.0}]]
        set coupling [expr {$w * [dict get $follower c_sf]}]
        lysq::input::Stamp y $gate -1 0.0 $coupling
        lysq::input::Stamp y $gate -1 [expr {1.0 / [dict get $follower r_gate]}] 0.0
        lysq::input::Stamp y $drain -1 [expr {1.0 / [dict get $follower r_drain]}] 0.0
        lysq::input::Transistor y [dict get $follower m3] [list $gate $drain $source -1] $w
        lysq::input::Transistor y [dict get $follower m4] [list -1 $source -1 -1] $w
        lysq::input::Stamp y $source $pad 0.0 [expr {$w * [dict get $follower c2]}]
        lysq::input::Stamp y $pad -1 0.0 [expr {$w * [dict get $follower pad]}]
        set termination [dict get $follower termination]
        set wire [list [expr {[dict get $follower wire_resistance] + $termination}] [expr {$w * [dict get $follower wire_inductance]}]]
        lysq::input::Stamp y $pad -1 {*}[lysq::complex::inverse $wire]
        set b [list [list 0.0 $coupling] {0.0 0.0} {0.0 0.0} {0.0 0.0}]
        set v [lysq::input::Solve $y $b]
        lassign [lindex $v $gate] gr gi
        set input [list [expr {$coupling * $gi}] [expr {$coupling * (1 - $gr)}]]
        set output [lysq::complex::times [lindex $v $pad] [lysq::complex::inverse [list [expr {[lindex $wire 0] / $termination}] [expr {[lindex $wire 1] / $termination}]]]]
        list $input $output
    }

    # The load branch from the out node: R_load, then the inductor with its
    # far end on the die's vdd.
    proc branch {load f} {
        set inductor [lysq::inductor::impedance [dict get $load inductor] $f [dict get $load temperature]]
        lysq::complex::add [list [dict get $load r_load] 0] $inductor [supply [dict get $load supply] $f]
    }

    # What the load, the supply and the follower put on the out node, and
    # the follower's transfer from the out node to the termination, solved
    # once for each load and frequency.
    proc Solved {load f} {
        variable solved
        set index "[dict get $load key] $f"
        if {![info exists solved($index)]} {
            lassign [follower [dict get $load follower] $f] input output
            set solved($index) [list [lysq::complex::add [lysq::complex::inverse [branch $load $f]] $input] $output]
        }
        return $solved($index)
    }

    proc admittance {load f} {
        lindex [Solved $load $f] 0
    }

    proc transfer {load f} {
        lindex [Solved $load $f] 1
    }

    # M2's V_DS once the load's DC drop is taken from the supply
    proc headroom {vdd current resistance middle} {
        expr {$vdd - $current * $resistance - $middle}
    }

    # The highest Q of the tanks that the supply's bond wire forms with the
    # decoupling. With s in units of the plain tank's resonance, the die
    # node's admittance 1/(sL + R_w) + sC_a + sC_b/(1 + sR C_b) is zero
    # where c3 s^3 + c2 s^2 + c1 s + 1 is, and the cubic's real root is
    # divided out to leave the complex pair.
    proc tank_q {inductance wire_resistance plain damping damped} {
        foreach {name value} [list inductance $inductance plain $plain damped $damped] {
            positive tank_q $name $value
        }
        nonnegative tank_q wire_resistance $wire_resistance
        nonnegative tank_q damping $damping
        set omega [expr {1.0 / sqrt($inductance * $plain)}]
        set c3 [expr {$damping * $damped * $inductance * $plain * $omega ** 3}]
        set c2 [expr {($inductance * ($plain + $damped) + $damping * $wire_resistance * $plain * $damped) * $omega ** 2}]
        set c1 [expr {($wire_resistance * ($plain + $damped) + $damping * $damped) * $omega}]
        if {$c3 == 0} {
            set a $c2
            set b $c1
            set c 1.0
        } else {
            set low [expr {-1.0 - max(abs($c2 / $c3), abs($c1 / $c3), abs(1.0 / $c3))}]
            set high 0.0
            for {set step 0} {$step < 200} {incr step} {
                set middle [expr {($low + $high) / 2}]
                if {(($c3 * $middle + $c2) * $middle + $c1) * $middle + 1.0 > 0} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set root [expr {($low + $high) / 2}]
            set a $c3
            set b [expr {$c2 + $c3 * $root}]
            set c [expr {$c1 + $b * $root}]
        }
        if {$b <= 0 || $c <= 0} {
            return Inf
        }
        expr {sqrt($a * $c) / $b}
    }
}

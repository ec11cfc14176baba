namespace eval load {
    namespace import ::tcltest::*

    set pi [expr {acos(-1)}]

    proc magnitude {value} {
        expr {hypot([lindex $value 0], [lindex $value 1])}
    }

    # supply tanks

    # Without damping the two capacitors add, and the tank is the series
    # RLC of the bond wire: Q = sqrt(L/C)/R_w = sqrt(1e-9/25e-12)/0.3 = 21.08.
    test tank-undamped-hand {with no damping resistor the tank is the wire with both capacitors, Q 21.08} -body {
        format %.2f [lysq::load::tank_q 1e-9 0.3 5e-12 0 20e-12]
    } -result 21.08
    # A damping resistor of 1 Gohm leaves the plain capacitor alone with the
    # wire: Q = sqrt(1e-9/5e-12)/0.3 = 47.14.
    test tank-open-damping {a damping resistor of 1 Gohm leaves the plain tank, Q 47.14} -body {
        format %.2f [lysq::load::tank_q 1e-9 0.3 5e-12 1e9 20e-12]
    } -result 47.14
    # The cubic R C_b L C_a s^3 + (L (C_a + C_b) + R R_w C_a C_b) s^2
    # + (R_w (C_a + C_b) + R C_b) s + 1 for the design's values, solved by
    # numpy.roots outside this project: a pole pair at -6.5393e9 +/- j1.00310e10,
    # so Q = |p|/(2 |Re p|) = 0.91556.
    test tank-damped-roots {the damped tank of the design's values has the Q of its cubic's complex roots, 0.9156} -body {
        format %.4f [lysq::load::tank_q 0.975e-9 0.287 5e-12 13.96 20e-12]
    } -result 0.9156
    test tank-garbled {a capacitance that is not a number stops the tank's Q} -body {
        lysq::load::tank_q 1e-9 0.3 5p 10 20e-12
    } -returnCodes error -result {tank_q: plain is '5p', not a number}
    test tank-missing-inductance {a zero bond wire stops the tank's Q} -body {
        lysq::load::tank_q 0 0.3 5e-12 10 20e-12
    } -returnCodes error -result {tank_q: inductance must be above zero, not 0}
    test tank-limit-just-past {a supply tank Q just above 2 stops the sizing} -body {
        lysq::sizing::check_tank 5e-12 2.001 ss_hot
    } -returnCodes error -result {sizing: the decoupling of 5e-12 F leaves a supply tank with a Q of 2.00 at ss_hot, above 2.0}
    test tank-limit-at {a supply tank Q of 2 holds} -body {
        lysq::sizing::check_tank 5e-12 2.0 ss_hot
    } -result 2.0
    test tank-design {the design's decoupling keeps every supply tank under a Q of 2 at every corner} -body {
        lmap {corner q} [dict get [sized] decoupling q] {expr {$q <= 2.0}}
    } -result {1 1 1}

    # supply impedance

    # At 1 GHz: the wire is 0.3 + j6.2832 ohm, the plain 5 pF is -j31.831
    # ohm and the damped branch 14 - j7.9577 ohm. Their admittances sum to
    # 0.0075818 - j0.15879 + j0.031416 + 0.053986 + j0.030686 S
    # = 0.061568 - j0.096691 S, so the impedance is 4.686 + j7.359 ohm.
    test supply-hand {the die's supply node at 1 GHz is 4.686 + j7.359 ohm} -body {
        set supply [dict create wire_inductance 1e-9 wire_resistance 0.3 plain 5e-12 damped 20e-12 damping 14]
        lmap value [lysq::load::supply $supply 1e9] {format %.3f $value}
    } -result {4.686 7.359}

    # followers

    # With coupling capacitors of 1 F, which are shorts, and no
    # capacitances in the transistors, the follower is
    # g_m R/(1 + (g_m + g_mb + g_ds3 + g_ds4) R) = 1.5/(1 + 0.037 x 50)
    # = 0.52632 into 50 ohm.
    test follower-hand {a follower of 30 mS into 50 ohm passes 0.5263} -body {
        set m3 [dict create gm 30e-3 gmb 3e-3 gds 2e-3]
        set m4 [dict create gm 20e-3 gmb 0.0 gds 2e-3]
        foreach pair {gg gd gs dg dd ds sg sd ss} {
            dict set m3 c_$pair 0.0
            dict set m4 c_$pair 0.0
        }
        set follower [dict create m3 $m3 m4 $m4 c_sf 1.0 c2 1.0 r_gate 1e15 r_drain 1e-9 pad 1e-30 \
            wire_inductance 1e-30 wire_resistance 0.0 termination 50.0]
        format %.4f [magnitude [lindex [lysq::load::follower $follower 1e9] 1]]
    } -result 0.5263

    # A drain resistor R_d carries the channel current i, so M3's g_ds sees
    # -i R_d at the drain: i = g_m/(1 + g_ds3 R_d + (g_m + g_mb + g_ds3)/G)
    # with G = g_ds4 + 1/50, and the output is i/G. With 10 ohm that is
    # 0.03/(1 + 0.02 + 0.035/0.022)/0.022 = 0.52228.
    test follower-drain-hand {a follower of 30 mS behind 10 ohm of drain resistance passes 0.5223} -body {
        set m3 [dict create gm 30e-3 gmb 3e-3 gds 2e-3]
        set m4 [dict create gm 20e-3 gmb 0.0 gds 2e-3]
        foreach pair {gg gd gs dg dd ds sg sd ss} {
            dict set m3 c_$pair 0.0
            dict set m4 c_$pair 0.0
        }
        set follower [dict create m3 $m3 m4 $m4 c_sf 1.0 c2 1.0 r_gate 1e15 r_drain 10.0 pad 1e-30 \
            wire_inductance 1e-30 wire_resistance 0.0 termination 50.0]
        format %.4f [magnitude [lindex [lysq::load::follower $follower 1e9] 1]]
    } -result 0.5223

    # With M3 and M4 reduced to nothing, the out node sees C_sf in series
    # with M3's gate resistor: at 1 GHz, 1 pF and 1 kohm are
    # 1000 - j159.15 ohm, so the admittance is 9.7530e-4 + j1.5522e-4 S.
    test follower-input-hand {the follower's input admittance of C_sf over its gate resistor} -body {
        set nothing [dict create gm 0.0 gmb 0.0 gds 0.0]
        foreach pair {gg gd gs dg dd ds sg sd ss} {
            dict set nothing c_$pair 0.0
        }
        set follower [dict create m3 $nothing m4 $nothing c_sf 1e-12 c2 1e-12 r_gate 1000.0 r_drain 10.0 pad 1e-30 \
            wire_inductance 1e-30 wire_resistance 0.0 termination 50.0]
        lmap value [lindex [lysq::load::follower $follower 1e9] 0] {format %.4e $value}
    } -result {9.7530e-04 1.5522e-04}

    # headroom

    # 1.14 V less 6.9838 mA x 70 ohm less 0.3 V is 0.35113 V.
    test headroom-hand {V_DS of M2 is the supply less the load's drop and M1's drain} -body {
        format %.5f [lysq::load::headroom 1.14 6.9838e-3 70.0 0.3]
    } -result 0.35113

    # R_load at typ and 27 C where V_DS of M2 at ss_hot with I1 three sigma
    # high is exactly 0.35 V, from the design's I1, its inductor's DC
    # resistance at 85 C, and the ratio of its resistor's value at wcs and
    # 85 C to its value at typ and 27 C.
    proc threshold {design} {
        set corner [lysq::sizing::corner ss_hot]
        set current [expr {[dict get $design i1] * 1.144}]
        set inductor [lysq::inductor::dc_resistance [dict get $design load inductor model geometry] 85 [lysq::inductor::sheets $corner]]
        set total [expr {([dict get $corner vdd] - 0.3 - 0.35) / $current - $inductor}]
        set resistor [dict get $design load r_load]
        set ratio [expr {[lysq::kit::resistance rppd [dict get $resistor w] [dict get $resistor l] 0 wcs 85]
            / [lysq::kit::resistance rppd [dict get $resistor w] [dict get $resistor l] 0 typ 27]}]
        expr {$total / $ratio}
    }
    proc with_load {design r_load} {
        dict set design load [lysq::sizing::load_values [dict get $design entries] $r_load [dict get $design load inductor]]
        lysq::sizing::headroom_holds $design
    }
    test headroom-just-past {an R_load 0.4 ohm above the headroom's limit fails the rule and 0.4 ohm below holds} -body {
        set design [sized]
        set limit [threshold $design]
        list [with_load $design [expr {$limit + 0.4}]] [with_load $design [expr {$limit - 0.4}]]
    } -result {0 1}
    # With no mismatch and 0.2 V asked at the default code, the top code's
    # 0.3 V binds: R_load at typ where V_DS of M2 at ss_hot and I1 x 37/34
    # is exactly 0.3 V.
    test headroom-top-code {an R_load 0.4 ohm past the top code's limit fails the rule and 0.4 ohm below holds} -setup {
        set saved [list $lysq::sizing::mismatch_sigma $lysq::sizing::cascode_margin]
        set lysq::sizing::mismatch_sigma 0.0
        set lysq::sizing::cascode_margin 0.2
    } -body {
        set design [sized]
        set corner [lysq::sizing::corner ss_hot]
        set current [expr {[dict get $design i1] * 37 / 34.0}]
        set inductor [lysq::inductor::dc_resistance [dict get $design load inductor model geometry] 85 [lysq::inductor::sheets $corner]]
        set resistor [dict get $design load r_load]
        set ratio [expr {[lysq::kit::resistance rppd [dict get $resistor w] [dict get $resistor l] 0 wcs 85]
            / [lysq::kit::resistance rppd [dict get $resistor w] [dict get $resistor l] 0 typ 27]}]
        set limit [expr {(([dict get $corner vdd] - 0.3 - 0.3) / $current - $inductor) / $ratio}]
        list [with_load $design [expr {$limit + 0.4}]] [with_load $design [expr {$limit - 0.4}]]
    } -cleanup {
        lassign $saved lysq::sizing::mismatch_sigma lysq::sizing::cascode_margin
    } -result {0 1}
    test headroom-design {the design keeps 0.35 V across M2 at ss_hot with I1 three sigma high, and 0.3 V at code 15} -body {
        set design [sized]
        set corner [lysq::sizing::corner ss_hot]
        list [expr {[lysq::sizing::cascode_voltage $design $corner [expr {[dict get $design i1] * 1.144}]] >= 0.35}] \
            [expr {[lysq::sizing::cascode_voltage $design $corner [expr {[dict get $design i1] * 37 / 34.0}]] >= 0.3}]
    } -result {1 1}

    test headroom-load-limit {the largest R_load that keeps the headroom holds it, 0.1 ohm more does not, and both lie at the limit} -body {
        set design [sized]
        set limit [threshold $design]
        set found [lysq::sizing::headroom_load $design [dict get $design entries] [dict get $design load inductor] 30.0 100.0]
        list [with_load $design $found] [with_load $design [expr {$found + 0.1}]] [expr {abs($found - $limit) < 0.15}]
    } -result {1 0 1}
    test headroom-load-none {no R_load keeps the headroom where even the grid's least does not} -body {
        set design [sized]
        set limit [threshold $design]
        lysq::sizing::headroom_load $design [dict get $design entries] [dict get $design load inductor] [expr {$limit + 1}] 100.0
    } -result {}

    # load choice

    # Rows of R_load, L_load, least S21 and peaking, with the limit set to
    # 1.5 dB for them: at 55 ohm the 4 nH inductor gives the most gain but peaks by
    # 2.25 dB, so 3 nH is kept, and of the rows kept 55 ohm comes nearest
    # 12.5 dB. At 50 ohm every inductor peaks too much: the one that peaks
    # least is kept for it, and though it comes nearer 12.5 dB than b, it is
    # not taken while rows within the limit exist.
    set rows {
        {55.0 2e-9 11.9 0.3 a}
        {55.0 3e-9 12.3 1.35 b}
        {55.0 4e-9 13.0 2.25 c}
        {60.0 2e-9 12.0 0.45 d}
        {60.0 3e-9 12.8 1.5 e}
        {50.0 3e-9 12.4 1.8 f}
        {50.0 4e-9 13.4 3.0 g}
    }
    set design_limit $lysq::sizing::peaking_limit
    set lysq::sizing::peaking_limit 1.5
    test pick-forward {the inductor of most gain within the peaking limit for each R_load, then the R_load nearest the target} -body {
        lindex [lysq::sizing::pick_load $rows 12.5] 4
    } -result b
    test pick-backward {the same rows in reverse order give the same load} -body {
        lindex [lysq::sizing::pick_load [lreverse $rows] 12.5] 4
    } -result b
    test pick-above {a target above every kept row takes the most gain among them, peaking 1.5 dB at the limit} -body {
        lindex [lysq::sizing::pick_load $rows 14.0] 4
    } -result e
    test pick-all-peak {where every inductor peaks past the limit, the one that peaks least is kept} -body {
        lindex [lysq::sizing::pick_load [lrange $rows 5 6] 12.5] 4
    } -result f
    test pick-all-peak-backward {the same two rows in reverse order keep the same inductor} -body {
        lindex [lysq::sizing::pick_load [lreverse [lrange $rows 5 6]] 12.5] 4
    } -result f
    test pick-none {no row to pick from stops the sizing} -body {
        lysq::sizing::pick_load {} 12.5
    } -returnCodes error -result {sizing: no load to pick from}
    set lysq::sizing::peaking_limit $design_limit

    # One entry moves the load: a gain target of 11.3 dB gives that S21 at
    # ss_hot, and the headroom holds. The default design reaches 12.00 dB
    # of its 12.5 dB, where the headroom stops R_load.
    test gain-target-entry {a gain target of 11.3 dB lowers the least S21 at ss_hot to within 0.3 dB of it} -body {
        set lower [lysq::sizing::design [lysq::spec::read [::variant gain_lower {set gain_target 11.3}]]]
        set least [tcl::mathfunc::min {*}[lmap point [dict get $lower predictions ss_hot band] {dict get $point s21}]]
        list [expr {abs($least - 11.3) <= 0.3}] [lysq::sizing::headroom_holds $lower]
    } -result {1 1}

    # gain budget

    # The ideal load of 65 ohm and 3.5 nH is 65 + j87.965 ohm at 4 GHz, so
    # abs(Z_L) is 109.37 ohm, and the follower of nothing passes nothing.
    test budget-load-hand {the budget's load impedance is the load's own at 4 GHz} -body {
        set network [dict create load [::ideal_load 65 3.5e-9]]
        lassign [lysq::load::admittance [dict get $network load] 4e9] re im
        format %.2f [expr {1 / hypot($re, $im)}]
    } -result 109.37
    test budget-product {S21 is 2 G_m |Z_L| A_f at every point of every corner} -body {
        set off {}
        dict for {corner prediction} [dict get [sized] predictions] {
            foreach point [dict get $prediction band] {
                set product [expr {20 * log10(2 * [dict get $point gm] * [dict get $point load] * [dict get $point follower])}]
                if {abs($product - [dict get $point s21]) > 1e-9} {
                    lappend off $corner [dict get $point f]
                }
            }
        }
        return $off
    } -result {}

    # capacitors

    test capacitors-one {a value under the largest square is one square} -body {
        dict get [lysq::sizing::capacitors c_test 8.4e-12] count
    } -result 1
    test capacitors-just-past {a value just past the largest square is two equal squares} -body {
        set largest [lysq::kit::capacitance cap_cmim 75e-6 75e-6 typ 27]
        set parts [lysq::sizing::capacitors c_test [expr {$largest * 1.001}]]
        list [dict get $parts count] [expr {abs(2 * [lysq::kit::capacitance cap_cmim [dict get $parts w] [dict get $parts l] typ 27] / ($largest * 1.001) - 1) < 0.002}]
    } -result {2 1}
}
namespace delete load

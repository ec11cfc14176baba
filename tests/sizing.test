namespace eval sizing {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set design [::sized]
    set pi [expr {acos(-1)}]

    # bias and density
    test bias-hand {the first pass's I1 is the budget less the 0.4 mA branch over 37/34 and three sigma of 4.8 %} -body {
        # (8 - 0.4) mA / (1.088235 x 1.144) = 6.1047 mA
        format %.4f [expr {[dict get [lysq::sizing::bias [dict get $design entries]] i1] * 1e3}]
    } -result 6.1047
    test bias-passes {the first pass predicts more than 8 mA at code 15 at ff_cold, the design's last pass at most 8 mA} -body {
        set first [lysq::sizing::worst_current [lysq::sizing::Pass [dict get $design entries]] 15]
        set last [lysq::sizing::worst_current $design 15]
        list [dict get $first corner] [expr {[dict get $first mean] + 3 * [dict get $first sigma] > 8e-3}] \
            [dict get $last corner] [expr {[dict get $last mean] + 3 * [dict get $last sigma] <= 8e-3}] \
            [expr {[dict get $design i1] < [dict get [lysq::sizing::bias [dict get $design entries]] i1]}]
    } -result {ff_cold 1 ff_cold 1 1}
    test worst-corner {of the corners the one of the greatest mean plus three sigma is taken, whichever order they come in} -body {
        set saved $lysq::sizing::limits
        set forward [dict get [lysq::sizing::worst_current $design 15] corner]
        set lysq::sizing::limits [file join [temporaryDirectory] limits_reversed.toml]
        ::reverse_corners $saved $lysq::sizing::limits
        set backward [dict get [lysq::sizing::worst_current $design 15] corner]
        list $forward $backward
    } -cleanup {
        set lysq::sizing::limits $saved
        file delete [file join [temporaryDirectory] limits_reversed.toml]
    } -result {ff_cold ff_cold}
    test density-rule {at code 15, M1 runs at no more than 0.7 of the g3 null at every corner} -body {
        set scale [expr {37.0 / 34.0}]
        set density [expr {[dict get $design i1] / [dict get $design m1 width]}]
        set shares {}
        foreach corner [lysq::spec::corners [file join $root signoff lna_uwb.limits.toml]] {
            set null [lysq::table::null [lysq::table::load [file join $root data] $corner] 0.13e-6]
            lappend shares [expr {$density * $scale / $null <= 0.7 + 1e-9}]
        }
        set shares
    } -result {1 1 1}
    test density-least-null {the density is set by the least null, at ss_hot near 23 A/m} -body {
        set nulls [dict get $design bias nulls]
        list [lindex [lsort -real -stride 2 -index 1 $nulls] 0] \
            [format %.4f [expr {[dict get $design bias density] / (0.7 * [dict get $nulls ss_hot] * 34 / 37.0)}]]
    } -result {ss_hot 1.0000}
    test fingers-round-up {M1's fingers are whole groups of two, rounded up so that the density does not rise} -body {
        set m1 [dict get $design m1]
        list [expr {[dict get $m1 fingers] % 2}] [dict get $m1 ratio] \
            [expr {[dict get $design i1] / [dict get $m1 width] <= [dict get $design bias density]}] \
            [expr {[dict get $design i1] / ([dict get $m1 width] - 2 * 4.25e-6) > [dict get $design bias density]}]
    } -result {0 46 1 1}

    # input network
    test drain-heads {R_drain's heads carry 4 mA x 37/34 x 1.144 = 4.98 mA, and a head one contact narrower would not} -body {
        set drain [dict get $design buffer r_drain]
        set needed [expr {4e-3 * 37 / 34.0 * 1.144}]
        list [format %.2f [expr {[dict get $drain w] * 1e6}]] \
            [expr {[lysq::kit::head_current rsil [dict get $drain w]] >= $needed}] \
            [expr {[lysq::kit::head_current rsil [expr {[dict get $drain w] - 0.34e-6}]] < $needed}] \
            [format %.1f [lysq::kit::resistance rsil [dict get $drain w] [dict get $drain l] 0 typ 27]]
    } -result {15.60 1 1 10.0}

    test inductances-above-wires {L_s stays above the src downbonds and L_g above the rf_in wire} -body {
        list [expr {[dict get $design ls] > [dict get $design package bundle]}] \
            [expr {[dict get $design lg] > [dict get $design package wire]}]
    } -result {1 1}
    test target-met {the predicted S11 at tt meets -13 dB at all 11 points} -body {
        set worst [tcl::mathfunc::max {*}[lmap point [dict get $design predictions tt band] {dict get $point s11}]]
        list [llength [dict get $design predictions tt band]] [expr {$worst <= -13.0}]
    } -result {11 1}
    test paper-figures {Q_NB and R_fM follow by hand from the design's own values} -body {
        set paper [dict get $design paper]
        set network [lysq::sizing::network $design [lysq::sizing::corner tt]]
        set omega0 [expr {2 * $pi * [dict get $design f0]}]
        set q_nb [expr {1.0 / ((50 + [dict get $paper omega_t] * [dict get $design ls]) * $omega0 * [dict get $network m1 cgs])}]
        set r_fm [expr {[dict get $network r_f] / (1 - [dict get $paper a_v])}]
        list [expr {[dict get $paper a_v] < -1}] [::near [dict get $paper q_nb] $q_nb 1e-9] [::near [dict get $paper r_fm] $r_fm 1e-9]
    } -result {1 1 1}

    # The model with the transistors reduced to one gate capacitance, an
    # ideal ground and no coupling is a ladder that a hand calculation
    # follows: Zin = Z_Lg + (pad || (C1 + (C_gg || (Z_f + Z_L)))).
    test model-hand {the input model of a plain ladder agrees with its hand value at 4 GHz} -body {
        set device [dict create gm 0.0 gds 0.0 gmb 0.0]
        foreach pair {gg gd gs dg dd ds sg sd ss} {
            dict set device c_$pair 0.0
        }
        set cascode $device
        dict set device c_gg 0.5e-12
        dict set cascode c_ss 0.3e-12
        set network [dict create source_resistance 50 pad_capacitance 50e-15 c1 6e-12 \
            load [::ideal_load 65 3.5e-9] r_f 1500 c_f 2e-12 source_pad_capacitance 0.2e-12 \
            ls 0.5e-9 ls_resistance 0.4 lg 2e-9 lg_resistance 1.2 mutual 0 circulation 0 \
            vss_inductance 1e-18 vss_resistance 1e-9 m1 $device m2 $cascode]
        set point [lindex [lysq::sizing::response $network {4e9}] 0]

        # Z_f + Z_L = 1565 - j19.894 + j87.965 = 1565 + j68.071 ohm and C_gg
        # is -j79.577 ohm, so the gate is 4.0462 - j79.5477 ohm. C1 adds
        # -j6.6315 to give 4.0462 - j86.1792 ohm, the pad (-j795.77) in
        # parallel gives 3.2940 - j77.7734 ohm, and L_g adds 1.2 + j50.2655.
        list [format %.3f [dict get $point r]] [format %.3f [dict get $point x]]
    } -result {4.494 -27.508}

    # The search keeps the most gain among the points that meet the target,
    # and the least S11 where none does, whichever order the grid has. At
    # R_f of 2.2 kohm both L_g meet -10 dB with unequal gain.
    proc searched {rfs lgs target} {
        variable design
        set network [lysq::sizing::network $design [lysq::sizing::corner tt]]
        lysq::sizing::Grid $network [dict get $design package] {3.1e9 4e9 5e9} $rfs [list [dict get $design ls]] $lgs $target
    }
    test search-order-gain {the point of most gain is kept in either order of R_f and L_g} -body {
        set rfs {1000.0 2200.0}
        set lgs [list [dict get $design lg] [expr {[dict get $design lg] * 0.97}]]
        set forward [lindex [searched $rfs $lgs -10.0] 0]
        set backward [lindex [searched [lreverse $rfs] [lreverse $lgs] -10.0] 0]
        list [expr {$forward eq $backward}] [dict get $forward r_f] [expr {[dict get $forward lg] == [dict get $design lg]}]
    } -result {1 2200.0 1}
    test search-order-closest {with a target that nothing meets, the least S11 is kept in either order} -body {
        set rfs {300.0 2200.0}
        set lgs [list [dict get $design lg] [expr {[dict get $design lg] * 1.2}]]
        set forward [searched $rfs $lgs -60.0]
        set backward [searched [lreverse $rfs] [lreverse $lgs] -60.0]
        list [lindex $forward 0] [expr {[lindex $forward 1] eq [lindex $backward 1]}] \
            [format %.0f [dict get [lindex $forward 1] r_f]] [expr {[dict get [lindex $forward 1] lg] == [dict get $design lg]}]
    } -result {{} 1 2200 1}

    # tables
    test missing-tables {a folder without tables stops the sizing with the command that writes them} -body {
        set saved $lysq::sizing::tables
        set lysq::sizing::tables [file join [temporaryDirectory] no_tables]
        set code [catch {lysq::sizing::design [lysq::spec::read $::default]} message]
        set lysq::sizing::tables $saved
        list $code $message
    } -match glob -result {1 {table: no file */no_tables/*.csv; 'bin/lysq characterize' writes the tables}}

    # the ngspice runner
    test spice-error {a deck that ngspice rejects stops with its error line} -body {
        set folder [file join [temporaryDirectory] spice_error]
        set code [catch {lysq::spice::run $folder "bad deck\nx1 a b nokit_device\n.end"} message]
        file delete -force $folder
        list $code $message
    } -match glob -result {1 {ngspice: '*rror*' in */spice_error}}
    test spice-missing {without ngspice on the path the runner stops} -body {
        set script [makeFile [join [list \
            [list lappend auto_path [file join $root lib]] "package require lysq" \
            {catch {lysq::spice::run [file join [pwd] unused] "title\n.end"} message} {puts $message}] \n] no_ngspice.tcl]
        exec env PATH=/nonexistent [info nameofexecutable] $script
    } -result {ngspice: not installed on this machine}
}

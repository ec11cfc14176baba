namespace eval sp {
    namespace import ::tcltest::*

    set pi [expr {acos(-1)}]
    set bench [file join [file dirname [testsDirectory]] benches sp.sp]
    set figures {s11_max_db s21_min_db band_low_ghz band_high_ghz s22_max_db s12_max_db mu_min mu_min_above_1ghz mu_min_above_1ghz_at_ghz}

    # The bench from its "* 50 ohm ports" line down, under NETWORK, with
    # each FROM TO pair of EDITS replaced. An edit that finds nothing stops.
    proc deck {network {edits {}}} {
        variable bench
        bench_deck $bench "* 50 ohm ports" "sp test of a known two-port" $network $edits
    }

    # point INDEX of a sweep from 100 MHz with COUNT points a decade
    proc point {index {count 400}} {
        expr {1e8 * 10 ** ($index / double($count))}
    }

    # R, L and C in series from port 1 to port 2
    proc series {resistance inductance capacitance} {
        join [list \
            "rseries source middle $resistance" \
            "lseries middle tuned $inductance" \
            "cseries tuned load $capacitance"] \n
    }

    # A bridged T: 50 ohm arms, 50 ohm with L and C in series across them,
    # and the dual, 50 ohm with 2500 C and L / 2500 in parallel, from the
    # middle to ground. Bridge and shunt multiply to 50^2 at every
    # frequency, so both ports see 50 ohm and S21 = 50 / (50 + Z_bridge).
    proc bridged {inductance capacitance} {
        join [list \
            "rinput source middle 50" \
            "routput middle load 50" \
            "rbridge source bridge 50" \
            "lbridge bridge tuned $inductance" \
            "cbridge tuned load $capacitance" \
            "rshunt middle 0 50" \
            "lshunt middle 0 [expr {2500 * $capacitance}]" \
            "cshunt middle 0 [expr {$inductance / 2500}]"] \n
    }

    # A unilateral stage: INPUT ohm to ground at port 1, a buffered
    # first-order high-pass at LOW Hz and low-pass at HIGH Hz, and
    # TRANSCONDUCTANCE into OUTPUT ohm to ground at port 2, with LINES added.
    proc amplifier {input output transconductance low high args} {
        variable pi
        join [list \
            "rinput source 0 $input" \
            "edrive drive 0 source 0 1" \
            "chighpass drive highpass [expr {1 / (2 * $pi * 1e3 * $low)}]" \
            "rhighpass highpass 0 1k" \
            "ebuffer buffer 0 highpass 0 1" \
            "rlowpass buffer lowpass 1k" \
            "clowpass lowpass 0 [expr {1 / (2 * $pi * 1e3 * $high)}]" \
            "goutput load 0 lowpass 0 $transconductance" \
            "routput load 0 $output" {*}$args] \n
    }

    # The stage driven from the voltage across L and C of a buffered series
    # R, L, C after the low-pass: a notch at F0 Hz, N = jX / (R + jX).
    proc notched {stage resistance inductance f0} {
        variable pi
        join [list [string map {"goutput load 0 lowpass 0" "goutput load 0 notched 0"} $stage] \
            "enotch notch 0 lowpass 0 1" \
            "rnotch notch notched $resistance" \
            "lnotch notched tuned $inductance" \
            "cnotch tuned 0 [expr {1 / ((2 * $pi * $f0) ** 2 * $inductance)}]"] \n
    }

    # lines of R, L and C in series from NODE to ground, tuned to F0 Hz
    proc branch {name node resistance inductance f0} {
        variable pi
        list \
            "r$name $node ${name}_a $resistance" \
            "l$name ${name}_a ${name}_b $inductance" \
            "c$name ${name}_b 0 [expr {1 / ((2 * $pi * $f0) ** 2 * $inductance)}]"
    }

    variable cases [dict create]
    variable runs [dict create]

    proc case {name network {edits {}}} {
        variable cases
        dict set cases $name [list $network $edits]
    }

    # the figures of a case, run once
    proc measured {name} {
        variable cases
        variable runs
        if {![dict exists $runs $name]} {
            lassign [dict get $cases $name] network edits
            dict set runs $name [::ngspice sp_$name [deck $network $edits]]
        }
        dict get $runs $name
    }

    # the folder that a failed run leaves
    proc folder {name} {
        file join [temporaryDirectory] spice_sp_$name
    }

    proc figure {name figure} {
        dict get [measured $name] $figure
    }

    # "within" when FIGURE of case NAME lies within TOLERANCE of WANTED,
    # given in the figure's unit or in percent
    proc check {name figure wanted tolerance} {
        set value [figure $name $figure]
        if {[string match *% $tolerance]} {
            set tolerance [expr {[string trimright $tolerance %] / 100.0 * abs($wanted)}]
        }
        expr {abs($value - $wanted) <= $tolerance ? "within" : "$figure $value, not $wanted"}
    }

    # the bench itself

    test sp-sweep-density {the bench sweeps 400 points a decade from 100 MHz to 20 GHz} -body {
        regexp -all -line {^sp dec 400 100meg 20g$} [slurp $bench]
    } -result 1
    test sp-figures-once {each figure is printed once, as a plain number} -body {
        set folder [folder once]
        set output [lysq::spice::run $folder [deck [amplifier 100 200 0.1 1e9 10e9]]]
        file delete -force $folder
        lmap name $figures {
            llength [regexp -all -inline -line "^$name = \[-+0-9.e\]+\$" $output]
        }
    } -result {1 1 1 1 1 1 1 1 1}

    # series R, L and C

    # For any series Z = R + jX from port to port, S11 = S22 = Z / (Z + 100)
    # and S21 = S12 = 100 / (Z + 100). Then 1 - |S11|^2 = (200 R + 10^4) / |Z + 100|^2,
    # S22 - conj(S11) D = 200 R / |Z + 100|^2 and |S12 S21| = 10^4 / |Z + 100|^2,
    # so mu = 1 at every frequency. The edges are where |X| = (100 + R) sqrt(10^0.3 - 1),
    # at w = (+-X C + sqrt((X C)^2 + 4 L C)) / (2 L C).
    #
    # 50 ohm, 2 nH and 2 pF resonate at 2.5165 GHz, below the band, so X
    # rises through it: 38.956 - 25.670 = 13.286 ohm at 3.1 GHz and
    # 62.832 - 15.915 = 46.916 ohm at 5 GHz.
    # |S11|^2 at 5 GHz: (2500 + 2201.2) / (22500 + 2201.2) = 0.19032, -7.2051 dB (at 3.1 GHz -9.2801 dB).
    # |S21|^2 at 5 GHz: 10^4 / 24701.2 = 0.40484, -3.9272 dB.
    # |S12|^2 at 3.1 GHz: 10^4 / (22500 + 176.5) = 0.44098, -3.5558 dB (at 5 GHz -3.9272 dB).
    # Edges: |X| = 150 x 0.997628 = 149.644 ohm, at 0.50994 and 12.418 GHz.
    case series_rising [series 50 2e-9 2e-12]

    test sp-series-rising-s11 {with X rising through the band, the worst S11 is -7.2051 dB at the 5 GHz end} -body {
        check series_rising s11_max_db -7.2051 0.05
    } -result within
    test sp-series-rising-s22 {S22 of the symmetric network is S11's -7.2051 dB} -body {
        check series_rising s22_max_db -7.2051 0.05
    } -result within
    test sp-series-rising-s21 {the least S21 is -3.9272 dB at the 5 GHz end} -body {
        check series_rising s21_min_db -3.9272 0.05
    } -result within
    test sp-series-rising-s12 {the greatest S12 is -3.5558 dB at the 3.1 GHz end} -body {
        check series_rising s12_max_db -3.5558 0.05
    } -result within
    test sp-series-rising-mu {a series impedance has mu of 1} -body {
        check series_rising mu_min 1 1%
    } -result within
    test sp-series-rising-edges {the edges are at 0.50994 and 12.418 GHz} -body {
        list [check series_rising band_low_ghz 0.50994 1%] [check series_rising band_high_ghz 12.418 1%]
    } -result {within within}

    # 50 ohm, 2 nH and 0.3 pF resonate at 6.4975 GHz, above the band, so X
    # falls in size through it: 38.956 - 171.134 = -132.179 ohm at 3.1 GHz
    # and 62.832 - 106.103 = -43.271 ohm at 5 GHz.
    # |S11|^2 at 3.1 GHz: (2500 + 17471.3) / (22500 + 17471.3) = 0.49964, -3.0134 dB (at 5 GHz -7.4618 dB).
    # |S21|^2 at 3.1 GHz: 10^4 / 39971.3 = 0.25018, -6.0175 dB.
    # |S12|^2 at 5 GHz: 10^4 / (22500 + 1872.4) = 0.41030, -3.8690 dB (at 3.1 GHz -6.0175 dB).
    # Edges: |X| = 149.644 ohm, at 2.8589 and 14.767 GHz.
    case series_falling [series 50 2e-9 0.3e-12]

    test sp-series-falling-s11 {with X falling in size through the band, the worst S11 is -3.0134 dB at the 3.1 GHz end} -body {
        check series_falling s11_max_db -3.0134 0.05
    } -result within
    test sp-series-falling-s22 {S22 of the symmetric network is S11's -3.0134 dB} -body {
        check series_falling s22_max_db -3.0134 0.05
    } -result within
    test sp-series-falling-s21 {the least S21 is -6.0175 dB at the 3.1 GHz end} -body {
        check series_falling s21_min_db -6.0175 0.05
    } -result within
    test sp-series-falling-s12 {the greatest S12 is -3.8690 dB at the 5 GHz end} -body {
        check series_falling s12_max_db -3.8690 0.05
    } -result within
    test sp-series-falling-mu {a series impedance has mu of 1} -body {
        check series_falling mu_min 1 1%
    } -result within
    test sp-series-falling-edges {the edges are at 2.8589 and 14.767 GHz} -body {
        list [check series_falling band_low_ghz 2.8589 1%] [check series_falling band_high_ghz 14.767 1%]
    } -result {within within}

    # A resistor alone gives S21 = 100 / 150 at every frequency, which never
    # falls 3 dB under its peak.
    case series_flat "rseries source load 50"

    test sp-series-flat-fails {a flat S21 has no edge in the sweep, and the run fails on the lower edge} -body {
        measured series_flat
    } -cleanup {
        file delete -force [folder series_flat]
    } -returnCodes error -match glob -result {*edge_low*}

    # matched pad

    # The bridged T with 1 nH and 1.6 pF is a 6 dB pad at their resonance,
    # 3.9789 GHz. S11 = S22 = 0 and S21 = S12 = 50 / (100 + jX), X = wL - 1/(wC):
    # -12.610 ohm at 3.1 GHz and 11.522 ohm at 5 GHz.
    # S21 at 3.1 GHz: 50 / sqrt(10^4 + 159.0) = 0.49607, -6.0891 dB (at 5 GHz -6.0779 dB).
    # S12 at resonance: 1/2, -6.0206 dB.
    # mu = 1 / |S12 S21| = 1 / |S21|^2, least at resonance: 4.
    # Edges: |X| = 100 x 0.997628 = 99.763 ohm, at 0.94128 and 16.819 GHz.
    # S11 and S22 of zero read the bench's floor of 1e-15, near -300 dB.
    case pad [bridged 1e-9 1.6e-12]

    test sp-pad-match {both ports of the pad read near the -300 dB floor} -body {
        list [expr {[figure pad s11_max_db] < -250}] [expr {[figure pad s22_max_db] < -250}]
    } -result {1 1}
    test sp-pad-s21 {the least S21 of the pad is -6.0891 dB at 3.1 GHz} -body {
        check pad s21_min_db -6.0891 0.05
    } -result within
    test sp-pad-s12 {the greatest S12 of the pad is -6.0206 dB at its centre} -body {
        check pad s12_max_db -6.0206 0.05
    } -result within
    test sp-pad-mu {the pad has mu of 4 at its centre} -body {
        check pad mu_min 4 1%
    } -result within
    test sp-pad-edges {the pad's edges are at 0.94128 and 16.819 GHz} -body {
        list [check pad band_low_ghz 0.94128 1%] [check pad band_high_ghz 16.819 1%]
    } -result {within within}

    # unilateral stage

    # 100 ohm in and 200 ohm out: S11 = 50 / 150 = 1/3, -9.5424 dB, and
    # S22 = 150 / 250 = 0.6, -4.4370 dB. With S12 = 0, D = S11 S22 and
    # mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22| = 1.6667.
    # S21 = 2 gm 100/150 (200 || 50) |H| = 5.3333 |H| for 0.1 S, with
    # |H|^2 = 1 / ((1 + (1 GHz / f)^2) (1 + (f / 10 GHz)^2)):
    # 1 / (1.04 x 1.25) at 5 GHz, so |S21| = 4.6776, 13.4005 dB (at 3.1 GHz 13.7116 dB).
    # The peak is at sqrt(1 x 10) GHz with |H| = 10/11. With x = f^2 the
    # edges solve x^2 - ((K - 1) 10^2 - 1) x + 10^2 = 0, K = 10^0.3 x 1.1^2 = 2.41430,
    # so x = (140.430 -+ sqrt(140.430^2 - 400)) / 2: 0.84603 and 11.820 GHz.
    case amplifier_stable [amplifier 100 200 0.1 1e9 10e9]

    test sp-amplifier-s11 {100 ohm at the input reads -9.5424 dB} -body {
        check amplifier_stable s11_max_db -9.5424 0.05
    } -result within
    test sp-amplifier-s22 {200 ohm at the output reads -4.4370 dB} -body {
        check amplifier_stable s22_max_db -4.4370 0.05
    } -result within
    test sp-amplifier-s12 {a stage with no reverse path reads the -300 dB floor} -body {
        check amplifier_stable s12_max_db -300 0.05
    } -result within
    test sp-amplifier-s21 {the least S21 of the stage is 13.4005 dB at 5 GHz} -body {
        check amplifier_stable s21_min_db 13.4005 0.05
    } -result within
    test sp-amplifier-mu {a unilateral stage with |S22| = 0.6 has mu of 1 / 0.6} -body {
        check amplifier_stable mu_min 1.6667 1%
    } -result within
    test sp-amplifier-edges {corners at 1 and 10 GHz give edges at 0.84603 and 11.820 GHz} -body {
        list [check amplifier_stable band_low_ghz 0.84603 1%] [check amplifier_stable band_high_ghz 11.820 1%]
    } -result {within within}

    # -200 ohm out: S22 = -250 / -150 = 5/3, 4.4370 dB, so mu = 0.6.
    case amplifier_negative [amplifier 100 -200 0.1 1e9 10e9]

    test sp-amplifier-negative-s22 {-200 ohm at the output reads S22 of 4.4370 dB} -body {
        check amplifier_negative s22_max_db 4.4370 0.05
    } -result within
    test sp-amplifier-negative-mu {a unilateral stage with |S22| = 5/3 has mu of 0.6} -body {
        check amplifier_negative mu_min 0.6 1%
    } -result within
    test sp-amplifier-negative-s11 {the input still reads -9.5424 dB} -body {
        check amplifier_negative s11_max_db -9.5424 0.05
    } -result within

    # narrow resonance

    # The stable stage with -100 ohm, 0.8 uH and C in series at its output,
    # tuned to 1.15478 GHz, a point of the 400-point grid midway between the
    # 40-point grid's 1.12202 and 1.18850 GHz. At resonance the output is
    # 1/200 - 1/100 = -1/200 S, so S22 = 5/3 and mu = 0.6. mu stays under 1
    # while Re Y < 0, that is |X| < 100 ohm, and X = 2 L dw near resonance,
    # so the dip is 100 / (2 pi L) = 19.9 MHz wide.
    # At 1.12202 GHz, X = 5804.4 (0.971628 - 1.029201) = -334.18 ohm, the
    # branch is -8.2186e-4 + j2.7465e-3 S, the output 4.1781e-3 + j2.7465e-3 S,
    # and |S22| = |0.02 - Y| / |0.02 + Y| = 0.016059 / 0.024334 = 0.65993:
    # mu = 1.5153, the same at 1.18850 GHz.
    set dip [amplifier 100 200 0.1 1e9 10e9 {*}[branch dip load -100 0.8e-6 [point 425]]]
    case dip $dip
    case dip_coarse $dip {"sp dec 400 100meg 20g" "sp dec 40 100meg 20g"}

    test sp-dip-bench {at 400 points a decade the bench reads the dip's mu of 0.6} -body {
        check dip mu_min 0.6 1%
    } -result within
    test sp-dip-coarse {at 40 points a decade a copy misses the dip and reads mu of 1.5153} -body {
        check dip_coarse mu_min 1.5153 1%
    } -result within
    test sp-dip-sides {the bench reads mu under 1 where the coarse copy reads it over 1} -body {
        list [expr {[figure dip mu_min] < 1}] [expr {[figure dip_coarse mu_min] > 1}]
    } -result {1 1}

    # Two dips, at 1.15478 GHz (0.8 uH) and 13.3352 GHz (100 nH), both grid
    # points. -100 ohm gives mu = 0.6, and -120 ohm gives an output of
    # 1/200 - 1/120 = -1/300 S, S22 = 350 / 250 and mu = 0.7143. Each
    # branch is over 66 kohm at the other's dip.
    case dips_deeper_low [amplifier 100 200 0.1 1e9 10e9 \
        {*}[branch low load -100 0.8e-6 [point 425]] {*}[branch high load -120 100e-9 [point 850]]]
    case dips_deeper_high [amplifier 100 200 0.1 1e9 10e9 \
        {*}[branch low load -120 0.8e-6 [point 425]] {*}[branch high load -100 100e-9 [point 850]]]

    test sp-dips-deeper-low {of dips of 0.6 at 1.15 GHz and 0.7143 at 13.3 GHz, 0.6 is taken} -body {
        check dips_deeper_low mu_min 0.6 1%
    } -result within
    test sp-dips-deeper-high {of dips of 0.7143 at 1.15 GHz and 0.6 at 13.3 GHz, 0.6 is taken} -body {
        check dips_deeper_high mu_min 0.6 1%
    } -result within
    test sp-dips-above-low {above 1 GHz the dip of 0.6 at 1.15 GHz is taken, with its frequency} -body {
        list [check dips_deeper_low mu_min_above_1ghz 0.6 1%] [check dips_deeper_low mu_min_above_1ghz_at_ghz 1.15478 0.1%]
    } -result {within within}
    test sp-dips-above-high {above 1 GHz the dip of 0.6 at 13.3 GHz is taken, with its frequency} -body {
        list [check dips_deeper_high mu_min_above_1ghz 0.6 1%] [check dips_deeper_high mu_min_above_1ghz_at_ghz 13.3352 0.1%]
    } -result {within within}

    # The same dips with the deeper one moved to 0.977237 GHz (point 396),
    # whose 19.9 MHz width lies wholly under 1 GHz, and then to 1.02329 GHz
    # (point 404), just over it. The least mu over the sweep is 0.6 in both,
    # and above 1 GHz it is the far dip's 0.7143 in the first and 0.6 in
    # the second.
    case dip_under_1ghz [amplifier 100 200 0.1 1e9 10e9 \
        {*}[branch low load -100 0.8e-6 [point 396]] {*}[branch high load -120 100e-9 [point 850]]]
    case dip_over_1ghz [amplifier 100 200 0.1 1e9 10e9 \
        {*}[branch low load -100 0.8e-6 [point 404]] {*}[branch high load -120 100e-9 [point 850]]]

    test sp-dip-under-1ghz {a dip of 0.6 just under 1 GHz counts in mu_min only} -body {
        list [check dip_under_1ghz mu_min 0.6 1%] [check dip_under_1ghz mu_min_above_1ghz 0.7143 1%] \
            [check dip_under_1ghz mu_min_above_1ghz_at_ghz 13.3352 0.1%]
    } -result {within within within}
    test sp-dip-over-1ghz {a dip of 0.6 just over 1 GHz counts in both} -body {
        list [check dip_over_1ghz mu_min 0.6 1%] [check dip_over_1ghz mu_min_above_1ghz 0.6 1%] \
            [check dip_over_1ghz mu_min_above_1ghz_at_ghz 1.02329 0.1%]
    } -result {within within within}

    # worst inside the band

    # The stage with 50 ohm in and out, and at each port 50 ohm, 2 nH and C
    # in series to ground, tuned to 3.98107 GHz, a point of the grid. There
    # each port sees 50 || 50 = 25 ohm: S11 = S22 = -25 / 75, -9.5424 dB,
    # against -10.010 and -9.933 dB at 3.1 and 5 GHz, where the branch is
    # 50 - j25.29 and 50 + j23.00 ohm. mu = 1 / |S22| is least there, 3.
    # Corners at 2.5 and 6.33957 GHz centre H on the same frequency, so
    # that S21 is least there too: 2 gm (25 / 75) (50 || 50 || 50) |H|, with
    # |H| = 6.33957 / 8.83957 = 0.71718, is 0.79687, -1.9723 dB, against
    # -1.148 and -1.268 dB at the ends.
    case resonant [amplifier 50 50 0.1 2.5e9 6.33957e9 \
        {*}[branch source_branch source 50 2e-9 [point 640]] {*}[branch load_branch load 50 2e-9 [point 640]]]

    test sp-resonant-s11 {an S11 worst at 3.98 GHz, inside the band, reads -9.5424 dB} -body {
        check resonant s11_max_db -9.5424 0.05
    } -result within
    test sp-resonant-s22 {an S22 worst at 3.98 GHz, inside the band, reads -9.5424 dB} -body {
        check resonant s22_max_db -9.5424 0.05
    } -result within
    test sp-resonant-s21 {an S21 least at 3.98 GHz, inside the band, reads -1.9723 dB} -body {
        check resonant s21_min_db -1.9723 0.05
    } -result within
    test sp-resonant-mu {mu least at 3.98 GHz reads 3} -body {
        check resonant mu_min 3 1%
    } -result within

    # limits of the specification

    # S11: 95 ohm gives 45 / 145 = 0.31034, -10.1631 dB, and 97 ohm gives
    # 47 / 147 = 0.31973, -9.9044 dB.
    case s11_inside [amplifier 95 200 0.1 1e9 10e9]
    case s11_outside [amplifier 97 200 0.1 1e9 10e9]

    test sp-s11-inside {95 ohm at the input reads -10.1631 dB, under the -10 dB limit} -body {
        list [check s11_inside s11_max_db -10.1631 0.05] [expr {[figure s11_inside s11_max_db] <= -10}]
    } -result {within 1}
    test sp-s11-outside {97 ohm at the input reads -9.9044 dB, over the -10 dB limit} -body {
        list [check s11_outside s11_max_db -9.9044 0.05] [expr {[figure s11_outside s11_max_db] <= -10}]
    } -result {within 0}

    # S21, least at 5 GHz where |H| = 0.87706: 0.0684 S gives
    # 2 x 0.0684 x 2/3 x 40 x 0.87706 = 3.19951, 10.1017 dB, and 0.0668 S
    # gives 3.12467, 9.8961 dB.
    case s21_inside [amplifier 100 200 0.0684 1e9 10e9]
    case s21_outside [amplifier 100 200 0.0668 1e9 10e9]

    test sp-s21-inside {0.0684 S reads 10.1017 dB, over the 10 dB limit} -body {
        list [check s21_inside s21_min_db 10.1017 0.05] [expr {[figure s21_inside s21_min_db] >= 10}]
    } -result {within 1}
    test sp-s21-outside {0.0668 S reads 9.8961 dB, under the 10 dB limit} -body {
        list [check s21_outside s21_min_db 9.8961 0.05] [expr {[figure s21_outside s21_min_db] >= 10}]
    } -result {within 0}

    # Lower edge: 10 ohm in series, |X| = 110 x 0.997628 = 109.739 ohm at
    # the edges. 2.5 nH with 0.33 pF puts it at 3.0571 GHz, with 0.315 pF
    # at 3.1678 GHz.
    case band_low_inside [series 10 2.5e-9 0.33e-12]
    case band_low_outside [series 10 2.5e-9 0.315e-12]

    test sp-band-low-inside {a lower edge of 3.0571 GHz is read under the 3.1 GHz limit} -body {
        list [check band_low_inside band_low_ghz 3.0571 1%] [expr {[figure band_low_inside band_low_ghz] <= 3.1}]
    } -result {within 1}
    test sp-band-low-outside {a lower edge of 3.1678 GHz is read over the 3.1 GHz limit} -body {
        list [check band_low_outside band_low_ghz 3.1678 1%] [expr {[figure band_low_outside band_low_ghz] <= 3.1}]
    } -result {within 0}

    # Upper edge: 0.7 pF with 4.8 nH puts it at 5.1131 GHz, with 5.1 nH at
    # 4.8789 GHz.
    case band_high_inside [series 10 4.8e-9 0.7e-12]
    case band_high_outside [series 10 5.1e-9 0.7e-12]

    test sp-band-high-inside {an upper edge of 5.1131 GHz is read over the 5 GHz limit} -body {
        list [check band_high_inside band_high_ghz 5.1131 1%] [expr {[figure band_high_inside band_high_ghz] >= 5.0}]
    } -result {within 1}
    test sp-band-high-outside {an upper edge of 4.8789 GHz is read under the 5 GHz limit} -body {
        list [check band_high_outside band_high_ghz 4.8789 1%] [expr {[figure band_high_outside band_high_ghz] >= 5.0}]
    } -result {within 0}

    # mu: 5050 ohm out gives S22 = 5000 / 5100 and mu = 1.02, -4950 ohm
    # gives S22 = -5000 / -4900 and mu = 0.98.
    case mu_inside [amplifier 100 5050 0.1 1e9 10e9]
    case mu_outside [amplifier 100 -4950 0.1 1e9 10e9]

    test sp-mu-inside {5050 ohm at the output reads mu of 1.02, over the limit of 1} -body {
        list [check mu_inside mu_min 1.02 1%] [expr {[figure mu_inside mu_min] >= 1}]
    } -result {within 1}
    test sp-mu-outside {-4950 ohm at the output reads mu of 0.98, under the limit of 1} -body {
        list [check mu_outside mu_min 0.98 1%] [expr {[figure mu_outside mu_min] >= 1}]
    } -result {within 0}

    # edges beside a notch

    # Corners at 0.2 and 15 GHz peak at sqrt(3) GHz, 20 log(15 / 15.2) =
    # -0.115 dB, with edges at 0.19532 and 15.359 GHz by the quadratic
    # above. A notch of 50 ohm and 200 nH, N = jX / (50 + jX) with
    # X = 2 pi L (f - f_n^2 / f), dips S21 under the edge level between the
    # peak and one of those edges, and changes the peak by under 0.005 dB.
    # At 0.7 GHz: at 0.721 GHz H is 0.332 dB down, so 20 log|N| =
    # -3.115 + 0.332 = -2.783 dB, |N|^2 = 0.5268, X = 52.76 ohm and the
    # last crossing below the peak is at f = 0.72131 GHz, not the first at
    # 0.19532 GHz.
    # At 4 GHz: at 3.979 GHz H is 0.306 dB down, so 20 log|N| = -2.809 dB,
    # |N|^2 = 0.5238, X = -52.43 ohm and the first crossing above the peak
    # is at f = 3.9792 GHz, not the last at 15.359 GHz.
    case notch_below [notched [amplifier 100 200 0.1 0.2e9 15e9] 50 200e-9 0.7e9]
    case notch_above [notched [amplifier 100 200 0.1 0.2e9 15e9] 50 200e-9 4e9]

    test sp-notch-below-peak {the lower edge is the last crossing below the peak, at 0.72131 GHz above a notch} -body {
        list [check notch_below band_low_ghz 0.72131 1%] [check notch_below band_high_ghz 15.359 1%]
    } -result {within within}
    test sp-notch-above-peak {the upper edge is the first crossing above the peak, at 3.9792 GHz below a notch} -body {
        list [check notch_above band_low_ghz 0.19532 1%] [check notch_above band_high_ghz 3.9792 1%]
    } -result {within within}

    # edges outside the sweep

    # Corners at 1 and 40 GHz put the upper edge at 41.86 GHz, and corners
    # at 50 MHz and 10 GHz put the lower edge at 49.6 MHz.
    case lowpass [amplifier 100 200 0.1 1e9 40e9]
    case highpass [amplifier 100 200 0.1 50e6 10e9]

    test sp-upper-edge-outside {an upper edge past 20 GHz fails the run on its measure} -body {
        measured lowpass
    } -cleanup {
        file delete -force [folder lowpass]
    } -returnCodes error -match glob -result {*edge_high*}
    test sp-lower-edge-outside {a lower edge under 100 MHz fails the run on its measure} -body {
        measured highpass
    } -cleanup {
        file delete -force [folder highpass]
    } -returnCodes error -match glob -result {*edge_low*}

    # missing or garbled input

    case no_port [amplifier 100 200 0.1 1e9 10e9] {"vport2 load 0 dc 0 ac 0 portnum 2 z0 50\n" ""}
    case no_network "* nothing between the ports"
    case garbled "rseries source 50"

    test sp-missing-port {a deck without its port 2 source fails on ngspice's error} -body {
        measured no_port
    } -cleanup {
        file delete -force [folder no_port]
    } -returnCodes error -match glob -result {*Only one RF Port*}
    test sp-missing-network {ports with nothing between them fail on the lower edge} -body {
        measured no_network
    } -cleanup {
        file delete -force [folder no_network]
    } -returnCodes error -match glob -result {*edge_low*}
    test sp-garbled-network {a resistor line without its second node fails on the lower edge} -body {
        measured garbled
    } -cleanup {
        file delete -force [folder garbled]
    } -returnCodes error -match glob -result {*edge_low*}
}
namespace delete sp

namespace eval noise {
    namespace import ::tcltest::*

    set bench [file join [file dirname [testsDirectory]] benches noise.sp]
    set figures {nf_max_db nf_max_at_ghz}

    # The bench from its "* noiseless 50 ohm source and termination" line
    # down, under NETWORK, with each FROM TO pair of EDITS replaced. An edit
    # that finds nothing stops.
    proc deck {network {edits {}}} {
        variable bench
        bench_deck $bench "* noiseless 50 ohm source and termination" "noise test of a known two-port" $network $edits
    }

    # a 50 ohm T pad of power loss LOSS, with FLAGS on each resistor
    proc pad {loss args} {
        set ratio [expr {sqrt($loss)}]
        set arm [expr {50 * ($ratio - 1) / ($ratio + 1)}]
        set shunt [expr {100 * $ratio / ($loss - 1)}]
        join [list \
            [join [list rinput source middle $arm {*}$args]] \
            [join [list routput middle load $arm {*}$args]] \
            [join [list rshunt middle 0 $shunt {*}$args]]] \n
    }

    # A transconductance from the voltage at source into load, with LINES
    # added. Nothing loads source, so its voltage is the drive's.
    proc stage {transconductance args} {
        join [list "gstage load 0 source 0 $transconductance" {*}$args] \n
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
            dict set runs $name [::ngspice noise_$name [deck $network $edits]]
        }
        dict get $runs $name
    }

    # the folder that a failed run leaves
    proc folder {name} {
        file join [temporaryDirectory] spice_noise_$name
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

    test noise-sweep {the bench sweeps 39 points from 3.1 to 5 GHz} -body {
        regexp -all -line {^noise v\(load\) vsource lin 39 3\.1g 5g$} [slurp $bench]
    } -result 1
    test noise-noiseless-ends {the source resistor and the termination carry noisy=0} -body {
        set text [slurp $bench]
        list [regexp -all -line {^rsource drive source 50 noisy=0$} $text] \
            [regexp -all -line {^rtermination load 0 50 noisy=0$} $text]
    } -result {1 1}
    test noise-figures-once {each figure is printed once, as a plain number} -body {
        set folder [folder once]
        set output [lysq::spice::run $folder [deck [pad 2]]]
        file delete -force $folder
        lmap name $figures {
            llength [regexp -all -inline -line "^$name = \[-+0-9.e\]+\$" $output]
        }
    } -result {1 1}

    # Every case runs at ngspice's default 27 C, 300.15 K, unless it sets
    # .temp, so T / 290 = 1.035.

    # noiseless networks

    # A network with no noise of its own adds nothing to the source's, so
    # F = 1, whatever its loss.
    case buffer "ebuffer load 0 source 0 1"
    case noiseless_pad [pad 2 noisy=0]

    test noise-noiseless-buffer {a noiseless buffer reads 0.00 dB} -body {
        check buffer nf_max_db 0 0.005
    } -result within
    test noise-noiseless-pad {a 3 dB pad of noiseless resistors reads 0.00 dB} -body {
        check noiseless_pad nf_max_db 0 0.005
    } -result within

    # matched pad

    # A matched pad of loss L at T looks from its output like 50 ohm at T,
    # of which the source's share is 1 / L, so its own available noise is
    # kT (1 - 1/L) there and kT (L - 1) referred to its input. Then
    # F = 1 + (L - 1) T / 290. For L = 2 each arm is 50 (3 - 2 sqrt 2) =
    # 8.57864 ohm and the shunt 100 sqrt 2 = 141.421 ohm.
    # At 300.15 K: F = 2.035, 3.0856 dB.
    # At 290 K (16.85 C): F = 2, 3.0103 dB.
    # At 358.15 K (85 C): F = 1 + 1.235 = 2.235, 3.4928 dB.
    # A source term that followed the simulation's temperature, or a pad
    # held at 290 K, would read 3.0103 dB at all three.
    case pad [pad 2]
    case pad_290k "[pad 2]\n.temp 16.85"
    case pad_85c "[pad 2]\n.temp 85"

    test noise-pad-27c {a 3 dB pad at 27 C reads 3.0856 dB} -body {
        check pad nf_max_db 3.0856 0.02
    } -result within
    test noise-pad-290k {a 3 dB pad at 290 K reads 3.0103 dB} -body {
        check pad_290k nf_max_db 3.0103 0.02
    } -result within
    test noise-pad-85c {a 3 dB pad at 85 C reads 3.4928 dB} -body {
        check pad_85c nf_max_db 3.4928 0.02
    } -result within

    # worst at either end of the band

    # The stage of 0.02 S drives load, where a branch of R and jX to ground
    # adds a noise current of density 4 k T Re Y, Y = 1 / (R + jX), beside
    # the stage's own current. Referred to the input that is 4 k T Re Y / gm^2,
    # so F - 1 = (T / 290) Re Y / (50 gm^2) = 1.035 x 50 Re Y, which for
    # R = 50 ohm is 1.035 x 2500 / (2500 + X^2).
    # 50 ohm and 1 pF: X = 51.340 ohm at 3.1 GHz and 31.831 ohm at 5 GHz,
    # F - 1 = 0.50381 and 0.73651, 1.7719 and 2.3968 dB.
    # 50 ohm and 1 nH: X = 19.478 ohm at 3.1 GHz and 31.416 ohm at 5 GHz,
    # F - 1 = 0.89863 and 0.74205, 2.7844 and 2.4106 dB.
    case capacitive [stage 0.02 "rbranch load branch 50" "cbranch branch 0 1p"]
    case inductive [stage 0.02 "rbranch load branch 50" "lbranch branch 0 1n"]

    test noise-worst-high {a branch through 1 pF reads its worst, 2.3968 dB, at 5 GHz} -body {
        list [check capacitive nf_max_db 2.3968 0.02] [check capacitive nf_max_at_ghz 5 0.1%]
    } -result {within within}
    test noise-worst-low {a branch through 1 nH reads its worst, 2.7844 dB, at 3.1 GHz} -body {
        list [check inductive nf_max_db 2.7844 0.02] [check inductive nf_max_at_ghz 3.1 0.1%]
    } -result {within within}

    # worst inside the band

    # 100 ohm, 10 nH and 0.158314 pF resonate at 4 GHz, a point of the
    # sweep's 50 MHz grid. There Re Y = 0.01 S, so F - 1 = 0.5175, 1.8113 dB.
    # At 3.95 and 4.05 GHz |X| = 6.3 ohm and the NF is 1.8054 dB, and at
    # 3.1 and 5 GHz it is 0.7674 and 0.8887 dB.
    case resonant [stage 0.02 "rbranch load branch 100" "lbranch branch tuned 10n" "cbranch tuned 0 0.158314p"]

    test noise-worst-inside {a branch resonant at 4 GHz reads its worst, 1.8113 dB, there} -body {
        list [check resonant nf_max_db 1.8113 0.02] [check resonant nf_max_at_ghz 4 0.1%]
    } -result {within within}

    # limit of the specification

    # A plain resistor R from load to ground has Re Y = 1 / R, so
    # F - 1 = 1.035 x 50 / R: 35 ohm gives 1.47857, 3.9420 dB, and 33.5 ohm
    # gives 1.54478, 4.0565 dB.
    case nf_inside [stage 0.02 "rshunt load 0 35"]
    case nf_outside [stage 0.02 "rshunt load 0 33.5"]

    test noise-nf-inside {35 ohm at the output reads 3.9420 dB, under the 4 dB limit} -body {
        list [check nf_inside nf_max_db 3.9420 0.02] [expr {[figure nf_inside nf_max_db] <= 4}]
    } -result {within 1}
    test noise-nf-outside {33.5 ohm at the output reads 4.0565 dB, over the 4 dB limit} -body {
        list [check nf_outside nf_max_db 4.0565 0.02] [expr {[figure nf_outside nf_max_db] <= 4}]
    } -result {within 0}

    # noisy source and termination

    # A stage of 0.08 S with a noiseless 50 ohm across its output is matched
    # there, with a gain of 0.08 x 25 = 2 to load and S21 = 4. The bench
    # reads 0.00 dB. In a copy with a noisy termination, its current of
    # density 4 k T / 50 into 25 ohm gives 4 k T 12.5 at load, 4 k T 3.125
    # referred to the input, so F - 1 = 1.035 x 3.125 / 50 = 1.035 / 16,
    # which is (T / 290) / abs(S21)^2: 0.2722 dB.
    set matched [stage 0.08 "routput load 0 50 noisy=0"]
    case termination_noiseless $matched
    case termination_noisy $matched {"rtermination load 0 50 noisy=0" "rtermination load 0 50"}

    test noise-termination-noiseless {a noiseless stage with S21 of 4 reads 0.00 dB} -body {
        check termination_noiseless nf_max_db 0 0.005
    } -result within
    test noise-termination-noisy {a copy with a noisy termination reads (T / 290) / abs(S21)^2 more, 0.2722 dB} -body {
        check termination_noisy nf_max_db 0.2722 0.02
    } -result within

    # In a copy with a noisy source resistor, the noiseless buffer reads the
    # source twice, at 300.15 K in ngspice's input noise and at 290 K in
    # the bench's arithmetic, so F = 2.035, 3.0856 dB.
    case source_noisy "ebuffer load 0 source 0 1" {"rsource drive source 50 noisy=0" "rsource drive source 50"}

    test noise-source-noisy {a copy with a noisy source resistor reads 3.0856 dB on a noiseless buffer} -body {
        check source_noisy nf_max_db 3.0856 0.02
    } -result within

    # tie

    # A pad of resistors has the same NF at every point, and the bench then
    # names the highest frequency of the tie.
    test noise-tie-highest {a 3 dB pad, flat over the band, names 5 GHz} -body {
        check pad nf_max_at_ghz 5 0.1%
    } -result within

    # gain check

    # A buffer of gain 2A behind a noisy 50 ohm series resistor gives A at
    # load, with 4 k T 12.5 there, so F - 1 = 1.035 x 12.5 / (50 A^2). A
    # gain of 1.1e-6 reads 113.3009 dB, and 0.9e-6, under the check's floor
    # of 1e-6, must fail.
    case gain_inside "ebuffer inner 0 source 0 2.2e-6\nrseries inner load 50"
    case gain_outside "ebuffer inner 0 source 0 1.8e-6\nrseries inner load 50"

    test noise-gain-inside {a gain of 1.1e-6 to load passes the gain check and reads 113.3009 dB} -body {
        check gain_inside nf_max_db 113.3009 0.02
    } -result within
    test noise-gain-outside {a gain of 0.9e-6 to load fails the gain check} -body {
        measured gain_outside
    } -cleanup {
        file delete -force [folder gain_outside]
    } -returnCodes error -match glob -result {*no gain from vsource to load*}

    # missing or garbled input

    # ngspice floors the gain squared at 1e-20 when it refers the noise to
    # the input, so without the bench's check on the gain these read
    # 192.88 dB, 0 dB and 0 dB.
    case no_source [pad 2] {"rsource drive source 50 noisy=0\n" ""}
    case no_network "* nothing between source and load"
    case garbled "rnetwork source 50"

    test noise-missing-source {a deck without its source resistor fails on the gain check} -body {
        measured no_source
    } -cleanup {
        file delete -force [folder no_source]
    } -returnCodes error -match glob -result {*no gain from vsource to load*}
    test noise-missing-network {a source and termination with nothing between them fail on the gain check} -body {
        measured no_network
    } -cleanup {
        file delete -force [folder no_network]
    } -returnCodes error -match glob -result {*no gain from vsource to load*}
    test noise-garbled-network {a resistor line without its second node fails on the gain check} -body {
        measured garbled
    } -cleanup {
        file delete -force [folder garbled]
    } -returnCodes error -match glob -result {*no gain from vsource to load*}
}
namespace delete noise

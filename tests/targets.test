namespace eval targets {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set limits $lysq::sizing::limits

    # points of a band from pairs of S11 and S21 in dB
    proc band {pairs} {
        set f 3.1e9
        set points {}
        foreach {s11 s21} $pairs {
            lappend points [dict create f $f s11 $s11 s21 $s21]
            set f [expr {$f + 0.19e9}]
        }
        return $points
    }

    # A design with a gain target of 12.5 dB that meets every row at every
    # corner, with a core current of 6 mA and a sigma of 0.2 mA at each
    # code, and with the bands of the corners given replaced.
    proc design {args} {
        set design [dict create entries [dict create designer [dict create gain_target 12.5]] predictions [dict create]]
        foreach corner {tt ss_hot ff_cold} {
            dict set design predictions $corner band [band {-15 12.6 -14 12.4 -16 12.5}]
            foreach code {0 12 15} {
                dict set design currents $corner $code [dict create mean 6e-3 sigma 0.2e-3]
            }
        }
        foreach {corner pairs} $args {
            dict set design predictions $corner band [band $pairs]
        }
        return $design
    }

    proc misses {design {path {}}} {
        variable limits
        lysq::targets::misses $design [expr {$path eq "" ? $limits : $path}]
    }

    # the row and the corner of each miss
    proc named {design} {
        lmap miss [misses $design] {list [dict get $miss row] [dict get $miss corner]}
    }

    # the predicted figure of the only miss
    proc figure {design} {
        set misses [misses $design]
        if {[llength $misses] != 1} {
            error "[llength $misses] misses, not one"
        }
        dict get [lindex $misses 0] predicted
    }

    # the limits file without its s21 row
    proc without_s21 {} {
        variable limits
        set channel [open $limits]
        set text [read $channel]
        close $channel
        set tables [split [string map [list "\[\[" "\x00\[\["] $text] \x00]
        makeFile [join [lsearch -all -inline -not -glob $tables {*name = "s21"*}] ""] limits_no_s21.toml
    }

    # the hand-made design

    test all-met {a design that meets every row at every corner and the gain target has no miss} -body {
        named [design]
    } -result {}

    # gain target

    test gain-low-past {a least S21 at ss_hot 0.51 dB under the target misses it} -body {
        named [design ss_hot {-15 11.99 -14 12.6}]
    } -result {{gain_target ss_hot}}
    test gain-low-inside {a least S21 at ss_hot 0.49 dB under the target meets it} -body {
        named [design ss_hot {-15 12.01 -14 12.6}]
    } -result {}
    test gain-high-past {a least S21 at ss_hot 0.51 dB over the target misses it, since more gain costs IIP3} -body {
        named [design ss_hot {-15 13.2 -14 13.01}]
    } -result {{gain_target ss_hot}}
    test gain-high-inside {a least S21 at ss_hot 0.49 dB over the target meets it} -body {
        named [design ss_hot {-15 13.2 -14 12.99}]
    } -result {}
    test gain-other-corner {a least S21 of 11 dB at tt leaves the gain target, which is held at ss_hot, alone} -body {
        named [design tt {-15 11.0 -14 12.6}]
    } -result {}
    test gain-least-forward {the gain target takes the least S21 at ss_hot where it comes first} -body {
        figure [design ss_hot {-15 11.5 -14 12.3}]
    } -result 11.5
    test gain-least-backward {the gain target takes the least S21 at ss_hot where it comes last} -body {
        figure [design ss_hot {-14 12.3 -15 11.5}]
    } -result 11.5

    # s21 row

    test s21-tt-past {an S21 of 9.99 dB at tt misses the s21 row at tt alone} -body {
        named [design tt {-15 12.6 -14 9.99}]
    } -result {{s21 tt}}
    test s21-ff-cold-past {an S21 of 9.99 dB at ff_cold misses the s21 row at ff_cold alone} -body {
        named [design ff_cold {-15 9.99 -14 12.6}]
    } -result {{s21 ff_cold}}
    test s21-inside {an S21 of 10.01 dB at tt and at ff_cold meets the s21 row} -body {
        named [design tt {-15 12.6 -14 10.01} ff_cold {-15 10.01 -14 12.6}]
    } -result {}
    test s21-at-limit {an S21 of exactly 10 dB meets the s21 row} -body {
        named [design ff_cold {-15 10 -14 12.6}]
    } -result {}
    test s21-least-forward {the s21 row takes the least S21 at a corner where it comes first} -body {
        figure [design ff_cold {-15 9.5 -14 11.0 -16 12.0}]
    } -result 9.5
    test s21-least-backward {the s21 row takes the least S21 at a corner where it comes last} -body {
        figure [design ff_cold {-16 12.0 -14 11.0 -15 9.5}]
    } -result 9.5
    test s21-gain-corner {an S21 of 9.93 dB at ss_hot misses both the s21 row and the gain target there} -body {
        named [design ss_hot {-15 9.93 -14 12.6}]
    } -result {{s21 ss_hot} {gain_target ss_hot}}

    # s11 row

    test s11-past {an S11 of -9.99 dB at ss_hot misses the s11 row} -body {
        named [design ss_hot {-9.99 12.6 -14 12.4}]
    } -result {{s11 ss_hot}}
    test s11-inside {an S11 of -10.01 dB at ss_hot meets the s11 row} -body {
        named [design ss_hot {-10.01 12.6 -14 12.4}]
    } -result {}
    test s11-worst-forward {the s11 row takes the greatest S11 at a corner where it comes first} -body {
        figure [design tt {-9.5 12.6 -12 12.4 -20 12.5}]
    } -result -9.5
    test s11-worst-backward {the s11 row takes the greatest S11 at a corner where it comes last} -body {
        figure [design tt {-20 12.5 -12 12.4 -9.5 12.6}]
    } -result -9.5

    # lines

    test describe-s21 {an s21 miss names the row, the corner, the prediction and the specification's bound} -body {
        lysq::targets::describe [lindex [misses [design ff_cold {-15 9.93 -14 12.6}]] 0]
    } -result {s21 at ff_cold, predicted 9.93 dB, the specification's row needs at least 10 dB}
    test describe-s11 {an s11 miss names its bound as a most} -body {
        lysq::targets::describe [lindex [misses [design tt {-9.2 12.6 -14 12.4}]] 0]
    } -result {s11 at tt, predicted -9.20 dB, the specification's row needs at most -10 dB}
    test describe-gain {a gain target miss names the target and its 0.5 dB} -body {
        lysq::targets::describe [lindex [misses [design ss_hot {-15 10.02 -14 12.6}]] 0]
    } -result {gain target at ss_hot, predicted 10.02 dB, target 12.5 dB within 0.5 dB}
    test describe-s21-under {an S21 0.004 dB under the 10 dB bound prints a figure under it, not 10.00} -body {
        lysq::targets::describe [lindex [misses [design tt {-15 9.996 -14 12.6}]] 0]
    } -result {s21 at tt, predicted 9.996 dB, the specification's row needs at least 10 dB}
    test describe-s11-over {an S11 0.004 dB over the -10 dB bound prints a figure over it, not -10.00} -body {
        lysq::targets::describe [lindex [misses [design ss_hot {-9.996 12.6 -14 12.4}]] 0]
    } -result {s11 at ss_hot, predicted -9.996 dB, the specification's row needs at most -10 dB}
    test describe-s21-fine {an S21 a millionth of a dB under the bound prints every place it takes} -body {
        lysq::targets::describe [lindex [misses [design ff_cold {-15 9.999999 -14 12.6}]] 0]
    } -result {s21 at ff_cold, predicted 9.999999 dB, the specification's row needs at least 10 dB}
    test describe-gain-under {a least S21 0.504 dB under the gain target prints a figure more than 0.5 dB under it} -body {
        lysq::targets::describe [lindex [misses [design ss_hot {-15 11.996 -14 12.6}]] 0]
    } -result {gain target at ss_hot, predicted 11.996 dB, target 12.5 dB within 0.5 dB}
    test describe-gain-over {a least S21 0.504 dB over the gain target prints a figure more than 0.5 dB over it} -body {
        lysq::targets::describe [lindex [misses [design ss_hot {-15 13.004 -14 13.2}]] 0]
    } -result {gain target at ss_hot, predicted 13.004 dB, target 12.5 dB within 0.5 dB}
    test summary-misses {the summary counts the misses among the six rows at corners, the gain target and the nine core currents} -body {
        variable limits
        lysq::targets::summary [misses [design ss_hot {-15 9.93 -14 12.6}]] $limits
    } -result {2 of the 16 checks miss, and the sizes written are for a look only}
    test summary-none {with no miss the summary says that every checked row and the gain target are met} -body {
        variable limits
        lysq::targets::summary {} $limits
    } -result {every checked row and the gain target are met, s11 and s21 at all 3 corners, the least S21 at ss_hot within 0.5 dB of the target and the core current's mean plus three sigma at codes 0, 12 and 15}

    # missing and garbled inputs

    test corner-missing {a prediction without the band of a corner of the limits file stops the check} -body {
        set design [design]
        dict unset design predictions ff_cold
        misses $design
    } -returnCodes error -result {targets: the prediction has no band at ff_cold}
    test band-empty {a band without points stops the check} -body {
        set design [design]
        dict set design predictions tt band {}
        misses $design
    } -returnCodes error -result {targets: the prediction's band at tt has no point}
    test s21-garbled {a point whose s21 is not a number stops the check} -body {
        misses [design tt {-15 12.6 -14 12.4dB}]
    } -returnCodes error -result {targets: point 2 of the band at tt: s21 is '12.4dB', not a number}
    test s11-absent {a point without an s11 stops the check} -body {
        set design [design]
        dict set design predictions ss_hot band [list [dict create f 3.1e9 s21 12.5]]
        misses $design
    } -returnCodes error -result {targets: point 1 of the band at ss_hot has no s11}
    test row-missing {a limits file without the s21 row stops the check} -body {
        misses [design] [without_s21]
    } -returnCodes error -match glob -result {limits: */limits_no_s21.toml has no row s21}
    test target-garbled {a gain target that is not a number stops the check} -body {
        set design [design]
        dict set design entries designer gain_target 12.5dB
        misses $design
    } -returnCodes error -result {targets: designer: gain_target is '12.5dB', not a number}

    # sized designs

    # At the time of writing the default design's least S21 at ss_hot is
    # about 12.3 dB of its 12.5 dB target.
    test default-design {the default design's prediction misses no row and meets the gain target} -body {
        named [sized]
    } -result {}

    # Only the band moves, and the sizing cannot reach the gain target
    # there.
    test size-band-moved {size on a band of 2.4 to 4.2 GHz prints the s21 and gain target misses, writes sizes.json and exits 3} -body {
        set out [file join [temporaryDirectory] targets_band_moved]
        lassign [::run [info nameofexecutable] [file join $root bin lysq] size [::variant band_moved] --out $out] code output
        list $code \
            [regexp -line {^miss: s21 at (tt|ss_hot|ff_cold), predicted -?[0-9.]+ dB, the specification's row needs at least 10 dB$} $output] \
            [regexp -line {^miss: gain target at ss_hot, predicted -?[0-9.]+ dB, target 12.5 dB within 0.5 dB$} $output] \
            [regexp -line {^lysq size: [0-9]+ of the 16 checks miss} $output] \
            [file isfile [file join $out sizes.json]]
    } -cleanup {
        file delete -force $out
    } -result {3 1 1 1 1}
}
namespace delete targets

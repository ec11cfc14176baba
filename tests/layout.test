namespace eval layout {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set committed [file join $root designs lna_uwb sizes.json]
    source [file join [testsDirectory] cases sizes_variants.tcl]

    proc klayout {sizes out} {
        variable root
        ::run env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
            klayout -zz -r [file join $root layout lna_uwb.py] -rd sizes=$sizes -rd out=$out
    }

    proc variant {name} {
        variable committed
        variable sizes_variants
        set channel [open $committed]
        set text [read $channel]
        close $channel
        set edits [dict get $sizes_variants $name]
        while {[llength $edits]} {
            set edits [lassign $edits action]
            switch -- $action {
                replace {
                    set edits [lassign $edits old new]
                    set at [string first $old $text]
                    if {$at < 0} {
                        error "variant $name: '$old' is not in $committed"
                    }
                    set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
                }
                cut {
                    set edits [lassign $edits count]
                    set text [string range $text 0 [expr {$count - 1}]]
                }
            }
        }
        makeFile $text sizes_$name.json
    }

    test draws-both-cells {the committed sizes give both cells} -body {
        set out [file join [temporaryDirectory] layout_good]
        lassign [klayout $committed $out] code output
        list $code [file size [file join $out lna_core.gds]] [file size [file join $out lna_feedback.gds]] \
            [regexp {lna_core: \S+lna_core.gds, [0-9.]+ x [0-9.]+ um} $output]
    } -cleanup {
        file delete -force $out
    } -match glob -result {0 [1-9]* [1-9]* 1}
    test missing-sizes {a missing sizes.json stops and writes nothing} -body {
        set out [file join [temporaryDirectory] layout_missing]
        lassign [klayout [file join [temporaryDirectory] nowhere.json] $out] code output
        list $code $output [file exists $out]
    } -match glob -result {1 {lna_uwb.py: sizes.json not found: *nowhere.json} 0}

    foreach {name message} {
        garbled         {lna_uwb.py: *sizes_garbled.json is not JSON: *}
        no_cells        {lna_uwb.py: sizes.json: the top level has no field 'cells'}
        no_finger_width {lna_uwb.py: sizes.json: cells.lna_core.devices.m1 has no field 'finger_width'}
        text_width      {lna_uwb.py: sizes.json: cells.lna_core.devices.m1.w is '391.0u', not a number}
        wide_finger     {lna_uwb.py: sizes.json: cells.lna_core.devices.m1.finger_width 5.05 um is over 5 um}
        finger_sum      {lna_uwb.py: sizes.json: cells.lna_core.devices.m1: ng 93 x finger_width 4.25 is not w 391.0}
        segments_sum    {lna_uwb.py: sizes.json: cells.lna_core.devices.m1.segments \[20, 54, 20\] does not split ng 92}
        segments_count  {lna_uwb.py: sizes.json: cells.lna_core.devices.m1.segments has 2 instances, not 3}
        segments_odd    {lna_uwb.py: sizes.json: cells.lna_core: the segments of m1 and m2 are not even}
        no_segments     {lna_uwb.py: sizes.json: cells.lna_core.devices.m1.segments is missing}
        other_model     {lna_uwb.py: sizes.json: cells.lna_core.devices.m1.model is sg13_lv_pmos; the layout draws sg13_lv_nmos only}
    } {
        test $name "a sizes.json with $name stops and writes nothing" -body {
            set out [file join [temporaryDirectory] layout_$name]
            lassign [klayout [variant $name] $out] code output
            list $code [string match $message $output] [file exists $out]
        } -result {1 1 0}
    }
}
namespace delete layout

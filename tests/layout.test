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

    test draws-every-cell {the committed sizes give every drawn cell} -body {
        set out [file join [temporaryDirectory] layout_good]
        lassign [klayout $committed $out] code output
        set drawn {}
        foreach cell {lna_core lna_feedback lna_load lna_buffer lna_decoupling lna_bias} {
            lappend drawn [expr {[file size [file join $out $cell.gds]] > 0}] \
                [regexp "$cell: \\S+$cell.gds, \[0-9.\]+ x \[0-9.\]+ um" $output]
        }
        list $code $drawn
    } -cleanup {
        file delete -force $out
    } -result {0 {1 1 1 1 1 1 1 1 1 1 1 1}}
    test missing-sizes {a missing sizes.json stops and writes nothing} -body {
        set out [file join [temporaryDirectory] layout_missing]
        lassign [klayout [file join [temporaryDirectory] nowhere.json] $out] code output
        list $code $output [file exists $out]
    } -match glob -result {1 {lna_uwb.py: sizes.json not found: *nowhere.json} 0}

    # Every variant goes through the generator in one KLayout run, since KLayout takes seconds to load
    # the kit's PCells.
    variable expected {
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
        load_inductor   {lna_uwb.py: sizes.json: cells.lna_load.devices.l_load.model is not inductor2}
        load_turns      {lna_uwb.py: sizes.json: cells.lna_load.devices.l_load.turns is 0}
        load_series     {lna_uwb.py: sizes.json: cells.lna_load: l_load's plus is not r_load's minus (load_middle)}
        buffer_drain    {lna_uwb.py: sizes.json: cells.lna_buffer.devices.r_drain.model is not rsil}
        buffer_port     {lna_uwb.py: sizes.json: cells.lna_buffer.ports names bulk, which lna_buffer does not have}
        damped_count    {lna_uwb.py: sizes.json: cells.lna_decoupling.devices.c_damped.count is 2; *}
        decoupling_port {lna_uwb.py: sizes.json: cells.lna_decoupling.ports lacks vss}
        bias_unit       {lna_uwb.py: sizes.json: cells.lna_bias.devices.always is not drawn in units of the reference's 0.3 x 2.0 um}
        bias_drains     {lna_uwb.py: sizes.json: cells.lna_bias: the mirror's drains are not nets of their own}
        bias_trim_gate  {lna_uwb.py: sizes.json: cells.lna_bias: two trim switches share a gate}
    }
    set folder [file join [temporaryDirectory] layout_variants]
    file delete -force $folder
    file mkdir $folder
    foreach name [dict keys $expected] {
        file copy -force [variant $name] [file join $folder sizes_$name.json]
    }
    set variants_out [file join [temporaryDirectory] layout_variants_out]
    lassign [::run env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
        klayout -zz -r [file join [testsDirectory] layout_variants.py] -rd variants=$folder -rd out=$variants_out] \
        variants_code variants_output
    variable results [dict create]
    foreach line [split $variants_output \n] {
        set fields [split $line \t]
        if {[llength $fields] == 3} {
            dict set results [lindex $fields 0] [lrange $fields 1 2]
        }
    }

    dict for {name message} $expected {
        test $name "a sizes.json with $name stops and writes nothing" -body {
            variable results
            if {![dict exists $results $name]} {
                error "layout_variants.py printed nothing for $name (exit $variants_code): $variants_output"
            }
            lassign [dict get $results $name] written output
            list $written [string match $message $output]
        } -result {nothing 1}
    }
    file delete -force $folder $variants_out
}

namespace eval layout {
    proc picture {gds svg} {
        variable root
        ::run env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
            klayout -zz -r [file join $root layout picture.py] -rd gds=$gds -rd out=$svg
    }

    test picture-of-feedback {the picture of lna_feedback names its generator and draws its plates and resistor} -body {
        set out [file join [temporaryDirectory] picture_good]
        klayout $committed $out
        set svg [file join $out lna_feedback.svg]
        lassign [picture [file join $out lna_feedback.gds] $svg] code output
        set lines [split [::slurp $svg] \n]
        set colours {}
        foreach line $lines {
            if {[regexp {<path d="[^"]+" fill="(#[0-9a-f]+)"} $line -> colour]} {
                lappend colours $colour
            }
        }
        list $code [string match "<!-- generated by layout/picture.py from lna_feedback.gds (make pictures); lna_feedback, * um -->" [lindex $lines 0]] \
            [llength $colours] [lsearch -inline $colours #e377c2] [lindex $lines end-1]
    } -cleanup {
        file delete -force $out
    } -result {0 1 9 #e377c2 </svg>}

    test picture-missing {a missing layout stops and writes no picture} -body {
        set svg [file join [temporaryDirectory] picture_missing.svg]
        lassign [picture [file join [temporaryDirectory] nowhere.gds] $svg] code output
        list $code $output [file exists $svg]
    } -match glob -result {1 {picture.py: *nowhere.gds not found} 0}

    test picture-garbled {a file that is not a layout stops and writes no picture} -body {
        set gds [makeFile "not a layout" picture_garbled.gds]
        set svg [file join [temporaryDirectory] picture_garbled.svg]
        lassign [picture $gds $svg] code output
        list $code [string match {picture.py: *picture_garbled.gds is not a layout: *} $output] [file exists $svg]
    } -result {1 1 0}
}

namespace eval layout {
    # tests/layout_checks.py calls the bias cell's placement and its centroid check on cases of its own
    test centroid-checks {the common-centroid placement and its check, just past and just inside the tolerance} -body {
        lassign [::run env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
            klayout -zz -r [file join [testsDirectory] layout_checks.py]] code output
        set results [dict create]
        foreach line [split $output \n] {
            dict set results [lindex [split $line] 0] [join [lrange [split $line] 1 end]]
        }
        list $code [dict get $results lengths] [string match {stop *no point-symmetric array of 3 rows holds 4 units} [dict get $results lengths_none]] \
            [dict get $results pattern] [string match {stop *a, b have odd unit counts*} [dict get $results two_odd]] \
            [dict get $results centred] [string match {stop *centroid of reference lies at (13.001, 1.000)*} [dict get $results moved_right]] \
            [string match {stop *centroid of reference lies at (12.999, 1.000)*} [dict get $results moved_left]] \
            [dict get $results moved_inside] [string match {stop *centroid of a lies*} [dict get $results uneven]] \
            [string match {stop *centroid of b lies*} [dict get $results uneven_reversed]]
    } -result {0 {ok [23, 25, 23]} 1 {ddRAR3ARRA2RAR3RARAR1RAR3dd / dRARAR2RA3RAR0RAR3AR2RARARd / dd3RAR1RARAR3RAR2ARRA3RARdd} 1 {ok (13.0, 1.0)} 1 1 {ok (13.0, 1.0)} 1 1}
}
namespace delete layout

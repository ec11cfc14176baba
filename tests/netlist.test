namespace eval netlist {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set default [file join $root designs lna_uwb spec.tcl]
    set lysq [file join $root bin lysq]

    proc lysq {args} {
        variable lysq
        ::run [info nameofexecutable] $lysq {*}$args
    }

    proc fresh {} {
        variable made
        file join [temporaryDirectory] out[incr made]
    }

    proc cells {} {
        lysq::cells::size [sized]
    }

    # a device's sizes as the schematic gives them
    proc written {cell name keys} {
        set device [dict get [cells] $cell devices $name]
        join [lmap key $keys {
            format "%s=%s" $key [expr {$key in {ng b} ? [dict get $device $key] : "[format %g [dict get $device $key]]u"}]
        }]
    }

    # each written line that is not the wanted one, beside the wanted one
    proc differing {lines wanted} {
        lmap line $lines want $wanted {
            if {$line eq $want} {
                continue
            }
            list $line $want
        }
    }

    # M1 and M2 are written in the segments of their rows, 20, 52 and 20
    # fingers of 4.25 um and 10, 28 and 10 of 5 um, and MB and its cascode
    # one finger an instance.
    test core-lines {the core's schematic lists each device with its nets and the sized values} -body {
        differing [lrange [split [lysq::netlist::subcircuit lna_core [cells] designs/lna_uwb/spec.tcl] \n] 1 end-1] [list \
            {.subckt lna_core gate src out vb2 bias vss} \
            "XM1_1 mid gate src vss sg13_lv_nmos w=85u l=0.13u ng=20" \
            "XM1_2 mid gate src vss sg13_lv_nmos w=221u l=0.13u ng=52" \
            "XM1_3 mid gate src vss sg13_lv_nmos w=85u l=0.13u ng=20" \
            "XM2_1 out vb2 mid vss sg13_lv_nmos w=50u l=0.13u ng=10" \
            "XM2_2 out vb2 mid vss sg13_lv_nmos w=140u l=0.13u ng=28" \
            "XM2_3 out vb2 mid vss sg13_lv_nmos w=50u l=0.13u ng=10" \
            "XMB_1 bias_mid bias vss vss sg13_lv_nmos w=4.25u l=0.13u ng=1" \
            "XMB_2 bias_mid bias vss vss sg13_lv_nmos w=4.25u l=0.13u ng=1" \
            "XMC_1 bias vb2 bias_mid vss sg13_lv_nmos w=2.61u l=0.13u ng=1" \
            "XMC_2 bias vb2 bias_mid vss sg13_lv_nmos w=2.61u l=0.13u ng=1" \
            "XMD1 vss vss vss vss sg13_lv_nmos [written lna_core dummy {w l ng}]" \
            "XMD2 vss vss vss vss sg13_lv_nmos [written lna_core dummy {w l ng}]" \
            {.ends lna_core}]
    } -result {}
    test feedback-lines {the feedback's MIM names its top plate first} -body {
        differing [lrange [split [lysq::netlist::subcircuit lna_feedback [cells] designs/lna_uwb/spec.tcl] \n] 1 end-1] [list \
            {.subckt lna_feedback out gate vss} \
            "XRF out feedback vss rppd [written lna_feedback r_f {w l b}]" \
            "XCF gate feedback cap_cmim [written lna_feedback c_f {w l}]" \
            {.ends lna_feedback}]
    } -result {}
    test first-line {each schematic says that Lysq wrote it} -body {
        lindex [split [lysq::netlist::subcircuit lna_core [cells] designs/lna_uwb/spec.tcl] \n] 0
    } -result {* lna_core, written by bin/lysq netlist from designs/lna_uwb/spec.tcl}
    test no-multiplier {no instance in any cell carries m=} -body {
        set sizes [cells]
        set text {}
        foreach cell [dict keys $sizes] {
            append text [lysq::netlist::subcircuit $cell $sizes x]
        }
        list [llength [dict keys $sizes]] [regexp {\sm=} $text]
    } -result {7 0}
    test load-lines {R_load sits at the out node and the inductor between it and vdd} -body {
        set load [dict get [cells] lna_load devices l_load]
        differing [lrange [split [lysq::netlist::subcircuit lna_load [cells] x] \n] 1 end-1] [list \
            {.subckt lna_load out vdd vss} \
            "XRL out load_mid vss rppd [written lna_load r_load {w l b}]" \
            [format "XL load_mid vdd vss inductor2 w=%gu s=%gu d=%gu nr_r=%d f0=%.6g l0=%.6g" \
                [dict get $load w] [dict get $load space] [dict get $load diameter] [dict get $load turns] [dict get $load f0] \
                [dict get $load l0]] \
            {.ends lna_load}]
    } -result {}
    test buffer-lines {the follower, its sink and the coupling capacitors have their nets} -body {
        differing [lrange [split [lysq::netlist::subcircuit lna_buffer [cells] x] \n] 1 end-1] [list \
            {.subckt lna_buffer out rf_out vdd_buf sink_gate vss} \
            "XCSF out follower_gate cap_cmim [written lna_buffer c_sf {w l}]" \
            "XRG vdd_buf follower_gate vss rhigh [written lna_buffer r_gate {w l b}]" \
            "XRDRAIN vdd_buf follower_drain vss rsil [written lna_buffer r_drain {w l b}]" \
            "XM3 follower_drain follower_gate follower_source vss sg13_lv_nmos [written lna_buffer m3 {w l ng}]" \
            "XM4 follower_source sink_gate vss vss sg13_lv_nmos [written lna_buffer m4 {w l ng}]" \
            "XM5 sink_gate sink_gate vss vss sg13_lv_nmos [written lna_buffer m5 {w l ng}]" \
            "XCSK sink_gate vss cap_cmim [written lna_buffer c_sink {w l}]" \
            "XC2 follower_source rf_out cap_cmim [written lna_buffer c2 {w l}]" \
            {.ends lna_buffer}]
    } -result {}
    test decoupling-lines {the damped capacitors sit behind the damping resistor, each square its own instance} -body {
        set count [dict get [cells] lna_decoupling devices c_damped count]
        set damped {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend damped "XCD$index damped vss cap_cmim [written lna_decoupling c_damped {w l}]"
        }
        list $count [differing [lrange [split [lysq::netlist::subcircuit lna_decoupling [cells] x] \n] 1 end-1] [list \
            {.subckt lna_decoupling supply vss} \
            "XCP supply vss cap_cmim [written lna_decoupling c_plain {w l}]" \
            "XRD supply damped vss rsil [written lna_decoupling r_damping {w l b}]" \
            {*}$damped \
            {.ends lna_decoupling}]]
    } -result {3 {}}
    test bias-lines {the bias takes the trim bits, and its PMOS devices have their bulk on vdd} -body {
        set lines [split [lysq::netlist::subcircuit lna_bias [cells] x] \n]
        list [lindex $lines 1] \
            [llength [lsearch -all -regexp $lines { sg13_lv_pmos }]] \
            [llength [lsearch -all -regexp $lines {^XP\S* \S+ pmos_gate vdd vdd sg13_lv_pmos }]] \
            [lmap bit {0 1 2 3} {llength [lsearch -all -regexp $lines "^XS$bit pmos_gate trim$bit leg$bit vss sg13_lv_nmos "]}]
    } -result {{.subckt lna_bias iref gate bias vb2 sink_gate trim0 trim1 trim2 trim3 vdd vss} 4 4 {1 1 1 1}}
    test block-lines {the block holds C1 and every cell, the decoupling once on each supply} -body {
        lrange [split [lysq::netlist::subcircuit lna_uwb [cells] x] \n] 1 end-1
    } -result [list \
        {.subckt lna_uwb rf_in src rf_out vdd vdd_buf vss iref trim0 trim1 trim2 trim3} \
        "XC1 rf_in gate cap_cmim [written lna_uwb c1 {w l}]" \
        {XCORE gate src out vb2 bias vss lna_core} \
        {XFEEDBACK out gate vss lna_feedback} \
        {XLOAD out vdd vss lna_load} \
        {XBUFFER out rf_out vdd_buf sink vss lna_buffer} \
        {XBIAS iref gate bias vb2 sink trim0 trim1 trim2 trim3 vdd vss lna_bias} \
        {XDECOUPLE vdd vss lna_decoupling} \
        {XDECOUPLE_BUF vdd_buf vss lna_decoupling} \
        {.ends lna_uwb}]
    test unknown-device {a device without an instance name stops the writer} -body {
        lysq::netlist::device r_unknown {model rppd w 1 l 1 b 0 plus a minus b bulk vss}
    } -returnCodes error -result {netlist: no instance name for device r_unknown}
    test unknown-model {a model without a writer stops the writer} -body {
        lysq::netlist::device r_f {model rnokit w 1 l 1 b 0 plus a minus b bulk vss}
    } -returnCodes error -result {netlist: no writer for model rnokit}

    test help {lysq help prints the commands} -body {
        lassign [lysq help] code output
        list $code [string match "Usage: lysq COMMAND*size SPEC*netlist SPEC*" $output]
    } -result {0 1}
    test no-command {lysq alone prints the usage and fails} -body {
        lassign [lysq] code output
        list $code [string match "Usage:*" $output]
    } -result {2 1}
    test unknown-command {an unknown command fails with a clear message} -body {
        lysq shape $default
    } -result {1 {lysq: unknown command 'shape'; 'lysq help' lists the commands}}
    test out-without-folder {--out without a folder fails} -body {
        lysq size $default --out
    } -result {1 {lysq: --out needs a folder}}
    test no-spec {size without a spec fails} -body {
        lysq size
    } -result {1 {lysq: a SPEC file is needed}}
    test size-no-corner {size takes no --corner, which only verify takes} -body {
        lysq size $default --corner tt
    } -result {1 {lysq: unknown option --corner}}

    test size-writes-committed {size writes the committed sizes.json} -body {
        set out [fresh]
        lysq size designs/lna_uwb/spec.tcl --out $out
        expr {[slurp [file join $out sizes.json]] eq [slurp [file join $root designs lna_uwb sizes.json]]}
    } -setup {
        set here [pwd]
        cd $root
    } -cleanup {
        cd $here
        file delete -force $out
    } -result 1
    test netlist-writes-committed {netlist writes the committed schematics} -body {
        set out [fresh]
        lysq netlist designs/lna_uwb/spec.tcl --out $out
        lmap cell {lna_core lna_feedback lna_load lna_buffer lna_decoupling lna_bias lna_uwb} {
            expr {[slurp [file join $out $cell.spice]] eq [slurp [file join $root netlist $cell.spice]]}
        }
    } -setup {
        set here [pwd]
        cd $root
    } -cleanup {
        cd $here
        file delete -force $out
    } -result {1 1 1 1 1 1 1}

    foreach {name variant message} {
        garbled garbled {lysq: spec: *garbled.tcl line *: missing close-brace}
        zero zero_width {lysq: spec: *line *: designer: m2_width must be above zero, not 0}
        negative negative_current {lysq: spec: *line *: spec: core_current must be above zero, not -8e-3}
        missing missing_entry {lysq: spec: * lacks the designer entry m2_width}
        wide-finger finger_too_wide {lysq: m1: fingers of 5.005 um are wider than 5.0 um}
        dc-block dc_block_too_large {lysq: sizing: c1 of 8.45e-12 F is above the largest square cap_cmim, 8.449e-12 F}
    } {
        foreach command {size netlist} {
            test $command-$name-writes-nothing "$command stops on a $name input and writes nothing" -body {
                set out [fresh]
                lassign [lysq $command [::variant $variant] --out $out] code output
                list $code [string match $message $output] [file exists $out]
            } -result {1 1 0}
        }
    }
    test size-missing-file {size on a missing file writes nothing} -body {
        set out [fresh]
        lassign [lysq size [file join [temporaryDirectory] nowhere.tcl] --out $out] code output
        list $code [string match {lysq: spec: no file *nowhere.tcl} $output] [file exists $out]
    } -result {1 1 0}
}
namespace delete netlist

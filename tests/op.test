namespace eval op {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set bench [file join $root benches op.sp]
    set post [file join $root benches op.tcl]
    set sizes_path [file join $root designs lna_uwb sizes.json]

    # sizes of M1 and M2
    set committed [json::json2dict [slurp $sizes_path]]
    set w1 [expr {[dict get $committed cells lna_core devices m1 w] * 1e-6}]
    set w2 [expr {[dict get $committed cells lna_core devices m2 w] * 1e-6}]
    set length [format %g [expr {[dict get $committed cells lna_core devices m1 l] * 1e-6}]]

    proc write {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    proc folder {name text} {
        set folder [file join [temporaryDirectory] op_$name]
        file delete -force $folder
        file mkdir $folder
        write [file join $folder op_nodes.txt] $text
        return $folder
    }

    # folder of a case file
    proc case {name} {
        folder case_$name [slurp [file join [testsDirectory] cases op_$name.txt]]
    }

    # node file of a current and two V_DS
    proc nodes {name current vds1 vds2} {
        set source 1.9e-3
        set mid [expr {$source + $vds1}]
        set out [expr {$mid + $vds2}]
        set lines {}
        foreach {key value} [list gate_v 0.576 src_v $source mid_v $mid out_v $out vb2_v 0.929 m1_current_a $current] {
            lappend lines [format "%s = %.9e" $key $value]
        }
        folder $name "[join $lines \n]\n"
    }

    # table rows at the devices' length
    proc rows {file} {
        variable root
        variable length
        set rows {}
        foreach line [split [slurp [file join $root data $file.csv]] \n] {
            set fields [split $line ,]
            if {[lindex $fields 0] eq $length} {
                lappend rows [list [lindex $fields 1] [lindex $fields 2] [lindex $fields 3]]
            }
        }
        return $rows
    }

    proc row {file vgs} {
        foreach row [rows $file] {
            if {[lindex $row 0] eq $vgs} {
                return [lrange $row 1 2]
            }
        }
        error "no row at $vgs V in $file.csv"
    }

    # 2 / (gm/ID) between rows
    proc saturation {file density} {
        set below {}
        foreach row [rows $file] {
            lassign $row - id_w gm_id
            if {$id_w >= $density && $below ne ""} {
                lassign $below low_density low_gm_id
                set share [expr {log($density / $low_density) / log($id_w / $low_density)}]
                return [expr {2 / ($low_gm_id + $share * ($gm_id - $low_gm_id))}]
            }
            set below [list $id_w $gm_id]
        }
        error "$density A/m is outside $file.csv"
    }

    proc figures {folder {corner tt}} {
        set figures [dict create]
        foreach line [lysq::op::report $folder $corner] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
                error "report line '$line' is not 'name = number'"
            }
            dict set figures $name $value
        }
        return $figures
    }

    proc within {value wanted tolerance} {
        expr {abs($value - $wanted) <= $tolerance ? "within" : "$value, not $wanted"}
    }

    # The hand values below read both tables at M1's length.
    test op-one-length {M1 and M2 share one length in sizes.json} -body {
        expr {[dict get $committed cells lna_core devices m2 l] == [dict get $committed cells lna_core devices m1 l]}
    } -result 1

    # one device at a row of its table

    # The row at V_GS = 0.55 V of tt.csv has gm/ID of 12.6147 /V at
    # 11.485 A/m, so V_DSsat is 158.545 mV.
    test op-m1-just-saturated {M1 0.1 mV over its saturation voltage at a row of tt.csv reads +0.1 mV} -body {
        lassign [row tt 0.55] density gm_id
        set value [dict get [figures [nodes m1_above [expr {$density * $w1}] [expr {2 / $gm_id + 1e-4}] 0.5]] m1_saturation_mv]
        list [within $value 0.1 0.01] [expr {$value > 0}]
    } -result {within 1}
    test op-m1-just-triode {M1 0.1 mV under its saturation voltage at a row of tt.csv reads -0.1 mV} -body {
        lassign [row tt 0.55] density gm_id
        set value [dict get [figures [nodes m1_below [expr {$density * $w1}] [expr {2 / $gm_id - 1e-4}] 0.5]] m1_saturation_mv]
        list [within $value -0.1 0.01] [expr {$value > 0}]
    } -result {within 0}

    # The row at V_GS = 0.6 V of tt_cascode.csv has gm/ID of 11.1115 /V at
    # 16.059 A/m, so V_DSsat is 179.994 mV.
    test op-m2-just-saturated {M2 0.1 mV over its saturation voltage at a row of tt_cascode.csv reads +0.1 mV} -body {
        lassign [row tt_cascode 0.6] density gm_id
        set value [dict get [figures [nodes m2_above [expr {$density * $w2}] 0.3 [expr {2 / $gm_id + 1e-4}]]] m2_saturation_mv]
        list [within $value 0.1 0.01] [expr {$value > 0}]
    } -result {within 1}
    test op-m2-just-triode {M2 0.1 mV under its saturation voltage at a row of tt_cascode.csv reads -0.1 mV} -body {
        lassign [row tt_cascode 0.6] density gm_id
        set value [dict get [figures [nodes m2_below [expr {$density * $w2}] 0.3 [expr {2 / $gm_id - 1e-4}]]] m2_saturation_mv]
        list [within $value -0.1 0.01] [expr {$value > 0}]
    } -result {within 0}

    # both devices

    # At 6.3 mA M1 and M2 each run between two rows of their tables.
    proc pair {name first second} {
        variable w1
        variable w2
        set current 6.3e-3
        nodes $name $current [expr {[saturation tt [expr {$current / $w1}]] + $first / 1000.0}] \
            [expr {[saturation tt_cascode [expr {$current / $w2}]] + $second / 1000.0}]
    }
    test op-m1-lower {M1 40 mV and M2 160 mV over saturation read as such} -body {
        set figures [figures [pair m1_lower 40 160]]
        list [within [dict get $figures m1_saturation_mv] 40 0.01] [within [dict get $figures m2_saturation_mv] 160 0.01]
    } -result {within within}
    test op-m2-lower {M1 160 mV and M2 40 mV over saturation read as such} -body {
        set figures [figures [pair m2_lower 160 40]]
        list [within [dict get $figures m1_saturation_mv] 160 0.01] [within [dict get $figures m2_saturation_mv] 40 0.01]
    } -result {within within}
    test op-corners {the same nodes read a larger V_DSsat at ss_hot and a smaller one at ff_cold than at tt} -body {
        set folder [pair corners 100 100]
        set tt [figures $folder tt]
        set hot [figures $folder ss_hot]
        set cold [figures $folder ff_cold]
        lmap name {m1_saturation_mv m2_saturation_mv} {
            expr {[dict get $hot $name] < [dict get $tt $name] && [dict get $tt $name] < [dict get $cold $name]}
        }
    } -result {1 1}

    # ends of the tables

    # M1 leaves tt.csv at its lowest density first, and M2 leaves
    # tt_cascode.csv at its highest, since M2 is the narrower.
    test op-density-low {M1 1e-6 over the lowest density of tt.csv passes, and 1e-6 under it fails} -body {
        set lowest [lindex [rows tt] 0 1]
        set inside [nodes low_inside [expr {$lowest * $w1 * (1 + 1e-6)}] 0.3 0.5]
        set outside [nodes low_outside [expr {$lowest * $w1 * (1 - 1e-6)}] 0.3 0.5]
        list [dict exists [figures $inside] m1_saturation_mv] [catch {figures $outside} message] \
            [string match "op: M1: table: * A/m is outside the densities of *tt.csv at L = 0.13 um*" $message]
    } -result {1 1 1}
    test op-density-high {M2 1e-6 under the highest density of tt_cascode.csv passes, and 1e-6 over it fails} -body {
        set highest [lindex [rows tt_cascode] end 1]
        set inside [nodes high_inside [expr {$highest * $w2 * (1 - 1e-6)}] 0.3 0.5]
        set outside [nodes high_outside [expr {$highest * $w2 * (1 + 1e-6)}] 0.3 0.5]
        list [dict exists [figures $inside] m2_saturation_mv] [catch {figures $outside} message] \
            [string match "op: M2: table: * A/m is outside the densities of *tt_cascode.csv at L = 0.13 um*" $message]
    } -result {1 1 1}

    # missing or garbled input

    test op-case-tt {the schematic's node file at tt reads both figures} -body {
        dict keys [figures [case tt]]
    } -result {m1_saturation_mv m2_saturation_mv}
    test op-missing-file {a folder without op_nodes.txt fails} -body {
        set folder [file join [temporaryDirectory] op_no_file]
        file delete -force $folder
        file mkdir $folder
        lysq::op::report $folder tt
    } -returnCodes error -match glob -result {op: no op_nodes.txt in */op_no_file}
    test op-empty-file {an empty op_nodes.txt fails} -body {
        lysq::op::report [case empty] tt
    } -returnCodes error -match glob -result {op: op_nodes.txt in */op_case_empty is empty}
    test op-missing-name {a node file without mid_v fails} -body {
        lysq::op::report [case missing_mid] tt
    } -returnCodes error -result {op: op_nodes.txt gives no mid_v}
    test op-garbled-line {a line without its equals sign fails} -body {
        lysq::op::report [case garbled] tt
    } -returnCodes error -result {op_nodes.txt line 3: 'mid_v 2.901998407e-01' is not 'name = number'}
    test op-unit {a value with a unit fails} -body {
        lysq::op::report [case unit] tt
    } -returnCodes error -result {op_nodes.txt line 3: mid_v is '2.901998407e-01V', not a number}
    test op-nan {a value of nan fails} -body {
        lysq::op::report [case nan] tt
    } -returnCodes error -result {op_nodes.txt line 4: out_v is 'nan', not a number}
    test op-repeated-name {a name given twice fails} -body {
        lysq::op::report [case repeated] tt
    } -returnCodes error -result {op_nodes.txt line 3: src_v is given twice}
    test op-unknown-name {a name the deck does not write fails} -body {
        lysq::op::report [case unknown_name] tt
    } -returnCodes error -result {op_nodes.txt line 7: vdd_v is not one of gate_v, src_v, mid_v, out_v, vb2_v, m1_current_a}
    test op-zero-current {a current of zero fails} -body {
        lysq::op::report [case zero_current] tt
    } -returnCodes error -result {op_nodes.txt: m1_current_a must be above zero, not 0.000000000e+00}
    test op-negative-current {a negative current fails} -body {
        lysq::op::report [case negative_current] tt
    } -returnCodes error -result {op_nodes.txt: m1_current_a must be above zero, not -6.305185537e-03}
    test op-unknown-corner {a corner without a gm/ID table fails} -body {
        lysq::op::report [case tt] nocorner
    } -returnCodes error -match glob -result {op: no gm/ID table for the corner 'nocorner' in */data}
    test op-corner-path {a corner given as a path to an existing table fails} -body {
        lysq::op::report [case tt] ../data/tt
    } -returnCodes error -match glob -result {op: no gm/ID table for the corner '../data/tt' in */data}

    # sizes.json with edits
    proc sizes {name edits} {
        variable sizes_path
        makeFile [replaced sizes.json [slurp $sizes_path] $edits] sizes_$name.json
    }
    test op-sizes-missing {a missing sizes file fails} -body {
        lysq::op::report [case tt] tt [file join [temporaryDirectory] nowhere.json]
    } -returnCodes error -match glob -result {op: no sizes file */nowhere.json}
    test op-sizes-garbled {a sizes file cut short fails} -body {
        set path [makeFile [string range [slurp $sizes_path] 0 299] sizes_cut.json]
        lysq::op::report [case tt] tt $path
    } -returnCodes error -match glob -result {op: */sizes_cut.json is not JSON *}
    test op-sizes-text-width {a width written as text fails} -body {
        regsub {("w"\s*:\s*)([0-9.]+),} [slurp $sizes_path] {\1"\2u",} text
        lysq::op::report [case tt] tt [makeFile $text sizes_text_width.json]
    } -returnCodes error -match glob -result {op: */sizes_text_width.json, m1: w is '*u', not a number}
    test op-sizes-no-m2 {a sizes file without M2 fails} -body {
        lysq::op::report [case tt] tt [sizes no_m2 {{"m2"         :} {"m9"         :}}]
    } -returnCodes error -match glob -result {op: */sizes_no_m2.json has no device m2 in lna_core}

    # the post script

    test op-post-script {the post script prints both figures and exits 0} -body {
        lassign [run env SIGNOFF_DIR=[case tt] SIGNOFF_CORNER=tt tclsh $post] code output
        list $code [regexp {^m1_saturation_mv = -?[0-9.]+\nm2_saturation_mv = -?[0-9.]+$} $output]
    } -result {0 1}
    test op-post-script-garbled {the post script exits 1 on a garbled node file} -body {
        run env SIGNOFF_DIR=[case garbled] SIGNOFF_CORNER=tt tclsh $post
    } -result {1 {op_nodes.txt line 3: 'mid_v 2.901998407e-01' is not 'name = number'}}
    test op-post-script-no-corner {the post script exits 1 without SIGNOFF_CORNER} -body {
        run env -u SIGNOFF_CORNER SIGNOFF_DIR=[case tt] tclsh $post
    } -result {1 {op: SIGNOFF_CORNER is not set}}

    # the schematic against the device's own saturation voltage

    # the bench on the schematic at tt, printing the kit's vdss and vds of
    # the middle segments of M1 and M2 as well
    proc schematic {} {
        set probes {}
        foreach device {m1 m2} {
            foreach parameter {vdss vds} {
                lappend probes "let ${device}_$parameter = @n.xdut.xcore.x${device}_2.nsg13_lv_nmos\[$parameter\]"
            }
        }
        set nodes "print gate_v src_v mid_v out_v vb2_v m1_current_a > op_nodes.txt"
        schematic_deck op tt [list $nodes [join [list $nodes {*}$probes "print m1_vdss m1_vds m2_vdss m2_vds"] \n]]
    }

    # In the run that doc/op_bench.rst gives, M1 read V_DSsat of 172.6 mV
    # from tt.csv against the kit's 178.1 mV, and M2 206.5 mV from
    # tt_cascode.csv against 194.3 mV.
    test op-schematic-vdss {on the schematic at tt each margin lies within 20 mV of V_DS less the kit's vdss} -body {
        set folder [file join [temporaryDirectory] spice_op_schematic]
        set output [lysq::spice::run $folder [schematic]]
        set device [dict create]
        foreach {- name value} [regexp -all -inline -line {^(m[12]_vdss|m[12]_vds) = (\S+)$} $output] {
            dict set device $name [lysq::check::number "op-schematic-vdss" $name $value]
        }
        lassign [run env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt tclsh $post] code text
        if {$code} {
            error "post script: $text"
        }
        set derived [dict create]
        foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
            dict set derived $name $value
        }
        set result [lmap name {m1 m2} {
            within [dict get $derived ${name}_saturation_mv] \
                [expr {1000 * ([dict get $device ${name}_vds] - [dict get $device ${name}_vdss])}] 20
        }]
        file delete -force $folder
        return $result
    } -result {within within}

    # the node files that the cases wrote
    foreach folder [glob -nocomplain -directory [temporaryDirectory] op_*] {
        file delete -force $folder
    }
}
namespace delete op

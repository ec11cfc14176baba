namespace eval lysq::cells {
    namespace import ::lysq::check::*

    # kit and project limits, in um
    variable limit {
        grid 0.005
        mos_finger_min 0.15
        mos_finger_max 5.0
        mos_length_min 0.13
    }

    proc micrometres {where name metres} {
        variable limit
        set nanometres [expr {round($metres * 1e9)}]
        set grid [expr {round([dict get $limit grid] * 1000)}]
        if {$nanometres % $grid} {
            fail "$where: $name of [expr {$nanometres / 1000.0}] um is off the [dict get $limit grid] um grid"
        }
        expr {$nanometres / 1000.0}
    }

    proc transistor {where width finger_width length terminals {model sg13_lv_nmos}} {
        variable limit
        set fingers [expr {$width / $finger_width}]
        if {abs($fingers - round($fingers)) > 1e-6} {
            fail "$where: $width um is not a whole number of $finger_width um fingers"
        }
        set fingers [expr {int(round($fingers))}]
        if {$finger_width > [dict get $limit mos_finger_max] + 1e-9} {
            fail "$where: fingers of $finger_width um are wider than [dict get $limit mos_finger_max] um"
        }
        if {$finger_width < [dict get $limit mos_finger_min] - 1e-9} {
            fail "$where: fingers of $finger_width um are narrower than the kit's [dict get $limit mos_finger_min] um"
        }
        if {$length < [dict get $limit mos_length_min] - 1e-9} {
            fail "$where: length $length um is below the kit's [dict get $limit mos_length_min] um"
        }
        dict create model $model w $width l $length ng $fingers finger_width $finger_width {*}$terminals
    }

    # a kit resistor or capacitor of the sizing on the grid, with its nets
    proc resistor {where resistor terminals} {
        lysq::kit::check_resistor $where [dict get $resistor model] [dict get $resistor w] [dict get $resistor l] [dict get $resistor b]
        dict create model [dict get $resistor model] w [micrometres $where w [dict get $resistor w]] \
            l [micrometres $where l [dict get $resistor l]] b [dict get $resistor b] {*}$terminals
    }

    proc capacitor {where capacitor terminals} {
        lysq::kit::check_capacitor $where cap_cmim [dict get $capacitor w] [dict get $capacitor l]
        set device [dict create model cap_cmim w [micrometres $where w [dict get $capacitor w]] l [micrometres $where l [dict get $capacitor l]]]
        if {[dict exists $capacitor count] && [dict get $capacitor count] > 1} {
            dict set device count [dict get $capacitor count]
        }
        dict merge $device $terminals
    }

    # The designer's geometric entries, checked before the sizing runs.
    proc check {entries} {
        set designer [dict get $entries designer]
        foreach name {dummy_fingers replica_fingers feedback_resistor_bends src_downbond_count} {
            whole designer $name [dict get $designer $name]
        }
        foreach name {m1_finger_width m2_width m2_finger_width m3_width m3_finger_width gate_length feedback_resistor_width load_resistor_width} {
            micrometres designer $name [dict get $designer $name]
        }
        transistor m3 [micrometres designer m3_width [dict get $designer m3_width]] \
            [micrometres designer m3_finger_width [dict get $designer m3_finger_width]] \
            [micrometres designer gate_length [dict get $designer gate_length]] {}
        set finger [micrometres designer m1_finger_width [dict get $designer m1_finger_width]]
        transistor m1 $finger $finger [micrometres designer gate_length [dict get $designer gate_length]] {}
        set m2 [micrometres designer m2_width [dict get $designer m2_width]]
        transistor m2 $m2 [micrometres designer m2_finger_width [dict get $designer m2_finger_width]] \
            [micrometres designer gate_length [dict get $designer gate_length]] {}
        return $entries
    }

    proc Even {value} {
        expr {max(2, 2 * int(round($value / 2.0)))}
    }

    # M1's fingers in the segments of its row, between which MB's single
    # fingers stand so that they share M1's centroid and the spread of its
    # positions. The layout draws each segment as a diffusion run of its
    # own, and the schematic writes each as an instance, because the kit
    # draws a length and a width once an instance.
    proc input_segments {fingers replicas} {
        set total [expr {$fingers + $replicas}]
        set positions {}
        if {$replicas == 1} {
            lappend positions [expr {$total / 2.0}]
        } else {
            set spacing [expr {$total / sqrt($replicas * $replicas - 1)}]
            for {set index 0} {$index < $replicas} {incr index} {
                lappend positions [expr {$total / 2.0 + ($index - ($replicas - 1) / 2.0) * $spacing}]
            }
        }
        set before {}
        set index 0
        foreach position $positions {
            set mirror [expr {$replicas - 1 - $index}]
            if {$index < $mirror} {
                lappend before [expr {2 * int(round(($position - 0.5 - $index) / 2.0))}]
            } elseif {$index == $mirror} {
                lappend before [expr {$fingers / 2}]
            } else {
                lappend before [expr {$fingers - [lindex $before $mirror]}]
            }
            incr index
        }
        set bounds [list 0 {*}$before $fingers]
        set segments {}
        foreach low [lrange $bounds 0 end-1] high [lrange $bounds 1 end] {
            set size [expr {$high - $low}]
            if {$size < 2 || $size % 2} {
                fail "cells: $fingers input fingers do not split into even segments around $replicas replica fingers"
            }
            lappend segments $size
        }
        return $segments
    }

    # the cascode's fingers split like PATTERN, the rest in the middle
    proc like_segments {fingers pattern} {
        set share [tcl::mathop::+ {*}$pattern]
        set segments [lmap size $pattern {Even [expr {$fingers * $size / double($share)}]}]
        set middle [expr {[llength $segments] / 2}]
        lset segments $middle [expr {[lindex $segments $middle] + $fingers - [tcl::mathop::+ {*}$segments]}]
        if {[lindex $segments $middle] < 2} {
            fail "cells: $fingers cascode fingers do not split like $pattern"
        }
        return $segments
    }

    # The cells from the sizing's DESIGN: M1 of the chosen fingers with MB
    # as its replica fingers, the cascodes, and R_f of the chosen length.
    proc size {design} {
        variable limit
        set entries [dict get $design entries]
        set designer [dict get $entries designer]
        set dummy_fingers [whole designer dummy_fingers [dict get $designer dummy_fingers]]
        if {$dummy_fingers < 1} {
            fail "designer: dummy_fingers must be at least 1, not $dummy_fingers"
        }
        foreach name {m1_finger_width m2_width m2_finger_width gate_length} {
            set $name [micrometres designer $name [dict get $designer $name]]
        }
        set m1_design [dict get $design m1]
        set ratio [dict get $m1_design ratio]
        set m1_width [expr {round([dict get $m1_design fingers] * $m1_finger_width * 1000) / 1000.0}]

        # input pair and its bias replica
        set m1 [transistor m1 $m1_width $m1_finger_width $gate_length {d mid g gate s src b vss}]
        set replica [dict get $m1_design replica]
        set input_segments [input_segments [dict get $m1 ng] $replica]
        dict set m1 segments $input_segments
        set replica_width [expr {round($replica * $m1_finger_width * 1000) / 1000.0}]
        set mb [transistor mb $replica_width $m1_finger_width $gate_length {d bias_mid g bias s vss b vss}]
        dict set mb segments [lrepeat $replica 1]
        set dummy [transistor dummy [expr {$dummy_fingers * $m1_finger_width}] $m1_finger_width $gate_length {d vss g vss s vss b vss}]
        dict set dummy count 2

        # The cascode's replica has one finger over each of MB's, each of
        # M2's width over N spread across them, on the grid.
        set m2 [transistor m2 $m2_width $m2_finger_width $gate_length {d out g vb2 s mid b vss}]
        dict set m2 segments [like_segments [dict get $m2 ng] $input_segments]
        set finger [expr {round($m2_width / $ratio / $replica / [dict get $limit grid]) * round([dict get $limit grid] * 1000) / 1000.0}]
        set cascode_width [expr {round($replica * $finger * 1000) / 1000.0}]
        set mb_cascode [transistor mb_cascode $cascode_width $finger $gate_length {d bias g vb2 s bias_mid b vss}]
        dict set mb_cascode segments [lrepeat $replica 1]

        # feedback network
        set r_f [resistor r_f [dict get $design r_f] {plus out minus feedback bulk vss}]
        set c_f [capacitor c_f [dict get $design c_f] {top gate bottom feedback}]

        # load: R_load at the out node, the inductor on vdd
        set load [dict get $design load]
        set inductor [dict get $load inductor]
        set r_load [resistor r_load [dict get $load r_load] {plus out minus load_mid bulk vss}]
        set l_load [dict create model inductor2 w [micrometres l_load w [dict get $inductor w]] \
            space [micrometres l_load space [dict get $inductor s]] diameter [micrometres l_load diameter [dict get $inductor d]] \
            turns [dict get $inductor turns] f0 [dict get $design f0] l0 [format %.6g [dict get $inductor model l0]] plus load_mid minus vdd bulk vss]

        # buffer
        set buffer [dict get $design buffer]
        set m3 [transistor m3 [MicrometresOf $buffer m3 width] [MicrometresOf $buffer m3 finger] $gate_length {d follower_drain g follower_gate s follower_source b vss}]
        set sink_length [micrometres m4 l [dict get $buffer m4 length]]
        set m4 [transistor m4 [MicrometresOf $buffer m4 width] [MicrometresOf $buffer m4 finger] $sink_length {d follower_source g sink_gate s vss b vss}]
        set m5 [transistor m5 [MicrometresOf $buffer m5 width] [MicrometresOf $buffer m5 finger] $sink_length {d sink_gate g sink_gate s vss b vss}]
        set buffer_devices [dict create \
            c_sf [capacitor c_sf [dict get $buffer c_sf] {top out bottom follower_gate}] \
            r_gate [resistor r_gate [dict get $buffer r_gate] {plus vdd_buf minus follower_gate bulk vss}] \
            r_drain [resistor r_drain [dict get $buffer r_drain] {plus vdd_buf minus follower_drain bulk vss}] \
            m3 $m3 m4 $m4 m5 $m5 \
            c_sink [capacitor c_sink [dict get $buffer c_sink] {top sink_gate bottom vss}] \
            c2 [capacitor c2 [dict get $buffer c2] {top follower_source bottom rf_out}]]

        # decoupling of one supply
        set decoupling [dict get $design decoupling]
        set decoupling_devices [dict create \
            c_plain [capacitor c_plain [dict get $decoupling plain] {top supply bottom vss}] \
            r_damping [resistor r_damping [dict get $decoupling damping] {plus supply minus damped bulk vss}] \
            c_damped [capacitor c_damped [dict get $decoupling damped] {top damped bottom vss}]]

        # The bias: iref into the reference diode, the legs of the trim
        # code into the PMOS diode, its outputs to MB's cascode, the Vb2
        # branch and the buffer's sink, and R_B from MB's gate to M1's.
        set bias [dict get $design bias_circuit]
        set nmos [micrometres nmos w [dict get $bias nmos width]]
        set nmos_length [micrometres nmos l [dict get $bias nmos length]]
        set switch [micrometres switch w [dict get $bias switch width]]
        set switch_length [micrometres switch l [dict get $bias switch length]]
        set pmos [micrometres pmos w [dict get $bias pmos_finger width]]
        set pmos_length [micrometres pmos l [dict get $bias pmos_finger length]]
        set diode [dict get $bias diode_units]
        set always [dict get $bias always_on]
        set bias_devices [dict create \
            reference_switch [transistor reference_switch [expr {$diode * $switch}] $switch $switch_length {d iref g vdd s reference_drain b vss}] \
            reference [transistor reference [expr {$diode * $nmos}] $nmos $nmos_length {d reference_drain g iref s vss b vss}] \
            always_switch [transistor always_switch [expr {$always * $switch}] $switch $switch_length {d pmos_gate g vdd s always_drain b vss}] \
            always [transistor always [expr {$always * $nmos}] $nmos $nmos_length {d always_drain g iref s vss b vss}]]
        set bit 0
        foreach units [dict get $bias trim_units] {
            dict set bias_devices switch$bit [transistor switch$bit [expr {$units * $switch}] $switch $switch_length \
                [list d pmos_gate g trim$bit s leg$bit b vss]]
            dict set bias_devices leg$bit [transistor leg$bit [expr {$units * $nmos}] $nmos $nmos_length [list d leg$bit g iref s vss b vss]]
            incr bit
        }
        foreach {name drain} {diode pmos_gate output bias feed vb2 sink sink_gate} {
            dict set bias_devices pmos_$name [transistor pmos_$name [expr {[dict get $bias pmos $name] * $pmos}] $pmos $pmos_length \
                [list d $drain g pmos_gate s vdd b vdd] sg13_lv_pmos]
        }
        set replica [micrometres vb2_replica w [dict get $bias replica_width]]
        set triode [micrometres triode w [dict get $bias triode_width]]
        dict set bias_devices vb2_replica [transistor vb2_replica $replica $replica $gate_length {d vb2 g vb2 s vb2_low b vss}]
        dict set bias_devices triode [transistor triode $triode $triode $gate_length {d vb2_low g vb2 s vss b vss}]
        dict set bias_devices r_bias [resistor r_bias [dict get $bias r_bias] {plus bias minus gate bulk vss}]
        dict set bias_devices c_bias [capacitor c_bias [dict get $bias c_bias] {top bias bottom vss}]
        dict set bias_devices c_vb2 [capacitor c_vb2 [dict get $bias c_vb2] {top vb2 bottom vss}]

        dict create \
            lna_core [dict create \
                ports {gate src out vb2 bias vss} \
                devices [dict create m1 $m1 m2 $m2 mb $mb mb_cascode $mb_cascode dummy $dummy]] \
            lna_feedback [dict create \
                ports {out gate vss} \
                devices [dict create r_f $r_f c_f $c_f]] \
            lna_load [dict create \
                ports {out vdd vss} \
                devices [dict create r_load $r_load l_load $l_load]] \
            lna_buffer [dict create \
                ports {out rf_out vdd_buf sink_gate vss} \
                devices $buffer_devices] \
            lna_decoupling [dict create \
                ports {supply vss} \
                devices $decoupling_devices] \
            lna_bias [dict create \
                ports {iref gate bias vb2 sink_gate trim0 trim1 trim2 trim3 vdd vss} \
                devices $bias_devices] \
            lna_uwb [dict create \
                ports {rf_in src rf_out vdd vdd_buf vss iref trim0 trim1 trim2 trim3} \
                devices [dict create c1 [capacitor c1 [dict get $design c1] {top rf_in bottom gate}]] \
                instances {
                    XCORE {gate src out vb2 bias vss lna_core}
                    XFEEDBACK {out gate vss lna_feedback}
                    XLOAD {out vdd vss lna_load}
                    XBUFFER {out rf_out vdd_buf sink vss lna_buffer}
                    XBIAS {iref gate bias vb2 sink trim0 trim1 trim2 trim3 vdd vss lna_bias}
                    XDECOUPLE {vdd vss lna_decoupling}
                    XDECOUPLE_BUF {vdd_buf vss lna_decoupling}
                }]
    }

    proc MicrometresOf {dictionary args} {
        micrometres [lindex $args 0] [lindex $args end] [dict get $dictionary {*}$args]
    }
}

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

    proc transistor {where width finger_width length terminals} {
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
        dict create model sg13_lv_nmos w $width l $length ng $fingers finger_width $finger_width {*}$terminals
    }

    # The designer's geometric entries, checked before the sizing runs.
    proc check {entries} {
        set designer [dict get $entries designer]
        foreach name {dummy_fingers replica_fingers feedback_resistor_bends src_downbond_count} {
            whole designer $name [dict get $designer $name]
        }
        foreach name {m1_finger_width m2_width m2_finger_width gate_length feedback_resistor_width} {
            micrometres designer $name [dict get $designer $name]
        }
        set finger [micrometres designer m1_finger_width [dict get $designer m1_finger_width]]
        transistor m1 $finger $finger [micrometres designer gate_length [dict get $designer gate_length]] {}
        set m2 [micrometres designer m2_width [dict get $designer m2_width]]
        transistor m2 $m2 [micrometres designer m2_finger_width [dict get $designer m2_finger_width]] \
            [micrometres designer gate_length [dict get $designer gate_length]] {}
        return $entries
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
        set replica_width [expr {round([dict get $m1_design replica] * $m1_finger_width * 1000) / 1000.0}]
        set mb [transistor mb $replica_width $m1_finger_width $gate_length {d bias_mid g bias s vss b vss}]
        set dummy [transistor dummy [expr {$dummy_fingers * $m1_finger_width}] $m1_finger_width $gate_length {d vss g vss s vss b vss}]
        dict set dummy count 2

        # The cascode's replica has one finger over each of MB's, each of
        # M2's width over N spread across them, on the grid.
        set m2 [transistor m2 $m2_width $m2_finger_width $gate_length {d out g vb2 s mid b vss}]
        set replica [dict get $m1_design replica]
        set finger [expr {round($m2_width / $ratio / $replica / [dict get $limit grid]) * round([dict get $limit grid] * 1000) / 1000.0}]
        set cascode_width [expr {round($replica * $finger * 1000) / 1000.0}]
        set mb_cascode [transistor mb_cascode $cascode_width $finger $gate_length {d bias g vb2 s bias_mid b vss}]

        # feedback network
        set resistor [dict get $design r_f]
        set capacitor [dict get $design c_f]
        lysq::kit::check_resistor r_f rppd [dict get $resistor w] [dict get $resistor l] [dict get $resistor b]
        lysq::kit::check_capacitor c_f cap_cmim [dict get $capacitor w] [dict get $capacitor l]
        set r_f [dict create model rppd w [micrometres r_f w [dict get $resistor w]] l [micrometres r_f l [dict get $resistor l]] \
            b [dict get $resistor b] plus out minus feedback bulk vss]
        set c_f [dict create model cap_cmim w [micrometres c_f w [dict get $capacitor w]] l [micrometres c_f l [dict get $capacitor l]] \
            top gate bottom feedback]

        dict create \
            lna_core [dict create \
                ports {gate src out vb2 bias vss} \
                devices [dict create m1 $m1 m2 $m2 mb $mb mb_cascode $mb_cascode dummy $dummy]] \
            lna_feedback [dict create \
                ports {out gate vss} \
                devices [dict create r_f $r_f c_f $c_f]]
    }
}

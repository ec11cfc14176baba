namespace eval lysq::netlist {
    variable instance {
        m1 XM1 m2 XM2 mb XMB mb_cascode XMC dummy XMD r_f XRF c_f XCF c1 XC1
        r_load XRL l_load XL
        c_sf XCSF r_gate XRG r_drain XRDRAIN m3 XM3 m4 XM4 m5 XM5 c_sink XCSK c2 XC2
        c_plain XCP r_damping XRD c_damped XCD
        reference_switch XSR reference XMR always_switch XSA always XMA
        switch0 XS0 leg0 XL0 switch1 XS1 leg1 XL1 switch2 XS2 leg2 XL2 switch3 XS3 leg3 XL3
        pmos_diode XPD pmos_output XPB pmos_feed XPF pmos_sink XPS
        vb2_replica XMV triode XMT r_bias XRB c_bias XCB c_vb2 XCV
    }

    proc micro {value} {
        return "[format %.10g $value]u"
    }

    # A device repeated COUNT times gets an index after its name, since a
    # subcircuit takes no m=, and one drawn as SEGMENTS an index after an
    # underscore.
    proc Labels {prefix device} {
        set count [expr {[dict exists $device count] ? [dict get $device count] : 1}]
        if {[dict exists $device segments]} {
            set count [llength [dict get $device segments]]
            if {$count > 1} {
                set prefix ${prefix}_
            }
        }
        if {$count == 1} {
            return [list $prefix]
        }
        set labels {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend labels $prefix$index
        }
        return $labels
    }

    proc device {name device} {
        variable instance
        if {![dict exists $instance $name]} {
            return -code error "netlist: no instance name for device $name"
        }
        set prefix [dict get $instance $name]
        set lines {}
        set segments [expr {[dict exists $device segments] ? [dict get $device segments] : {}}]
        foreach label [Labels $prefix $device] fingers $segments {
            switch -- [dict get $device model] {
                sg13_lv_nmos - sg13_lv_pmos {
                    if {$fingers ne ""} {
                        set width [expr {round($fingers * [dict get $device finger_width] * 1000) / 1000.0}]
                    } else {
                        set width [dict get $device w]
                        set fingers [dict get $device ng]
                    }
                    lappend lines [format "%s %s %s %s %s %s w=%s l=%s ng=%d" $label \
                        [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] [dict get $device model] \
                        [micro $width] [micro [dict get $device l]] $fingers]
                }
                rppd - rsil - rhigh {
                    lappend lines [format "%s %s %s %s %s w=%s l=%s b=%d" $label \
                        [dict get $device plus] [dict get $device minus] [dict get $device bulk] [dict get $device model] \
                        [micro [dict get $device w]] [micro [dict get $device l]] [dict get $device b]]
                }
                cap_cmim {
                    lappend lines [format "%s %s %s cap_cmim w=%s l=%s" $label \
                        [dict get $device top] [dict get $device bottom] \
                        [micro [dict get $device w]] [micro [dict get $device l]]]
                }
                inductor2 {
                    lappend lines [format "%s %s %s %s inductor2 w=%s s=%s d=%s nr_r=%d f0=%.6g l0=%.6g" $label \
                        [dict get $device plus] [dict get $device minus] [dict get $device bulk] \
                        [micro [dict get $device w]] [micro [dict get $device space]] [micro [dict get $device diameter]] \
                        [dict get $device turns] [dict get $device f0] [dict get $device l0]]
                }
                default {
                    return -code error "netlist: no writer for model [dict get $device model]"
                }
            }
        }
        return $lines
    }

    proc subcircuit {cell sizes source} {
        set body [dict get $sizes $cell]
        set lines [list "* $cell, written by bin/lysq netlist from $source"]
        lappend lines ".subckt $cell [join [dict get $body ports]]"
        dict for {name device} [dict get $body devices] {
            lappend lines {*}[device $name $device]
        }
        if {[dict exists $body instances]} {
            dict for {name connection} [dict get $body instances] {
                lappend lines "$name [join $connection]"
            }
        }
        lappend lines ".ends $cell"
        return "[join $lines \n]\n"
    }

    proc write {sizes source folder} {
        set written {}
        foreach cell [dict keys $sizes] {
            lappend written [lysq::report::save [file join $folder $cell.spice] [subcircuit $cell $sizes $source]]
        }
        return $written
    }
}

namespace eval lysq::netlist {
    variable instance {m1 XM1 m2 XM2 mb XMB mb_cascode XMC dummy XMD r_f XRF c_f XCF}

    proc micro {value} {
        return "[format %.10g $value]u"
    }

    proc device {name device} {
        variable instance
        set prefix [dict get $instance $name]
        switch -- [dict get $device model] {
            sg13_lv_nmos {
                set count [expr {[dict exists $device count] ? [dict get $device count] : 1}]
                set lines {}
                for {set index 1} {$index <= $count} {incr index} {
                    set label [expr {$count > 1 ? "$prefix$index" : $prefix}]
                    lappend lines [format "%s %s %s %s %s sg13_lv_nmos w=%s l=%s ng=%d" $label \
                        [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b] \
                        [micro [dict get $device w]] [micro [dict get $device l]] [dict get $device ng]]
                }
                return $lines
            }
            rppd {
                return [list [format "%s %s %s %s rppd w=%s l=%s b=%d" $prefix \
                    [dict get $device plus] [dict get $device minus] [dict get $device bulk] \
                    [micro [dict get $device w]] [micro [dict get $device l]] [dict get $device b]]]
            }
            cap_cmim {
                return [list [format "%s %s %s cap_cmim w=%s l=%s" $prefix \
                    [dict get $device top] [dict get $device bottom] \
                    [micro [dict get $device w]] [micro [dict get $device l]]]]
            }
        }
        return -code error "netlist: no writer for model [dict get $device model]"
    }

    proc subcircuit {cell sizes source} {
        set body [dict get $sizes $cell]
        set lines [list "* $cell, written by bin/lysq netlist from $source" \
            ".subckt $cell [join [dict get $body ports]]"]
        dict for {name device} [dict get $body devices] {
            lappend lines {*}[device $name $device]
        }
        lappend lines ".ends $cell"
        return "[join $lines \n]\n"
    }

    # The block as far as it is built: the gain core and the feedback. The
    # load, bias, buffer and decoupling come with their own cells.
    proc block {source} {
        join [list \
            "* lna_uwb, written by bin/lysq netlist from $source" \
            ".subckt lna_uwb rf_in src rf_out vdd vdd_buf vss iref trim0 trim1 trim2 trim3" \
            "XCORE gate src out vb2 bias vss lna_core" \
            "XFEEDBACK out gate vss lna_feedback" \
            ".ends lna_uwb" \
            ""] \n
    }

    proc write {sizes source folder} {
        set written {}
        foreach cell [dict keys $sizes] {
            lappend written [lysq::report::save [file join $folder $cell.spice] [subcircuit $cell $sizes $source]]
        }
        lappend written [lysq::report::save [file join $folder lna_uwb.spice] [block $source]]
        return $written
    }
}

namespace eval lysq::spec {
    namespace import ::lysq::check::*

    variable required {
        spec {band_low band_high source_resistance supply core_current}
        designer {
            m1_finger_width m2_width m2_finger_width gate_length
            replica_fingers dummy_fingers
            feedback_resistor_width feedback_resistor_bends
            feedback_capacitor_width feedback_capacitor_length
            dc_block_capacitance
            gain_target load_resistor_width load_inductor_diameter
            buffer_current m3_width m3_finger_width decoupling_capacitance
            src_downbond_count src_downbond_length src_downbond_pitch
        }
    }

    # The file is Tcl, run in a safe interpreter that knows only the two
    # entry commands, so a spec can hold comments and expressions but no I/O.
    proc read {path} {
        variable required
        if {![file isfile $path]} {
            fail "spec: no file $path"
        }
        set channel [open $path r]
        set text [::read $channel]
        close $channel

        set interpreter [interp create -safe]
        set entries [dict create spec {} designer {}]
        foreach kind {spec designer} {
            interp alias $interpreter $kind {} ::lysq::spec::Enter $kind
        }
        set ::lysq::spec::collected $entries
        set failed [catch {$interpreter eval $text} message options]
        interp delete $interpreter
        set entries $::lysq::spec::collected
        if {$failed} {
            set line [expr {[dict exists $options -errorline] ? [dict get $options -errorline] : "?"}]
            fail "spec: $path line $line: $message"
        }

        foreach kind {spec designer} {
            set missing {}
            foreach name [dict get $required $kind] {
                if {![dict exists $entries $kind $name]} {
                    lappend missing $name
                }
            }
            if {[llength $missing]} {
                fail "spec: $path lacks the $kind [expr {[llength $missing] > 1 ? "entries" : "entry"}] [join $missing {, }]"
            }
        }

        set spec [dict get $entries spec]
        if {[dict get $spec band_low] >= [dict get $spec band_high]} {
            fail "spec: $path gives band_low [dict get $spec band_low] Hz, not below band_high [dict get $spec band_high] Hz"
        }
        dict set entries path $path
        return $entries
    }

    variable collected {}

    proc Enter {kind name value} {
        variable required
        variable collected
        if {$name ni [dict get $required $kind]} {
            fail "unknown $kind entry '$name'"
        }
        if {[dict exists $collected $kind $name]} {
            fail "$kind entry '$name' is given twice"
        }
        if {$kind eq "designer" && $name eq "feedback_resistor_bends"} {
            nonnegative $kind $name $value
        } else {
            positive $kind $name $value
        }
        dict set collected $kind $name $value
        return
    }
}

namespace eval lysq::spec {
    variable processes {tt ss ff}
    variable passive_corners {typ wcs bcs}

    # The tables of one name in the specification's limits file, as a list
    # of their first line's number and their keys. Only simple key = value
    # lines and one-level inline tables are read, and any other line inside
    # such a table stops Lysq.
    proc Tables {path name} {
        if {![file isfile $path]} {
            fail "limits: no file $path"
        }
        set channel [open $path r]
        set lines [split [::read $channel] \n]
        close $channel

        set tables {}
        set inside 0
        set number 0
        foreach line $lines {
            incr number
            # a comment outside quotes
            regexp {^((?:[^"#]|"[^"]*")*)} $line -> line
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                if {$inside} {
                    lappend tables $start $current
                }
                set inside [expr {[string map {" " ""} $line] eq "\[\[$name\]\]"}]
                set start $number
                set current [dict create]
                continue
            }
            if {!$inside} {
                continue
            }
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*\{(.*)\}$} $line -> key inline]} {
                set value [Inline $path $number $inline]
            } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?:"([^"]*)"|([^"\s]+))$} $line -> key text plain]} {
                set value [expr {$text ne "" ? $text : $plain}]
            } else {
                fail "limits: $path line $number: cannot read '$line'"
            }
            if {[dict exists $current $key]} {
                fail "limits: $path line $number: $key is given twice in one $name"
            }
            dict set current $key $value
        }
        if {$inside} {
            lappend tables $start $current
        }
        return $tables
    }

    # An inline table of simple key = value pairs, as a dict.
    proc Inline {path number text} {
        set pairs [dict create]
        if {[string trim $text] eq ""} {
            return $pairs
        }
        foreach pair [split $text ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?:"([^"]*)"|([^",\s{}]+))\s*$} $pair -> key text value]} {
                fail "limits: $path line $number: cannot read '[string trim $pair]' in an inline table"
            }
            if {[dict exists $pairs $key]} {
                fail "limits: $path line $number: $key is given twice in one inline table"
            }
            dict set pairs $key [expr {$text ne "" ? $text : $value}]
        }
        return $pairs
    }

    # The limit of the [[spec]] row NAME, its max or its min as BOUND.
    proc limit {path name bound} {
        foreach {start row} [Tables $path spec] {
            if {[dict exists $row name] && [dict get $row name] eq $name} {
                if {![dict exists $row $bound]} {
                    fail "limits: $path line $start: the row $name has no $bound"
                }
                return [number "limits: $path line $start" "$name $bound" [dict get $row $bound]]
            }
        }
        fail "limits: $path has no row $name"
    }

    # The [[corner]] tables of the specification's limits file. Only the
    # keys that Lysq needs are checked.
    proc corners {path} {
        variable processes
        variable passive_corners
        set corners {}
        set starts {}
        foreach {start corner} [Tables $path corner] {
            lappend corners [dict merge {res typ cap typ} $corner]
            lappend starts $start
        }

        set names {}
        foreach corner $corners start $starts {
            set where "limits: $path line $start"
            foreach key {name process temp} {
                if {![dict exists $corner $key]} {
                    fail "$where: the corner has no $key"
                }
            }
            if {[dict get $corner process] ni $processes} {
                fail "$where: process '[dict get $corner process]' is not one of [join $processes {, }]"
            }
            foreach key {res cap} {
                if {[dict get $corner $key] ni $passive_corners} {
                    fail "$where: $key '[dict get $corner $key]' is not one of [join $passive_corners {, }]"
                }
            }
            number $where temp [dict get $corner temp]
            if {[dict exists $corner params]} {
                dict for {key value} [dict get $corner params] {
                    number $where "params $key" $value
                }
            }
            if {![regexp {^[A-Za-z0-9_]+$} [dict get $corner name]]} {
                fail "$where: corner name '[dict get $corner name]' is not a word"
            }
            if {[dict get $corner name] in $names} {
                fail "$where: corner [dict get $corner name] is given twice"
            }
            lappend names [dict get $corner name]
        }
        if {![llength $corners]} {
            fail "limits: $path has no \[\[corner\]\] table"
        }
        return $corners
    }
}

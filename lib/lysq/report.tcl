namespace eval lysq::report {
    variable order {model w l ng finger_width count d g s b plus minus bulk top bottom}

    proc json_value {key value} {
        if {$key in {model d g s b plus minus top bottom bulk} && ![string is double -strict $value]} {
            return [json::write string $value]
        }
        return $value
    }

    proc device_json {device} {
        variable order
        set pairs {}
        foreach key $order {
            if {[dict exists $device $key]} {
                lappend pairs $key [json_value $key [dict get $device $key]]
            }
        }
        json::write object {*}$pairs
    }

    proc sizes_json {sizes source} {
        set cells {}
        dict for {cell body} $sizes {
            set devices {}
            dict for {name device} [dict get $body devices] {
                lappend devices $name [device_json $device]
            }
            set ports [json::write array {*}[lmap port [dict get $body ports] {json::write string $port}]]
            lappend cells $cell [json::write object ports $ports devices [json::write object {*}$devices]]
        }
        json::write indented 1
        json::write aligned 0
        set units [json::write object w [json::write string um] l [json::write string um] finger_width [json::write string um]]
        return "[json::write object \
            design [json::write string lna_uwb] \
            generator [json::write string "bin/lysq size $source"] \
            units $units \
            cells [json::write object {*}$cells]]\n"
    }

    proc table {sizes} {
        set lines [list [format "%-13s %-12s %-13s %10s %8s %5s %9s  %s" cell device model "w (um)" "l (um)" ng "fw (um)" nets]]
        dict for {cell body} $sizes {
            dict for {name device} [dict get $body devices] {
                set nets {}
                foreach key {d g s b plus minus top bottom bulk} {
                    if {[dict exists $device $key]} {
                        lappend nets $key=[dict get $device $key]
                    }
                }
                set fingers [expr {[dict exists $device ng] ? [dict get $device ng] : "-"}]
                set finger [expr {[dict exists $device finger_width] ? [dict get $device finger_width] : "-"}]
                if {[dict exists $device count]} {
                    set name "$name x[dict get $device count]"
                }
                lappend lines [format "%-13s %-12s %-13s %10s %8s %5s %9s  %s" $cell $name [dict get $device model] \
                    [dict get $device w] [dict get $device l] $fingers $finger [join $nets]]
            }
        }
        join $lines \n
    }

    proc save {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }
}

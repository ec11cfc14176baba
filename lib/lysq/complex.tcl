namespace eval lysq::complex {

    # Complex numbers as {re im} pairs.
    proc add {args} {
        set re 0.0
        set im 0.0
        foreach value $args {
            set re [expr {$re + [lindex $value 0]}]
            set im [expr {$im + [lindex $value 1]}]
        }
        list $re $im
    }

    proc times {a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
    }

    proc inverse {a} {
        lassign $a re im
        set magnitude [expr {$re ** 2 + $im ** 2}]
        list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]
    }

    proc parallel {args} {
        inverse [add {*}[lmap value $args {inverse $value}]]
    }
}

set default [file join [file dirname $here] designs lna_uwb spec.tcl]
source [file join $here cases spec_variants.tcl]

# A variant of the design's spec, written to the temporary folder, with
# the edits of spec_variants.tcl or those given.
proc variant {name args} {
    global default variants
    set channel [open $default]
    set lines [split [read $channel] \n]
    close $channel
    set edits [expr {[llength $args] ? [lindex $args 0] : [dict get $variants $name]}]
    while {[llength $edits]} {
        set edits [lassign $edits action argument]
        switch -- $action {
            set {
                set edits [lassign $edits value]
                set lines [lmap line $lines {
                    expr {[regexp "^(spec|designer) $argument " $line -> kind] ? "$kind $argument $value" : $line}
                }]
            }
            drop {
                set lines [lsearch -all -inline -not -regexp $lines "^(spec|designer) $argument "]
            }
            append {
                lappend lines $argument
            }
        }
    }
    makeFile [join $lines \n] $name.tcl
}


proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# TEXT with each FROM TO pair of EDITS replaced. An edit that finds nothing
# stops, naming LABEL.
proc replaced {label text edits} {
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "$label: '$from' not found"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# The bench at PATH from its MARKER line down, under TITLE and NETWORK,
# with each FROM TO pair of EDITS replaced.
proc bench_deck {path marker title network edits} {
    set text [slurp $path]
    set name [file tail $path]
    set found [string first "\n$marker\n" "\n$text"]
    if {$found < 0} {
        error "$name: no '$marker' line"
    }
    replaced $name "$title\n\n$network\n\n[string range $text $found end]" $edits
}

# a value within a relative tolerance of the wanted one
proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance * abs($wanted)}
}

# exit status and output of a command, without Tcl's own trailer
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    list $code $output
}

# Runs one ngspice deck through Lysq's own runner in a fresh folder and
# returns every "name = number" line it printed as a dict. An ngspice
# error, a failed measure or a deck that prints nothing fails the test, and
# its folder stays for a look.
proc ngspice {name deck} {
    set folder [file join [tcltest::temporaryDirectory] spice_$name]
    set output [lysq::spice::run $folder $deck]

    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^\s*(\w+)\s+=\s+(\S+)\s*$} $output] {
        if {[string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    if {![dict size $figures]} {
        error "ngspice $name: no figures printed (see $folder)"
    }
    file delete -force $folder
    return $figures
}

# A load of R and L alone: the inductor's resistances and capacitances,
# the supply's bond wire and decoupling, and the follower's coupling
# capacitor are each 1e-30 of their unit, so that they add nothing.
proc ideal_load {resistance inductance} {
    set nothing 1e-30
    set device [dict create gm 0.0 gds 0.0 gmb 0.0]
    foreach pair {gg gd gs dg dd ds sg sd ss} {
        dict set device c_$pair 0.0
    }
    dict create key [lysq::load::key] temperature 27 r_load $resistance \
        inductor [dict create l $inductance r 0.0 rx $nothing lx $nothing cp $nothing cox $nothing csi $nothing rsi 1.0] \
        supply [dict create wire_inductance $nothing wire_resistance 0.0 plain $nothing damped $nothing damping 1.0] \
        follower [dict create m3 $device m4 $device c_sf $nothing c2 $nothing r_gate 1e6 r_drain $nothing pad $nothing \
            wire_inductance $nothing wire_resistance 0.0 termination 50.0]
}

# The default design, sized once for all the test files that read it,
# since a sizing costs some seconds.
proc sized {} {
    if {![info exists ::default_design]} {
        set ::default_design [lysq::sizing::design [lysq::spec::read $::default]]
    }
    return $::default_design
}

# The bench at BENCH on the committed schematic at the corner NAME, under
# the header that signoff writes, with each FROM TO pair of EDITS replaced.
proc schematic_deck {bench name edits} {
    set corner [lysq::sizing::corner $name]
    set lines [list "$bench bench of the schematic at $name" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
    dict for {parameter value} [dict get $corner params] {
        lappend lines ".param $parameter=$value"
    }
    lappend lines ".include [file join $::lysq::root models package.spice]" \
        ".include [file join $::lysq::root models inductor2.lib]" \
        ".include [file join $::lysq::root models trim_register.lib]"
    foreach cell {lna_core lna_feedback lna_load lna_buffer lna_decoupling lna_bias lna_uwb} {
        lappend lines ".include [file join $::lysq::root netlist $cell.spice]"
    }
    set body [slurp [file join $::lysq::root benches $bench.sp]]
    set body [string range $body [string first \n $body] end]
    replaced $bench.sp "[join $lines \n]\n$body" $edits
}

# the limits file FROM written to TO with its corners in reverse order
proc reverse_corners {from to} {
    set text [slurp $from]
    set start [string first {[[corner]]} $text]
    set end [string first {[[spec]]} $text]
    if {$start < 0 || $end < $start} {
        error "reverse_corners: $from has no corners before its rows"
    }
    set blocks {}
    foreach block [lrange [split [string map [list {[[corner]]} \x01] [string range $text $start $end-1]] \x01] 1 end] {
        lappend blocks "\[\[corner\]\][string trimright $block]\n\n"
    }
    set channel [open $to w]
    puts -nonewline $channel "[string range $text 0 $start-1][join [lreverse $blocks] {}][string range $text $end end]"
    close $channel
}

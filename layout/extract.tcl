crashbackups stop
drc off

proc stop {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        stop "$path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc extract_cell {} {
    foreach key {EXTRACT_CELL EXTRACT_GDS EXTRACT_INDUCTORS EXTRACT_SCHEMATIC EXTRACT_OUT} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            stop "set $key"
        }
    }
    set cell $::env(EXTRACT_CELL)
    set out $::env(EXTRACT_OUT)

    # ports and inductor2 instances of the schematic
    set ports {}
    set schematic_inductors {}
    foreach line [split [slurp $::env(EXTRACT_SCHEMATIC)] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> names]} {
            set ports $names
        } elseif {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+inductor2\s+(.*)$} $line -> la lb sub parameters]} {
            lappend schematic_inductors [list $la $lb $sub $parameters]
        }
    }
    if {![llength $ports]} {
        stop "$::env(EXTRACT_SCHEMATIC) holds no .subckt $cell"
    }

    # the inductors that strip_spiral.py removed
    set drawn_inductors {}
    foreach line [split [slurp $::env(EXTRACT_INDUCTORS)] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp {^inductor2 la (\S+) (\S+) lb (\S+) (\S+) w (\S+) s (\S+) d (\S+) nr_r (\d+)$} $line -> ax ay bx by w s d turns]} {
            stop "$::env(EXTRACT_INDUCTORS): cannot read '$line'"
        }
        lappend drawn_inductors [list $ax $ay $bx $by $w $s $d $turns]
    }
    if {[llength $drawn_inductors] != [llength $schematic_inductors]} {
        stop "the layout of $cell holds [llength $drawn_inductors] inductor2 and its schematic [llength $schematic_inductors]"
    }

    if {[catch {gds read $::env(EXTRACT_GDS)} message]} {
        stop "cannot read $::env(EXTRACT_GDS): $message"
    }
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        stop "$::env(EXTRACT_GDS) holds no cell $cell"
    }
    load $cell
    select top cell
    expand

    # every port in the schematic's order
    set index 0
    foreach name $ports {
        incr index
        findlabel $name
        port make $index
    }

    # capacitance only, every capacitor kept
    extract do local
    extract no resistance
    extract all
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice hierarchy off
    set raw $out.magic
    ext2spice -o $raw

    # Each drawn inductor2 goes back between the nets at its lead pins, with the schematic's
    # instance of the same geometry giving the model's parameters and the substrate net.
    set scale [cif scale out]
    set lines {}
    foreach drawn $drawn_inductors {
        lassign $drawn ax ay bx by w s d turns
        set nets {}
        foreach {x y} [list $ax $ay $bx $by] {
            box position [expr {round($x / $scale)}]i [expr {round($y / $scale)}]i
            box size 1i 1i
            select clear
            select area metal6
            if {[catch {getnode} node] || [llength $node] != 1} {
                stop "no TopMetal1 lead at the inductor2 pin ($x, $y) um"
            }
            lappend nets [lindex $node 0]
        }
        set match ""
        foreach instance $schematic_inductors {
            lassign $instance la lb sub parameters
            set values [dict create]
            foreach pair $parameters {
                lassign [split $pair =] key value
                dict set values $key [string trimright $value u]
            }
            if {[dict exists $values w] && abs([dict get $values w] - $w) < 1e-3 && abs([dict get $values s] - $s) < 1e-3
                    && abs([dict get $values d] - $d) < 1e-3 && [dict get $values nr_r] == $turns} {
                set match $instance
                break
            }
        }
        if {$match eq ""} {
            stop "the inductor2 of w $w, s $s, d $d and $turns turns is not in the schematic of $cell"
        }
        lassign $match la lb sub parameters
        if {$sub ni $ports} {
            stop "the inductor2's substrate net $sub is no port of $cell"
        }
        lappend lines "XL[llength $lines] [lindex $nets 0] [lindex $nets 1] $sub inductor2 $parameters"
    }

    # findlabel leaves the box where it was when a label is missing, so the ports are checked on the netlist
    set text [slurp $raw]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> written_ports] || $written_ports ne $ports} {
        stop "Magic wrote the ports of $cell as '[expr {[info exists written_ports] ? $written_ports : {}}]', not the schematic's '$ports'"
    }

    # pre_layout=0 on every kit MOS, since the model's default adds its own estimate of the layout
    set written {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.ends} $line]} {
            lappend written {*}$lines
        }
        if {[regexp {^X\S*\s.*\ssg13_(lv|hv)_(nmos|pmos)\s} $line]} {
            append line " pre_layout=0"
        }
        lappend written $line
    }
    set channel [open $out w]
    puts $channel [join $written \n]
    close $channel
    file delete $raw
    puts "extract.tcl: wrote $out with [llength $lines] inductor2"
}

# An error that Magic would print and then wait on its prompt stops the run instead.
if {[catch extract_cell message]} {
    stop $message
}
quit -noprompt

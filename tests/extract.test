namespace eval extract {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]
    set magicrc [file join $kit magic ihp-sg13g2.magicrc]

    proc klayout {script args} {
        variable kit
        set defines {}
        foreach {key value} $args {
            lappend defines -rd $key=$value
        }
        ::run env KLAYOUT_PATH=[file join $kit klayout] klayout -zz -r $script {*}$defines
    }

    # runs layout/extract.tcl in FOLDER on the stripped GDS and inductor list there
    proc magic {folder cell schematic} {
        variable root
        variable magicrc
        set here [pwd]
        cd $folder
        try {
            ::run env EXTRACT_CELL=$cell EXTRACT_GDS=stripped.gds EXTRACT_INDUCTORS=inductors \
                EXTRACT_SCHEMATIC=$schematic EXTRACT_OUT=[file join $folder $cell.spice] \
                magic -dnull -noconsole -rcfile $magicrc [file join $root layout extract.tcl] < /dev/null
        } finally {
            cd $here
        }
    }

    proc messages {output} {
        join [regexp -all -inline -line {^extract\.tcl: .*$} $output] \n
    }

    # the committed sizes drawn once, lna_load stripped once
    set gds [file join [temporaryDirectory] extract_gds]
    lassign [klayout [file join $root layout lna_uwb.py] sizes [file join $root designs lna_uwb sizes.json] out $gds] drawn drawn_output
    set work [file join [temporaryDirectory] extract_load]
    file delete -force $work
    file mkdir $work
    lassign [klayout [file join $root layout strip_spiral.py] gds [file join $gds lna_load.gds] \
        out [file join $work stripped.gds] inductors [file join $work inductors]] stripped strip_output
    set schematic [file join $root netlist lna_load.spice]
    lassign [magic $work lna_load $schematic] extracted extract_output

    test strip-load {the spiral is taken out whole and its leads' pins listed} -body {
        list $drawn $stripped [string trim [::slurp [file join $work inductors]]]
    } -result {0 0 {inductor2 la -16.1750 0.0000 lb 16.1750 0.0000 w 5.5 s 2.1 d 100.22 nr_r 4}}

    test extract-load {the netlist declares the schematic's ports and puts inductor2 back between R_load's far end and vdd} -body {
        set lines [split [::slurp [file join $work lna_load.spice]] \n]
        set subckt [lsearch -inline -regexp $lines {^\.subckt }]
        set resistor [lsearch -inline -regexp $lines { rppd }]
        set inductors [lsearch -all -inline -regexp $lines { inductor2 }]
        set far [lsearch -inline -not -exact [lrange $resistor 1 2] out]
        lassign [lindex $inductors 0] name la lb sub model
        list $extracted $subckt [llength $inductors] [expr {$la eq $far}] $lb $sub $model [lrange [lindex $inductors 0] 5 end] \
            [expr {$la ne $lb}] [messages $extract_output]
    } -result [list 0 {.subckt lna_load out vdd vss} 1 1 vdd vss inductor2 {w=5.5u s=2.1u d=100.22u nr_r=4 f0=3.937e+09 l0=3.07376e-09} 1 \
        "extract.tcl: wrote [file join $work lna_load.spice] with 1 inductor2"]

    # a cell without an inductor: every kit MOS gets pre_layout=0
    test extract-buffer {each transistor of lna_buffer is written with pre_layout=0} -body {
        set folder [file join [temporaryDirectory] extract_buffer]
        file delete -force $folder
        file mkdir $folder
        klayout [file join $root layout strip_spiral.py] gds [file join $gds lna_buffer.gds] \
            out [file join $folder stripped.gds] inductors [file join $folder inductors]
        lassign [magic $folder lna_buffer [file join $root netlist lna_buffer.spice]] code output
        set devices [regexp -all -inline -line {^X\S* .* sg13_lv_nmos .*$} [::slurp [file join $folder lna_buffer.spice]]]
        list $code [expr {[llength $devices] > 0}] [llength [lsearch -all -not -regexp $devices { pre_layout=0$}]]
    } -result {0 1 0}

    # inputs that must stop the extraction
    proc broken {name schematic_text inductors_text} {
        variable work
        set folder [file join [temporaryDirectory] extract_$name]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $work stripped.gds] $folder
        set channel [open [file join $folder inductors] w]
        puts -nonewline $channel $inductors_text
        close $channel
        set schematic [file join $folder schematic.spice]
        set channel [open $schematic w]
        puts $channel $schematic_text
        close $channel
        lassign [magic $folder lna_load $schematic] code output
        list $code [messages $output] [file exists [file join $folder lna_load.spice]]
    }
    set listed [::slurp [file join $work inductors]]
    set written [::slurp $schematic]

    test extract-no-subckt {a schematic without the cell stops} -body {
        broken no_subckt [string map {".subckt lna_load" ".subckt lna_other"} $written] $listed
    } -match glob -result {1 {extract.tcl: *schematic.spice holds no .subckt lna_load} 0}

    test extract-other-geometry {an inductor2 that the schematic does not hold stops} -body {
        broken other_geometry [string map {d=100.22u d=120u} $written] $listed
    } -result {1 {extract.tcl: the inductor2 of w 5.5, s 2.1, d 100.22 and 4 turns is not in the schematic of lna_load} 0}

    test extract-unlabelled-port {a port without its label stops} -body {
        broken unlabelled [string map {"lna_load out vdd vss" "lna_load out vdd vss bulk"} $written] $listed
    } -result {1 {extract.tcl: Magic wrote the ports of lna_load as 'out vdd vss', not the schematic's 'out vdd vss bulk'} 0}

    test extract-garbled-list {an unreadable line of the inductor list stops} -body {
        broken garbled $written "inductor2 la -16.1750 0.0000 lb\n"
    } -result {1 {extract.tcl: inductors: cannot read 'inductor2 la -16.1750 0.0000 lb'} 0}

    test extract-count {a layout and a schematic with different counts of inductor2 stop} -body {
        broken count $written ""
    } -result {1 {extract.tcl: the layout of lna_load holds 0 inductor2 and its schematic 1} 0}

    test strip-missing {a missing GDS stops the strip and writes nothing} -body {
        set out [file join [temporaryDirectory] strip_missing.gds]
        lassign [klayout [file join $root layout strip_spiral.py] gds [file join [temporaryDirectory] nowhere.gds] \
            out $out inductors [file join [temporaryDirectory] strip_missing.list]] code output
        list $code [string match {strip_spiral.py: *nowhere.gds not found} $output] [file exists $out]
    } -result {1 1 0}

    # The model's shunt capacitance, the plate under the winding, against Magic's capacitance of the
    # design's spiral drawn as its metals alone (the plan's check, within 30 %).
    test spiral-capacitance {the inductor2 model's plate capacitance lies within 30 % of Magic's for the metals alone} -body {
        set folder [file join [temporaryDirectory] extract_spiral]
        file delete -force $folder
        file mkdir $folder
        klayout [file join [testsDirectory] spiral_metals.py] w 5.5 s 2.1 d 100.22 turns 4 out [file join $folder metals.gds]
        set script [file join $folder metals.tcl]
        set channel [open $script w]
        puts $channel [join {
            "crashbackups stop" "drc off" "gds read metals.gds" "load spiral" "extract do local" "extract no resistance"
            "extract all" "ext2spice cthresh 0" "ext2spice -o metals.spice" "quit -noprompt"
        } \n]
        close $channel
        set here [pwd]
        cd $folder
        try {
            ::run magic -dnull -noconsole -rcfile $magicrc $script < /dev/null
        } finally {
            cd $here
        }
        set total 0.0
        foreach {- value unit} [regexp -all -inline -line {^C\S* \S+ \S+ ([0-9.e+-]+)([fp]?)} [::slurp [file join $folder metals.spice]]] {
            set total [expr {$total + $value * ($unit eq "p" ? 1e-12 : $unit eq "f" ? 1e-15 : 1.0)}]
        }
        set plate [expr {2 * [dict get [lysq::inductor::model 5.5e-6 2.1e-6 100.22e-6 4 3.937e9] cox]}]
        set ratio [expr {$plate / $total}]
        expr {$total > 0 && abs($ratio - 1) <= 0.3 ? "within" : [format "model %.1f fF, Magic %.1f fF" [expr {$plate * 1e15}] [expr {$total * 1e15}]]}
    } -result within

    file delete -force $gds $work {*}[glob -nocomplain -directory [temporaryDirectory] extract_*]
}
namespace delete extract

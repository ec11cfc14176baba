#!/bin/sh
set -eu
study=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$study/../../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
run=$root/build/studies/inductor_check
rm -rf "$run"
mkdir -p "$run"

# The three geometries drawn by the kit's PCell, their L by the model's
# terms and by Greenhouse's sum on the drawn centre lines, and the strip's
# AC resistance factor by the filament solution against Yue and Wong's.
tclsh <<TCL
lappend auto_path [file join "$root" lib]
package require lysq

# the same w, s and d at one, three and five turns
set w 7e-6
set s 2.1e-6
set d 146.74e-6
set f0 3.937e9
puts "L in nH: turns, modified Wheeler, leads, their sum, the model's l0, the model at 1 GHz, Greenhouse on the drawn spiral (self, parallel pairs, inclined pairs), the model at 1 GHz over Greenhouse, drawn and modelled length in um"
foreach turns {1 3 5} {
    set geometry [lysq::inductor::geometry \$w \$s \$d \$turns]
    set wheeler [lysq::inductor::wheeler [dict get \$geometry inner] [dict get \$geometry outer] \$turns]
    set leads [lysq::inductor::leads \$geometry]
    set model [lysq::inductor::model \$w \$s \$d \$turns \$f0]
    set at_1ghz [lysq::inductor::effective \$model 1e9]
    set path [file join "$run" turns\$turns.txt]
    lysq::spiral::draw \$w \$s \$d \$turns \$path
    set segments [lysq::spiral::segments [lysq::spiral::shapes \$path] [expr {\$w * 1e6}]]
    set sum [lysq::greenhouse::inductance \$segments]
    set length 0
    foreach segment \$segments {
        set length [expr {\$length + hypot([dict get \$segment x2] - [dict get \$segment x1], [dict get \$segment y2] - [dict get \$segment y1])}]
    }
    puts [format "%d  %.4f  %.4f  %.4f  %.4f  %.4f  %.4f (%.4f, %.4f, %.4f)  %.3f  %.1f %.1f" \$turns \
        [expr {\$wheeler * 1e9}] [expr {\$leads * 1e9}] [expr {(\$wheeler + \$leads) * 1e9}] [expr {[dict get \$model l0] * 1e9}] [expr {\$at_1ghz * 1e9}] \
        [expr {[dict get \$sum total] * 1e9}] [expr {[dict get \$sum self] * 1e9}] [expr {[dict get \$sum parallel] * 1e9}] \
        [expr {[dict get \$sum inclined] * 1e9}] [expr {\$at_1ghz / [dict get \$sum total]}] \
        [expr {\$length * 1e6}] [expr {([dict get \$geometry winding] + 2 * [dict get \$geometry lead_length]) * 1e6}]]
}

# Closed concentric octagons on the winding's centre lines, which is what
# the modified Wheeler formula describes, without crossings, gaps or leads.
puts ""
puts "closed octagons: turns, Greenhouse, modified Wheeler, Wheeler over Greenhouse"
foreach turns {1 3 5} {
    set geometry [lysq::inductor::geometry \$w \$s \$d \$turns]
    set wheeler [lysq::inductor::wheeler [dict get \$geometry inner] [dict get \$geometry outer] \$turns]
    set sum [expr {[lysq::inductor::inductance \$geometry] - [lysq::inductor::leads \$geometry]}]
    puts [format "%d  %.4f  %.4f  %.3f" \$turns [expr {\$sum * 1e9}] [expr {\$wheeler * 1e9}] [expr {\$wheeler / \$sum}]]
}

# the strip's AC over DC resistance on the design's TopMetal2 strip
puts ""
set process \$lysq::inductor::process
puts "TopMetal2, 7 by 3 um, 2.1 um apart: GHz, lone strip, middle and outer of three, the three's mean, Yue and Wong on one face, on both faces"
set resistivity [expr {[dict get \$process top2_sheet] * [dict get \$process top2_thickness]}]
set thickness [dict get \$process top2_thickness]
foreach frequency {1e9 2e9 3.937e9 6e9} {
    set lone [lysq::filament::factor \$w \$thickness \$resistivity \$frequency]
    set three [lysq::filament::strips \$w \$thickness \$resistivity \$frequency [list [expr {-(\$w + \$s)}] 0.0 [expr {\$w + \$s}]]]
    set direct [expr {\$resistivity / (\$w * \$thickness)}]
    lassign [lmap value [dict get \$three resistance] {expr {\$value / \$direct}}] outer middle
    set depth [expr {sqrt(\$resistivity / (acos(-1) * \$frequency * \$lysq::inductor::mu0))}]
    set whole [expr {\$thickness / \$depth}]
    set one_face [expr {\$whole / (1 - exp(-\$whole))}]
    set both_faces [lysq::inductor::skin [dict get \$process top2_sheet] \$thickness \$frequency]
    puts [format "%.3f  %.3f  %.3f  %.3f  %.3f  %.3f  %.3f" [expr {\$frequency / 1e9}] \$lone \$middle \$outer \
        [expr {(\$middle + 2 * \$outer) / 3}] \$one_face \$both_faces]
}
TCL

# the design's inductor from sizes.json at f0
tclsh <<TCL
lappend auto_path [file join "$root" lib]
package require lysq
package require json
set channel [open [file join "$root" designs lna_uwb sizes.json]]
set sizes [json::json2dict [read \$channel]]
close \$channel
set device [dict get \$sizes cells lna_load devices l_load]
set f0 [dict get \$device f0]
set model [lysq::inductor::model [expr {[dict get \$device w] * 1e-6}] [expr {[dict get \$device space] * 1e-6}] \
    [expr {[dict get \$device diameter] * 1e-6}] [dict get \$device turns] \$f0]
set figures [lysq::inductor::figures \$model \$f0]
puts ""
puts [format "the design's inductor2: w %g, s %g, d %g um, %d turns, l0 %.4f nH; at f0 L %.4f nH, R %.3f ohm, Q %.2f, self-resonance %.2f GHz" \
    [dict get \$device w] [dict get \$device space] [dict get \$device diameter] [dict get \$device turns] [expr {[dict get \$model l0] * 1e9}] \
    [expr {[dict get \$figures l] * 1e9}] [dict get \$figures r] [dict get \$figures q] [expr {[dict get \$figures srf] / 1e9}]]

# the same inductor at each corner's metal and temperature, by the Tcl
# model and by the SPICE form in ngspice
set limits [file join "$root" signoff lna_uwb.limits.toml]
set deck [list "the design's inductor2 at the corners" ".include [file join "$root" models inductor2.lib]" \
    "vdrive la 0 dc 0 ac 1" \
    [format "xinductor la 0 0 inductor2 w=%gu s=%gu d=%gu nr_r=%d f0=%g l0=%g" [dict get \$device w] [dict get \$device space] \
        [dict get \$device diameter] [dict get \$device turns] \$f0 [dict get \$device l0]] \
    ".control"]
set rows {}
foreach corner [lysq::spec::corners \$limits] {
    set name [dict get \$corner name]
    set sheets [lysq::inductor::sheets \$corner]
    set metal [lysq::inductor::at_corner \$model \$corner]
    set hot [lysq::inductor::figures \$metal \$f0 [dict get \$corner temp]]
    set cool [lysq::inductor::figures \$metal \$f0]
    lappend rows [list \$name [dict get \$corner temp] [dict get \$sheets top1_sheet] [dict get \$sheets top2_sheet] \
        [lysq::inductor::dc_resistance [dict get \$model geometry] [dict get \$corner temp] \$sheets] [dict get \$cool q] [dict get \$hot q]]
    lappend deck "alterparam topmetal1_sheet=[dict get \$sheets top1_sheet]" "alterparam topmetal2_sheet=[dict get \$sheets top2_sheet]" "reset" \
        "set temp = [dict get \$corner temp]" "ac lin 1 \$f0 \$f0" "let z = v(la)/(-i(vdrive))" "let q = imag(z)/real(z)" "echo \"\$name \$&q\""
}
set typical [lysq::inductor::sheets {}]
set deck [linsert \$deck 1 [lysq::inductor::metal \$typical]]
lappend deck ".endc" ".end"
set path [file join "$run" corners.sp]
set channel [open \$path w]
puts \$channel [join \$deck \n]
close \$channel
set spice {}
foreach line [split [exec ngspice -b \$path 2>@1] \n] {
    if {[regexp {^(\S+) ([-+0-9.e]+)\s*\$} \$line -> name value]} {
        dict set spice \$name \$value
    }
}
puts ""
puts "the design's inductor2 at the corners: corner, temperature C, TopMetal1 and TopMetal2 sheet in ohm, R_dc in ohm, Q at f0 at 27 C, at the corner's temperature, by ngspice at the corner's temperature"
foreach row \$rows {
    lassign \$row name temperature top1 top2 resistance cool hot
    if {![dict exists \$spice \$name]} {
        puts stderr "ngspice gave no Q at \$name"
        exit 1
    }
    puts [format "%-8s %4d  %.3f  %.3f  %6.3f  %6.2f  %6.2f  %6.2f" \$name \$temperature \$top1 \$top2 \$resistance \$cool \$hot [dict get \$spice \$name]]
}
TCL

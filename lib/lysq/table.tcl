namespace eval lysq::table {
    namespace import ::lysq::check::*

    variable columns {l vgs id_w gm_id ft cgs_w cgd_w gds_w g3_w gmb_w c_gg_w c_gd_w c_gs_w c_dg_w c_dd_w c_ds_w c_sg_w c_sd_w c_ss_w dlnid_dl}
    variable terminals {g d s}
    variable lengths {0.13e-6 0.2e-6}
    # The kit's model adds about 1.7 fF of gate capacitance per device, not
    # per finger, so the tables come from a device of M1's size: at ten
    # fingers that constant overstated M1's C_gg by 3 %.
    variable fingers 100
    # M1 runs at V_DS = 0.3 V with its source near the bulk, the cascode
    # M2 near 0.45 V with its source 0.3 V above the bulk, and the
    # follower M3 with its gate on vdd_buf, so near 0.6 V on either side.
    # The triode device of the Vb2 branch drops 0.3 V at a width near
    # 0.3 um, where a finger carries 23 % less per um than M1's at 0.95 V, so
    # its table has fingers of its own width. The bias mirror's NMOS units
    # and PMOS fingers have tables of their own size, with magnitudes for
    # the PMOS.
    variable biases {
        input {vds 0.3 vsb 0}
        cascode {vds 0.45 vsb 0.3}
        follower {vds 0.6 vsb 0.6}
        triode {vds 0.3 vsb 0 finger 0.3e-6}
        mirror {vds 0.55 vsb 0 finger 0.3e-6 lengths {4e-6}}
        pmos {vds 0.55 vsb 0 finger 4e-6 lengths {1e-6} device sg13_lv_pmos}
    }
    # dlnid_dl is d ln(I_D)/dL at fixed bias, from devices length_step
    # shorter and longer beside the swept one.
    variable length_step 1e-9
    variable first 0.2
    variable last 1.0
    variable step 0.005
    variable frequency 1e9
    variable loaded [dict create]

    proc file_for {folder corner bias} {
        file join $folder [dict get $corner name][expr {$bias eq "input" ? "" : "_$bias"}].csv
    }

    # Three copies of the device share each bias point, driven at the gate,
    # the drain and the source, so that one AC point gives the device's
    # admittance matrix with the bulk on ground. The DC sweep runs at half
    # the row step and two half steps past either end, for the differences
    # that give gm and g3. Tolerances are tight because the default reltol
    # leaves kinks that a third difference turns into spikes of ten times g3.
    proc deck {corner length finger bias} {
        variable fingers
        variable biases
        variable first
        variable last
        variable step
        variable frequency
        variable terminals
        variable length_step
        set vds [dict get $biases $bias vds]
        set vsb [dict get $biases $bias vsb]
        set model [Model $bias]
        set sign [expr {$model eq "sg13_lv_pmos" ? -1 : 1}]
        set half [expr {$step / 2}]
        set width "w=[format %.6g [expr {$fingers * $finger * 1e6}]]u"
        set device "$model $width l=[format %.6g [expr {$length * 1e6}]]u ng=$fingers"
        set lines [list \
            "gm/ID table of $model at [dict get $corner name], $bias bias" \
            ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
            ".temp [dict get $corner temp]" \
            ".option reltol=1e-6 abstol=1e-12 vntol=1e-9" \
            "vbulk bulk 0 dc [expr {-$sign * $vsb}]"]
        foreach drive $terminals {
            foreach terminal $terminals bias [list $first $vds 0] {
                lappend lines "v${terminal}_$drive ${terminal}_$drive 0 dc [expr {$sign * $bias}][expr {$terminal eq $drive ? " ac 1" : ""}]"
            }
            lappend lines "x$drive d_$drive g_$drive s_$drive bulk $device"
        }

        # The two devices of the length step take their gate from a copy of
        # the swept one's, so that they load none of its sources.
        lappend lines "e_side g_side 0 g_g 0 1"
        foreach name {shorter longer} change [list [expr {-$length_step}] $length_step] {
            lappend lines "vd_$name d_$name 0 dc [expr {$sign * $vds}]" \
                "x$name d_$name g_side 0 bulk $model $width l=[format %.6g [expr {($length + $change) * 1e6}]]u ng=$fingers"
        }
        lappend lines \
            ".control" \
            "set numdgt = 12" \
            [format "dc vg_g %.6g %.6g %.6g vd_g %.6g %.6g %.6g" [expr {$sign * ($first - 2 * $half)}] [expr {$sign * ($last + 2.5 * $half)}] \
                [expr {$sign * $half}] [expr {$sign * ($vds - 0.01)}] [expr {$sign * ($vds + 0.01)}] [expr {$sign * 0.01}]] \
            "wrdata dc.txt i(vd_g) i(vd_shorter) i(vd_longer)"
        set names {}
        foreach row $terminals {
            foreach column $terminals {
                lappend names "\$&c_$row$column"
            }
        }
        for {set index 0} {$first + $index * $step <= $last + 1e-9} {incr index} {
            set vgs [format %.4f [expr {$first + $index * $step}]]
            lappend lines {*}[lmap drive $terminals {set drive "alter vg_$drive dc = [expr {$sign * $vgs}]"}] "ac lin 1 $frequency $frequency"
            foreach row $terminals {
                foreach column $terminals {
                    lappend lines "let c_$row$column = imag(-i(v${row}_$column))/(2*pi*$frequency)"
                }
            }
            lappend lines \
                "let gmb = real(-i(vs_s)) - real(-i(vd_g)) - real(-i(vd_d))" \
                "echo row $vgs [join $names] \$&gmb"
        }
        lappend lines ".endc" ".end"
        join $lines \n
    }

    # rows of one length from the DC sweep and the AC points
    proc rows {folder output length finger {sign 1}} {
        variable fingers
        variable step
        variable first
        variable length_step
        set width [expr {$fingers * $finger}]
        set channel [open [file join $folder dc.txt] r]
        set currents {}
        set shorter {}
        set longer {}
        foreach line [split [::read $channel] \n] {
            if {[llength $line] == 6} {
                lappend currents [expr {-$sign * [lindex $line 1]}]
                lappend shorter [expr {-$sign * [lindex $line 3]}]
                lappend longer [expr {-$sign * [lindex $line 5]}]
            }
        }
        close $channel
        set count [expr {[llength $currents] / 3}]
        if {$count * 3 != [llength $currents] || $count < 10} {
            fail "characterize: $folder/dc.txt holds [llength $currents] points, not three equal sweeps"
        }
        set low [lrange $currents 0 $count-1]
        set middle [lrange $currents $count [expr {2 * $count - 1}]]
        set high [lrange $currents [expr {2 * $count}] end]
        set half [expr {$step / 2}]

        set rows {}
        foreach line [regexp -all -inline -line {^row .*$} $output] {
            if {[llength $line] != 12} {
                fail "characterize: cannot read '$line' in $folder"
            }
            lassign [lrange $line 1 end] vgs c_gg c_gd c_gs c_dg c_dd c_ds c_sg c_sd c_ss gmb
            set cgg $c_gg
            set cgd [expr {-$c_gd}]
            set index [expr {int(round(($vgs - $first) / $half)) + 2}]
            if {$index < 2 || $index + 2 >= $count} {
                fail "characterize: V_GS $vgs is outside the DC sweep in $folder"
            }
            set current [lindex $middle $index]
            set gm [expr {([lindex $middle $index+1] - [lindex $middle $index-1]) / (2 * $half)}]
            set g3 [expr {([lindex $middle $index+2] - 2 * [lindex $middle $index+1] + 2 * [lindex $middle $index-1] \
                - [lindex $middle $index-2]) / (12 * $half ** 3)}]
            set gds [expr {([lindex $high $index] - [lindex $low $index]) / 0.02}]
            set ft [expr {$gm / (2 * acos(-1) * $cgg)}]
            set short_current [lindex $shorter $count+$index]
            set long_current [lindex $longer $count+$index]
            if {$short_current <= 0 || $long_current <= 0} {
                fail "characterize: the devices beside the swept one carry no current at V_GS $vgs in $folder"
            }
            set sensitivity [expr {log($long_current / $short_current) / (2 * $length_step)}]
            lappend rows [list $length $vgs [expr {$current / $width}] [expr {$gm / $current}] $ft \
                [expr {($cgg - $cgd) / $width}] [expr {$cgd / $width}] [expr {$gds / $width}] [expr {$g3 / $width}] \
                [expr {$gmb / $width}] {*}[lmap value [list $c_gg $c_gd $c_gs $c_dg $c_dd $c_ds $c_sg $c_sd $c_ss] {expr {$value / $width}}] \
                $sensitivity]
        }
        if {![llength $rows]} {
            fail "characterize: ngspice printed no AC rows in $folder"
        }
        return $rows
    }

    proc characterize {limits folder work finger command} {
        variable lengths
        variable columns
        variable fingers
        variable biases
        set written {}
        set tables {}
        foreach corner [lysq::spec::corners $limits] {
            dict for {bias values} $biases {
                set width [expr {[dict exists $values finger] ? [dict get $values finger] : $finger}]
                set model [Model $bias]
                set sign [expr {$model eq "sg13_lv_pmos" ? -1 : 1}]
                set rows {}
                foreach length [expr {[dict exists $values lengths] ? [dict get $values lengths] : $lengths}] {
                    set run [file join $work [dict get $corner name]_${bias}_[format %g [expr {$length * 1e6}]]]
                    set output [lysq::spice::run $run [deck $corner $length $width $bias]]
                    lappend rows {*}[rows $run $output $length $width $sign]
                }
                set lines [list "# generated by $command" \
                    [format "# device %s finger %g fingers %d vds %g vsb %g corner %s process %s temp %g" \
                        $model $width $fingers [dict get $values vds] [dict get $values vsb] \
                        [dict get $corner name] [dict get $corner process] [dict get $corner temp]] \
                    [join $columns ,]]
                foreach row $rows {
                    lappend lines [join [lmap value $row {format %.6g $value}] ,]
                }
                lappend tables [file_for $folder $corner $bias] "[join $lines \n]\n"
            }
        }
        foreach {path text} $tables {
            lappend written [lysq::report::save $path $text]
        }
        return $written
    }

    proc Model {bias} {
        variable biases
        expr {[dict exists $biases $bias device] ? [dict get $biases $bias device] : "sg13_lv_nmos"}
    }

    # A table as a dict: its device line, and for each length the rows as
    # lists in the order of the columns.
    proc read {path} {
        variable columns
        if {![file isfile $path]} {
            fail "table: no file $path; 'bin/lysq characterize' writes the tables"
        }
        set channel [open $path r]
        set lines [split [string trimright [::read $channel] \n] \n]
        close $channel
        if {![string match "# generated by bin/lysq characterize*" [lindex $lines 0]]} {
            fail "table: $path line 1 does not name bin/lysq characterize as its generator"
        }
        set device [lindex $lines 1]
        if {![regexp {^# (device .*)$} $device -> pairs] || ![string is list $pairs] || [llength $pairs] % 2} {
            fail "table: $path line 2 is not the device line"
        }
        foreach key {finger fingers vds corner temp} {
            if {![dict exists $pairs $key]} {
                fail "table: $path line 2 has no $key"
            }
        }
        if {[lindex $lines 2] ne [join $columns ,]} {
            fail "table: $path line 3 is '[lindex $lines 2]', not the columns [join $columns ,]"
        }
        set table [dict create path $path device $pairs rows {}]
        set number 3
        foreach line [lrange $lines 3 end] {
            incr number
            set row [split $line ,]
            if {[llength $row] != [llength $columns]} {
                fail "table: $path line $number has [llength $row] fields, not [llength $columns]"
            }
            foreach value $row name $columns {
                number "table: $path line $number" $name $value
            }
            foreach name {l id_w gm_id ft cgs_w cgd_w} {
                positive "table: $path line $number" $name [lindex $row [lsearch $columns $name]]
            }
            set length [format %g [lindex $row 0]]
            if {[dict exists $table rows $length]} {
                set previous [lindex [dict get $table rows $length] end]
                foreach name {vgs id_w} {
                    set index [lsearch $columns $name]
                    if {[lindex $row $index] <= [lindex $previous $index]} {
                        fail "table: $path line $number: $name does not rise"
                    }
                }
            }
            set previous [expr {[dict exists $table rows $length] ? [dict get $table rows $length] : {}}]
            dict set table rows $length [linsert $previous end $row]
        }
        if {![dict size [dict get $table rows]]} {
            fail "table: $path holds no rows"
        }
        return $table
    }

    # the table of one corner and bias, read once
    proc load {folder corner {bias input}} {
        variable loaded
        variable biases
        if {![dict exists $biases $bias]} {
            fail "table: no bias '$bias'; the tables are for [join [dict keys $biases] { and }]"
        }
        set path [file_for $folder $corner $bias]
        if {![dict exists $loaded $path]} {
            dict set loaded $path [read $path]
        }
        dict get $loaded $path
    }

    proc length_rows {table length} {
        set key [format %g $length]
        if {![dict exists $table rows $key]} {
            fail "table: [dict get $table path] has no rows for L = [format %g [expr {$length * 1e6}]] um"
        }
        dict get $table rows $key
    }

    # Every column at a current density in A/m, interpolated linearly in
    # the logarithm of the density between the two rows around it.
    proc at {table length density} {
        positive "table: [dict get $table path]" "current density" $density
        set rows [length_rows $table $length]
        set point [Between $rows 2 $density logarithm]
        if {![dict size $point]} {
            fail [format "table: %.4g A/m is outside the densities of %s at L = %g um (%.4g to %.4g A/m)" $density \
                [dict get $table path] [expr {$length * 1e6}] [lindex $rows 0 2] [lindex $rows end 2]]
        }
        dict set point id_w [expr {double($density)}]
        return $point
    }

    # Every column at a gate voltage, interpolated linearly in V_GS between
    # the two rows around it.
    proc at_voltage {table length vgs} {
        number "table: [dict get $table path]" "gate voltage" $vgs
        set rows [length_rows $table $length]
        set point [Between $rows 1 $vgs linear]
        if {![dict size $point]} {
            fail [format "table: V_GS of %.4g V is outside %s at L = %g um (%.4g to %.4g V)" $vgs \
                [dict get $table path] [expr {$length * 1e6}] [lindex $rows 0 1] [lindex $rows end 1]]
        }
        return $point
    }

    # Every column where the rising column INDEX reaches VALUE, interpolated
    # between the two rows around it, linearly in that column or in its
    # logarithm; an empty dict outside the rows.
    proc Between {rows index value scale} {
        variable columns
        set below {}
        foreach row $rows {
            set reached [lindex $row $index]
            if {$reached == $value} {
                return [Point $row]
            }
            if {$reached > $value} {
                if {$below eq ""} {
                    break
                }
                set low [lindex $below $index]
                if {$scale eq "logarithm"} {
                    set share [expr {log(double($value) / $low) / log(double($reached) / $low)}]
                } else {
                    set share [expr {($value - $low) / double($reached - $low)}]
                }
                set point [dict create]
                foreach name $columns first $below second $row {
                    dict set point $name [expr {$first + $share * ($second - $first)}]
                }
                return $point
            }
            set below $row
        }
        dict create
    }

    proc Point {row} {
        variable columns
        set point [dict create]
        foreach name $columns value $row {
            dict set point $name [expr {double($value)}]
        }
        return $point
    }

    # The density in A/m where g3 falls through zero from its weak-inversion
    # peak, which is the null that the sizing keeps away from.
    proc null {table length} {
        set rows [length_rows $table $length]
        set peak 0
        set previous {}
        foreach row $rows {
            set g3 [lindex $row 8]
            if {$g3 > $peak} {
                set peak $g3
            }
            if {$peak > 0 && $g3 <= 0 && $previous ne ""} {
                set before [lindex $previous 8]
                set share [expr {double($before) / ($before - $g3)}]
                return [expr {[lindex $previous 2] * (double([lindex $row 2]) / [lindex $previous 2]) ** $share}]
            }
            set previous $row
        }
        fail "table: [dict get $table path] has no g3 null at L = [format %g [expr {$length * 1e6}]] um"
    }
}

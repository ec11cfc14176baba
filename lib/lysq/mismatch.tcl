namespace eval lysq::mismatch {
    namespace export parameters draws device predict
    namespace import ::lysq::check::*

    variable names {vth delvto mobility factuo width dw length dl}
    variable loaded [dict create]

    proc folder {} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "mismatch: PDK_ROOT is not set, so the kit's mismatch parameters cannot be read"
        }
        file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models
    }

    proc Slurp {path} {
        if {![file isfile $path]} {
            fail "mismatch: no file $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # The kit's mismatch sigmas of sg13_lv_nmos and sg13_lv_pmos, from
    # sg13g2_moslv_mismatch.lib in FOLDER. The draws of
    # sg13g2_moslv_mod_mismatch.lib must be the ones that `draws` assumes:
    # l and w drawn once per instance, and the threshold and mobility
    # sigmas over the root of m w l in square micrometres.
    proc parameters {{models ""}} {
        variable names
        variable loaded
        if {$models eq ""} {
            set models [folder]
        }
        if {[dict exists $loaded $models]} {
            return [dict get $loaded $models]
        }
        set path [file join $models sg13g2_moslv_mismatch.lib]
        set text [Slurp $path]
        set forms [file join $models sg13g2_moslv_mod_mismatch.lib]
        set model [string map {" " "" "\t" ""} [Slurp $forms]]
        set kit [dict create]
        foreach type {nmos pmos} {
            foreach {name kit_name} $names {
                set parameter sg13g2_lv_${type}_${kit_name}_mm
                if {![regexp -line "^\\s*\\.param\\s+$parameter\\s*=\\s*(\\S+)\\s*\$" $text -> value]} {
                    fail "mismatch: $path has no parameter $parameter"
                }
                dict set kit $type $name [positive "mismatch: $path" $parameter $value]
            }
            foreach form [list \
                "w='agauss(w,sg13g2_lv_${type}_dw_mm," \
                "l='agauss(l,sg13g2_lv_${type}_dl_mm," \
                "delvto='agauss(0,sg13g2_lv_${type}_delvto_mm/sqrt(m*l*w*1e12)," \
                "factuo='agauss(1,sg13g2_lv_${type}_factuo_mm/sqrt(m*l*w*1e12),"] {
                if {[string first $form $model] < 0} {
                    fail "mismatch: $forms does not draw sg13_lv_$type as Lysq assumes: no $form"
                }
            }
        }
        dict set loaded $models $kit
        return $kit
    }

    # the sigmas drawn for one instance of TYPE, W by L metres
    proc draws {kit type w l} {
        positive mismatch w $w
        positive mismatch l $l
        if {![dict exists $kit $type]} {
            fail "mismatch: no parameters for '$type'"
        }
        set root [expr {sqrt($w * $l * 1e12)}]
        dict create \
            vth [expr {[dict get $kit $type vth] / $root}] \
            mobility [expr {[dict get $kit $type mobility] / $root}] \
            width [dict get $kit $type width] \
            length [dict get $kit $type length]
    }

    # The relative sigma of one instance's drain current at a fixed bias,
    # with POINT a row of the gm/ID tables at its density: the threshold
    # through gm/ID, the mobility taken as one to one with the current, the
    # width as a share of W and the length through d ln(I_D)/dL.
    proc device {kit type w l point} {
        set draw [draws $kit $type $w $l]
        set terms [dict create \
            vth [expr {[dict get $point gm_id] * [dict get $draw vth]}] \
            mobility [dict get $draw mobility] \
            width [expr {[dict get $draw width] / $w}] \
            length [expr {abs([dict get $point dlnid_dl]) * [dict get $draw length]}]]
        dict set terms total [Root [dict values $terms]]
        return $terms
    }

    # the root of the sum of the squares of VALUES
    proc Root {values} {
        expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap value $values {expr {$value ** 2}}]])}
    }

    # the root of the sum of squares of INSTANCES, each a width and a
    # relative sigma, weighted by its share of the whole width
    proc Shares {instances} {
        set whole [tcl::mathop::+ 0.0 {*}[lmap {width sigma} $instances {set width}]]
        Root [lmap {width sigma} $instances {expr {$width / $whole * $sigma}}]
    }

    # The widths in metres of the instances of M1, M2, MB and MB's cascode
    # as lib/lysq/cells.tcl writes them, each instance drawing its length
    # and width once.
    proc instances {design} {
        set devices [dict get [lysq::cells::size $design] lna_core devices]
        set instances {}
        foreach name {m1 m2 mb mb_cascode} {
            set device [dict get $devices $name]
            dict set instances $name [lmap fingers [dict get $device segments] {expr {$fingers * [dict get $device finger_width] * 1e-6}}]
        }
        return $instances
    }

    # ratio over I_D of a table point
    proc Conductance {point} {
        expr {[dict get $point gds_w] / [dict get $point id_w]}
    }

    # The core current at CORNER and trim CODE and its sigma over mismatch.
    # The mean is the mirror's ratios with the drift of the two mirrors'
    # drain voltages: the legs' drains sit on the PMOS diode's gate, vdd less
    # its V_SG, while the reference diode's sits at its V_GS, and MB's
    # cascode holds the PMOS output at MB's V_GS. The sigma sums four groups
    # of devices: M1 against MB, with M2 and MB's cascode moving their
    # drains; the NMOS mirror; the PMOS mirror. Each contributor is given
    # in amperes.
    proc predict {design corner code} {
        set circuit [dict get $design bias_circuit]
        set kit [parameters]
        set tables $lysq::sizing::tables
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set length [dict get $design entries designer gate_length]

        # ratios
        set reference [dict get $circuit reference]
        set units [lysq::bias::units $code]
        set diode_units [dict get $circuit diode_units]
        set pmos [dict get $circuit pmos]
        set legs [expr {$reference * $units / double($diode_units)}]
        set finger_current [expr {$legs / [dict get $pmos diode]}]
        set i1 [lysq::bias::i1 $circuit $code]

        # table points
        set nmos [dict get $circuit nmos]
        set unit_point [lysq::table::at [lysq::table::load $tables $corner mirror] [dict get $nmos length] \
            [expr {$reference / $diode_units / [dict get $nmos width]}]]
        set pmos_finger [dict get $circuit pmos_finger]
        set pmos_point [lysq::table::at [lysq::table::load $tables $corner pmos] [dict get $pmos_finger length] \
            [expr {$finger_current / [dict get $pmos_finger width]}]]
        set m1 [dict get $design m1]
        set input_point [lysq::table::at [lysq::table::load $tables $corner] $length [expr {$i1 / [dict get $m1 width]}]]
        set cascode_width [dict get $design entries designer m2_width]
        set cascode_point [lysq::table::at [lysq::table::load $tables $corner cascode] $length [expr {$i1 / $cascode_width}]]

        # drifts of the two mirrors
        set legs_drift [expr {[Conductance $unit_point] * ($vdd - [dict get $pmos_point vgs] - [dict get $unit_point vgs])}]
        set pmos_drift [expr {[Conductance $pmos_point] * ($vdd - [dict get $input_point vgs] - [dict get $pmos_point vgs])}]
        set i1 [expr {$i1 * (1 + $legs_drift) * (1 + $pmos_drift)}]
        set unit [expr {$finger_current * (1 + $legs_drift)}]
        set replica_current [expr {$i1 / [dict get $circuit ratio]}]
        set feed [expr {[dict get $pmos feed] * $unit}]
        set sink [expr {[dict get $pmos sink] * $unit}]
        set outputs [expr {$i1 + $replica_current + $feed + $sink}]
        set mean [expr {$reference + $legs * (1 + $legs_drift) + $outputs}]

        # M1 against MB, each with its cascode moving its drain. A change of
        # I1 moves M2's source by its gm and gmb and M1's drain with it, so
        # I1 follows a change of either device's current at a fixed bias by
        # the share that M1's drain conductance leaves.
        set cascode_gm [expr {[dict get $cascode_point gm_id] + [dict get $cascode_point gmb_w] / [dict get $cascode_point id_w]}]
        set drain [Conductance $input_point]
        set follow [expr {1 / (1 + $drain / $cascode_gm)}]
        set instances [instances $design]
        set groups {}
        foreach {group main cascode} {input m1 m2 replica mb mb_cascode} {
            set shares {}
            foreach width [dict get $instances $main] {
                lappend shares $width [dict get [device $kit nmos $width $length $input_point] total]
            }
            set own [Shares $shares]
            set shares {}
            foreach width [dict get $instances $cascode] {
                lappend shares $width [expr {$drain * [dict get [device $kit nmos $width $length $cascode_point] total] / $cascode_gm}]
            }
            set moved [Shares $shares]
            dict set groups $group [expr {$i1 * $follow * [Root [list $own $moved]]}]
        }

        # NMOS mirror: the reference diode against the legs that are on
        set unit_width [dict get $nmos width]
        set unit_length [dict get $nmos length]
        set leg_units [list [dict get $circuit always_on]]
        set bit 0
        foreach weight [dict get $circuit trim_units] {
            if {$code & (1 << $bit)} {
                lappend leg_units $weight
            }
            incr bit
        }
        set shares {}
        foreach count $leg_units {
            lappend shares $count [dict get [device $kit nmos [expr {$count * $unit_width}] $unit_length $unit_point] total]
        }
        set legs_sigma [Shares $shares]
        set diode_sigma [dict get [device $kit nmos [expr {$diode_units * $unit_width}] $unit_length $unit_point] total]
        dict set groups nmos_mirror [expr {($mean - $reference) * [Root [list $legs_sigma $diode_sigma]]}]

        # PMOS mirror: the diode moves every output, each output itself
        set finger_width [dict get $pmos_finger width]
        set finger_length [dict get $pmos_finger length]
        set terms {}
        foreach {key current} [list diode $outputs output [expr {$i1 + $replica_current}] feed $feed sink $sink] {
            lappend terms [expr {$current * [dict get [device $kit pmos [expr {[dict get $pmos $key] * $finger_width}] $finger_length $pmos_point] total]}]
        }
        dict set groups pmos_mirror [Root $terms]

        dict create corner $name code $code mean $mean sigma [Root [dict values $groups]] groups $groups \
            largest [Largest $groups] legs_drift $legs_drift pmos_drift $pmos_drift \
            fixed [expr {$reference + $legs * (1 + $legs_drift) + $feed + $sink}]
    }

    # the name of the greatest value of GROUPS
    proc Largest {groups} {
        set largest ""
        dict for {group sigma} $groups {
            if {$largest eq "" || $sigma > [dict get $groups $largest]} {
                set largest $group
            }
        }
        if {$largest eq ""} {
            fail "mismatch: no contributor to name"
        }
        return $largest
    }
}

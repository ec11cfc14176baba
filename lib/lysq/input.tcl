namespace eval lysq::input {
    namespace import ::lysq::check::*

    variable pi [expr {acos(-1)}]

    # nodes of the input model
    variable pad 0
    variable gate 1
    variable source 2
    variable middle 3
    variable out 4
    variable ground 5

    # Complex Gaussian elimination with partial pivoting. A and B hold
    # {re im} pairs, A as a list of rows.
    proc Solve {a b} {
        set size [llength $b]
        for {set k 0} {$k < $size} {incr k} {
            set pivot $k
            set largest -1.0
            for {set i $k} {$i < $size} {incr i} {
                lassign [lindex $a $i $k] re im
                set magnitude [expr {$re * $re + $im * $im}]
                if {$magnitude > $largest} {
                    set largest $magnitude
                    set pivot $i
                }
            }
            if {$largest <= 0} {
                fail "input: the model's node matrix is singular"
            }
            if {$pivot != $k} {
                set row [lindex $a $k]
                lset a $k [lindex $a $pivot]
                lset a $pivot $row
                set entry [lindex $b $k]
                lset b $k [lindex $b $pivot]
                lset b $pivot $entry
            }
            lassign [lindex $a $k $k] pr pi
            set scale [expr {$pr * $pr + $pi * $pi}]
            for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
                lassign [lindex $a $i $k] ar ai
                set fr [expr {($ar * $pr + $ai * $pi) / $scale}]
                set fi [expr {($ai * $pr - $ar * $pi) / $scale}]
                for {set j $k} {$j < $size} {incr j} {
                    lassign [lindex $a $k $j] kr ki
                    lassign [lindex $a $i $j] er ei
                    lset a $i $j [list [expr {$er - ($fr * $kr - $fi * $ki)}] [expr {$ei - ($fr * $ki + $fi * $kr)}]]
                }
                lassign [lindex $b $k] kr ki
                lassign [lindex $b $i] er ei
                lset b $i [list [expr {$er - ($fr * $kr - $fi * $ki)}] [expr {$ei - ($fr * $ki + $fi * $kr)}]]
            }
        }
        set x [lrepeat $size {0.0 0.0}]
        for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
            lassign [lindex $b $i] sr si
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                lassign [lindex $a $i $j] ar ai
                lassign [lindex $x $j] xr xi
                set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
                set si [expr {$si - ($ar * $xi + $ai * $xr)}]
            }
            lassign [lindex $a $i $i] dr di
            set scale [expr {$dr * $dr + $di * $di}]
            lset x $i [list [expr {($sr * $dr + $si * $di) / $scale}] [expr {($si * $dr - $sr * $di) / $scale}]]
        }
        return $x
    }

    proc Stamp {matrixName from to re im} {
        upvar 1 $matrixName matrix
        foreach {row column sign} [list $from $from 1 $to $to 1 $from $to -1 $to $from -1] {
            if {$row < 0 || $column < 0} {
                continue
            }
            lassign [lindex $matrix $row $column] er ei
            lset matrix $row $column [list [expr {$er + $sign * $re}] [expr {$ei + $sign * $im}]]
        }
    }

    proc Add {matrixName row column re im} {
        upvar 1 $matrixName matrix
        lassign [lindex $matrix $row $column] er ei
        lset matrix $row $column [list [expr {$er + $re}] [expr {$ei + $im}]]
    }

    # A transistor's admittance matrix from the tables, taken with the bulk
    # on ground, is extended to the bulk by Kirchhoff's law (each row and
    # each column of the full matrix sums to zero) and stamped onto NODES,
    # given for gate, drain, source and bulk (-1 for ground).
    proc Transistor {matrixName device nodes w} {
        upvar 1 $matrixName matrix
        set gm [dict get $device gm]
        set gds [dict get $device gds]
        set gmb [dict get $device gmb]
        set conductance [dict create \
            gg 0.0 gd 0.0 gs 0.0 \
            dg $gm dd $gds ds [expr {-($gm + $gds + $gmb)}] \
            sg [expr {-$gm}] sd [expr {-$gds}] ss [expr {$gm + $gds + $gmb}]]
        set full [dict create]
        foreach row {g d s} {
            foreach column {g d s} {
                dict set full $row$column [list [dict get $conductance $row$column] [expr {$w * [dict get $device c_$row$column]}]]
            }
        }
        foreach index {g d s} {
            set rowsum {0.0 0.0}
            set columnsum {0.0 0.0}
            foreach other {g d s} {
                lassign [dict get $full $index$other] re im
                set rowsum [list [expr {[lindex $rowsum 0] - $re}] [expr {[lindex $rowsum 1] - $im}]]
                lassign [dict get $full $other$index] re im
                set columnsum [list [expr {[lindex $columnsum 0] - $re}] [expr {[lindex $columnsum 1] - $im}]]
            }
            dict set full ${index}b $rowsum
            dict set full b$index $columnsum
        }
        set total {0.0 0.0}
        foreach index {g d s} {
            lassign [dict get $full ${index}b] re im
            set total [list [expr {[lindex $total 0] - $re}] [expr {[lindex $total 1] - $im}]]
        }
        dict set full bb $total
        foreach row {g d s b} to $nodes {
            foreach column {g d s b} from $nodes {
                if {$to >= 0 && $from >= 0} {
                    Add matrix $to $from {*}[dict get $full $row$column]
                }
            }
        }
    }

    # The input model at F with one ampere driven into the rf_in pad: the
    # pad's capacitance, C1, M1 with its source on the src pad and the
    # source inductance, the cascode M2, the load with the follower and the
    # supply behind it, and R_f with C_f
    # back to the gate. Each transistor is its admittance matrix from the
    # tables. The gate's shunt is thus the paper's branch, the Miller C_gd
    # (1 - A) with A the gain to M1's drain, and R_fM = R_f/(1 - A_v) with
    # A_v the gain to the out node, each from the circuit at F. The rf_in
    # wire couples to the src bundle through MUTUAL, and the current that
    # it drives round the bundle changes the gate loop's inductance by
    # CIRCULATION. Returns the impedance
    # beyond L_g and the out and gate nodes' voltages, as {re im} pairs.
    proc Rest {network f} {
        variable pi
        variable pad
        variable gate
        variable source
        variable middle
        variable out
        variable ground
        set w [expr {2 * $pi * $f}]
        dict with network {}
        set y [lrepeat 6 [lrepeat 6 {0.0 0.0}]]

        # The die's vss reaches the board through the vss downbonds, and
        # the pads and the bulks return to it.
        Stamp y $pad $ground 0.0 [expr {$w * $pad_capacitance}]
        Stamp y $pad $gate 0.0 [expr {$w * $c1}]
        Stamp y $source $ground 0.0 [expr {$w * $source_pad_capacitance}]
        Transistor y $m1 [list $gate $middle $source $ground] $w
        Transistor y $m2 [list -1 $out $middle $ground] $w
        set magnitude [expr {$vss_resistance ** 2 + ($w * $vss_inductance) ** 2}]
        Stamp y $ground -1 [expr {$vss_resistance / $magnitude}] [expr {-$w * $vss_inductance / $magnitude}]

        # load and feedback
        Stamp y $out -1 {*}[lysq::load::admittance $load $f]
        set reactance [expr {-1.0 / ($w * $c_f)}]
        set magnitude [expr {$r_f ** 2 + $reactance ** 2}]
        Stamp y $out $gate [expr {$r_f / $magnitude}] [expr {-$reactance / $magnitude}]

        # source inductance
        set lr $ls_resistance
        set lx [expr {$w * $ls}]
        set magnitude [expr {$lr ** 2 + $lx ** 2}]
        set yr [expr {$lr / $magnitude}]
        set yi [expr {-$lx / $magnitude}]
        Stamp y $source -1 $yr $yi

        # The coupled wire adds j w M to the src bundle's drop for the one
        # ampere, which moves to the right-hand side through 1/Z_Ls, and the
        # bundle's current adds j w M i_L to the gate loop.
        set wm [expr {$w * $mutual}]
        set b [lrepeat 6 {0.0 0.0}]
        lset b $pad {1.0 0.0}
        lset b $source [list [expr {-$wm * $yi}] [expr {$wm * $yr}]]

        set v [Solve $y $b]
        lassign [lindex $v $pad] pr pim
        lassign [lindex $v $source] sr si
        set di [expr {$si - $wm}]
        set ir [expr {$sr * $yr - $di * $yi}]
        set ii [expr {$sr * $yi + $di * $yr}]
        list [list [expr {$pr - $wm * $ii}] [expr {$pim + $wm * $ir + $w * $circulation}]] [lindex $v $out] [lindex $v $gate]
    }
}

namespace eval lysq::bias {
    namespace import ::lysq::check::*

    variable reference_current 50e-6
    variable always_on 22
    variable trim_units {1 2 4 8}

    # The NMOS units run in strong inversion at L = 4 um, so that their
    # current moves by 1.3 % per 0.1 V of V_DS, where a unit at L = 0.5 um
    # moves by 4.8 %. Their drains sum on the PMOS diode, which sits 105 mV
    # above the reference diode at tt, 63 mV below it at ss_hot and 274 mV
    # above it at ff_cold.
    variable nmos_width 0.3e-6
    variable nmos_length 4e-6

    # Every leg, the always-on ones and the reference diode too, has a
    # switch of switch_width for each unit, so that all drop alike.
    variable switch_width 0.5e-6
    variable switch_length 0.13e-6

    # PMOS fingers at finger_current put the diode's V_SG near vdd less
    # MB's V_GS, so that the outputs into MB's cascode and the buffer's
    # sink see their diode's V_SD within about 0.1 V. The Vb2 feed cannot,
    # since vdd less Vb2 leaves it only 0.13 to 0.36 V.
    variable pmos_width 4e-6
    variable pmos_length 1e-6
    variable finger_current 6.25e-6

    # R_B and the bypass of MB's gate. Vb2 is bypassed by
    # cascode_bypass_ratio times M2's gate capacitance, because the input
    # model holds M2's gate at AC ground: a bypass of 4 pF cost up to
    # 1.8 dB of S11 on the schematic.
    variable bias_resistance 10e3
    variable bypass_capacitance 4e-12
    variable cascode_bypass_ratio 60

    proc units {code} {
        variable always_on
        variable trim_units
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << [llength $trim_units])} {
            fail "bias: trim code '$code' is not a whole number from 0 to [expr {(1 << [llength $trim_units]) - 1}]"
        }
        set units $always_on
        set bit 0
        foreach weight $trim_units {
            if {$code & (1 << $bit)} {
                incr units $weight
            }
            incr bit
        }
        return $units
    }

    # I1 at a trim code from the mirror's ratios: I1 = N (P_out/P_diode)
    # I_ref (22 + code)/D, where D is the reference diode's units.
    proc i1 {circuit code} {
        expr {[dict get $circuit ratio] * [dict get $circuit pmos output] / double([dict get $circuit pmos diode])
            * [dict get $circuit reference] * [units $code] / double([dict get $circuit diode_units])}
    }

    # Steps 8 and 9 for the bias: the reference diode of as many units as
    # the legs hold at the default code, so that the legs sum to I_ref
    # there, the PMOS diode of fingers at finger_current, the output into
    # MB's cascode of G times the diode's fingers, and the Vb2 branch and
    # the buffer's sink fed from the same diode.
    proc size {design} {
        variable reference_current
        variable nmos_width
        variable nmos_length
        variable switch_width
        variable switch_length
        variable pmos_width
        variable pmos_length
        variable finger_current
        variable always_on
        variable trim_units
        variable bias_resistance
        variable bypass_capacitance
        variable cascode_bypass_ratio
        set entries [dict get $design entries]
        set designer [dict get $entries designer]
        set default_code $lysq::sizing::default_code
        set top_code $lysq::sizing::top_code
        set ratio [dict get $design m1 ratio]
        set target [dict get $design i1]

        # reference and PMOS mirror
        set diode_units [units $default_code]
        set gain [expr {$target / $ratio / $reference_current}]
        set pmos_diode [expr {max(1, round($reference_current / $finger_current))}]
        set pmos_output [expr {max(1, round($gain * $pmos_diode))}]
        set unit [expr {$reference_current / $pmos_diode}]
        set pmos_sink [expr {max(1, round([dict get $design buffer reference] / $unit))}]

        # The Vb2 branch carries the diode's current, so it scales with the
        # code, and its replica of M2 runs at M2's density. The triode
        # device drops drain_voltage at Vb2, which is that drop above the
        # replica's V_GS.
        set feed $reference_current
        set typical [lysq::sizing::corner tt]
        set length [dict get $designer gate_length]
        set m2_width [dict get $designer m2_width]
        set replica_width [expr {round($m2_width * $feed / $target / 5e-9) * 5e-9}]
        set cascode [lysq::sizing::device $typical $length $m2_width $target cascode]
        set vb2 [expr {$lysq::sizing::drain_voltage + [dict get $cascode vgs]}]
        set triode [lysq::table::at_voltage [lysq::table::load $lysq::sizing::tables $typical triode] $length $vb2]
        set triode_width [expr {round($feed / [dict get $triode id_w] / 5e-9) * 5e-9}]
        if {$triode_width < 0.15e-6} {
            fail [format "sizing: the triode device of the Vb2 branch would be %.3f um wide, under the kit's 0.15 um" [expr {$triode_width * 1e6}]]
        }

        set circuit [dict create \
            reference $reference_current diode_units $diode_units always_on $always_on trim_units $trim_units \
            ratio $ratio gain $gain pmos [dict create diode $pmos_diode output $pmos_output feed $pmos_diode sink $pmos_sink] \
            nmos [dict create width $nmos_width length $nmos_length] \
            switch [dict create width $switch_width length $switch_length] \
            pmos_finger [dict create width $pmos_width length $pmos_length] \
            feed $feed vb2 $vb2 replica_width $replica_width triode_width $triode_width \
            buffer_current [expr {$pmos_sink * $unit * $lysq::sizing::sink_ratio}] \
            r_bias [lysq::sizing::resistor r_bias rhigh $bias_resistance 1e-6 0] \
            c_bias [lysq::sizing::capacitor c_bias $bypass_capacitance] \
            c_vb2 [lysq::sizing::capacitors c_vb2 [expr {$cascode_bypass_ratio * [dict get $cascode c_gg]}]]]
        foreach code [list 0 $default_code $top_code] {
            dict set circuit i1_at $code [i1 $circuit $code]
        }

        # Everything but I1 in the core current, at the top code: iref, the
        # PMOS diode, MB's branch, the Vb2 feed and the buffer's sink.
        set scale [expr {[units $top_code] / double($diode_units)}]
        set others [expr {$reference_current + $scale * $unit * ($pmos_diode + $pmos_output + $pmos_diode + $pmos_sink)}]
        dict set circuit others $others
        if {$others > $lysq::sizing::reference_branch} {
            fail [format "sizing: the bias branches draw %.3f mA at code %d, above the %.3f mA that the core current budget leaves them" \
                [expr {$others * 1e3}] $top_code [expr {$lysq::sizing::reference_branch * 1e3}]]
        }
        return $circuit
    }
}

namespace eval lysq::kit {
    namespace export resistance capacitance check_resistor check_capacitor
    namespace import ::lysq::check::*

    # The resistor subcircuits widen w by width_offset and r3_cmc adds its
    # own xw of the same value again, so the body sees w + 2 width_offset.
    # Lengths are in um, end resistances in ohm um.
    variable resistor {
        rppd {
            width_offset 0.006 end_resistance 35.0
            tc1 170e-6 tc2 0.4e-6 tc1_end -950e-6 tc2_end 0.0
        }
        rsil {
            width_offset 0.01 end_resistance 4.5
            tc1 3100e-6 tc2 0.3e-6 tc1_end 3100e-6 tc2_end 0.3e-6
        }
        rhigh {
            width_offset -0.04 end_resistance 80.0
            tc1 -2300e-6 tc2 2.1e-6 tc1_end -2300e-6 tc2_end 2.1e-6
        }
    }

    # sheet resistance by corner
    variable sheet {
        rppd {typ 260.0 bcs 234.0 wcs 286.0}
        rsil {typ 7.0 bcs 6.02 wcs 7.98}
        rhigh {typ 1360.0 bcs 1020.0 wcs 1700.0}
    }

    # Each bend adds 2/kappa squares and the bend spacing ps to the length.
    # Lysq writes no ps, so the subcircuits' default of 0.18 um applies.
    variable kappa 1.85
    variable bend_space 0.18

    # MIM per um2 by corner and per um of perimeter
    variable mim {
        area {typ 1.5e-15 bcs 1.35e-15 wcs 1.65e-15}
        perimeter 40e-18
        tc1 3.6e-6 tc2 2e-9
    }

    # models' reference temperature
    variable nominal 27.0

    # Drawing limits in um as {minimum maximum}. The minima and the MIM area
    # are rules of SG13G2 Layout Rules, sections 6.2 to 6.4 and 6.11, and the
    # other maxima the PCells' technology parameters. The rhigh PCell asks
    # for 0.96 um of length where rule Rhi.f allows 0.5 um, so 0.96 um
    # stands, and the rsil PCell draws no bends.
    variable limits {
        rppd {width {0.5 1000.0} length {0.5 1000.0} bends {{} 100}}
        rsil {width {0.5 1000.0} length {0.5 1000.0} bends {{} 0}}
        rhigh {width {0.5 1000.0} length {0.96 1000.0} bends {{} 100}}
        cap_cmim {side {1.14 1000.0} area {1.3 5625.0}}
    }

    # A resistor's head holds one row of contacts across its width, placed as
    # the PCells place them (Cnt_d, Cnt_a and Cnt_b of the kit's technology
    # parameters, in um). The process specification limits rsil by its
    # contacts, and the kit's technology parameters give each head contact
    # 0.11 mA on rsil and 0.30 mA on rppd and rhigh.
    variable head {enclosure 0.07 size 0.16 space 0.18}
    variable contact_current {rppd 0.30e-3 rsil 0.11e-3 rhigh 0.30e-3}

    # range of the temperature coefficients
    variable temperatures {-40 125}

    variable corners {typ bcs wcs}

    proc check_resistor {where model w l b} {
        variable limits
        Model $where $model {rppd rsil rhigh}
        number $where w $w
        number $where l $l
        nonnegative $where b $b
        set b [whole $where b $b]

        # limits
        set limit [dict get $limits $model]
        Within $where "$model width" [expr {$w * 1e6}] " um" {*}[dict get $limit width]
        Within $where "$model length" [expr {$l * 1e6}] " um" {*}[dict get $limit length]
        Within $where "$model bend count" $b "" {*}[dict get $limit bends]
        return
    }

    proc check_capacitor {where model w l} {
        variable limits
        Model $where $model {cap_cmim}
        number $where w $w
        number $where l $l

        # limits
        set limit [dict get $limits $model]
        Within $where "$model width" [expr {$w * 1e6}] " um" {*}[dict get $limit side]
        Within $where "$model length" [expr {$l * 1e6}] " um" {*}[dict get $limit side]
        Within $where "$model area" [expr {$w * $l * 1e12}] " um2" {*}[dict get $limit area]
        return
    }

    proc head_contacts {w} {
        variable head
        number head_contacts w $w
        dict with head {}
        set count [expr {int(floor(($w * 1e6 - 2 * $enclosure + $space + 1e-9) / ($size + $space)))}]
        expr {max($count, 1)}
    }

    proc head_current {model w} {
        variable contact_current
        Model head_current $model {rppd rsil rhigh}
        expr {[head_contacts $w] * [dict get $contact_current $model]}
    }

    # the least width, on the 10 nm grid, whose heads carry CURRENT
    proc head_width {model current} {
        variable head
        variable contact_current
        Model head_width $model {rppd rsil rhigh}
        number head_width current $current
        dict with head {}
        set contacts [expr {int(ceil($current / [dict get $contact_current $model] - 1e-9))}]
        set w [expr {($contacts * ($size + $space) - $space + 2 * $enclosure) * 1e-6}]
        expr {ceil($w * 1e8 - 1e-6) * 1e-8}
    }

    proc resistance {model w l b corner temperature} {
        variable resistor
        variable sheet
        variable kappa
        variable bend_space
        variable nominal
        check_resistor resistance $model $w $l $b
        Corner resistance $corner
        Temperature resistance $temperature
        set data [dict get $resistor $model]
        dict with data {}

        # body and ends
        set width [expr {$w * 1e6}]
        set bends [expr {int(round($b))}]
        set length [expr {($bends + 1) * $l * 1e6 + (2.0 / $kappa * ($width + $width_offset) + $bend_space) * $bends}]
        set body [expr {[dict get $sheet $model $corner] * $length / ($width + 2.0 * $width_offset)}]
        set ends [expr {2.0 * $end_resistance / $width}]

        # temperature
        set difference [expr {$temperature - $nominal}]
        expr {$body * (1.0 + $tc1 * $difference + $tc2 * $difference ** 2)
            + $ends * (1.0 + $tc1_end * $difference + $tc2_end * $difference ** 2)}
    }

    proc capacitance {model w l corner temperature} {
        variable mim
        variable nominal
        check_capacitor capacitance $model $w $l
        Corner capacitance $corner
        Temperature capacitance $temperature

        # area and perimeter
        set width [expr {$w * 1e6}]
        set length [expr {$l * 1e6}]
        set value [expr {[dict get $mim area $corner] * $width * $length
            + [dict get $mim perimeter] * 2.0 * ($width + $length)}]

        # temperature
        set difference [expr {$temperature - $nominal}]
        expr {$value * (1.0 + [dict get $mim tc1] * $difference + [dict get $mim tc2] * $difference ** 2)}
    }

    proc Model {where model known} {
        if {$model ni $known} {
            fail "$where: unknown model '$model', not one of [join $known {, }]"
        }
    }

    proc Corner {where corner} {
        variable corners
        if {$corner ni $corners} {
            fail "$where: unknown corner '$corner', not one of [join $corners {, }]"
        }
    }

    proc Temperature {where temperature} {
        variable temperatures
        number $where temperature $temperature
        Within $where temperature $temperature " C" {*}$temperatures
    }

    # A value within a part in 1e9 of a limit meets it, so that 75 um by
    # 75 um, computed from metres, meets 5625 um2.
    proc Within {where subject value unit minimum maximum} {
        set margin [expr {1e-9 * max(abs($maximum), $minimum eq "" ? 0 : abs($minimum))}]
        set shown [format %.10g $value]
        if {$minimum ne "" && $value < $minimum - $margin} {
            fail "$where: $subject $shown$unit is below the kit's $minimum$unit"
        }
        if {$value > $maximum + $margin} {
            fail "$where: $subject $shown$unit is above the kit's $maximum$unit"
        }
    }
}

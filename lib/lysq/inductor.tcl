namespace eval lysq::inductor {
    namespace export geometry wheeler inductance skin sheets metal resistance dc_resistance model at_corner impedance figures best choose
    namespace import ::lysq::check::*

    variable mu0 [expr {4e-7 * acos(-1)}]
    variable epsilon0 8.8541878128e-12

    # process data, SI units, from the process specification (see
    # doc/inductor_model.rst)
    variable process {
        top2_sheet 0.011
        top2_thickness 3.0e-6
        top2_width_delta -0.14e-6
        top1_sheet 0.018
        top1_thickness 2.0e-6
        top1_width_delta -0.10e-6
        via2_resistance 1.1
        top2_height 11.23e-6
        top_oxide 2.8e-6
        oxide_permittivity 4.1
        metal_temperature_coefficient 3.8e-3
        substrate_resistivity 0.5
        silicon_permittivity 11.9
    }

    # PCell rules of inductor2, in um
    variable pcell {
        grid 0.005
        width_min 2.0
        space_min 2.1
        diameter_min 15.48
        lead 30.0
    }

    proc grid_fix {value} {
        variable pcell
        set grid [dict get $pcell grid]
        expr {floor($value / $grid + 0.001) * $grid}
    }

    # Python's round, which the PCell uses for its via count, takes a half to
    # the even neighbour.
    proc nearest_even {value} {
        set floor [expr {floor($value)}]
        set rest [expr {$value - $floor}]
        if {$rest > 0.5 || ($rest == 0.5 && fmod($floor, 2) != 0)} {
            return [expr {int($floor) + 1}]
        }
        expr {int($floor)}
    }

    # The PCell's own minimum inner diameter, in um; it enlarges a smaller d
    # without a word, so Lysq refuses one instead.
    proc diameter_min {width space turns} {
        set root2 [expr {sqrt(2.0)}]
        if {$turns == 1} {
            set minimum [expr {[grid_fix [expr {($space + 2 * $width) * (1 + $root2) / 2 + 0.02}]] * 2}]
        } elseif {$turns == 2} {
            set cross [expr {[grid_fix [expr {$width / $root2 + $space / 2.0}]] + [grid_fix [expr {$space * 0.4143}]]}]
            set minimum [grid_fix [expr {($cross + 0.02 + $width) * 2 * (1 + $root2) + 0.01}]]
        } else {
            set cross [expr {[grid_fix [expr {$width / $root2 + $space / 2.0}]] + [grid_fix [expr {$space * 0.4143}]]}]
            set minimum [grid_fix [expr {($cross * 2 + 2 * $space + 4 * $width) * (1 + $root2)}]]
        }
        variable pcell
        expr {max($minimum, [dict get $pcell diameter_min])}
    }

    proc on_grid {where name metres step} {
        set nanometres [expr {round($metres * 1e9)}]
        set step_nm [expr {round($step * 1000)}]
        if {abs($metres * 1e9 - $nanometres) > 1e-3 || $nanometres % $step_nm} {
            fail [format "%s: %s of %g um is off the PCell's %g um grid" $where $name [expr {$metres * 1e6}] $step]
        }
        expr {$nanometres / 1000.0}
    }

    # The drawn spiral of the kit's inductor2 PCell: w and s in metres, d the
    # inner diameter across the flats of the octagon, turns whole.
    proc geometry {w s d turns} {
        variable pcell
        positive inductor2 w $w
        positive inductor2 s $s
        positive inductor2 d $d
        set turns [whole inductor2 nr_r $turns]
        if {$turns < 1} {
            fail "inductor2: nr_r must be at least 1, not $turns"
        }
        set width [on_grid inductor2 w $w 0.01]
        set space [on_grid inductor2 s $s [dict get $pcell grid]]
        set diameter [on_grid inductor2 d $d 0.01]
        if {$width < [dict get $pcell width_min] - 1e-9} {
            fail "inductor2: w of $width um is below the PCell's [dict get $pcell width_min] um"
        }
        if {$space < [dict get $pcell space_min] - 1e-9} {
            fail "inductor2: s of $space um is below the PCell's [dict get $pcell space_min] um"
        }
        set minimum [diameter_min $width $space $turns]
        if {$diameter < $minimum - 1e-9} {
            fail "inductor2: d of $diameter um is below the PCell's minimum of $minimum um for w $width um, s $space um and $turns turns"
        }

        # turns step out by w + s and one grid step of 0.01 um, as the PCell draws them
        set pitch [expr {$width + $space + 0.01}]
        set outer [expr {$diameter + 2 * ($turns - 1) * $pitch + 2 * $width}]
        set side [expr {8 * tan(acos(-1) / 8)}]
        set winding [expr {$side * ($turns * ($diameter + $width) + $pitch * $turns * ($turns - 1))}]

        # leads run 30 um out of the spiral, on TopMetal2 for one turn and on
        # TopMetal1 under the turns for more
        set lead [dict get $pcell lead]
        if {$turns == 1} {
            set lead_metal top2
            set lead_pitch [expr {$width + $space}]
            set lead_length [expr {$lead + $width}]
        } else {
            set lead_metal top1
            if {$turns == 2} {
                set lead_pitch [expr {$width + $space}]
            } else {
                set cross [expr {[grid_fix [expr {$width / sqrt(2.0) + $space / 2.0}]] + [grid_fix [expr {$space * 0.4143}]] + 0.02}]
                set lead_pitch [expr {2 * ($cross + 1.5 * $width + $space)}]
            }
            set lead_length [expr {$lead + $turns * $width + ($turns - 1) * $space}]
        }
        set vias [expr {max(1, [nearest_even [expr {($width + 0.06) / 1.96 - 0.5}]]) ** 2}]

        dict create \
            w [expr {$width * 1e-6}] s [expr {$space * 1e-6}] d [expr {$diameter * 1e-6}] turns $turns \
            inner [expr {$diameter * 1e-6}] outer [expr {$outer * 1e-6}] winding [expr {$winding * 1e-6}] \
            lead_metal $lead_metal lead_length [expr {$lead_length * 1e-6}] lead_pitch [expr {$lead_pitch * 1e-6}] \
            lead_outside [expr {$lead * 1e-6}] crossings [expr {$turns - 1}] overlaps [expr {3 * ($turns - 1)}] vias $vias
    }

    # modified Wheeler formula, octagonal spiral
    proc wheeler {inner outer turns} {
        variable mu0
        positive wheeler inner $inner
        positive wheeler outer $outer
        positive wheeler turns $turns
        if {$outer <= $inner} {
            fail "wheeler: outer diameter $outer m is not above inner $inner m"
        }
        set average [expr {($outer + $inner) / 2.0}]
        set fill [expr {($outer - $inner) / double($outer + $inner)}]
        expr {2.25 * $mu0 * $turns ** 2 * $average / (1 + 3.55 * $fill)}
    }

    # The two leads carry opposite currents, so they add their partial self
    # inductance less their mutual inductance, each as a flat bar.
    proc leads {geometry} {
        variable mu0
        variable process
        set length [dict get $geometry lead_outside]
        set width [dict get $geometry w]
        set thickness [dict get $process [dict get $geometry lead_metal]_thickness]
        set pitch [dict get $geometry lead_pitch]
        set section [expr {$width + $thickness}]
        set self [expr {$mu0 / (2 * acos(-1)) * $length * (log(2 * $length / $section) + 0.5 + 0.2235 * $section / $length)}]
        expr {2 * ($self - [lysq::package::mutual $length $pitch])}
    }

    # The winding as concentric closed octagons on its centre lines, by
    # Greenhouse's sum, which lies within 2 % of the same sum on the drawn
    # spiral, or by the modified Wheeler formula, which is faster and reads
    # 2 to 7 % high; with the leads in both.
    proc inductance {geometry {estimate greenhouse}} {
        variable process
        variable sums
        switch -- $estimate {
            wheeler {
                set winding [wheeler [dict get $geometry inner] [dict get $geometry outer] [dict get $geometry turns]]
            }
            greenhouse {
                set key [dict values $geometry]
                if {![info exists sums($key)]} {
                    set width [dict get $geometry w]
                    set pitch [expr {$width + [dict get $geometry s] + 0.01e-6}]
                    set diameters {}
                    for {set turn 0} {$turn < [dict get $geometry turns]} {incr turn} {
                        lappend diameters [expr {[dict get $geometry inner] + $width + 2 * $turn * $pitch}]
                    }
                    set sums($key) [lysq::greenhouse::octagons $diameters $width [dict get $process top2_thickness]]
                }
                set winding $sums($key)
            }
            default {
                fail "inductance: estimate '$estimate' is neither greenhouse nor wheeler"
            }
        }
        expr {$winding + [leads $geometry]}
    }

    # Skin-effect factor of a strip of thickness t with the current on both
    # faces, Yue and Wong's form over half the thickness. The filament
    # solution of the strip supports both faces, not the one face of Yue
    # and Wong (doc/inductor_model.rst).
    proc skin {sheet thickness frequency} {
        variable mu0
        if {$frequency <= 0} {
            return 1.0
        }
        set resistivity [expr {$sheet * $thickness}]
        set depth [expr {sqrt($resistivity / (acos(-1) * $frequency * $mu0))}]
        set ratio [expr {$thickness / (2 * $depth)}]
        expr {$ratio / (1 - exp(-$ratio))}
    }

    # TopMetal1 and TopMetal2 sheet resistances of a corner, from its params
    # topmetal1_sheet and topmetal2_sheet, the typical values where it has
    # none
    proc sheets {corner} {
        variable process
        set params [expr {[dict exists $corner params] ? [dict get $corner params] : {}}]
        set sheets {}
        foreach {key name} {top1_sheet topmetal1_sheet top2_sheet topmetal2_sheet} {
            if {[dict exists $params $name]} {
                dict set sheets $key [positive sheets $name [dict get $params $name]]
            } else {
                dict set sheets $key [dict get $process $key]
            }
        }
        return $sheets
    }

    # the .param line that models/inductor2.lib reads, for SHEETS from `sheets`
    proc metal {sheets} {
        format ".param topmetal1_sheet=%g topmetal2_sheet=%g" [dict get $sheets top1_sheet] [dict get $sheets top2_sheet]
    }

    # series resistance at 27 C with SHEETS from `sheets`, or the typical
    # ones; frequency 0 gives the DC value
    proc resistance {geometry frequency {sheets {}}} {
        variable process
        set data [dict merge $process $sheets]
        set width [dict get $geometry w]
        set top2 [expr {[dict get $data top2_sheet] * [skin [dict get $data top2_sheet] [dict get $data top2_thickness] $frequency] \
            / ($width + [dict get $data top2_width_delta])}]
        set top1 [expr {[dict get $data top1_sheet] * [skin [dict get $data top1_sheet] [dict get $data top1_thickness] $frequency] \
            / ($width + [dict get $data top1_width_delta])}]
        set winding [expr {$top2 * [dict get $geometry winding]}]
        set crossing [expr {sqrt(2.0) * ([dict get $geometry w] + [dict get $geometry s]) + $width}]
        set via [expr {[dict get $process via2_resistance] / [dict get $geometry vias]}]
        set crossings [expr {[dict get $geometry crossings] * (($top1 - $top2) * $crossing + 2 * $via)}]
        if {[dict get $geometry lead_metal] eq "top2"} {
            set leads [expr {2 * $top2 * [dict get $geometry lead_length]}]
        } else {
            set leads [expr {2 * ($top1 * [dict get $geometry lead_length] + $via)}]
        }
        expr {$winding + $crossings + $leads}
    }

    proc dc_resistance {geometry temperature {sheets {}}} {
        variable process
        number dc_resistance temperature $temperature
        expr {[resistance $geometry 0 $sheets] * (1 + [dict get $process metal_temperature_coefficient] * ($temperature - 27))}
    }

    # The lumped model at 27 C. The series branch is L, R_dc and R_x in
    # parallel with L_x, fitted so that its resistance equals the skin-effect
    # value at f0/sqrt(2) and f0 sqrt(2); L is the low-frequency inductance
    # l0 less L_x, so that the branch holds l0 at DC and loses inductance
    # with frequency, as the strip's internal inductance does.
    proc model {w s d turns f0 {estimate greenhouse} {sheets {}}} {
        variable process
        variable epsilon0
        positive model f0 $f0
        set geometry [geometry $w $s $d $turns]

        set direct [resistance $geometry 0 $sheets]
        set omega_low [expr {2 * acos(-1) * $f0 / sqrt(2.0)}]
        set low [expr {[resistance $geometry [expr {$f0 / sqrt(2.0)}] $sheets] - $direct}]
        set high [expr {[resistance $geometry [expr {$f0 * sqrt(2.0)}] $sheets] - $direct}]
        set ratio [expr {$high / $low}]
        if {$ratio <= 1 || $ratio >= 4} {
            fail "model: the skin-effect rise from f0/sqrt(2) to f0 sqrt(2) is $ratio, which one section cannot fit"
        }
        set corner [expr {(4 - $ratio) / (4 * $ratio - 4)}]
        set skin_resistance [expr {$low * (1 + $corner) / $corner}]
        set skin_inductance [expr {$skin_resistance * sqrt($corner) / $omega_low}]
        set low_frequency [inductance $geometry $estimate]

        # The winding is taken as one plate over the substrate, since its
        # gaps are much narrower than its height, with Sakurai and Tamaru's
        # fringe term.
        set oxide [expr {$epsilon0 * [dict get $process oxide_permittivity]}]
        set height [dict get $process top2_height]
        set thickness [dict get $process top2_thickness]
        set band [expr {([dict get $geometry outer] - [dict get $geometry inner]) / 2}]
        set perimeter [expr {8 * tan(acos(-1) / 8) * ([dict get $geometry outer] + [dict get $geometry inner]) / 2}]
        set plate [expr {$oxide * $perimeter * (1.15 * $band / $height + 2.80 * ($thickness / $height) ** 0.222)}]

        # The substrate spreads the current from a disk of the outer
        # octagon's area, D across, into a half-space: rho/(2 D) for both
        # ends together (Holm), so rho/D and epsilon D at each end.
        set spread [expr {sqrt(8 * (sqrt(2.0) - 1) / acos(-1)) * [dict get $geometry outer]}]

        dict create \
            geometry $geometry \
            f0 $f0 \
            estimate $estimate \
            sheets [dict merge [dict filter $process key *_sheet] $sheets] \
            l0 $low_frequency \
            l [expr {$low_frequency - $skin_inductance}] \
            r $direct \
            rx $skin_resistance \
            lx $skin_inductance \
            cp [expr {max(1e-18, [dict get $geometry overlaps] * [dict get $geometry w] ** 2 * $oxide / [dict get $process top_oxide])}] \
            cox [expr {$plate / 2}] \
            csi [expr {$epsilon0 * [dict get $process silicon_permittivity] * $spread}] \
            rsi [expr {[dict get $process substrate_resistivity] / $spread}]
    }

    # the same inductor with the metal of CORNER
    proc at_corner {model corner} {
        variable corners
        set geometry [dict get $model geometry]
        set sheets [sheets $corner]
        set key [list [lmap name {w s d turns} {dict get $geometry $name}] [dict get $model f0] [dict get $model estimate] $sheets]
        if {![info exists corners($key)]} {
            set corners($key) [model {*}[lindex $key 0] [dict get $model f0] [dict get $model estimate] $sheets]
        }
        return $corners($key)
    }

    # The one-port impedance at la with lb and sub at ground. The resistors
    # follow the temperature as the SPICE form's tc1 makes them do: R_dc
    # with the metal's coefficient and R_x, a skin-effect term that goes
    # with the root of the resistivity, with half of it.
    proc impedance {model frequency {temperature 27}} {
        variable process
        set omega [expr {2 * acos(-1) * $frequency}]
        set rise [expr {[dict get $process metal_temperature_coefficient] * ($temperature - 27)}]
        set skin [lysq::complex::parallel [list [expr {[dict get $model rx] * (1 + $rise / 2)}] 0] [list 0 [expr {$omega * [dict get $model lx]}]]]
        set series [lysq::complex::add [list [expr {[dict get $model r] * (1 + $rise)}] [expr {$omega * [dict get $model l]}]] $skin]
        set branch [lysq::complex::parallel $series [list 0 [expr {-1 / ($omega * [dict get $model cp])}]]]
        set substrate [lysq::complex::parallel [list [dict get $model rsi] 0] [list 0 [expr {-1 / ($omega * [dict get $model csi])}]]]
        set shunt [lysq::complex::add [list 0 [expr {-1 / ($omega * [dict get $model cox])}]] $substrate]
        lysq::complex::parallel $branch $shunt
    }

    # L and Q at f0 and the first self-resonance, where the reactance at la
    # falls through zero, found on a log grid and refined by bisection.
    proc figures {model f0 {temperature 27}} {
        positive figures f0 $f0
        lassign [impedance $model $f0 $temperature] real imaginary
        set figures [dict create l [expr {$imaginary / (2 * acos(-1) * $f0)}] r $real q [expr {$imaginary / $real}]]

        set low $f0
        set high ""
        for {set step 1} {$step <= 400} {incr step} {
            set frequency [expr {$f0 * 10 ** ($step / 100.0)}]
            if {[lindex [impedance $model $frequency $temperature] 1] <= 0} {
                set high $frequency
                break
            }
            set low $frequency
        }
        if {$high eq ""} {
            fail "figures: no self-resonance below [expr {$f0 * 1e4}] Hz"
        }
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            if {[lindex [impedance $model $middle $temperature] 1] > 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        dict set figures srf [expr {sqrt($low * $high)}]
        return $figures
    }

    # The inner diameter that gives L at f0 for one w, s and turn count, on
    # the PCell's 0.01 um grid, or nothing where no d up to the outer limit does.
    proc diameter_for {inductance f0 w s turns outer_limit {estimate greenhouse}} {
        set width [expr {$w * 1e6}]
        set space [expr {$s * 1e6}]
        set low [expr {[diameter_min $width $space $turns] * 1e-6}]
        set high [expr {$outer_limit - 2 * ($turns - 1) * ($w + $s + 0.01e-6) - 2 * $w}]
        if {$high < $low} {
            return ""
        }
        set at_high [model $w $s [expr {floor($high * 1e8 + 1e-6) / 1e8}] $turns $f0 $estimate]
        if {[effective $at_high $f0] < $inductance} {
            return ""
        }
        set at_low [model $w $s [expr {ceil($low * 1e8 - 1e-6) / 1e8}] $turns $f0 $estimate]
        if {[effective $at_low $f0] > $inductance} {
            return ""
        }
        for {set step 0} {$step < 40} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {[effective [model $w $s [expr {round($middle * 1e8) / 1e8}] $turns $f0 $estimate] $f0] < $inductance} {
                set low $middle
            } else {
                set high $middle
            }
        }
        expr {round(($low + $high) / 2 * 1e8) / 1e8}
    }

    proc effective {model f0} {
        expr {[lindex [impedance $model $f0] 1] / (2 * acos(-1) * $f0)}
    }

    # the highest Q among those that resonate at srf_min or above
    proc best {candidates srf_min} {
        set best ""
        foreach candidate $candidates {
            if {[dict get $candidate srf] < $srf_min} {
                continue
            }
            if {$best eq "" || [dict get $candidate q] > [dict get $best q]} {
                set best $candidate
            }
        }
        return $best
    }

    # The geometry with the best Q at f0 for a wanted L, with its outer
    # diameter at most outer_limit and its self-resonance at least srf_min.
    # It tries one to six turns, w from 2 to 20 um in steps of 0.5 um and s
    # at the minimum and at 3 um. The search ranks these on the modified
    # Wheeler formula, because Greenhouse's sum is too slow for its many
    # models, and Greenhouse's sum then sets d of the best that still fits.
    proc choose {inductance f0 outer_limit srf_min} {
        positive choose L $inductance
        positive choose f0 $f0
        positive choose dmax $outer_limit
        positive choose srf_min $srf_min
        set candidates {}
        foreach turns {1 2 3 4 5 6} {
            foreach s {2.1e-6 3e-6} {
                for {set step 0} {$step <= 36} {incr step} {
                    set w [expr {(2.0 + 0.5 * $step) * 1e-6}]
                    set d [diameter_for $inductance $f0 $w $s $turns $outer_limit wheeler]
                    if {$d eq ""} {
                        continue
                    }
                    set model [model $w $s $d $turns $f0 wheeler]
                    lappend candidates [dict merge [figures $model $f0] [dict create w $w s $s d $d turns $turns]]
                }
            }
        }

        # the ranked candidates in turn, each set by Greenhouse's sum
        while {[set ranked [best $candidates $srf_min]] ne ""} {
            set candidates [lsearch -all -inline -not -exact $candidates $ranked]
            lassign [lmap key {w s turns} {dict get $ranked $key}] w s turns
            set d [diameter_for $inductance $f0 $w $s $turns $outer_limit]
            if {$d eq ""} {
                continue
            }
            set model [model $w $s $d $turns $f0]
            set chosen [dict merge [figures $model $f0] [dict create w $w s $s d $d turns $turns \
                outer [dict get $model geometry outer] model $model]]
            if {[dict get $chosen srf] >= $srf_min} {
                return $chosen
            }
        }
        fail [format "choose: no inductor2 of %g nH at %g GHz fits within %g um with a self-resonance of at least %g GHz" \
            [expr {$inductance * 1e9}] [expr {$f0 / 1e9}] [expr {$outer_limit * 1e6}] [expr {$srf_min / 1e9}]]
    }
}

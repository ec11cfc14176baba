namespace eval lysq::track {
    namespace import ::lysq::check::*

    # Points are {f R X} triples of the input impedance, in Hz and ohm, with
    # f rising. A garbled point stops Lysq.
    proc checked {where points} {
        if {[llength $points] < 2} {
            fail "$where: [llength $points] impedance points, at least 2 are needed"
        }
        set previous {}
        set index 0
        foreach point $points {
            incr index
            if {[llength $point] != 3} {
                fail "$where: point $index is '$point', not f R X"
            }
            lassign $point f r x
            positive $where "f of point $index" $f
            number $where "R of point $index" $r
            number $where "X of point $index" $x
            if {$previous ne "" && $f <= $previous} {
                fail "$where: f of point $index ($f Hz) does not rise"
            }
            set previous $f
        }
        return $points
    }

    proc s11_db {r x source} {
        set real [expr {$r - $source}]
        set plus [expr {$r + $source}]
        expr {10 * log10(double($real ** 2 + $x ** 2) / ($plus ** 2 + $x ** 2))}
    }

    # The worst S11 of the points, as a dict of f and db.
    proc worst_s11 {where points source} {
        positive $where "source resistance" $source
        set worst {}
        foreach point [checked $where $points] {
            lassign $point f r x
            set db [s11_db $r $x $source]
            if {$worst eq "" || $db > [dict get $worst db]} {
                set worst [dict create f $f db $db]
            }
        }
        return $worst
    }

    # Q = omega_0 (dX/d omega) / (2 (R_s + R_in)) at the reactance zero
    # where X rises, which is the series resonance of the input loop. Of
    # several such zeros the one nearest CENTRE on a logarithmic scale is
    # taken. omega_0, R_in and
    # the slope come from the two points around the zero.
    proc q {where points source centre} {
        positive $where "source resistance" $source
        positive $where centre $centre
        set best {}
        set previous {}
        foreach point [checked $where $points] {
            if {$previous ne ""} {
                lassign $previous f1 r1 x1
                lassign $point f2 r2 x2
                if {$x1 <= 0 && $x2 > 0} {
                    set share [expr {-$x1 / double($x2 - $x1)}]
                    set f0 [expr {$f1 + $share * double($f2 - $f1)}]
                    set r [expr {$r1 + $share * ($r2 - $r1)}]
                    set slope [expr {($x2 - $x1) / (2 * acos(-1) * double($f2 - $f1))}]
                    if {$source + $r <= 0} {
                        fail "$where: R_s + R_in is [expr {$source + $r}] ohm at [format %.4g $f0] Hz"
                    }
                    set q [expr {2 * acos(-1) * $f0 * $slope / (2 * ($source + $r))}]
                    set distance [expr {abs(log($f0 / $centre))}]
                    if {$best eq "" || $distance < [dict get $best distance]} {
                        set best [dict create f0 $f0 q $q r $r distance $distance]
                    }
                }
            }
            set previous $point
        }
        if {$best eq ""} {
            fail [format "%s: the reactance has no rising zero from %.4g to %.4g Hz" $where \
                [lindex $points 0 0] [lindex $points end 0]]
        }
        dict unset best distance
        return $best
    }
}

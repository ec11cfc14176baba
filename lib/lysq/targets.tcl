namespace eval lysq::targets {
    namespace import ::lysq::check::*

    # The plan sets the schematic's S21 at ss_hot to 12 to 13 dB for its
    # 12.5 dB target, because more gain costs IIP3.
    variable tolerance 0.5

    # the binding rows that Lysq predicts, with the bound of each
    variable rows {s11 max s21 min}

    proc Band {design corner} {
        if {[catch {dict exists $design predictions $corner band} present] || !$present} {
            fail "targets: the prediction has no band at $corner"
        }
        set band [dict get $design predictions $corner band]
        if {![llength $band]} {
            fail "targets: the prediction's band at $corner has no point"
        }
        return $band
    }

    # the greatest of KEY over the band's points for a max, the least for a min
    proc Worst {band corner key bound} {
        set worst {}
        set index 0
        foreach point $band {
            incr index
            set where "targets: point $index of the band at $corner"
            if {[catch {dict exists $point $key} present] || !$present} {
                fail "$where has no $key"
            }
            set value [number $where $key [dict get $point $key]]
            if {$worst eq "" || ($bound eq "max" ? $value > $worst : $value < $worst)} {
                set worst $value
            }
        }
        return $worst
    }

    # whether FIGURE misses its bound in SENSE
    proc Beyond {figure sense bound} {
        variable tolerance
        switch -- $sense {
            max {expr {$figure > $bound}}
            min {expr {$figure < $bound}}
            within {expr {abs($figure - $bound) > $tolerance}}
        }
    }

    # Each miss names its row, its corner, the predicted figure, the bound
    # and its sense (max, min, or within for the gain target).
    proc misses {design limits} {
        variable rows
        set corners [lmap corner [lysq::spec::corners $limits] {dict get $corner name}]
        set misses {}

        # the specification's rows
        foreach {row sense} $rows {
            set bound [lysq::spec::limit $limits $row $sense]
            foreach corner $corners {
                set worst [Worst [Band $design $corner] $corner $row $sense]
                if {[Beyond $worst $sense $bound]} {
                    lappend misses [dict create row $row corner $corner predicted $worst bound $bound sense $sense]
                }
            }
        }

        # the gain target
        if {[catch {dict exists $design entries designer gain_target} present] || !$present} {
            fail "targets: the design has no designer gain_target"
        }
        set target [number "targets: designer" gain_target [dict get $design entries designer gain_target]]
        set corner $lysq::sizing::gain_corner
        set least [Worst [Band $design $corner] $corner s21 min]
        if {[Beyond $least within $target]} {
            lappend misses [dict create row gain_target corner $corner predicted $least bound $target sense within]
        }

        # the core current's mean plus three sigma at each corner and code
        set budget [lysq::spec::limit $limits core_current max]
        if {[catch {dict size [dict get $design currents]}]} {
            fail "targets: the design has no prediction of the core current"
        }
        foreach corner $corners {
            if {![dict exists $design currents $corner]} {
                fail "targets: the prediction of the core current has no corner $corner"
            }
            dict for {code prediction} [dict get $design currents $corner] {
                set where "targets: the core current at $corner and code $code"
                set mean [number $where mean [dict get $prediction mean]]
                set sigma [nonnegative $where sigma [dict get $prediction sigma]]
                set figure [expr {($mean + 3 * $sigma) * 1e3}]
                if {[Beyond $figure max $budget]} {
                    lappend misses [dict create row core_current corner $corner code $code predicted $figure bound $budget sense max]
                }
            }
        }
        return $misses
    }

    # The figure with two places, or with as many more as it takes to print
    # it past its bound, so that a line of a miss never shows a figure that
    # meets the bound. Seventeen significant digits give back the double
    # itself, which is past the bound.
    proc Shown {figure sense bound} {
        for {set places 2} {$places <= 17} {incr places} {
            set shown [format %.*f $places $figure]
            if {[Beyond $shown $sense $bound]} {
                return $shown
            }
        }
        format %.17g $figure
    }

    proc describe {miss} {
        variable tolerance
        dict with miss {
            set shown [Shown $predicted $sense $bound]
            if {$row eq "core_current"} {
                return [format "core current at %s and code %s, predicted mean plus three sigma %s mA, the specification's row needs at most %s mA" \
                    $corner $code $shown $bound]
            }
            switch -- $sense {
                max {
                    format "%s at %s, predicted %s dB, the specification's row needs at most %s dB" $row $corner $shown $bound
                }
                min {
                    format "%s at %s, predicted %s dB, the specification's row needs at least %s dB" $row $corner $shown $bound
                }
                within {
                    format "gain target at %s, predicted %s dB, target %s dB within %s dB" $corner $shown $bound $tolerance
                }
            }
        }
    }

    proc summary {misses limits} {
        variable rows
        variable tolerance
        set corners [llength [lysq::spec::corners $limits]]
        set names [join [dict keys $rows] " and "]
        if {![llength $misses]} {
            return "every checked row and the gain target are met, $names at all $corners corners, the least S21 at $lysq::sizing::gain_corner within $tolerance dB of the target and the core current's mean plus three sigma at codes 0, $lysq::sizing::default_code and $lysq::sizing::top_code"
        }
        set checked [expr {([dict size $rows] + 3) * $corners + 1}]
        return "[llength $misses] of the $checked checks miss, and the sizes written are for a look only"
    }
}

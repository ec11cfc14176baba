namespace eval table {
    namespace import ::tcltest::*

    set root [file dirname [testsDirectory]]
    set small [file join [testsDirectory] cases table_small.csv]
    set nulls [file join [testsDirectory] cases table_null.csv]
    set limits [file join $root signoff lna_uwb.limits.toml]

    # every column of a point, to six digits
    proc shown {point {names {}}} {
        if {![llength $names]} {
            set names $::lysq::table::columns
        }
        lmap name $names {format %.6g [dict get $point $name]}
    }

    # table_small.csv with some of its lines replaced, written to the temporary folder
    proc variant {name edits} {
        variable small
        set channel [open $small r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        foreach {index line} $edits {
            lset lines $index $line
        }
        makeFile [join $lines \n] $name.csv
    }

    # Every point is simulated on the device that the tables name in their
    # second line. Two copies of it share the bias, one driven at the gate
    # and one at the drain, so that one AC point gives both gate admittances.
    variable device [dict get [lysq::table::read [file join [file dirname [testsDirectory]] data tt.csv]] device]
    variable width [expr {[dict get $device fingers] * [dict get $device finger]}]

    proc deck {process temperature length vgs} {
        variable device
        variable width
        set instance "sg13_lv_nmos w=[format %g [expr {$width * 1e6}]]u l=[format %g [expr {$length * 1e6}]]u ng=[dict get $device fingers]"
        join [list "* table point at $process and $temperature C" \
            ".lib cornerMOSlv.lib mos_$process" ".temp $temperature" \
            "vga ga 0 dc $vgs ac 1" "vda da 0 dc 0.3" "xa da ga 0 0 $instance" \
            "vgb gb 0 dc $vgs" "vdb db 0 dc 0.3 ac 1" "xb db gb 0 0 $instance" \
            .control op "let current = -i(vda)" {echo "current = $&current"} \
            "ac lin 1 1e9 1e9" \
            "let gm = real(-i(vda))" \
            "let cgg = imag(-i(vga)) / (2 * pi * 1e9)" \
            "let cgd = imag(i(vgb)) / (2 * pi * 1e9)" \
            {echo "gm = $&gm"} {echo "cgg = $&cgg"} {echo "cgd = $&cgd"} \
            .endc .end] \n
    }

    # Each point is a corner, its process and temperature, a length and a
    # density in A/m.
    variable points {
        tt {tt 27 0.13e-6 15}
        ss_hot {ss 85 0.2e-6 8}
    }

    variable simulated {}

    # the table's point and the same columns from ngspice, once per corner
    proc simulated {corner} {
        variable root
        variable points
        variable width
        variable simulated
        if {![dict exists $simulated $corner]} {
            lassign [dict get $points $corner] process temperature length density
            set table [lysq::table::read [file join $root data $corner.csv]]
            set point [lysq::table::at $table $length $density]
            set vgs [format %.6f [dict get $point vgs]]
            set figures [::ngspice table_$corner [deck $process $temperature $length $vgs]]
            dict with figures {
                set spice [dict create \
                    id_w [expr {$current / $width}] \
                    gm_id [expr {$gm / $current}] \
                    cgs_w [expr {($cgg - $cgd) / $width}] \
                    cgd_w [expr {$cgd / $width}] \
                    ft [expr {$gm / (2 * acos(-1) * $cgg)}]]
            }
            dict set simulated $corner [list $point $spice]
        }
        dict get $simulated $corner
    }

    # against the kit's models in ngspice

    foreach corner [dict keys $points] {
        foreach name {id_w gm_id cgs_w cgd_w ft} {
            test spice-$corner-$name "$name of the $corner table at its point is within 2 % of ngspice" -body {
                lassign [simulated $corner] point spice
                near [dict get $point $name] [dict get $spice $name] 0.02
            } -result 1
        }
    }

    # d ln(I_D)/dL of the tables from devices 2 nm shorter and longer, the
    # kit's sigma of a length draw, where the tables step 1 nm
    foreach corner [dict keys $points] {
        test spice-$corner-dlnid_dl "dlnid_dl of the $corner table at its point is within 5 % of ngspice over 2 nm either side" -body {
            variable root
            variable width
            variable points
            lassign [dict get $points $corner] process temperature length density
            set point [lysq::table::at [lysq::table::read [file join $root data $corner.csv]] $length $density]
            set lines [list "* length step at $corner" ".lib cornerMOSlv.lib mos_$process" ".temp $temperature" \
                "vg g 0 dc [format %.6f [dict get $point vgs]]"]
            foreach name {shorter longer} change {-2e-9 2e-9} {
                lappend lines "vd_$name d_$name 0 dc 0.3" \
                    "x$name d_$name g 0 0 sg13_lv_nmos w=[format %g [expr {$width * 1e6}]]u l=[format %g [expr {($length + $change) * 1e6}]]u ng=100"
            }
            lappend lines .control op "let ratio = i(vd_longer) / i(vd_shorter)" {echo "ratio = $&ratio"} .endc .end
            set ratio [dict get [::ngspice table_length_$corner [join $lines \n]] ratio]
            near [dict get $point dlnid_dl] [expr {log($ratio) / 4e-9}] 0.05
        } -result 1
    }

    # The triode table's fingers are 0.3 um wide. One such finger at
    # V_GS of 0.95 V and V_DS of 0.3 V, simulated alone, carries the
    # table's density within 2 %.
    test spice-triode-density {the triode table's density at 0.95 V at tt is within 2 % of one 0.3 um finger in ngspice} -body {
        variable root
        set point [lysq::table::at_voltage [lysq::table::read [file join $root data tt_triode.csv]] 0.13e-6 0.95]
        set figures [::ngspice table_triode [join [list "* one finger of the triode table" \
            ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
            "vg g 0 dc 0.95" "vd d 0 dc 0.3" "x1 d g 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1" \
            .control op "let density = -i(vd) / 0.3e-6" {echo "density = $&density"} .endc .end] \n]]
        near [dict get $point id_w] [dict get $figures density] 0.02
    } -result 1

    # The mirror tables: one NMOS unit of 0.3 um at L 4 um, and one PMOS
    # finger of 4 um at L 1 um with its source and bulk at 0.55 V above its
    # gate and drain, simulated alone at tt.
    test spice-mirror-density {the mirror table's density and gm/ID at 0.55 V at tt are within 2 % of one unit in ngspice} -body {
        variable root
        set point [lysq::table::at_voltage [lysq::table::read [file join $root data tt_mirror.csv]] 4e-6 0.55]
        set figures [::ngspice table_mirror [join [list "* one unit of the mirror table" \
            ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
            "vg g 0 dc 0.55" "vh h 0 dc 0.551" "vd d 0 dc 0.55" "vdh dh 0 dc 0.55" \
            "x1 d g 0 0 sg13_lv_nmos w=0.3u l=4u ng=1" "x2 dh h 0 0 sg13_lv_nmos w=0.3u l=4u ng=1" \
            .control op "let density = -i(vd) / 0.3e-6" "let gm_id = (i(vdh) - i(vd)) / 0.001 / i(vd)" \
            {echo "density = $&density"} {echo "gm_id = $&gm_id"} .endc .end] \n]]
        list [near [dict get $point id_w] [dict get $figures density] 0.02] [near [dict get $point gm_id] [dict get $figures gm_id] 0.02]
    } -result {1 1}
    test spice-pmos-density {the PMOS table's density at a V_SG of 0.55 V at tt is within 2 % of one finger in ngspice, its sign taken off} -body {
        variable root
        set point [lysq::table::at_voltage [lysq::table::read [file join $root data tt_pmos.csv]] 1e-6 0.55]
        set figures [::ngspice table_pmos [join [list "* one finger of the PMOS table" \
            ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
            "vs s 0 dc 0.55" "x1 0 0 s s sg13_lv_pmos w=4u l=1u ng=1" \
            .control op "let density = -i(vs) / 4e-6" {echo "density = $&density"} .endc .end] \n]]
        near [dict get $point id_w] [dict get $figures density] 0.02
    } -result 1

    # interpolation on table_small.csv

    test small-reads {the small table holds three rows at 0.13 um and two at 0.2 um} -body {
        set table [lysq::table::read $small]
        list [dict get $table device fingers] [dict get $table device vds] \
            [dict keys [dict get $table rows]] [llength [dict get $table rows 1.3e-07]] [llength [dict get $table rows 2e-07]]
    } -result {10 0.3 {1.3e-07 2e-07} 3 2}
    test small-between {2 A/m at 0.13 um lies halfway in log density between the rows of 1 and 4 A/m} -body {
        shown [lysq::table::at [lysq::table::read $small] 0.13e-6 2] {l vgs gm_id ft cgs_w cgd_w gds_w g3_w}
    } -result {1.3e-07 0.45 18 3e+09 6.5e-10 4.1e-10 2 200}
    test small-density-kept {the point at 2 A/m carries a density of 2 A/m} -body {
        format %.6g [dict get [lysq::table::at [lysq::table::read $small] 0.13e-6 2] id_w]
    } -result 2
    test small-upper-pair {8 A/m at 0.13 um lies halfway between the rows of 4 and 16 A/m} -body {
        shown [lysq::table::at [lysq::table::read $small] 0.13e-6 8] {vgs gm_id ft cgs_w cgd_w gds_w g3_w}
    } -result {0.55 13 1.25e+10 7.5e-10 4.4e-10 7.5 0}
    test small-whole-numbers {6 A/m between the rows of 4 and 16 A/m, all written as whole numbers, lies 0.2925 of the way} -body {
        shown [lysq::table::at [lysq::table::read $small] 0.13e-6 6] {vgs gm_id ft cgs_w cgd_w gds_w g3_w}
    } -result {0.529248 14.2451 9.38722e+09 7.29248e-10 4.31699e-10 5.63233 41.5037}
    test small-other-length {3 A/m at 0.2 um uses only the rows of 0.2 um} -body {
        shown [lysq::table::at [lysq::table::read $small] 0.2e-6 3] {l vgs gm_id ft cgs_w cgd_w gds_w g3_w}
    } -result {2e-07 0.5 20 2.25e+09 9.5e-10 5.2e-10 3.25 60}
    test small-on-row {4 A/m gives the middle row itself} -body {
        shown [lysq::table::at [lysq::table::read $small] 0.13e-6 4]
    } -result {1.3e-07 0.5 4 16 5e+09 7e-10 4.2e-10 3 100 2 1e-09 -4e-10 -6e-10 -5e-10 6e-10 1e-10 -6e-10 -1e-11 9e-10 1e+07}
    test small-at-lowest {1 A/m gives the first row, the least density that the table holds} -body {
        shown [lysq::table::at [lysq::table::read $small] 0.13e-6 1]
    } -result {1.3e-07 0.4 1 20 1e+09 6e-10 4e-10 1 300 2 1e-09 -4e-10 -6e-10 -5e-10 6e-10 1e-10 -6e-10 -1e-11 9e-10 1e+07}
    test small-below-lowest {0.999 A/m is below the table} -body {
        lysq::table::at [lysq::table::read $small] 0.13e-6 0.999
    } -returnCodes error -match glob -result {table: 0.999 A/m is outside the densities of */table_small.csv at L = 0.13 um (1 to 16 A/m)}
    test small-at-highest {16 A/m gives the last row, the greatest density that the table holds} -body {
        shown [lysq::table::at [lysq::table::read $small] 0.13e-6 16]
    } -result {1.3e-07 0.6 16 10 2e+10 8e-10 4.6e-10 12 -100 2 1e-09 -4e-10 -6e-10 -5e-10 6e-10 1e-10 -6e-10 -1e-11 9e-10 1e+07}
    test small-above-highest {16.01 A/m is above the table} -body {
        lysq::table::at [lysq::table::read $small] 0.13e-6 16.01
    } -returnCodes error -match glob -result {table: 16.01 A/m is outside the densities of */table_small.csv at L = 0.13 um (1 to 16 A/m)}
    test small-above-other-length {9.5 A/m lies within 0.13 um but above the rows of 0.2 um} -body {
        lysq::table::at [lysq::table::read $small] 0.2e-6 9.5
    } -returnCodes error -match glob -result {table: 9.5 A/m is outside the densities of */table_small.csv at L = 0.2 um (1 to 9 A/m)}
    test small-zero-density {a density of zero stops} -body {
        lysq::table::at [lysq::table::read $small] 0.13e-6 0
    } -returnCodes error -match glob -result {table: */table_small.csv: current density must be above zero, not 0}
    test small-negative-density {a negative density stops} -body {
        lysq::table::at [lysq::table::read $small] 0.13e-6 -2
    } -returnCodes error -match glob -result {table: */table_small.csv: current density must be above zero, not -2}
    test small-text-density {a word for the density stops} -body {
        lysq::table::at [lysq::table::read $small] 0.13e-6 fifteen
    } -returnCodes error -match glob -result {table: */table_small.csv: current density is 'fifteen', not a number}
    test small-missing-length {a length the table lacks stops} -body {
        lysq::table::at [lysq::table::read $small] 0.18e-6 2
    } -returnCodes error -match glob -result {table: */table_small.csv has no rows for L = 0.18 um}

    # looked up by the gate voltage

    test small-voltage-between {0.45 V at 0.13 um lies halfway, linearly in V_GS, between the rows of 0.4 and 0.5 V} -body {
        shown [lysq::table::at_voltage [lysq::table::read $small] 0.13e-6 0.45] {vgs id_w gm_id ft cgs_w g3_w}
    } -result {0.45 2.5 18 3e+09 6.5e-10 200}
    test small-voltage-upper {0.58 V at 0.13 um lies 0.8 of the way from the row of 0.5 V to that of 0.6 V} -body {
        shown [lysq::table::at_voltage [lysq::table::read $small] 0.13e-6 0.58] {vgs id_w gm_id g3_w}
    } -result {0.58 13.6 11.2 -60}
    test small-voltage-other-length {0.5 V at 0.2 um uses only the rows of 0.2 um} -body {
        shown [lysq::table::at_voltage [lysq::table::read $small] 0.2e-6 0.5] {l id_w gm_id}
    } -result {2e-07 5 20}
    test small-voltage-at-row {0.5 V gives that row itself} -body {
        shown [lysq::table::at_voltage [lysq::table::read $small] 0.13e-6 0.5]
    } -result [shown [lysq::table::at [lysq::table::read $small] 0.13e-6 4]]
    test small-voltage-at-lowest {0.4 V gives the first row} -body {
        shown [lysq::table::at_voltage [lysq::table::read $small] 0.13e-6 0.4] {vgs id_w}
    } -result {0.4 1}
    test small-voltage-below {0.3999 V, just under the first row, stops} -body {
        lysq::table::at_voltage [lysq::table::read $small] 0.13e-6 0.3999
    } -returnCodes error -match glob -result {table: V_GS of 0.3999 V is outside */table_small.csv at L = 0.13 um (0.4 to 0.6 V)}
    test small-voltage-at-highest {0.6 V gives the last row} -body {
        shown [lysq::table::at_voltage [lysq::table::read $small] 0.13e-6 0.6] {vgs id_w}
    } -result {0.6 16}
    test small-voltage-above {0.6001 V, just over the last row, stops} -body {
        lysq::table::at_voltage [lysq::table::read $small] 0.13e-6 0.6001
    } -returnCodes error -match glob -result {table: V_GS of 0.6001 V is outside */table_small.csv at L = 0.13 um (0.4 to 0.6 V)}
    test small-voltage-text {a word for the gate voltage stops} -body {
        lysq::table::at_voltage [lysq::table::read $small] 0.13e-6 high
    } -returnCodes error -match glob -result {table: */table_small.csv: gate voltage is 'high', not a number}

    # g3 nulls

    test null-small {g3 written as whole numbers falls from 100 to -100 between 4 and 16 A/m, so the null is at 8 A/m} -body {
        format %.6g [lysq::table::null [lysq::table::read $small] 0.13e-6]
    } -result 8
    test null-small-none {g3 that stays above zero has no null} -body {
        lysq::table::null [lysq::table::read $small] 0.2e-6
    } -returnCodes error -match glob -result {table: */table_small.csv has no g3 null at L = 0.2 um}
    test null-small-missing-length {a length the table lacks stops} -body {
        lysq::table::null [lysq::table::read $small] 0.18e-6
    } -returnCodes error -match glob -result {table: */table_small.csv has no rows for L = 0.18 um}

    foreach {name description length null} {
        null-after-rise {g3 that rises through zero first falls through it between 16 and 64 A/m} 0.1e-6 32
        null-peak-first {g3 of 90.5, 30.5, -30.5 falls through zero between 4 and 16 A/m} 0.2e-6 8
        null-peak-second {g3 of 30.5, 90.5, -90.5 falls through zero between 4 and 16 A/m} 0.3e-6 8
        null-on-row {g3 of exactly zero puts the null on its row} 0.4e-6 4
    } {
        test $name $description -body {
            format %.6g [lysq::table::null [lysq::table::read $nulls] $length]
        } -result $null
    }
    foreach {name description length} {
        null-none-rising {g3 that only rises has no null} 0.5e-6
        null-none-negative {g3 below zero throughout has no null} 0.6e-6
        null-none-upward {g3 that only rises through zero has no null} 0.7e-6
    } {
        test $name $description -body {
            lysq::table::null [lysq::table::read $nulls] $length
        } -returnCodes error -match glob -result "table: */table_null.csv has no g3 null at L = [format %g [expr {$length * 1e6}]] um"
    }

    test null-ss-hot {the ss_hot null at 0.13 um lies between 21 and 25.5 A/m} -body {
        set null [lysq::table::null [lysq::table::read [file join $root data ss_hot.csv]] 0.13e-6]
        expr {$null > 21 && $null < 25.5}
    } -result 1
    test null-ss-hot-g3 {at the ss_hot null the interpolated g3 is zero} -body {
        set table [lysq::table::read [file join $root data ss_hot.csv]]
        set g3 [dict get [lysq::table::at $table 0.13e-6 [lysq::table::null $table 0.13e-6]] g3_w]
        expr {abs($g3) < 1e-6}
    } -result 1

    # missing and garbled tables

    test read-missing-file {a missing table stops and names the command that writes it} -body {
        lysq::table::read [file join [temporaryDirectory] nowhere.csv]
    } -returnCodes error -match glob -result {table: no file */nowhere.csv; 'bin/lysq characterize' writes the tables}
    test read-headers-only {a table of headers and no rows stops} -body {
        set channel [open $small r]
        set lines [lrange [split [read $channel] \n] 0 2]
        close $channel
        lysq::table::read [makeFile [join $lines \n] headers_only.csv]
    } -returnCodes error -match glob -result {table: */headers_only.csv holds no rows}
    test read-empty-file {an empty table stops on its first line} -body {
        lysq::table::read [makeFile {} empty.csv]
    } -returnCodes error -match glob -result {table: */empty.csv line 1 does not name bin/lysq characterize as its generator}

    foreach key {finger fingers vds corner temp} {
        test read-device-without-$key "a device line without $key stops" -body {
            set pairs {device sg13_lv_nmos finger 4.25e-06 fingers 10 vds 0.3 corner tt process tt temp 27}
            dict unset pairs $key
            lysq::table::read [variant device_without_$key [list 1 "# $pairs"]]
        } -returnCodes error -match glob -result "table: */device_without_$key.csv line 2 has no $key"
    }

    foreach {name description edits message} {
        line1-by-hand {a first line that names no generator stops}
            {0 "# written by hand"}
            {table: */line1-by-hand.csv line 1 does not name bin/lysq characterize as its generator}
        line1-other-command {a first line that names another command stops}
            {0 "# generated by bin/lysq sweep --out data"}
            {table: */line1-other-command.csv line 1 does not name bin/lysq characterize as its generator}
        line2-not-device {a second line without the word device stops}
            {1 "# sg13_lv_nmos finger 4.25e-06 fingers 10 vds 0.3 corner tt process tt temp 27"}
            {table: */line2-not-device.csv line 2 is not the device line}
        line2-odd {a second line whose last key has no value stops}
            {1 "# device sg13_lv_nmos finger 4.25e-06 fingers 10 vds 0.3 corner tt process tt temp"}
            {table: */line2-odd.csv line 2 is not the device line}
        line2-brace {a second line with an open brace stops}
            {1 "# device sg13_lv_nmos finger \{4.25e-06 fingers 10 vds 0.3 corner tt process tt temp 27"}
            {table: */line2-brace.csv line 2 is not the device line}
        columns-swapped {a column line with two columns swapped stops}
            {2 "l,vgs,id_w,gm_id,ft,cgd_w,cgs_w,gds_w,g3_w,gmb_w,c_gg_w,c_gd_w,c_gs_w,c_dg_w,c_dd_w,c_ds_w,c_sg_w,c_sd_w,c_ss_w,dlnid_dl"}
            {table: */columns-swapped.csv line 3 is 'l,vgs,id_w,gm_id,ft,cgd_w,cgs_w,gds_w,g3_w,gmb_w,c_gg_w,c_gd_w,c_gs_w,c_dg_w,c_dd_w,c_ds_w,c_sg_w,c_sd_w,c_ss_w,dlnid_dl', not the columns l,vgs,id_w,gm_id,ft,cgs_w,cgd_w,gds_w,g3_w,gmb_w,c_gg_w,c_gd_w,c_gs_w,c_dg_w,c_dd_w,c_ds_w,c_sg_w,c_sd_w,c_ss_w,dlnid_dl}
        columns-extra {a column line with a twenty-first column stops}
            {2 "l,vgs,id_w,gm_id,ft,cgs_w,cgd_w,gds_w,g3_w,gmb_w,c_gg_w,c_gd_w,c_gs_w,c_dg_w,c_dd_w,c_ds_w,c_sg_w,c_sd_w,c_ss_w,dlnid_dl,extra_w"}
            {table: */columns-extra.csv line 3 is 'l,vgs,id_w,gm_id,ft,cgs_w,cgd_w,gds_w,g3_w,gmb_w,c_gg_w,c_gd_w,c_gs_w,c_dg_w,c_dd_w,c_ds_w,c_sg_w,c_sd_w,c_ss_w,dlnid_dl,extra_w', not the columns l,vgs,id_w,gm_id,ft,cgs_w,cgd_w,gds_w,g3_w,gmb_w,c_gg_w,c_gd_w,c_gs_w,c_dg_w,c_dd_w,c_ds_w,c_sg_w,c_sd_w,c_ss_w,dlnid_dl}
        row-short {a row of nineteen fields stops}
            {4 "1.3e-07,0.5,4,16,5e+09,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10"}
            {table: */row-short.csv line 5 has 19 fields, not 20}
        row-long {a row of twenty-one fields stops}
            {4 "1.3e-07,0.5,4,16,5e+09,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07,0"}
            {table: */row-long.csv line 5 has 21 fields, not 20}
        row-blank {a blank line among the rows stops}
            {4 ""}
            {table: */row-blank.csv line 5 has 0 fields, not 20}
        field-word {a word in a field stops}
            {4 "1.3e-07,0.5,4,sixteen,5e+09,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */field-word.csv line 5: gm_id is 'sixteen', not a number}
        field-empty {an empty field stops}
            {4 "1.3e-07,0.5,4,16,5e+09,7e-10,4.2e-10,3,,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */field-empty.csv line 5: g3_w is '', not a number}
        field-nan {a field of NaN stops}
            {4 "1.3e-07,0.5,4,16,NaN,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */field-nan.csv line 5: ft is 'NaN', not a number}
        field-unit {a field with a unit stops}
            {4 "1.3e-07,0.5V,4,16,5e+09,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */field-unit.csv line 5: vgs is '0.5V', not a number}
        vgs-equal {a vgs equal to the one above stops}
            {4 "1.3e-07,0.4,4,16,5e+09,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */vgs-equal.csv line 5: vgs does not rise}
        vgs-falls {a vgs below the one above stops}
            {4 "1.3e-07,0.35,4,16,5e+09,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */vgs-falls.csv line 5: vgs does not rise}
        id-equal {an id_w equal to the one above stops}
            {4 "1.3e-07,0.5,1,16,5e+09,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */id-equal.csv line 5: id_w does not rise}
        id-falls {an id_w below the one above stops}
            {4 "1.3e-07,0.5,0.5,16,5e+09,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */id-falls.csv line 5: id_w does not rise}
        id-negative {a negative id_w stops}
            {3 "1.3e-07,0.4,-1,20,1e+09,6e-10,4e-10,1,300,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */id-negative.csv line 4: id_w must be above zero, not -1}
        id-zero {an id_w of zero stops}
            {3 "1.3e-07,0.4,0,20,1e+09,6e-10,4e-10,1,300,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */id-zero.csv line 4: id_w must be above zero, not 0}
        gm-negative {a negative gm_id stops}
            {6 "2e-07,0.45,1,-25,5e+08,9e-10,5e-10,0.5,80,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */gm-negative.csv line 7: gm_id must be above zero, not -25}
        cgd-zero {a cgd_w of zero stops}
            {7 "2e-07,0.55,9,15,4e+09,1e-09,0,6,40,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}
            {table: */cgd-zero.csv line 8: cgd_w must be above zero, not 0}
    } {
        test read-$name $description -body {
            lysq::table::read [variant $name $edits]
        } -returnCodes error -match glob -result $message
    }

    test read-length-restarts {the first row of a second length may lie below the last row of the first} -body {
        set table [lysq::table::read [variant length_restarts {6 "2e-07,0.3,0.5,25,5e+08,9e-10,5e-10,0.5,80,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}]]
        lindex [dict get $table rows 2e-07] 0 2
    } -result 0.5
    test read-id-just-rising {an id_w just above the one above is allowed} -body {
        set table [lysq::table::read [variant id_just_rising {4 "1.3e-07,0.5,1.000001,16,5e+09,7e-10,4.2e-10,3,100,2,1e-09,-4e-10,-6e-10,-5e-10,6e-10,1e-10,-6e-10,-1e-11,9e-10,1e+07"}]]
        lindex [dict get $table rows 1.3e-07] 1 2
    } -result 1.000001

    # corners of the limits file

    # a limits file written to the temporary folder
    proc limits {name text} {
        makeFile [string trim $text] $name.toml
    }

    test corners-signoff {the signoff limits give tt, ss_hot and ff_cold in that order} -body {
        lmap corner [lysq::spec::corners $limits] {
            list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner res] [dict get $corner cap]
        }
    } -result {{tt tt 27 typ typ} {ss_hot ss 85 wcs wcs} {ff_cold ff -40 bcs bcs}}
    test corners-comments {comments after a value and between the keys are left out} -body {
        set corners [lysq::spec::corners [limits comments {
# corners
[[corner]]
name = "tt"   # typical
# process next
process = "tt"
temp = 27
        }]]
        lmap key {name process temp res cap} {dict get [lindex $corners 0] $key}
    } -result {tt tt 27 typ typ}
    test corners-unreadable-outside {a line that cannot be read outside a corner is left alone} -body {
        llength [lysq::spec::corners [limits unreadable_outside {
kind = analog chip
[[corner]]
name = "tt"
process = "tt"
temp = 27
[[spec]]
about = input reflection, worst point
        }]]
    } -result 1
    test corners-params {the signoff limits give each corner its metal sheet resistances from an inline table} -body {
        lmap corner [lysq::spec::corners $limits] {
            list [dict get $corner name] [dict get $corner params topmetal1_sheet] [dict get $corner params topmetal2_sheet]
        }
    } -result {{tt 0.018 0.011} {ss_hot 0.021 0.015} {ff_cold 0.015 0.007}}
    test corners-params-empty {an empty inline table reads as no parameters} -body {
        set corners [lysq::spec::corners [limits params_empty {
[[corner]]
name = "tt"
process = "tt"
temp = 27
params = {}
        }]]
        dict size [dict get [lindex $corners 0] params]
    } -result 0
    test corners-missing-file {a missing limits file stops} -body {
        lysq::spec::corners [file join [temporaryDirectory] nowhere.toml]
    } -returnCodes error -match glob -result {limits: no file */nowhere.toml}

    foreach {name description text message} {
        unreadable {a line inside a corner that cannot be read stops}
            {
[[corner]]
name = "tt"
process = "tt"
temp = 27 C
            } {limits: */unreadable.toml line 4: cannot read 'temp = 27 C'}
        no-name {a corner with no name stops}
            {
[[corner]]
process = "tt"
temp = 27
            } {limits: */no-name.toml line 1: the corner has no name}
        no-process {a corner with no process stops}
            {
[[corner]]
name = "tt"
temp = 27
            } {limits: */no-process.toml line 1: the corner has no process}
        no-temp {a corner with no temperature stops}
            {
[[corner]]
name = "tt"
process = "tt"
            } {limits: */no-temp.toml line 1: the corner has no temp}
        unknown-process {a process the kit lacks stops}
            {
[[corner]]
name = "tt"
process = "xx"
temp = 27
            } {limits: */unknown-process.toml line 1: process 'xx' is not one of tt, ss, ff}
        unknown-res {a resistor corner the kit lacks stops}
            {
[[corner]]
name = "tt"
process = "tt"
temp = 27
res = "xx"
            } {limits: */unknown-res.toml line 1: res 'xx' is not one of typ, wcs, bcs}
        unknown-cap {a capacitor corner the kit lacks stops}
            {
[[corner]]
name = "tt"
process = "tt"
temp = 27
cap = "cap_typ"
            } {limits: */unknown-cap.toml line 1: cap 'cap_typ' is not one of typ, wcs, bcs}
        text-temp {a word for the temperature stops}
            {
[[corner]]
name = "tt"
process = "tt"
temp = "hot"
            } {limits: */text-temp.toml line 1: temp is 'hot', not a number}
        given-twice {a corner given twice stops at the second}
            {
[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "tt"
process = "ss"
temp = 85
            } {limits: */given-twice.toml line 6: corner tt is given twice}
        no-corner {a file with no corner table stops}
            {
kind = "analog"
[[spec]]
name = "s11"
max = -10
            } {limits: */no-corner.toml has no \[\[corner\]\] table}
        empty {an empty limits file stops}
            {} {limits: */empty.toml has no \[\[corner\]\] table}
        params-garbled {an inline table with a value that has no key stops}
            {
[[corner]]
name = "tt"
process = "tt"
temp = 27
params = {topmetal1_sheet = 0.018, 0.011}
            } {limits: */params-garbled.toml line 5: cannot read '0.011' in an inline table}
        params-nested {an inline table inside an inline table stops}
            {
[[corner]]
name = "tt"
process = "tt"
temp = 27
params = {sheets = {topmetal1 = 0.018}}
            } {limits: */params-nested.toml line 5: cannot read 'sheets = {topmetal1 = 0.018}' in an inline table}
        params-twice {a key given twice in an inline table stops}
            {
[[corner]]
name = "tt"
process = "tt"
temp = 27
params = {topmetal1_sheet = 0.018, topmetal1_sheet = 0.021}
            } {limits: */params-twice.toml line 5: topmetal1_sheet is given twice in one inline table}
        params-text {a parameter that is not a number stops}
            {
[[corner]]
name = "tt"
process = "tt"
temp = 27
params = {topmetal1_sheet = "low"}
            } {limits: */params-text.toml line 1: params topmetal1_sheet is 'low', not a number}
    } {
        test corners-$name $description -body {
            lysq::spec::corners [limits $name $text]
        } -returnCodes error -match glob -result $message
    }

    # the characterize command
    test characterize-unknown-option {an unknown option stops characterize} -body {
        ::run [file join [file dirname [testsDirectory]] bin lysq] characterize --fingers 10
    } -result {1 {lysq: characterize: unknown option '--fingers'; it takes --limits, --out, --finger}}
    test characterize-no-limits {a missing limits file stops characterize before any sweep, and nothing is written} -body {
        set out [file join [temporaryDirectory] characterize_none]
        lassign [::run [file join [file dirname [testsDirectory]] bin lysq] characterize \
            --limits [file join [temporaryDirectory] nowhere.toml] --out $out] code output
        list $code [string match {lysq: limits: no file */nowhere.toml} $output] [file exists $out]
    } -result {1 1 0}
}
namespace delete table

set default [file join [file dirname $here] designs lna_uwb spec.tcl]
source [file join $here cases spec_variants.tcl]

# a variant of the design's spec, written to the temporary folder
proc variant {name} {
    global default variants
    set channel [open $default]
    set lines [split [read $channel] \n]
    close $channel
    set edits [dict get $variants $name]
    while {[llength $edits]} {
        set edits [lassign $edits action argument]
        switch -- $action {
            set {
                set edits [lassign $edits value]
                set lines [lmap line $lines {
                    expr {[regexp "^(spec|designer) $argument " $line -> kind] ? "$kind $argument $value" : $line}
                }]
            }
            drop {
                set lines [lsearch -all -inline -not -regexp $lines "^(spec|designer) $argument "]
            }
            append {
                lappend lines $argument
            }
        }
    }
    makeFile [join $lines \n] $name.tcl
}


# exit status and output of a command, without Tcl's own trailer
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    list $code $output
}

namespace eval lysq::spice {
    namespace import ::lysq::check::*

    proc kit {} {
        if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
            fail "ngspice: PDK_ROOT does not hold ihp-sg13g2"
        }
        file join $::env(PDK_ROOT) ihp-sg13g2
    }

    # Runs DECK in a fresh FOLDER beside the kit's .spiceinit, with one
    # thread, and returns what ngspice printed. A missing ngspice, an exit
    # status or a line that reports an error or a failed measure stops Lysq.
    proc run {folder deck} {
        if {[auto_execok ngspice] eq ""} {
            fail "ngspice: not installed on this machine"
        }
        set kit [kit]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $kit libs.tech ngspice .spiceinit] $folder
        # Set one thread in each control block, because ngspice evaluates
        # the kit's OSDI devices on two threads unless told otherwise, and
        # OMP_NUM_THREADS does not reach it.
        regsub -all -line {^\.control\s*$} $deck ".control\nset num_threads=1" deck
        set channel [open [file join $folder deck.cir] w]
        puts $channel $deck
        close $channel

        set here [pwd]
        cd $folder
        set code [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.cir < /dev/null 2>@1} output options]
        cd $here
        set log [open [file join $folder deck.log] w]
        puts $log $output
        close $log
        if {[regexp -nocase -line {^.*\m(error|failed)\M.*$} $output line]} {
            fail "ngspice: '[string trim $line]' in $folder"
        }
        if {$code} {
            fail "ngspice: [lrange [dict get $options -errorcode] 0 2] in $folder"
        }
        return $output
    }
}

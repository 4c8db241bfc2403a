# Ervolt commands

source [file join [file dirname [info script]] ervolt.tcl]

proc ::ervolt::usage {} {
    return "usage: ervolt prepare CELL FLAVOUR
       ervolt characterise CELL FLAVOUR CORNER
       ervolt assemble FLAVOUR CORNER SET
       ervolt cells SET"
}

proc ::ervolt::main {arguments} {
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        prepare {
            if {[llength $rest] != 2} {
                error [usage]
            }
            lassign $rest cell flavour
            set path [::ervolt::util::build_dir netlists $flavour $cell.sp]
            ::ervolt::netlist::prepare $flavour $cell $path
            ::ervolt::util::progress "prepared $path"
        }
        characterise {
            if {[llength $rest] != 3} {
                error [usage]
            }
            ::ervolt::characterise::job {*}$rest
        }
        assemble {
            if {[llength $rest] != 3} {
                error [usage]
            }
            ::ervolt::assemble::library {*}$rest
        }
        cells {
            if {[llength $rest] != 1} {
                error [usage]
            }
            puts [::ervolt::kit::set_cells [lindex $rest 0]]
        }
        default {
            error [usage]
        }
    }
}

set arguments [expr {[info exists ::env(ERVOLT_ARGS)] ? $::env(ERVOLT_ARGS) : ""}]
if {[catch {::ervolt::main $arguments} message]} {
    puts stderr $message
    exit 1
}
exit 0

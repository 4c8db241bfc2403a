# Ervolt commands

source [file join [file dirname [info script]] ervolt.tcl]

proc ::ervolt::usage {} {
    return "usage: ervolt prepare CELL FLAVOUR
       ervolt characterise CELL FLAVOUR CORNER
       ervolt assemble FLAVOUR CORNER SET
       ervolt map FLAVOUR CORNER SET
       ervolt report REPORT_JSON OUTPUT_MD
       ervolt pending PENDING_LIST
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
        map {
            if {[llength $rest] != 3} {
                error [usage]
            }
            lassign $rest flavour corner set
            set name ervolt_${flavour}_$corner
            ::ervolt::mapping::map [file join $::ervolt::root designs add4.v] add4 \
                [::ervolt::util::build_dir lib $set $corner $name.lib] \
                [::ervolt::util::build_dir map $set $corner $flavour]
        }
        report {
            if {[llength $rest] != 2} {
                error [usage]
            }
            lassign $rest input output
            ::ervolt::util::write_file $output [::ervolt::report::summary $input]
            ::ervolt::util::progress "wrote $output"
        }
        pending {
            if {[llength $rest] != 1} {
                error [usage]
            }
            set found [::ervolt::pending::accuracy_rows [lindex $rest 0]]
            foreach row $found {
                puts stderr "ervolt: accuracy check on the pending list: [join $row {  }]"
            }
            if {[llength $found]} {
                exit 1
            }
            ::ervolt::util::progress "no accuracy check stands on [lindex $rest 0]"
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

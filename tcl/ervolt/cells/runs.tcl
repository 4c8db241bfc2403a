# Run counts

namespace eval ::ervolt::runs {}

# A job's counts: whole numbers, at least one transient per grid point,
# because one transient measures both edges of a point.
proc ::ervolt::runs::check_counts {source points transients} {
    foreach {name value} [list points $points transients $transients] {
        if {![string is digit -strict $value] || $value == 0} {
            error "ervolt: $source: $name count '$value' is not a positive whole number"
        }
    }
    if {$transients < $points} {
        error "ervolt: $source: $transients transients for $points grid points,\
            fewer than one a point"
    }
}

# Add up the counts of several jobs, each {label points transients}, and
# name the job with the most transients per grid point.
proc ::ervolt::runs::total {jobs} {
    if {[llength $jobs] == 0} {
        error "ervolt: no job counts to add up"
    }
    set points 0
    set transients 0
    set worst ""
    foreach job $jobs {
        lassign $job label count runs
        check_counts $label $count $runs
        incr points $count
        incr transients $runs
        set ratio [expr {double($runs) / $count}]
        if {$worst eq "" || $ratio > [lindex $worst 1]} {
            set worst [list $label $ratio]
        }
    }
    return [dict create jobs [llength $jobs] points $points transients $transients \
        ratio [expr {double($transients) / $points}] worst [lindex $worst 0] \
        worst_ratio [lindex $worst 1]]
}

# Counts of every cell fragment of a set, over its flavours and the given corners.
proc ::ervolt::runs::of_set {set corners} {
    set jobs {}
    foreach corner $corners {
        if {[::ervolt::kit::corner $corner method] ne "direct"} {
            error "ervolt: corner $corner is written by supply interpolation and runs no transients"
        }
        foreach flavour [::ervolt::kit::flavour_names] {
            foreach cell [::ervolt::kit::set_cells $set $flavour] {
                set path [::ervolt::util::build_dir cells $corner $flavour $cell.tcl]
                set data [::ervolt::jobs::read_data $path {cell points transients}]
                lappend jobs [list "[dict get $data cell] $corner" [dict get $data points] \
                    [dict get $data transients]]
            }
        }
    }
    return [total $jobs]
}

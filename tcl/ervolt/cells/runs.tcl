# Run counts

namespace eval ::ervolt::runs {}

# A job's counts: whole numbers, at least one transient per edge, because one
# transient measures one edge of a grid point and each point has two.
proc ::ervolt::runs::check_counts {source points transients} {
    # Refuse a leading zero, because Tcl reads 010 as octal 8.
    foreach {name value} [list points $points transients $transients] {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "ervolt: $source: $name count '$value' is not a positive whole number"
        }
    }
    set edges [expr {2 * $points}]
    if {$transients < $edges} {
        error "ervolt: $source: $transients transients for $edges edges of $points grid points,\
            fewer than one an edge"
    }
}

# Add up the counts of several jobs, each {label points transients}, and
# name the job with the most transients per edge.
proc ::ervolt::runs::total {jobs} {
    if {[llength $jobs] == 0} {
        error "ervolt: no job counts to add up"
    }
    set points 0
    set transients 0
    set worst ""
    set even 1
    foreach job $jobs {
        lassign $job label count runs
        check_counts $label $count $runs
        set edges [expr {2 * $count}]
        incr points $count
        incr transients $runs

        # Compare ratios by cross products, so that equal ratios tie exactly,
        # and break a tie by the label, so that the order of the jobs does not matter.
        if {$worst eq ""} {
            set worst [list $label $runs $edges]
            continue
        }
        lassign $worst worst_label worst_runs worst_edges
        set difference [expr {$runs * $worst_edges - $worst_runs * $edges}]
        if {$difference != 0} {
            set even 0
        }
        if {$difference > 0 || ($difference == 0 && [string compare $label $worst_label] < 0)} {
            set worst [list $label $runs $edges]
        }
    }
    lassign $worst worst_label worst_runs worst_edges
    set edges [expr {2 * $points}]
    return [dict create jobs [llength $jobs] points $points edges $edges transients $transients \
        ratio [expr {double($transients) / $edges}] worst $worst_label \
        worst_ratio [expr {double($worst_runs) / $worst_edges}] even $even cells $jobs]
}

# Counts of every cell fragment of a set over its flavours, one total for each
# of the given corners.
proc ::ervolt::runs::of_set {set corners} {
    if {[llength $corners] == 0} {
        error "ervolt: no corner to count the runs of"
    }
    set totals {}
    foreach corner $corners {
        if {[dict exists $totals $corner]} {
            error "ervolt: corner $corner is given twice"
        }
        if {[::ervolt::kit::corner $corner method] ne "direct"} {
            error "ervolt: corner $corner is written by supply interpolation and runs no transients"
        }

        # read each cell's fragment
        set jobs {}
        foreach flavour [::ervolt::kit::flavour_names] {
            foreach cell [::ervolt::kit::set_cells $set $flavour] {
                set path [::ervolt::util::build_dir cells $corner $flavour $cell.tcl]
                set data [::ervolt::jobs::read_data $path {cell points transients}]
                set points [dict get $data points]
                set transients [dict get $data transients]
                check_counts $path $points $transients
                lappend jobs [list [dict get $data cell] $points $transients]
            }
        }
        dict set totals $corner [total $jobs]
    }
    return $totals
}

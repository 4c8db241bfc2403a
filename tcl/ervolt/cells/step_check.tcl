# Step check

namespace eval ::ervolt::step_check {
    # delay and transition: the larger of these against the fine run
    variable timing_ps 0.05
    variable timing_share 0.001
    # internal energy: the larger of this share of the entry and of the table's largest entry
    variable energy_share 0.005
    # the fine run's fixed step is the ramp's step over this
    variable fine_divisor 4
}

proc ::ervolt::step_check::fine_step {ramp} {
    variable fine_divisor
    return [expr {[::ervolt::deck::ramp_step $ramp] / $fine_divisor}]
}

# The four corner points and the centre of a grid, as {i j} pairs.
proc ::ervolt::step_check::pairs {slews loads} {
    set rows [llength $slews]
    set columns [llength $loads]
    if {$rows < 2 || $columns < 2} {
        error "ervolt: a grid of $rows by $columns points has no four corners"
    }
    set pairs {}
    foreach pair [list {0 0} [list 0 [expr {$columns - 1}]] [list [expr {$rows - 1}] 0] \
            [list [expr {$rows - 1}] [expr {$columns - 1}]] \
            [list [expr {($rows - 1) / 2}] [expr {($columns - 1) / 2}]]] {
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    return $pairs
}

proc ::ervolt::step_check::result_file {plan key} {
    return [file join [dict get $plan folder] $key.step.tcl]
}

# Delay, transition and internal energy of every checked point and direction.
proc ::ervolt::step_check::quantities {plan arc spec results leakage} {
    set loads [dict get $arc loads]
    set rows {}
    dict for {label by_direction} $results {
        regexp {^p\d+_(\d+)$} $label -> j
        dict for {direction point} $by_direction {
            set energy [::ervolt::fragment::point_energy $plan $arc $spec $point $direction \
                $leakage [lindex $loads $j] "[dict get $spec label] point $label, output $direction"]
            lappend rows [list $label $direction delay [dict get $point delay]] \
                [list $label $direction transition [dict get $point transition]] \
                [list $label $direction internal $energy]
        }
    }
    return $rows
}

# Run one side state of a planned cell at the corners and centre of its grid,
# once with the deck's step and once at the fine fixed step, and write both.
proc ::ervolt::step_check::state {plan key} {
    lassign [::ervolt::jobs::find_spec $plan $key] arc spec
    set slews [dict get $arc slews]
    set loads [dict get $arc loads]
    set pairs [pairs $slews $loads]
    set leakage [dict get [::ervolt::jobs::read_data \
        [file join [dict get $plan folder] leakage.tcl] leakage] leakage]
    set folder [file join [dict get $spec run_folder] step-check]
    set label [dict get $spec label]

    set runs {}
    foreach {run changes} [list deck {} fine [dict create step_override ::ervolt::step_check::fine_step]] {
        ::ervolt::util::progress "step check of $label: [llength $pairs] points at the $run step"
        set started [clock milliseconds]
        set results [::ervolt::characterise::run_state [dict merge $spec $changes] $slews $loads \
            [file join $folder $run] transients $pairs]
        dict set runs $run [dict create seconds [expr {([clock milliseconds] - $started) / 1000.0}] \
            transients $transients quantities [quantities $plan $arc $spec $results $leakage]]
    }
    set path [result_file $plan $key]
    ::ervolt::util::write_file $path [dict create key $key cell [dict get $plan cell] \
        corner [dict get $plan corner] runs $runs]\n
    ::ervolt::util::progress "wrote $path"
}

# Compare the deck's run with the fine run, entry by entry. Each row is
# {label direction quantity deck fine largest}, where largest is the largest
# fine entry of that table; each comparison gains its bound and share of it.
proc ::ervolt::step_check::compare {rows} {
    variable timing_ps
    variable timing_share
    variable energy_share
    set compared {}
    foreach row $rows {
        if {[llength $row] != 6} {
            error "ervolt: step check row '$row' does not hold label, direction, quantity,\
                deck, fine and largest"
        }
        lassign $row label direction quantity deck fine largest
        foreach value [list $deck $fine $largest] {
            if {![::ervolt::util::is_number $value]} {
                error "ervolt: step check row '$row' holds '$value', which is not a number"
            }
        }
        switch -- $quantity {
            delay - transition {
                set bound [expr {max($timing_ps * 1e-12, $timing_share * abs($fine))}]
            }
            internal {
                set bound [expr {$energy_share * max(abs($fine), abs($largest))}]
            }
            default {
                error "ervolt: step check row '$row' names quantity '$quantity'"
            }
        }
        set difference [expr {$deck - $fine}]
        lappend compared [dict create label $label direction $direction quantity $quantity \
            deck $deck fine $fine difference $difference bound $bound \
            share [expr {abs($difference) / $bound}]]
    }
    return $compared
}

# Rows of one result file, with the largest fine entry of each table.
proc ::ervolt::step_check::rows_of {data path} {
    foreach run {deck fine} {
        if {![dict exists $data runs $run quantities]} {
            error "ervolt: $path holds no $run run"
        }
    }
    set fine {}
    set largest {}
    foreach row [dict get $data runs fine quantities] {
        lassign $row label direction quantity value
        dict set fine $label,$direction,$quantity $value
        set table $direction,$quantity
        if {![dict exists $largest $table] || abs($value) > [dict get $largest $table]} {
            dict set largest $table [expr {abs($value)}]
        }
    }
    set rows {}
    foreach row [dict get $data runs deck quantities] {
        lassign $row label direction quantity value
        if {![dict exists $fine $label,$direction,$quantity]} {
            error "ervolt: $path: the fine run has no $quantity for $label, output $direction"
        }
        lappend rows [list $label $direction $quantity $value \
            [dict get $fine $label,$direction,$quantity] [dict get $largest $direction,$quantity]]
    }
    if {[llength $rows] != [llength [dict get $data runs fine quantities]]} {
        error "ervolt: $path: the deck and fine runs hold different entries"
    }
    return $rows
}

# The comparison with the largest share of its bound, per quantity.
proc ::ervolt::step_check::worst {compared} {
    set worst {}
    foreach entry $compared {
        set quantity [dict get $entry quantity]
        if {![dict exists $worst $quantity]
                || [dict get $entry share] > [dict get $worst $quantity share]} {
            dict set worst $quantity $entry
        }
    }
    return $worst
}

# A worst comparison as text: its share of the bound, difference and place.
proc ::ervolt::step_check::worst_text {entry} {
    set scale [expr {[dict get $entry quantity] eq "internal" ? 1e15 : 1e12}]
    set unit [expr {[dict get $entry quantity] eq "internal" ? "fJ" : "ps"}]
    return [format "%.2f (%+.3g %s at %s %s)" [dict get $entry share] \
        [expr {[dict get $entry difference] * $scale}] $unit [dict get $entry label] \
        [dict get $entry direction]]
}

# Compare every checked side state of the given cells and write the report.
# Returns the number of comparisons past their bound.
proc ::ervolt::step_check::report {corner flavour cells output} {
    set commit [::ervolt::report::commit]
    set commit [expr {$commit eq "" ? "at an unknown commit" : "at commit $commit"}]
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set lines [list "# Step check at $corner, flavour $flavour" "" \
        "Written by `bin/ervolt step-report` on $date, $commit, from the results of `make step-check`.\
        Each side state ran the four corner points and the centre of its grid twice, each edge\
        from the DC state before it: once at the deck's largest step, and once at a fixed step\
        of a quarter of the ramp's step (a 100th of the ramp, 0.0125 to 0.5 ps). A figure is the\
        largest difference as a share of its bound. Delay and transition are bounded at 0.05 ps\
        or 0.1 %, whichever is larger, and internal energy at 0.5 % of the entry or 0.5 % of the\
        largest entry of its table among the points checked, whichever is larger." "" \
        "| Cell | Side states | Edges | Delay | Transition | Internal energy | Deck run (s) | Fine run (s) | Result |" \
        "|---|---|---|---|---|---|---|---|---|"]
    set misses 0
    set totals {deck 0.0 fine 0.0}
    foreach cell $cells {
        set plan [::ervolt::jobs::load_plan $cell $flavour $corner]
        set compared {}
        set seconds {deck 0.0 fine 0.0}
        set keys [::ervolt::jobs::state_keys $plan]
        foreach key $keys {
            set path [result_file $plan $key]
            set data [::ervolt::jobs::read_data $path {key runs}]
            lappend compared {*}[compare [rows_of $data $path]]
            foreach run {deck fine} {
                dict set seconds $run [expr {[dict get $seconds $run] + [dict get $data runs $run seconds]}]
            }
        }
        set worst [worst $compared]
        set past [llength [lmap entry $compared {
            expr {[dict get $entry share] > 1 ? 1 : [continue]}}]]
        incr misses $past
        foreach run {deck fine} {
            dict set totals $run [expr {[dict get $totals $run] + [dict get $seconds $run]}]
        }
        lappend lines [format "| %s | %d | %d | %s | %s | %s | %.1f | %.1f | %s |" \
            [dict get $plan cell] [llength $keys] [expr {[llength $compared] / 3}] \
            [worst_text [dict get $worst delay]] [worst_text [dict get $worst transition]] \
            [worst_text [dict get $worst internal]] [dict get $seconds deck] [dict get $seconds fine] \
            [expr {$past ? "$past past the bound" : "within"}]]
    }
    lappend lines "" [format "The deck's runs took %.0f s and the fine runs %.0f s, one thread each." \
        [dict get $totals deck] [dict get $totals fine]]
    lappend lines "" [expr {$misses ? "$misses comparisons are past their bound." \
        : "Every comparison is within its bound."}]
    ::ervolt::util::write_file $output [join $lines \n]\n
    ::ervolt::util::progress "wrote $output"
    return $misses
}

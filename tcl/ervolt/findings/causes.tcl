# Causes of table findings

namespace eval ::ervolt::findings {
    # rules in the order they are tried; the first that fits names the cause
    variable rules {opposite_signs bend other_sense side_state scaled axis offset diagonal}
}

# Name the cause of a table's findings. Siblings are the other tables of the
# same cell, pin pair and table name, as {arc table} pairs; grid holds the
# slew (index_1) and load (index_2) values.
proc ::ervolt::findings::cause {table siblings grid} {
    variable rules
    set found [finding_positions $table]
    if {[llength $found] == 0} {
        error "ervolt: a cause was asked for a table with no finding"
    }
    foreach rule $rules {
        set result [rule_$rule $table $found $siblings $grid]
        if {$result ne ""} {
            return $result
        }
    }
    lassign [worst_position $table $found] row column
    return [list none [format "fits no pattern: %d findings, the worst %+.1f %% at %s" \
        [llength $found] [percent_at $table $row $column] [point_text $grid $row $column]]]
}

proc ::ervolt::findings::point_text {grid row column} {
    return [format "%g ps and %g fF" [lindex [dict get $grid index_1] $row] \
        [lindex [dict get $grid index_2] $column]]
}

# The finding furthest from Ervolt's value, in percent; the first of equals.
proc ::ervolt::findings::worst_position {table positions} {
    set worst ""
    foreach position $positions {
        set size [expr {abs([percent_at $table {*}$position])}]
        if {$worst eq "" || $size > $largest} {
            set worst $position
            set largest $size
        }
    }
    return $worst
}

# Delays near zero at large slews, where the two values have opposite signs.
proc ::ervolt::findings::rule_opposite_signs {table found siblings grid} {
    set rows {}
    foreach position $found {
        lassign [dict get $table values $position] own kit
        if {$own * $kit >= 0} {
            return ""
        }
        lappend rows [lindex $position 0]
    }
    set first [lindex [dict get $grid index_1] [tcl::mathfunc::min {*}$rows]]
    return [list opposite_signs [format "delay near zero: the shipped and measured values have\
        opposite signs at every finding (%d), from slew %g ps" [llength $found] $first]]
}

# Signs of the steps along a line of entries: 1 up, -1 down, 0 flat.
proc ::ervolt::findings::step_signs {values} {
    set signs {}
    foreach previous [lrange $values 0 end-1] next [lrange $values 1 end] {
        lappend signs [expr {$next > $previous ? 1 : ($next < $previous ? -1 : 0)}]
    }
    return $signs
}

proc ::ervolt::findings::bends {values} {
    set signs [step_signs $values]
    return [expr {1 in $signs && -1 in $signs}]
}

# The entries of one row (fixed slew) or column (fixed load) as positions.
proc ::ervolt::findings::line_positions {table axis number} {
    set positions {}
    if {$axis eq "row"} {
        for {set column 0} {$column < [dict get $table columns]} {incr column} {
            lappend positions "$number $column"
        }
    } else {
        for {set row 0} {$row < [dict get $table rows]} {incr row} {
            lappend positions "$row $number"
        }
    }
    return $positions
}

# A shipped row or column that bends where Ervolt's same entries do not.
proc ::ervolt::findings::rule_bend {table found siblings grid} {
    set bent {}
    foreach axis {row column} count [list [dict get $table rows] [dict get $table columns]] {
        for {set number 0} {$number < $count} {incr number} {
            set positions [line_positions $table $axis $number]
            set own [lmap position $positions {value $table {*}$position own}]
            set kit [lmap position $positions {value $table {*}$position kit}]
            if {[bends $kit] && ![bends $own]} {
                lappend bent [list $axis $number $positions]
            }
        }
    }

    # every finding must lie on a bent line
    foreach position $found {
        set covered 0
        foreach line $bent {
            if {$position in [lindex $line 2]} {
                set covered 1
            }
        }
        if {!$covered} {
            return ""
        }
    }
    lassign [lindex $bent 0] axis number
    set where [expr {$axis eq "row"
        ? "row at slew [lindex [dict get $grid index_1] $number] ps"
        : "column at load [lindex [dict get $grid index_2] $number] fF"}]
    return [list bend "the shipped $where bends where Ervolt's same entries do not\
        ([llength $bent] such lines)"]
}

# The shipped table is that of another side state: shipped values that agree
# within the bound, and no entry of that state past the bound.
proc ::ervolt::findings::rule_side_state {table found siblings grid} {
    foreach sibling $siblings {
        lassign $sibling arc other
        if {![same_shipped $table $other] || [llength [finding_positions $other]] > 0} {
            continue
        }
        set worst [worst_position $table $found]
        return [list side_state [format "one shipped table for every side state: it fits\
            Ervolt's arc %s and is %+.1f %% off this one at %s" [arc_text $arc] \
            [percent_at $table {*}$worst] [point_text $grid {*}$worst]]]
    }
    return ""
}

# Two shipped tables that agree within the finding bound at every entry;
# signoff may compare two of Ervolt's arcs with shipped values a little apart.
proc ::ervolt::findings::same_shipped {table other} {
    if {[lsort [dict keys [dict get $table values]]] ne [lsort [dict keys [dict get $other values]]]} {
        return 0
    }
    dict for {position pair} [dict get $table values] {
        if {[is_finding [lindex $pair 1] [value $other {*}$position kit]]} {
            return 0
        }
    }
    return 1
}

proc ::ervolt::findings::median_absolute_of {table} {
    return [median_absolute [lmap pair [dict values [dict get $table values]] {
        lindex [error_of {*}$pair] 1}]]
}

# A shipped non_unate arc that holds the other sense: Ervolt's default arc of
# the other sense has shipped values that agree within the bound and fits them
# at the median, within 5 %, where this one does not.
proc ::ervolt::findings::rule_other_sense {table found siblings grid} {
    variable bound_share
    set limit [expr {100.0 * $bound_share}]
    if {![dict exists $table arc] || ![regexp {^([^~@]+)~(pos|neg)$} [dict get $table arc] -> pins sense]} {
        return ""
    }
    set other $pins~[dict get {pos neg neg pos} $sense]
    set own_median [median_absolute_of $table]
    foreach sibling $siblings {
        lassign $sibling arc sibling_table
        if {$arc ne $other || ![same_shipped $table $sibling_table]} {
            continue
        }
        set other_median [median_absolute_of $sibling_table]
        if {$own_median > $limit && $other_median <= $limit} {
            set names {pos positive neg negative}
            return [list other_sense [format "one shipped non_unate table for both senses: it fits\
                Ervolt's %s-unate default (median error %.1f %%) and is off this %s-unate one by\
                %.1f %% at the median" [dict get $names [lindex [split $other ~] 1]] $other_median \
                [dict get $names $sense] $own_median]]
        }
    }
    return ""
}

# The whole table off by a nearly constant ratio, over entries of 2 ps or more,
# which must hold every finding.
proc ::ervolt::findings::rule_scaled {table found siblings grid} {
    variable scaled_spread_pct
    variable bound_ps
    foreach position $found {
        if {abs([value $table {*}$position own]) < $bound_ps} {
            return ""
        }
    }
    set ratios {}
    dict for {position pair} [dict get $table values] {
        lassign $pair own kit
        if {abs($own) >= $bound_ps} {
            lappend ratios [expr {double($kit) / $own}]
        }
    }
    if {2 * [llength $ratios] < [dict size [dict get $table values]]} {
        return ""
    }
    set middle [::ervolt::util::median $ratios]
    foreach ratio $ratios {
        if {abs($ratio / $middle - 1.0) * 100.0 > $scaled_spread_pct} {
            return ""
        }
    }
    return [list scaled [format "scaled table: shipped over measured is %.3f within %g %% at\
        every entry of 2 ps or more (%d of %d)" $middle $scaled_spread_pct \
        [llength $ratios] [dict size [dict get $table values]]]]
}

proc ::ervolt::findings::median_percent {table} {
    return [::ervolt::util::median [lmap pair [dict values [dict get $table values]] {
        lindex [error_of {*}$pair] 1}]]
}

# Error along one axis, less the table's median error: largest at the last
# step of the axis, within the quiet bound over the first step, and within it
# at every finding of the first half. The result is the median, or "" when the
# rule does not fit.
proc ::ervolt::findings::grows_along {table axis found} {
    variable axis_quiet_pct
    set middle [median_percent $table]
    set along [dict get $table [expr {$axis eq "slew" ? "rows" : "columns"}]]
    set across [dict get $table [expr {$axis eq "slew" ? "columns" : "rows"}]]

    set largest -1
    set largest_step -1
    for {set step 0} {$step < $along} {incr step} {
        for {set line 0} {$line < $across} {incr line} {
            set position [expr {$axis eq "slew" ? "$step $line" : "$line $step"}]
            set size [expr {abs([percent_at $table {*}$position] - $middle)}]
            set quiet [expr {$size <= $axis_quiet_pct}]
            if {($step == 0 || (2 * $step < $along && $position in $found)) && !$quiet} {
                return ""
            }
            if {$size > $largest} {
                set largest $size
                set largest_step $step
            }
        }
    }
    if {$largest_step != $along - 1} {
        return ""
    }
    return $middle
}

proc ::ervolt::findings::rule_axis {table found siblings grid} {
    set slew [grows_along $table slew $found]
    set load [grows_along $table load $found]
    if {$slew eq "" && $load eq ""} {
        return ""
    }
    set worst [worst_position $table $found]
    set tail [format "to %+.1f %% at %s, on a table whose median error is %+.1f %%" \
        [percent_at $table {*}$worst] [point_text $grid {*}$worst] [expr {$slew ne "" ? $slew : $load}]]
    if {$slew ne "" && $load ne ""} {
        return [list slew_and_load "error grows with slew and load $tail"]
    }
    if {$slew ne ""} {
        return [list slew "error grows with input slew $tail"]
    }
    return [list load "error grows with load $tail"]
}

# Findings where a table-wide offset just crosses the bound: every finding
# within the offset limit of the table's median error.
proc ::ervolt::findings::rule_offset {table found siblings grid} {
    variable offset_pct
    set middle [median_percent $table]
    if {abs($middle) < $offset_pct} {
        return ""
    }
    foreach position $found {
        if {abs([percent_at $table {*}$position] - $middle) > $offset_pct} {
            return ""
        }
    }
    return [list offset [format "the whole table is off by about %+.1f %% (its median error),\
        which crosses the bound at %d entries" $middle [llength $found]]]
}

# Findings on at most three neighbouring diagonals of the grid, where slew
# and load grow together.
proc ::ervolt::findings::rule_diagonal {table found siblings grid} {
    if {[llength $found] < 2} {
        return ""
    }
    set offsets [lmap position $found {expr {[lindex $position 0] - [lindex $position 1]}}]
    set low [tcl::mathfunc::min {*}$offsets]
    if {[tcl::mathfunc::max {*}$offsets] - $low > 2} {
        return ""
    }
    set worst [worst_position $table $found]
    set high [tcl::mathfunc::max {*}$offsets]
    return [list diagonal [format "error peaks along a diagonal of the grid, the slew %s steps\
        above the load, up to %+.1f %% at %s" [expr {$low == $high ? $low : "$low to $high"}] \
        [percent_at $table {*}$worst] [point_text $grid {*}$worst]]]
}

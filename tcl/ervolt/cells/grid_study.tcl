# Grid study
#
# Every table is run at the arithmetic centre of each cell of its index, each
# edge from the DC state of its inputs as on the grid, and the direct value is
# compared with bilinear interpolation of the four corners, as OpenSTA looks a
# table up. A centre's error is that interpolation error plus the table's
# on-grid offset against signoff's own run, because both read low on concave
# tables. A centre misses past 80 % of the bound, and its arc gains the slew
# and load midpoints of that cell of the index.

namespace eval ::ervolt::grid_study {
    # a centre misses past this share of the bound of 5 % or 2 ps
    variable trigger_share 0.8
    # the tables that the bound holds, by output edge
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}


# Index of the lower end of the interval that holds x, the first or last
# interval outside the index, as OpenSTA's table axis finds it.
proc ::ervolt::grid_study::interval {values x} {
    set last [expr {[llength $values] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$x < [lindex $values $i+1]} {
            return $i
        }
    }
    return $last
}

# Bilinear interpolation of a table at slew x and load y, with OpenSTA's
# formula for a two-axis table; outside the index it extrapolates from the
# end interval, as OpenSTA does.
proc ::ervolt::grid_study::interpolate {table x y} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set values [dict get $table values]
    if {[llength $values] != [llength $slews]} {
        error "ervolt: a table of [llength $slews] slews has [llength $values] rows"
    }
    foreach row $values {
        if {[llength $row] != [llength $loads]} {
            error "ervolt: a table of [llength $loads] loads has a row of [llength $row] values"
        }
    }
    set i [interval $slews $x]
    set j [interval $loads $y]
    set dx [expr {double($x - [lindex $slews $i]) / ([lindex $slews $i+1] - [lindex $slews $i])}]
    set dy [expr {double($y - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set v11 [lindex $values $i $j]
    set v21 [lindex $values $i+1 $j]
    set v12 [lindex $values $i $j+1]
    set v22 [lindex $values $i+1 $j+1]
    return [expr {(1 - $dx) * (1 - $dy) * $v11 + $dx * (1 - $dy) * $v21
        + $dx * $dy * $v22 + (1 - $dx) * $dy * $v12}]
}

# A centre's error in ps: the interpolation's error against the direct value,
# plus the table's on-grid offset against signoff's run, taken as a share of
# the direct value. Returns the error and its share of the bound.
proc ::ervolt::grid_study::centre_error {interpolated direct offset_percent} {
    foreach {name value} [list interpolated $interpolated direct $direct offset $offset_percent] {
        if {![::ervolt::util::is_number $value]} {
            error "ervolt: centre $name '$value' is not a finite number"
        }
    }
    set picoseconds [expr {$interpolated - $direct + $offset_percent / 100.0 * abs($direct)}]
    return [dict create picoseconds $picoseconds \
        percent [expr {$direct == 0 ? "" : 100.0 * $picoseconds / abs($direct)}] \
        share [expr {abs($picoseconds) / [::ervolt::findings::bound $direct]}]]
}

proc ::ervolt::grid_study::misses {share} {
    variable trigger_share
    return [expr {$share > $trigger_share}]
}

# The name of a table's group in signoff's arcs items: the when condition of
# a side state, the sense of a default arc where the arc has both, or nothing.
proc ::ervolt::grid_study::group_name {arc group} {
    set name [dict get $arc input]-[dict get $arc output]
    if {[dict get $group when] ne ""} {
        return $name@[string map {" * " & " " ""} [dict get $group when]]
    }
    if {[llength [dict get $arc states]] > 1 && [llength [dict get $arc senses]] > 1} {
        return $name~[expr {[dict get $group sense] eq "positive_unate" ? "pos" : "neg"}]
    }
    return $name
}

# The on-grid offset of every delay and slew table of a cell at a corner, in
# percent, from signoff's items, keyed by item name.
proc ::ervolt::grid_study::offsets {report full corner} {
    set offsets {}
    foreach item [::ervolt::report::check_items $report arcs] {
        set name [dict get $item name]
        if {![regexp "^[regsub -all {[][\\.*+?(){}^$|]} $full/$corner {\\&}]/(delay|slew)/\[^/\]+/(rise|fall)\$" \
                $name -> kind]} {
            continue
        }
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            error "ervolt: arcs item $name has no table_ps or ngspice_ps"
        }
        if {[catch {::ervolt::report::judged_error $kind [dict get $item table_ps] \
                [dict get $item ngspice_ps]} judged]} {
            error "ervolt: arcs item $name: [regsub {^ervolt: } $judged {}]"
        }
        dict set offsets $name [dict get $judged percent]
    }
    return $offsets
}

# Read a side state's grid or centre results, failing on a centres file of
# another index. A grid file is kept to its index by make.
proc ::ervolt::grid_study::state_results {path key slews loads} {
    set data [::ervolt::jobs::read_data $path {key results}]
    if {[dict get $data key] ne $key} {
        error "ervolt: $path holds side state [dict get $data key], not $key"
    }
    foreach {axis values} [list slews $slews loads $loads] {
        if {[dict exists $data $axis] && [dict get $data $axis] != $values} {
            error "ervolt: $path was run at $axis [dict get $data $axis], not $values\
                (run the grid study again)"
        }
    }
    return [dict get $data results]
}

# The tables of every timing group of one arc, from each side state's results.
proc ::ervolt::grid_study::groups {plan arc slews loads suffix} {
    set by_state {}
    set index 0
    foreach key [dict keys [dict get $arc specs]] {
        set path [file join [dict get $plan folder] $key$suffix.tcl]
        set results [state_results $path $key $slews $loads]
        dict set by_state $index [dict filter [::ervolt::characterise::tables $results $slews $loads] \
            key cell_* *_transition]
        incr index
    }
    return [::ervolt::fragment::timing_groups $arc [dict get $arc states] $by_state]
}

# Check every delay and slew table of one arc at every centre of its index.
proc ::ervolt::grid_study::check_arc {plan arc offsets} {
    variable tables
    set slews [dict get $arc slews]
    set loads [dict get $arc loads]
    set centre_slews [::ervolt::jobs::midpoints $slews]
    set centre_loads [::ervolt::jobs::midpoints $loads]
    set grid [groups $plan $arc $slews $loads ""]
    set centres [groups $plan $arc $centre_slews $centre_loads .centres]
    set prefix [dict get $plan cell]/[dict get $plan corner]
    set records {}
    foreach group $grid centre_group $centres {
        set name [group_name $arc $group]
        foreach table $tables {
            set kind [expr {[string match cell_* $table] ? "delay" : "slew"}]
            set edge [expr {[string match *rise* $table] ? "rise" : "fall"}]
            set item $prefix/$kind/$name/$edge
            if {![dict exists $offsets $item]} {
                error "ervolt: the sign-off report has no item $item, so the on-grid offset of\
                    [dict get $plan cell] $name $table at [dict get $plan corner] is unknown"
            }
            set offset [dict get $offsets $item]
            set worst {}
            set missed {}
            foreach slew $centre_slews i [lsearch -all $centre_slews *] {
                foreach load $centre_loads j [lsearch -all $centre_loads *] {
                    set direct [expr {1e12 * [lindex [dict get $centre_group tables $table values] $i $j]}]
                    set interpolated [expr {1e12 * [interpolate [dict get $group tables $table] \
                        $slew $load]}]
                    set error [dict merge [centre_error $interpolated $direct $offset] \
                        [dict create i $i j $j slew $slew load $load direct $direct \
                            interpolated $interpolated]]
                    if {$worst eq "" || [dict get $error share] > [dict get $worst share]} {
                        set worst $error
                    }
                    if {[misses [dict get $error share]]} {
                        lappend missed $error
                    }
                }
            }
            lappend records [dict create arc [dict get $arc input]_[dict get $arc output] \
                group $name table $table offset $offset centres [expr {[llength $centre_slews] \
                * [llength $centre_loads]}] worst $worst misses $missed]
        }
    }
    return $records
}

# The cost of every job of a cell at a corner, from the result files: the
# round each ran in, when it started and its seconds.
proc ::ervolt::grid_study::costs {plan} {
    set costs {}
    foreach key [::ervolt::jobs::state_keys $plan] {
        foreach {job suffix} {grid "" centres .centres} {
            set path [file join [dict get $plan folder] $key$suffix.tcl]
            set data [::ervolt::jobs::read_data $path {round started seconds transients points}]
            lappend costs [dict create key $key job $job \
                {*}[dict filter $data key round started seconds transients points]]
        }
    }
    return $costs
}

# Check one cell at one corner against a sign-off report, and write the result.
proc ::ervolt::grid_study::command_check {cell flavour corner report_path} {
    set plan [::ervolt::jobs::load_plan $cell $flavour $corner]
    set full [dict get $plan cell]
    set offsets [offsets [::ervolt::report::load $report_path] $full $corner]
    set records {}
    set arcs {}
    foreach arc [dict get $plan arcs] {
        lappend records {*}[check_arc $plan $arc $offsets]
        dict set arcs [dict get $arc input]_[dict get $arc output] \
            [dict filter $arc key slews loads round]
    }
    set path [::ervolt::util::build_dir grid-study $corner $flavour $cell.tcl]
    ::ervolt::util::write_file $path [dict create cell $full short $cell flavour $flavour \
        corner $corner report [file normalize $report_path] arcs $arcs records $records \
        costs [costs $plan]]\n
    set worst [lindex [lsort -real -decreasing -index 1 [lmap record $records {
        list $record [dict get $record worst share]}]] 0 0]
    set missed [::tcl::mathop::+ 0 {*}[lmap record $records {llength [dict get $record misses]}]]
    ::ervolt::util::progress "$full at $corner: [llength $records] tables, worst centre\
        [format %.2f [dict get $worst worst share]] of the bound\
        ([dict get $worst group] [dict get $worst table]), $missed centres past\
        [format %.0f [expr {100 * $::ervolt::grid_study::trigger_share}]] %"
}

proc ::ervolt::grid_study::check_file {corner flavour cell} {
    return [::ervolt::util::build_dir grid-study $corner $flavour $cell.tcl]
}

# Read a cell's check at a corner, failing unless it was made on the index of
# the grids file now.
proc ::ervolt::grid_study::read_check {corner flavour cell grids} {
    set path [check_file $corner $flavour $cell]
    if {![file exists $path]} {
        error "ervolt: $path is missing (run: make grid-study-$corner)"
    }
    set check [::ervolt::jobs::read_data $path {cell flavour corner arcs records costs}]
    dict for {key arc} [dict get $check arcs] {
        lassign [split $key _] input output
        set name "$input -> $output"
        if {![dict exists $grids $name]
                || [dict get $grids $name slews] != [dict get $arc slews]
                || [dict get $grids $name loads] != [dict get $arc loads]} {
            error "ervolt: $path was made on another index of $name than\
                [::ervolt::grids::path $cell $flavour] holds (run: make grid-study-$corner)"
        }
    }
    return $check
}

# Add the midpoints of each missed centre to its arc's index, one round, or
# list the arc as unresolved when it has had every round.
proc ::ervolt::grid_study::refine {grids checks} {
    variable ::ervolt::grids::max_rounds
    set needed {}
    foreach check $checks {
        foreach record [dict get $check records] {
            lassign [split [dict get $record arc] _] input output
            foreach miss [dict get $record misses] {
                dict lappend needed "$input -> $output" [list [dict get $miss slew] [dict get $miss load] \
                    [dict get $check corner] [dict get $record group] [dict get $record table] \
                    [dict get $miss share]]
            }
        }
    }
    set unresolved {}
    dict for {name misses} $needed {
        set arc [dict get $grids $name]
        if {[dict get $arc round] >= $max_rounds} {
            lappend unresolved {*}[lmap miss $misses {linsert $miss 0 $name}]
            continue
        }
        set slews [lsort -real -unique [concat [dict get $arc slews] [lmap miss $misses {lindex $miss 0}]]]
        set loads [lsort -real -unique [concat [dict get $arc loads] [lmap miss $misses {lindex $miss 1}]]]
        set round [expr {[dict get $arc round] + 1}]
        set added [dict get $arc added]
        lappend added [dict create round $round \
            slews [lsort -real -unique [lmap miss $misses {lindex $miss 0}]] \
            loads [lsort -real -unique [lmap miss $misses {lindex $miss 1}]]]
        dict set grids $name [dict merge $arc [dict create slews $slews loads $loads round $round \
            added $added]]
    }
    return [list $grids $unresolved]
}

# The pending key of an arc left out of a corner's library.
proc ::ervolt::grid_study::pending_key {full corner name} {
    return "build:grid:$full/$corner/[string map {" -> " -} $name]"
}

# Refine every cell of a set from its checks at the given direct corners.
# An arc that still misses after the last round must stand on the pending list.
proc ::ervolt::grid_study::command_refine {set args} {
    if {[llength $args] == 0} {
        error "ervolt: grid-refine needs the direct corners of the study"
    }
    set listed [lmap row [::ervolt::pending::rows [file join $::ervolt::root signoff pending]] {
        lindex $row 0}]
    set missing {}
    foreach member [::ervolt::kit::set_members $set] {
        lassign $member cell flavour
        set grids [::ervolt::grids::read $cell $flavour]
        set checks [lmap corner $args {read_check $corner $flavour $cell $grids}]
        lassign [refine $grids $checks] refined unresolved
        if {$refined ne $grids} {
            # keep the checks of the round that ends, for the report
            set round [::tcl::mathfunc::max {*}[lmap arc [dict values $grids] {dict get $arc round}]]
            foreach corner $args {
                set kept [::ervolt::util::build_dir grid-study history $corner $flavour $cell.r$round.tcl]
                file mkdir [file dirname $kept]
                file copy -force [check_file $corner $flavour $cell] $kept
            }
        }
        if {[::ervolt::grids::write $cell $flavour $refined]} {
            dict for {name arc} $refined {
                if {[dict get $arc round] > [dict get $grids $name round]} {
                    ::ervolt::util::progress "$cell $flavour $name: round [dict get $arc round],\
                        [llength [dict get $arc slews]] slews by [llength [dict get $arc loads]] loads"
                }
            }
        }
        foreach miss $unresolved {
            lassign $miss name slew load corner group table share
            set key [pending_key [::ervolt::kit::cell_name $cell $flavour] $corner $name]
            ::ervolt::util::progress "$key: $group $table at slew $slew ps, load $load fF misses by\
                [format %.2f $share] of the bound after $::ervolt::grids::max_rounds rounds"
            if {$key ni $listed} {
                lappend missing $key
            }
        }
    }
    if {[llength $missing]} {
        error "ervolt: [llength [lsort -unique $missing]] arcs still miss after the last round and do not\
            stand on signoff/pending: [join [lsort -unique $missing] {, }]"
    }
}

# The worst centre of a check, over every table, as {record centre}.
proc ::ervolt::grid_study::worst_of {check} {
    set best {}
    foreach record [dict get $check records] {
        set worst [dict get $record worst]
        if {$best eq "" || [dict get $worst share] > [dict get [lindex $best 1] share]} {
            set best [list $record $worst]
        }
    }
    if {$best eq ""} {
        error "ervolt: the check of [dict get $check cell] at [dict get $check corner] has no table"
    }
    return $best
}

# Every check of a set's cells: the kept ones of earlier rounds and the last.
proc ::ervolt::grid_study::all_checks {set corners} {
    set checks {}
    foreach member [::ervolt::kit::set_members $set] {
        lassign $member cell flavour
        set grids [::ervolt::grids::read $cell $flavour]
        foreach corner $corners {
            set kept [lsort -dictionary [glob -nocomplain -directory \
                [::ervolt::util::build_dir grid-study history $corner $flavour] $cell.r*.tcl]]
            set earlier [lmap path $kept {::ervolt::jobs::read_data $path {cell corner records costs}}]
            dict set checks $cell,$flavour,$corner [dict create earlier $earlier \
                last [read_check $corner $flavour $cell $grids] grids $grids]
        }
    }
    return $checks
}

# CPU seconds, transients, centres and wall span of the study's jobs of one
# round at one corner. Round 0 counts the centres only, because its grid is
# the characterisation itself; later rounds count the grid and the centres of
# the arc-states whose index changed.
proc ::ervolt::grid_study::round_cost {checks corner round} {
    set seen {}
    dict for {place entry} $checks {
        if {[lindex [split $place ,] 2] ne $corner} {
            continue
        }
        foreach check [concat [dict get $entry earlier] [list [dict get $entry last]]] {
            foreach cost [dict get $check costs] {
                if {[dict get $cost round] != $round || ($round == 0 && [dict get $cost job] eq "grid")} {
                    continue
                }
                dict set seen $place,[dict get $cost key],[dict get $cost job] $cost
            }
        }
    }
    set seconds 0.0
    set transients 0
    set points 0
    set first ""
    set last ""
    foreach cost [dict values $seen] {
        set seconds [expr {$seconds + [dict get $cost seconds]}]
        incr transients [dict get $cost transients]
        if {[dict get $cost job] eq "centres"} {
            incr points [dict get $cost points]
        }
        set start [dict get $cost started]
        set end [expr {$start + [dict get $cost seconds]}]
        if {$first eq "" || $start < $first} {
            set first $start
        }
        if {$last eq "" || $end > $last} {
            set last $end
        }
    }
    return [dict create jobs [dict size $seen] seconds $seconds transients $transients centres $points \
        wall [expr {$first eq "" ? 0 : $last - $first}]]
}

proc ::ervolt::grid_study::format_centre {record centre} {
    return [format "%.2f | %s %s | %s | %s | %.2f | %.2f | %+.2f" [dict get $centre share] \
        [dict get $record group] [dict get $record table] [::ervolt::writer::number [dict get $centre slew]] \
        [::ervolt::writer::number [dict get $centre load]] [dict get $centre direct] \
        [dict get $centre interpolated] [dict get $record offset]]
}

# Write the study's report from every check of a set.
proc ::ervolt::grid_study::command_report {output set args} {
    variable trigger_share
    set corners $args
    set checks [all_checks $set $corners]
    set rounds [lsort -integer -unique [concat {*}[lmap entry [dict values $checks] {
        lmap arc [dict values [dict get $entry grids]] {dict get $arc round}}]]]
    set report [::ervolt::report::load [dict get [dict get [lindex [dict values $checks] 0] last] report]]

    set lines [list "# Grid study" "" \
        "Generated by \`bin/ervolt grid-report\` (tcl/ervolt/cells/grid_study.tcl) from the checks that\
        \`make grid-study-CORNER SET=$set\` wrote at [join $corners {, }], with the on-grid offsets of\
        the sign-off report \`[::ervolt::findings::project_path [dict get [dict get [lindex [dict values $checks] 0] last] report]]\`\
        of [clock format [file mtime [dict get [dict get [lindex [dict values $checks] 0] last] report]] -format %Y-%m-%d -gmt 1]\
        (verdict [dict get $report verdict])." "" \
        "Every delay and slew table of every side state and default arc was run at the centre of\
        each cell of its index, each edge from DC, and compared with bilinear interpolation of the\
        four corners by OpenSTA's formula. A centre's error is that interpolation error plus the\
        table's on-grid offset against the sign-off run, and a centre misses past\
        [format %.0f [expr {100 * $trigger_share}]] % of the bound of 5 % or 2 ps (4 % or 1.6 ps).\
        An arc with a missed centre gains the slew and load midpoints of that cell, at most\
        $::ervolt::grids::max_rounds rounds. Internal power shares each arc's index and is not\
        checked at the centres." "" "## Cost" "" \
        "| Round | Supply | Jobs | Centres | Transients | CPU s | Wall span s |" "|---|---|---|---|---|---|---|"]
    foreach round $rounds {
        foreach corner $corners {
            set cost [round_cost $checks $corner $round]
            lappend lines [format "| %d | %s | %d | %d | %d | %.0f | %.0f |" $round $corner \
                [dict get $cost jobs] [dict get $cost centres] [dict get $cost transients] \
                [dict get $cost seconds] [dict get $cost wall]]
        }
    }
    lappend lines "" "Round 0 counts the centres only; its grid is the characterisation. Later rounds\
        count the grid and the centres of the arc-states whose index changed. CPU is the sum of\
        the jobs' own times, one ngspice thread each; the wall span runs from the first job's\
        start to the last job's end at that supply, while the supplies ran side by side."

    lappend lines "" "## Worst centre per cell, flavour and supply" "" \
        "The share is of the bound of 5 % or 2 ps; the trigger is\
        [format %.1f $trigger_share]. Slew, load, direct and interpolated values are in ps and fF,\
        and the offset is the table's on-grid error against the sign-off run, in percent." "" \
        "| Cell | Flavour | Supply | Centres run | Worst share | Table | Slew | Load | Direct | Interpolated | Offset % | Round 0 worst |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {place entry} $checks {
        lassign [split $place ,] cell flavour corner
        set run 0
        foreach round $rounds {
            incr run [dict get [round_cost [dict create $place $entry] $corner $round] centres]
        }
        set first [expr {[llength [dict get $entry earlier]] ? [lindex [dict get $entry earlier] 0] \
            : [dict get $entry last]}]
        lappend lines "| $cell | $flavour | $corner | $run | [format_centre {*}[worst_of [dict get $entry last]]]\
            | [format %.2f [dict get [lindex [worst_of $first] 1] share]] |"
    }

    lappend lines "" "## Points added" ""
    set added_lines {}
    set gained 0
    set tables 0
    set seen {}
    dict for {place entry} $checks {
        lassign [split $place ,] cell flavour
        if {[dict exists $seen $cell,$flavour]} {
            continue
        }
        dict set seen $cell,$flavour 1
        dict for {name arc} [dict get $entry grids] {
            incr tables
            if {[llength [dict get $arc added]]} {
                incr gained
            }
            foreach addition [dict get $arc added] {
                lappend added_lines "| $cell | $flavour | $name | [dict get $addition round] |\
                    [join [lmap value [dict get $addition slews] {::ervolt::writer::number $value}] {, }] |\
                    [join [lmap value [dict get $addition loads] {::ervolt::writer::number $value}] {, }] |"
            }
        }
    }
    lappend lines "$gained of $tables arc indexes gained points; each holds its arc's delay, transition\
        and internal power tables in every side state."
    if {[llength $added_lines]} {
        lappend lines "" "| Cell | Flavour | Arc | Round | Slews added (ps) | Loads added (fF) |" \
            "|---|---|---|---|---|---|" {*}$added_lines
    }
    ::ervolt::util::write_file $output [join $lines \n]\n
    ::ervolt::util::progress "wrote $output"
}

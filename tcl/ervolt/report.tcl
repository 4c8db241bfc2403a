# Sign-off summary

package require json

namespace eval ::ervolt::report {}

# Read report.json, failing on anything that is not a sign-off report.
proc ::ervolt::report::load {path} {
    set text [::ervolt::util::read_file $path]
    if {[catch {::json::json2dict $text} report]} {
        error "ervolt: $path is not readable JSON: $report"
    }
    foreach key {verdict figures checks} {
        if {[catch {dict exists $report $key} present] || !$present} {
            error "ervolt: $path has no '$key' section"
        }
    }
    return $report
}

# Signed error of one table entry against signoff's ngspice value, a list of
# one number or a range {least greatest} over the side states the arc allows.
proc ::ervolt::report::judged_error {kind table reference} {
    if {$kind ni {delay slew}} {
        error "ervolt: only delay and slew errors are judged, not $kind"
    }
    if {![::ervolt::util::is_number $table]} {
        error "ervolt: table value '$table' is not a finite number"
    }
    if {[catch {llength $reference} count] || $count < 1 || $count > 2} {
        error "ervolt: ngspice value '$reference' is not a list of one or two finite numbers"
    }
    foreach value $reference {
        if {![::ervolt::util::is_number $value]} {
            error "ervolt: ngspice value '$reference' is not a list of one or two finite numbers"
        }
    }
    lassign [list [lindex $reference 0] [lindex $reference end]] low high
    if {$low > $high} {
        error "ervolt: ngspice range '$reference' runs from high to low"
    }

    # Judge a delay against the upper end, because signoff requires the delay
    # of the slowest side state. Judge a slew against the range as an interval,
    # because a default arc takes the slew of whichever state is slowest at
    # that entry and the report gives only the range.
    set end $high
    set picoseconds [expr {double($table) - $high}]
    if {$kind eq "slew" && $table < $low} {
        set end $low
        set picoseconds [expr {double($table) - $low}]
    } elseif {$kind eq "slew" && $table <= $high} {
        set picoseconds 0.0
    }
    if {$end == 0} {
        error "ervolt: an ngspice value of 0 ps gives no percentage"
    }

    # share of the bound, 5 % or 2 ps, whichever is larger
    return [dict create picoseconds $picoseconds percent [expr {100.0 * $picoseconds / abs($end)}] \
        share [expr {abs($picoseconds) / [::ervolt::findings::bound $end]}] reference $end]
}

# The items of one check of a report, each with a name and a status.
proc ::ervolt::report::check_items {report check} {
    if {![dict exists $report checks $check items]
            || [llength [dict get $report checks $check items]] == 0} {
        error "ervolt: the sign-off report has no $check items"
    }
    set items [dict get $report checks $check items]
    foreach item $items {
        if {[catch {dict exists $item name} present] || !$present || ![dict exists $item status]} {
            error "ervolt: the sign-off report has a $check item with no name or status: $item"
        }
    }
    return $items
}

# Cell and flavour of an item, from the full cell name that starts its name.
proc ::ervolt::report::cell_of {name} {
    if {![regexp {^([^/]+)_ASAP7_75t_(R|L|SL)/} $name -> cell flavour]} {
        error "ervolt: arcs item $name names no ASAP7 cell"
    }
    return [list $cell $flavour]
}

# Cell, flavour and corner of an item, the corner second in its name.
proc ::ervolt::report::place_of {name} {
    if {![regexp {^[^/]+/([^/]+)/} $name -> corner]} {
        error "ervolt: arcs item $name names no corner"
    }
    return [concat [cell_of $name] [list $corner]]
}

# Judge every delay and slew item of the arcs check.
proc ::ervolt::report::judged_items {report} {
    set entries {}
    foreach item [check_items $report arcs] {
        set name [dict get $item name]
        if {![regexp {^[^/]+/[^/]+/(delay|slew)/} $name -> kind]} {
            continue
        }
        lassign [place_of $name] cell flavour corner
        if {![dict exists $item table_ps] || ![dict exists $item ngspice_ps]} {
            error "ervolt: arcs item $name has no table_ps or ngspice_ps"
        }
        if {[catch {judged_error $kind [dict get $item table_ps] [dict get $item ngspice_ps]} error]} {
            error "ervolt: arcs item $name: [regsub {^ervolt: } $error {}]"
        }
        set place [expr {[string match */between $name] ? "between" : "grid"}]
        lappend entries [dict merge $error [dict create cell $cell flavour $flavour corner $corner kind $kind \
            place $place item $name status [dict get $item status]]]
    }
    if {[llength $entries] == 0} {
        error "ervolt: the sign-off report has no delay or slew items"
    }
    return $entries
}

# The worst entry for each key made of the given fields, joined by commas.
proc ::ervolt::report::worst_of {entries fields} {
    set worst {}
    foreach entry $entries {
        set key [join [lmap field $fields {dict get $entry $field}] ,]
        if {![dict exists $worst $key]} {
            dict set worst $key $entry
            continue
        }

        # Break a tie in share by the item name, so that the order of the report does not matter.
        set other [dict get $worst $key]
        set share [dict get $entry share]
        set other_share [dict get $other share]
        if {$share > $other_share || ($share == $other_share
                && [string compare [dict get $entry item] [dict get $other item]] < 0)} {
            dict set worst $key $entry
        }
    }
    return $worst
}

# Worst delay and slew error per flavour, on and between grid points.
proc ::ervolt::report::worst_arcs {report} {
    return [worst_of [judged_items $report] {flavour kind place}]
}

# Worst delay and slew error per cell, flavour and corner, on and between grid points.
proc ::ervolt::report::worst_cells {report} {
    return [worst_of [judged_items $report] {cell flavour corner kind place}]
}

# Passed and all arcs items of each cell, flavour and corner.
proc ::ervolt::report::cell_counts {report} {
    set counts {}
    foreach item [check_items $report arcs] {
        set key [join [place_of [dict get $item name]] ,]
        if {![dict exists $counts $key]} {
            dict set counts $key {passed 0 all 0}
        }
        dict with counts $key {
            incr all
            if {[dict get $item status] eq "pass"} {
                incr passed
            }
        }
    }
    return $counts
}

# The kit median figures, each as {name value}.
proc ::ervolt::report::kit_medians {report} {
    set medians {}
    if {![catch {dict size [dict get $report figures]}]} {
        dict for {name figure} [dict get $report figures] {
            if {![string match kit_median_error_*_pct $name]} {
                continue
            }
            if {[catch {dict get $figure value} value]} {
                set value $figure
            }
            if {![::ervolt::util::is_number $value]} {
                error "ervolt: figure $name is not a finite number: $figure"
            }
            lappend medians [list $name $value]
        }
    }
    if {[llength $medians] == 0} {
        error "ervolt: the sign-off report has no kit_median_error_*_pct figure"
    }
    return $medians
}

# Short commit of the project; a run still happened where git cannot tell.
proc ::ervolt::report::commit {} {
    if {[catch {exec git -C $::ervolt::root rev-parse --short HEAD 2>/dev/null} commit]
            || ![regexp {^[0-9a-f]{4,40}$} $commit]} {
        return ""
    }
    return $commit
}

proc ::ervolt::report::error_text {entry} {
    return [format "%+.2f %% (%+.2f ps)" [dict get $entry percent] [dict get $entry picoseconds]]
}

# Status and text of a check item, with pipes escaped for a Markdown table.
proc ::ervolt::report::result_text {item} {
    set text [dict get $item status]
    if {[dict exists $item text]} {
        append text ": " [dict get $item text]
    }
    return [string map {| \\|} $text]
}

# Run counts as a table, one row per corner, for the summary and for bin/ervolt runs.
# Transients per edge of each cell and flavour, one column per corner.
proc ::ervolt::report::cell_runs_text {totals corners} {
    set ratios [dict create]
    foreach corner $corners {
        if {![dict exists $totals $corner cells]} {
            error "ervolt: no run counts for corner $corner"
        }
        foreach job [dict get $totals $corner cells] {
            lassign $job label points transients
            dict set ratios $label $corner [format %.2f [expr {double($transients) / (2 * $points)}]]
        }
    }
    set lines [list "| Cell | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"]
    foreach label [lsort -dictionary [dict keys $ratios]] {
        set row [list $label]
        foreach corner $corners {
            if {[dict exists $ratios $label $corner]} {
                lappend row [dict get $ratios $label $corner]
            } else {
                lappend row -
            }
        }
        lappend lines "| [join $row { | }] |"
    }
    return "Transients per edge of each cell and flavour:\n\n[join $lines \n]"
}

proc ::ervolt::report::runs_text {totals set corners} {
    set lines [list \
        "| Set | Corner | Jobs | Grid points | Edges | Transients | Transients per edge | Most per edge |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        if {![dict exists $totals $corner]} {
            error "ervolt: no run counts for corner $corner"
        }
        set counts [dict get $totals $corner]
        set most [format "%s (%.2f)" [dict get $counts worst] [dict get $counts worst_ratio]]
        if {[dict get $counts even]} {
            set most [format "every job at %.2f" [dict get $counts ratio]]
        }
        lappend lines [format "| %s | %s | %d | %d | %d | %d | %.2f | %s |" $set $corner \
            [dict get $counts jobs] [dict get $counts points] [dict get $counts edges] \
            [dict get $counts transients] [dict get $counts ratio] $most]
    }
    lappend lines "" "One transient measures one edge of a grid point, so the floor is 1.0 transient per edge."
    return [join $lines \n]
}

# One row of the table per cell: the worst error of each kind and place, and
# the worst share on and between grid points.
proc ::ervolt::report::cell_line {cells counts cell flavour corner} {
    set row [list $cell $flavour $corner]
    set shares {grid -1 between -1}
    foreach kind {delay slew} {
        foreach place {grid between} {
            set key $cell,$flavour,$corner,$kind,$place
            if {![dict exists $cells $key]} {
                lappend row -
                continue
            }
            set entry [dict get $cells $key]
            lappend row [error_text $entry]
            dict set shares $place [expr {max([dict get $shares $place], [dict get $entry share])}]
        }
    }
    foreach place {grid between} {
        set share [dict get $shares $place]
        if {$share < 0} {
            lappend row -
        } else {
            lappend row [format %.2f $share]
        }
    }
    dict with counts $cell,$flavour,$corner {
        lappend row "$passed of $all"
    }
    return "| [join $row { | }] |"
}

proc ::ervolt::report::summary {path set corners} {
    set report [load $path]
    set worst [worst_arcs $report]
    set cells [worst_cells $report]
    set counts [cell_counts $report]
    set medians [kit_medians $report]
    set references [check_items $report reference]
    set direct [lmap corner $corners {
        expr {[::ervolt::kit::corner $corner method] eq "direct" ? $corner : [continue]}
    }]
    set interpolated [lmap corner $corners {expr {$corner in $direct ? [continue] : $corner}}]
    set totals [::ervolt::runs::of_set $set $direct]

    # name the run
    set date [exec date -u +%Y-%m-%d]
    set commit [commit]
    set commit [expr {$commit eq "" ? "commit unknown" : "at commit $commit"}]
    set lines [list "# Sign-off summary" ""]
    lappend lines "Summary of \`$path\`, verdict [dict get $report verdict],\
        written by \`bin/ervolt report\` on $date, $commit." ""

    # worst per flavour
    lappend lines "## Worst delay and slew error per flavour" ""
    lappend lines "| Flavour | Figure | Place | Worst error | Share of bound | Item |"
    lappend lines "|---|---|---|---|---|---|"
    foreach key [lsort [dict keys $worst]] {
        lassign [split $key ,] flavour kind place
        set entry [dict get $worst $key]
        lappend lines [format "| %s | %s | %s | %s | %.2f | %s |" $flavour $kind $place \
            [error_text $entry] [dict get $entry share] [dict get $entry item]]
    }

    # worst per cell
    lappend lines "" "## Worst error per cell" ""
    lappend lines "The share is the worst delay or slew item's error as a share of the 5 % or 2 ps bound."
    lappend lines "" "| Cell | Flavour | Corner | Delay, grid | Delay, between | Slew, grid | Slew, between | Worst share, grid | Worst share, between | Arcs items passed |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach cell [lsort -dictionary -unique [lmap key [dict keys $counts] {lindex [split $key ,] 0}]] {
        foreach flavour [::ervolt::kit::flavour_names] {
            foreach corner $corners {
                if {[dict exists $counts $cell,$flavour,$corner]} {
                    lappend lines [cell_line $cells $counts $cell $flavour $corner]
                }
            }
        }
    }

    # kit median
    lappend lines "" "## Kit median" "" "| Figure | Value |" "|---|---|"
    foreach median $medians {
        lappend lines [format "| %s | %.2f %% |" {*}$median]
    }
    lappend lines "" "| Reference item | Result |" "|---|---|"
    foreach item $references {
        lappend lines "| [dict get $item name] | [result_text $item] |"
    }

    # faults, which a run with --only may leave out
    lappend lines "" "## Planted faults" ""
    if {[dict exists $report checks faults items]} {
        lappend lines "| Fault | Result |" "|---|---|"
        foreach item [dict get $report checks faults items] {
            lappend lines "| [dict get $item name] | [result_text $item] |"
        }
    } else {
        lappend lines "The faults check did not run in this sign-off run, so no planted fault was tried."
    }

    # run counts
    lappend lines "" "## Run counts" "" [runs_text $totals $set $direct] "" [cell_runs_text $totals $direct]
    if {[llength $interpolated]} {
        lappend lines "" "[join $interpolated { and }] [expr {[llength $interpolated] > 1 ? "are" : "is"}]\
            written by supply interpolation and [expr {[llength $interpolated] > 1 ? "run" : "runs"}] no transients."
    }
    return [join $lines \n]\n
}

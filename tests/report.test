# Sign-off summary tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::report_test {
    variable folder [makeDirectory report_cases]

    variable reference {"reference": {"status": "pass", "items": [{"name": "tt0p70/plain", "status": "pass", "text": "2.4 % (at most 25), the median of 98 entries; NAND2xp5_ASAP7_75t_L is furthest, at 3.10%"}]}}

    # Write a report.json with the given arcs items, each {name table ngspice ?status?}.
    # One ngspice number is a single side state, written as an equal pair; a quoted
    # value is written as it stands; a table of - writes neither, as for a capacitance item.
    proc write {name items {extra {}} {figures {{"kit_median_error_tt0p70_plain_pct": {"value": 2.4}}}}} {
        variable folder
        set entries {}
        foreach item $items {
            lassign $item item_name table reference status
            if {$status eq ""} {
                set status pass
            }
            set entry [format {"name": "%s", "status": "%s"} $item_name $status]
            if {$table ne "-"} {
                if {[string match {"*} $reference]} {
                    set value $reference
                } else {
                    if {[llength $reference] == 1} {
                        lappend reference $reference
                    }
                    set value "\[[join $reference {, }]\]"
                }
                append entry [format {, "gate": true, "table_ps": %s, "ngspice_ps": %s} $table $value]
            }
            lappend entries "{$entry}"
        }
        set text [format {{"verdict": "OPEN", "figures": %s, "checks": {"arcs": {"status": "pass", "items": [%s]}%s}}} \
            $figures [join $entries ", "] $extra]
        set path [file join $folder $name.json]
        set channel [open $path w]
        puts $channel $text
        close $channel
        return $path
    }

    proc worst {path key} {
        set entry [dict get [::ervolt::report::worst_arcs [::ervolt::report::load $path]] $key]
        list [format %.3f [dict get $entry percent]] [format %.3f [dict get $entry picoseconds]] \
            [format %.3f [dict get $entry share]] [dict get $entry item]
    }
}

test report-1.1 {one entry worked by hand: 105 ps against 100 ps is +5 %, +5 ps, all of the bound} -body {
    ::report_test::worst [::report_test::write hand {{INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise 105 100}}] \
        R,delay,grid
} -result {5.000 5.000 1.000 INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise}

# 15 % of a 10 ps delay is 1.5 ps, inside the 2 ps floor; 4 % of 100 ps is 4 ps, 0.8 of the 5 %
test report-1.2 {the worst is the larger share of the bound, not the larger percentage} -body {
    ::report_test::worst [::report_test::write floor {
        {NAND2xp5_ASAP7_75t_L/tt0p70/delay/A-Y/fall 11.5 10}
        {NAND2xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall 104 100}
    }] L,delay,grid
} -result {4.000 4.000 0.800 NAND2xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall}

test report-1.3 {unequal errors give the same worst in both orders} -body {
    set items {
        {INVx1_ASAP7_75t_SL/tt0p70/slew/A-Y/rise 97 100}
        {INVx1_ASAP7_75t_SL/tt0p70/slew/A-Y/fall 102 100}
    }
    list [lindex [::report_test::worst [::report_test::write forward $items] SL,slew,grid] 3] \
        [lindex [::report_test::worst [::report_test::write backward [lreverse $items]] SL,slew,grid] 3]
} -result {INVx1_ASAP7_75t_SL/tt0p70/slew/A-Y/rise INVx1_ASAP7_75t_SL/tt0p70/slew/A-Y/rise}

test report-1.4 {points between the grid are kept apart from grid points} -body {
    set path [::report_test::write places {
        {INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise 101 100}
        {INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise/between 103 100}
    }]
    list [lindex [::report_test::worst $path R,delay,grid] 0] [lindex [::report_test::worst $path R,delay,between] 0]
} -result {1.000 3.000}

test report-2.1 {a garbled report fails} -body {
    set path [file join $::report_test::folder garbled.json]
    set channel [open $path w]
    puts $channel "\{\"verdict\": \"OPEN\", \"checks\": "
    close $channel
    ::ervolt::report::load $path
} -returnCodes error -match glob -result {ervolt: * is not readable JSON*}

test report-2.2 {a report with no arcs check fails} -body {
    set path [file join $::report_test::folder no_arcs.json]
    set channel [open $path w]
    puts $channel {{"verdict": "OPEN", "figures": {}, "checks": {"lock": {"items": []}}}}
    close $channel
    ::ervolt::report::worst_arcs [::ervolt::report::load $path]
} -returnCodes error -result {ervolt: the sign-off report has no arcs items}

test report-2.3 {an arcs item with no ngspice value fails} -body {
    set path [file join $::report_test::folder no_value.json]
    set channel [open $path w]
    puts $channel {{"verdict": "OPEN", "figures": {}, "checks": {"arcs": {"items": [{"name": "INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise", "status": "pass", "table_ps": 10}]}}}}
    close $channel
    ::ervolt::report::worst_arcs [::ervolt::report::load $path]
} -returnCodes error -match glob -result {*has no table_ps or ngspice_ps}

test report-2.4 {a missing report fails} -body {
    ::ervolt::report::load [file join $::report_test::folder none.json]
} -returnCodes error -match glob -result {ervolt: cannot read *none.json}

# Ranges over side states: a delay against the slowest state, a slew against the interval

# 96 ps in 60 to 100 ps: -4 ps, -4 % of 100 ps, 0.8 of 5 %; the lower end would give +36 ps
test report-3.1 {a delay inside the range is judged against its upper end} -body {
    ::report_test::worst [::report_test::write delay_inside {
        {OAI21xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall/between 96 {60 100}}
    }] L,delay,between
} -result {-4.000 -4.000 0.800 OAI21xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall/between}

# 84 ps over 50 to 80 ps: +4 ps, +5 % of 80 ps, all of the 4 ps bound; the lower end would give +34 ps
test report-3.2 {a delay above the range, worked by hand} -body {
    ::report_test::worst [::report_test::write delay_above {
        {AOI22xp5_ASAP7_75t_SL/tt0p70/delay/A1-Y/rise 84 {50 80}}
    }] SL,delay,grid
} -result {5.000 4.000 1.000 AOI22xp5_ASAP7_75t_SL/tt0p70/delay/A1-Y/rise}

test report-3.3 {a slew inside the range has no error} -body {
    ::report_test::worst [::report_test::write slew_inside {
        {OAI21xp5_ASAP7_75t_L/tt0p70/slew/B-Y/fall 80 {60 100}}
    }] L,slew,grid
} -result {0.000 0.000 0.000 OAI21xp5_ASAP7_75t_L/tt0p70/slew/B-Y/fall}

# 37 ps under 40 to 80 ps: -3 ps, -7.5 % of 40 ps, 1.5 of the 2 ps floor;
# the upper end would give -43 ps, and the percentage of it -3.75 %
test report-3.4 {a slew below the range, worked by hand against its lower end} -body {
    ::report_test::worst [::report_test::write slew_below {
        {AOI22xp5_ASAP7_75t_SL/tt0p70/slew/A1-Y/fall/between 37 {40 80}}
    }] SL,slew,between
} -result {-7.500 -3.000 1.500 AOI22xp5_ASAP7_75t_SL/tt0p70/slew/A1-Y/fall/between}

# 86 ps over 40 to 80 ps: +6 ps, +7.5 % of 80 ps, 1.5 of the 4 ps bound; the lower end would give +46 ps
test report-3.5 {a slew above the range, worked by hand against its upper end} -body {
    ::report_test::worst [::report_test::write slew_above {
        {AOI22xp5_ASAP7_75t_SL/tt0p70/slew/A1-Y/rise 86 {40 80}}
    }] SL,slew,grid
} -result {7.500 6.000 1.500 AOI22xp5_ASAP7_75t_SL/tt0p70/slew/A1-Y/rise}

test report-3.6 {a single number stands for one side state} -body {
    set entry [::ervolt::report::judged_error delay 105 100]
    list [dict get $entry picoseconds] [dict get $entry percent] [dict get $entry reference]
} -result {5.0 5.0 100}

# a negative delay is physical; its percentage is of the magnitude
test report-3.7 {a negative delay is judged against the upper end of its range} -body {
    set entry [::ervolt::report::judged_error delay -9 {-20 -10}]
    list [dict get $entry picoseconds] [dict get $entry percent] [dict get $entry share]
} -result {1.0 10.0 0.5}

test report-3.8 {the worst delay per flavour is the same in both orders, over ranges} -body {
    set items {
        {OAI21xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall/between 90.23 {70.57 90.53}}
        {OAI21xp5_ASAP7_75t_L/tt0p70/delay/A1-Y/rise/between 40 {30 41}}
    }
    list [lindex [::report_test::worst [::report_test::write delay_forward $items] L,delay,between] 3] \
        [lindex [::report_test::worst [::report_test::write delay_backward [lreverse $items]] L,delay,between] 3]
} -result {OAI21xp5_ASAP7_75t_L/tt0p70/delay/A1-Y/rise/between OAI21xp5_ASAP7_75t_L/tt0p70/delay/A1-Y/rise/between}

# the one below its range is 1.5 of the bound; the one inside is none
test report-3.9 {the worst slew per flavour is the same in both orders, over ranges} -body {
    set items {
        {AOI22xp5_ASAP7_75t_SL/tt0p70/slew/A1-Y/fall 37 {40 80}}
        {AOI22xp5_ASAP7_75t_SL/tt0p70/slew/A2-Y/fall 79 {40 80}}
    }
    list [lindex [::report_test::worst [::report_test::write slew_forward $items] SL,slew,grid] 3] \
        [lindex [::report_test::worst [::report_test::write slew_backward [lreverse $items]] SL,slew,grid] 3]
} -result {AOI22xp5_ASAP7_75t_SL/tt0p70/slew/A1-Y/fall AOI22xp5_ASAP7_75t_SL/tt0p70/slew/A1-Y/fall}

test report-3.10 {an equal share picks the same item in both orders} -body {
    set items {
        {INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise 97 100}
        {INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/fall 103 100}
    }
    list [lindex [::report_test::worst [::report_test::write tie_forward $items] R,delay,grid] 3] \
        [lindex [::report_test::worst [::report_test::write tie_backward [lreverse $items]] R,delay,grid] 3]
} -result {INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/fall INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/fall}

test report-3.11 {the worst per cell is the same in both orders and keeps cells, flavours and corners apart} -body {
    set items {
        {NAND2xp5_ASAP7_75t_R/tt0p70/delay/A-Y/rise 101 100}
        {NAND2xp5_ASAP7_75t_R/tt0p70/delay/B-Y/rise 104 100}
        {NAND2xp5_ASAP7_75t_L/tt0p70/delay/A-Y/rise 98 100}
        {INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise 102 100}
    }
    lmap name {cells_forward cells_backward} order [list $items [lreverse $items]] {
        set worst [::ervolt::report::worst_cells [::ervolt::report::load [::report_test::write $name $order]]]
        lmap key [lsort [dict keys $worst]] {list $key [dict get $worst $key item]}
    }
} -result [lrepeat 2 {{INVx1,R,tt0p70,delay,grid INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise} {NAND2xp5,L,tt0p70,delay,grid NAND2xp5_ASAP7_75t_L/tt0p70/delay/A-Y/rise} {NAND2xp5,R,tt0p70,delay,grid NAND2xp5_ASAP7_75t_R/tt0p70/delay/B-Y/rise}}]

test report-3.12 {each cell, flavour and corner counts its passed arcs items of every kind} -body {
    ::ervolt::report::cell_counts [::ervolt::report::load [::report_test::write counts {
        {NAND2xp5_ASAP7_75t_R/tt0p70/delay/A-Y/rise 101 100}
        {NAND2xp5_ASAP7_75t_R/tt0p70/capacitance/A - - fail}
        {NAND2xp5_ASAP7_75t_R/tt0p70/leakage/mean - -}
        {NAND2xp5_ASAP7_75t_L/tt0p70/delay/A-Y/rise 120 100 fail}
    }]]
} -result {NAND2xp5,R,tt0p70 {passed 2 all 3} NAND2xp5,L,tt0p70 {passed 0 all 1}}

test report-3.13 {the worst per cell keeps corners apart, in both orders} -body {
    set items {
        {INVx1_ASAP7_75t_R/tt0p60/delay/A-Y/rise 103 100}
        {INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise 101 100}
        {INVx1_ASAP7_75t_R/tt0p60/delay/A-Y/fall 102 100}
    }
    lmap name {corners_forward corners_backward} order [list $items [lreverse $items]] {
        set worst [::ervolt::report::worst_cells [::ervolt::report::load [::report_test::write $name $order]]]
        lmap key [lsort [dict keys $worst]] {list $key [dict get $worst $key item]}
    }
} -result [lrepeat 2 {{INVx1,R,tt0p60,delay,grid INVx1_ASAP7_75t_R/tt0p60/delay/A-Y/rise} {INVx1,R,tt0p70,delay,grid INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise}}]

test report-3.14 {transients per edge of each cell, one column per corner} -body {
    set totals [dict create tt0p70 [::ervolt::runs::total {{A 49 98} {B 49 147}}] \
        tt0p60 [::ervolt::runs::total {{A 49 110}}]]
    lrange [split [::ervolt::report::cell_runs_text $totals {tt0p70 tt0p60}] \n] 2 end
} -result {{| Cell | tt0p70 | tt0p60 |} |---|---|---| {| A | 1.00 | 1.12 |} {| B | 1.50 | - |}}

# Values that are no usable ngspice reference

test report-4.1 {an ngspice value that is a string fails} -body {
    ::ervolt::report::worst_arcs [::ervolt::report::load [::report_test::write string {
        {INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise 100 {"fast"}}
    }]]
} -returnCodes error -match glob -result {ervolt: arcs item INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise: ngspice value 'fast' is not a list of one or two finite numbers}

test report-4.2 {an ngspice value of three numbers fails} -body {
    ::ervolt::report::worst_arcs [::ervolt::report::load [::report_test::write three {
        {INVx1_ASAP7_75t_R/tt0p70/slew/A-Y/rise 100 {90 95 100}}
    }]]
} -returnCodes error -match glob -result {ervolt: arcs item INVx1_ASAP7_75t_R/tt0p70/slew/A-Y/rise: ngspice value '90 95 100' is not a list of one or two*}

test report-4.3 {a range that runs from high to low fails} -body {
    ::ervolt::report::worst_arcs [::ervolt::report::load [::report_test::write reversed {
        {OAI21xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall 90 {100 70}}
    }]]
} -returnCodes error -match glob -result {ervolt: arcs item OAI21xp5_ASAP7_75t_L/tt0p70/delay/B-Y/fall: ngspice range '100 70' runs from high to low}

test report-4.4 {an empty ngspice list fails} -body {
    ::ervolt::report::judged_error slew 10 {}
} -returnCodes error -match glob -result {ervolt: ngspice value '' is not a list of one or two finite numbers}

test report-4.5 {a value that is not finite fails} -body {
    ::ervolt::report::judged_error slew 10 {inf nan}
} -returnCodes error -match glob -result {ervolt: ngspice value 'inf nan' is not a list of one or two finite numbers}

test report-4.6 {a table value that is not finite fails} -body {
    ::ervolt::report::judged_error delay nan {10 12}
} -returnCodes error -match glob -result {ervolt: table value 'nan' is not a finite number}

test report-4.7 {an arcs item with no table value fails} -body {
    set path [file join $::report_test::folder no_table.json]
    set channel [open $path w]
    puts $channel {{"verdict": "OPEN", "figures": {}, "checks": {"arcs": {"items": [{"name": "INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise", "status": "pass", "ngspice_ps": [10, 10]}]}}}}
    close $channel
    ::ervolt::report::worst_arcs [::ervolt::report::load $path]
} -returnCodes error -result {ervolt: arcs item INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise has no table_ps or ngspice_ps}

test report-4.8 {an ngspice value of 0 ps fails, because it gives no percentage} -body {
    ::ervolt::report::judged_error delay 1 {-3 0}
} -returnCodes error -result {ervolt: an ngspice value of 0 ps gives no percentage}

test report-4.9 {only delay and slew are judged} -body {
    ::ervolt::report::judged_error energy 10 10
} -returnCodes error -result {ervolt: only delay and slew errors are judged, not energy}

# The summary, in a scratch project root with its own cell set and fragments

# Write the set tiny and a fragment for each {cell flavour points transients ?corner?},
# at tt0p70 unless a corner is given; no points, no fragment.
proc ::report_test::scratch_root {fragments} {
    variable folder
    set root [file join $folder root]
    file delete -force $root
    set names [lsort -unique [lmap fragment $fragments {
        lassign $fragment cell flavour
        format {"%s"} [::ervolt::kit::cell_name $cell $flavour]
    }]]
    ::ervolt::util::write_file [file join $root signoff cells-tiny.toml] \
        "\[library\]\ncells = \[[join $names {, }]\]\n"
    foreach fragment $fragments {
        lassign $fragment cell flavour points transients corner
        if {$corner eq ""} {
            set corner tt0p70
        }
        if {$points ne ""} {
            ::ervolt::util::write_file [file join $root build cells $corner $flavour $cell.tcl] \
                [dict create cell [::ervolt::kit::cell_name $cell $flavour] points $points transients $transients]
        }
    }
    return $root
}

proc ::report_test::summarise {path fragments {corners tt0p70}} {
    set saved_root $::ervolt::root
    set ::ervolt::root [scratch_root $fragments]
    try {
        return [::ervolt::report::summary $path tiny $corners]
    } finally {
        set ::ervolt::root $saved_root
    }
}

namespace eval ::report_test {
    variable fragments {{NAND2xp5 R 98 196} {INVx1 L 49 98}}
    variable items {
        {NAND2xp5_ASAP7_75t_R/tt0p70/delay/A-Y/rise 101 100}
        {NAND2xp5_ASAP7_75t_R/tt0p70/delay/B-Y/rise/between 96 {60 100}}
        {NAND2xp5_ASAP7_75t_R/tt0p70/slew/A-Y/rise 37 {40 80} fail}
        {NAND2xp5_ASAP7_75t_R/tt0p70/capacitance/A - -}
        {INVx1_ASAP7_75t_L/tt0p70/slew/A-Y/fall/between 86 {40 80} fail}
    }
}

test report-5.1 {the summary names the run, its verdict, the date and the commit} -body {
    set text [::report_test::summarise [::report_test::write summary $::report_test::items \
        ", $::report_test::reference"] $::report_test::fragments]
    regexp -line {^Summary of `[^`]*summary.json`, verdict OPEN, written by `bin/ervolt report` on [0-9]{4}-[0-9]{2}-[0-9]{2}, (at commit [0-9a-f]+|commit unknown)\.$} $text
} -result 1

test report-5.2 {a summary where git cannot tell the commit says so} -body {
    set ::env(GIT_DIR) [file join $::report_test::folder no_repository]
    try {
        set text [::report_test::summarise [::report_test::write summary $::report_test::items \
            ", $::report_test::reference"] $::report_test::fragments]
    } finally {
        unset ::env(GIT_DIR)
    }
    regexp -line {, commit unknown\.$} $text
} -result 1

test report-5.3 {the summary gives each cell its worst errors and its passed items} -body {
    set text [::report_test::summarise [::report_test::write summary $::report_test::items \
        ", $::report_test::reference"] $::report_test::fragments]
    regexp -all -inline -line {^\| (?:INVx1|NAND2xp5) \| .*$} $text
} -result {{| INVx1 | L | tt0p70 | - | - | - | +7.50 % (+6.00 ps) | - | 1.50 | 0 of 1 |} {| NAND2xp5 | R | tt0p70 | +1.00 % (+1.00 ps) | -4.00 % (-4.00 ps) | -7.50 % (-3.00 ps) | - | 1.50 | 0.80 | 3 of 4 |}}

test report-5.4 {the summary gives the kit median, the reference text and the run counts} -body {
    set text [::report_test::summarise [::report_test::write summary $::report_test::items \
        ", $::report_test::reference"] $::report_test::fragments]
    list [regexp -line {^\| kit_median_error_tt0p70_plain_pct \| 2.40 % \|$} $text] \
        [regexp -line {^\| tt0p70/plain \| pass: .*NAND2xp5_ASAP7_75t_L is furthest, at 3.10% \|$} $text] \
        [regexp -line {^\| tiny \| tt0p70 \| 2 \| 147 \| 294 \| 294 \| 1.00 \| every job at 1.00 \|$} $text] \
        [regexp -line {^One transient measures one edge of a grid point, so the floor is 1.0 transient per edge\.$} $text]
} -result {1 1 1 1}

test report-5.9 {a summary of a run without the faults check says no fault was tried} -body {
    set text [::report_test::summarise [::report_test::write summary $::report_test::items \
        ", $::report_test::reference"] $::report_test::fragments]
    regexp -line {^The faults check did not run in this sign-off run, so no planted fault was tried\.$} $text
} -result 1

test report-5.5 {a summary of a report with no kit median figure fails naming it} -body {
    ::report_test::summarise [::report_test::write no_median $::report_test::items \
        ", $::report_test::reference" {{"cells_pct": 1.0}}] $::report_test::fragments
} -returnCodes error -result {ervolt: the sign-off report has no kit_median_error_*_pct figure}

test report-5.6 {a summary of a report with no reference check fails naming it} -body {
    ::report_test::summarise [::report_test::write no_reference $::report_test::items] $::report_test::fragments
} -returnCodes error -result {ervolt: the sign-off report has no reference items}

test report-5.7 {a summary of a report with no figures section fails naming it} -body {
    set path [file join $::report_test::folder no_figures.json]
    set channel [open $path w]
    puts $channel {{"verdict": "OPEN", "checks": {"arcs": {"items": []}}}}
    close $channel
    ::report_test::summarise $path $::report_test::fragments
} -returnCodes error -match glob -result {ervolt: *no_figures.json has no 'figures' section}

test report-5.8 {a summary with a missing cell fragment fails naming it} -body {
    ::report_test::summarise [::report_test::write summary $::report_test::items \
        ", $::report_test::reference"] {{NAND2xp5 R 98 196} {INVx1 L}}
} -returnCodes error -match glob -result {ervolt: cannot read */build/cells/tt0p70/L/INVx1.tcl}

test report-5.10 {a summary over two corners gives a run count row for each} -body {
    set text [::report_test::summarise [::report_test::write summary $::report_test::items \
        ", $::report_test::reference"] {
            {NAND2xp5 R 98 196 tt0p70} {INVx1 L 49 98 tt0p70}
            {NAND2xp5 R 98 196 tt0p65} {INVx1 L 49 147 tt0p65}
        } {tt0p70 tt0p65}]
    regexp -all -inline -line {^\| tiny \| .*$} $text
} -result {{| tiny | tt0p70 | 2 | 147 | 294 | 294 | 1.00 | every job at 1.00 |} {| tiny | tt0p65 | 2 | 147 | 294 | 343 | 1.17 | INVx1_ASAP7_75t_L (1.50) |}}

test report-5.11 {a summary with a cell fragment below one transient an edge fails naming it} -body {
    ::report_test::summarise [::report_test::write summary $::report_test::items \
        ", $::report_test::reference"] {{NAND2xp5 R 98 196} {INVx1 L 49 97}}
} -returnCodes error -match glob -result {ervolt: */build/cells/tt0p70/L/INVx1.tcl: 97 transients for 98 edges of 49 grid points, fewer than one an edge}

test report-5.12 {an interpolated corner is summarised without run counts, and says why} -body {
    set text [::report_test::summarise [::report_test::write summary_five $::report_test::items \
        ", $::report_test::reference"] $::report_test::fragments {tt0p70 tt0p675}]
    list [regexp -line {^tt0p675 is written by supply interpolation and runs no transients\.$} $text] \
        [regexp -line {^\| tiny \| tt0p675 \|} $text]
} -result {1 0}

removeDirectory report_cases

cleanupTests

# Sign-off summary tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::report_test {
    variable folder [makeDirectory report_cases]

    # Write a report.json with the given arcs items, each {name table ngspice}.
    proc write {name items {extra {}}} {
        variable folder
        set entries {}
        foreach item $items {
            lassign $item item_name table reference
            lappend entries [format {{"name": "%s", "status": "pass", "gate": true, "table_ps": %s, "ngspice_ps": [%s, %s]}} \
                $item_name $table $reference $reference]
        }
        set text [format {{"verdict": "OPEN", "figures": {"kit_median_error_tt0p70_plain_pct": {"value": 2.4}}, "checks": {"arcs": {"status": "pass", "items": [%s]}%s}}} \
            [join $entries ", "] $extra]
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

removeDirectory report_cases
cleanupTests

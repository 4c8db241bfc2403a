# Step check tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::step_check_test {
    variable folder [makeDirectory step_check_cases]
}

# A row of the comparison, values in seconds or joules.
proc ::step_check_test::row {quantity deck fine {largest ""}} {
    if {$largest eq ""} {
        set largest $fine
    }
    return [list p0_0 rise $quantity $deck $fine $largest]
}

proc ::step_check_test::shares {rows} {
    lmap entry [::ervolt::step_check::compare $rows] {format %.4f [dict get $entry share]}
}

# A scratch root holding one planned cell and the step check result of its one side state.
proc ::step_check_test::scratch_root {runs} {
    variable folder
    set root [file join $folder root]
    file delete -force $root
    set cell_folder [file join $root build cells tt0p70 R INVx1]
    ::ervolt::util::write_file [file join $cell_folder plan.tcl] [dict create \
        cell INVx1_ASAP7_75t_R flavour R corner tt0p70 folder $cell_folder base {} units {} \
        arcs [list [dict create specs [dict create A_Y.s0 {}]]]]\n
    if {$runs ne ""} {
        ::ervolt::util::write_file [file join $cell_folder A_Y.s0.step.tcl] \
            [dict create key A_Y.s0 runs $runs]\n
    }
    return $root
}

proc ::step_check_test::report {runs} {
    variable folder
    set saved $::ervolt::root
    set ::ervolt::root [scratch_root $runs]
    try {
        set output [file join $folder report.md]
        set misses [::ervolt::step_check::report tt0p70 R INVx1 $output]
        return [list $misses [::ervolt::util::read_file $output]]
    } finally {
        set ::ervolt::root $saved
    }
}

# Runs of one point with the deck's values; the fine run holds the values given.
proc ::step_check_test::runs {delay transition energy} {
    set deck {{p0_0 rise delay 10e-12} {p0_0 rise transition 20e-12} {p0_0 rise internal 1e-15}}
    set fine [list [list p0_0 rise delay $delay] [list p0_0 rise transition $transition] \
        [list p0_0 rise internal $energy]]
    return [dict create deck [dict create seconds 1.5 transients 2 quantities $deck] \
        fine [dict create seconds 6.0 transients 2 quantities $fine]]
}

# Fine step and points

test step_check-1.1 {the fine step is a quarter of the ramp's step, within its bounds} -body {
    # ramps of 1.25, 25 and 400 ps: steps of 0.05, 1 and 2 ps
    lmap slew {1 20 320} {
        set ramp [dict get [::ervolt::deck::point_timing $slew 0.72 0.7 0] ramp]
        format %.4g [expr {[::ervolt::step_check::fine_step $ramp] * 1e12}]
    }
} -result {0.0125 0.25 0.5}

test step_check-1.2 {a 7 by 7 grid is checked at its four corners and its centre} -body {
    ::ervolt::step_check::pairs {5 10 20 40 80 160 320} {1 2 3 4 5 6 7}
} -result {{0 0} {0 6} {6 0} {6 6} {3 3}}

test step_check-1.3 {a grid of other sizes takes its own corners and centre} -body {
    list [::ervolt::step_check::pairs {1 2 3 4 5 6 7 8} {1 2 3}] [::ervolt::step_check::pairs {1 2} {1 2}]
} -result {{{0 0} {0 2} {7 0} {7 2} {3 1}} {{0 0} {0 1} {1 0} {1 1}}}

test step_check-1.4 {a grid of one row has no four corners and fails} -body {
    ::ervolt::step_check::pairs {5} {1 2 3}
} -returnCodes error -result {ervolt: a grid of 1 by 3 points has no four corners}

# Bounds

test step_check-2.1 {a delay just inside and just past 0.05 ps} -body {
    ::step_check_test::shares [list [::step_check_test::row delay 10.0499e-12 10e-12] \
        [::step_check_test::row delay 10.0501e-12 10e-12] [::step_check_test::row delay 9.9499e-12 10e-12]]
} -result {0.9980 1.0020 1.0020}

test step_check-2.2 {past 50 ps the bound is 0.1 % of the fine value} -body {
    # 200 ps: a bound of 0.2 ps
    ::step_check_test::shares [list [::step_check_test::row transition 200.199e-12 200e-12] \
        [::step_check_test::row transition 200.201e-12 200e-12]]
} -result {0.9950 1.0050}

test step_check-2.3 {internal energy just inside and just past 0.5 % of the entry} -body {
    ::step_check_test::shares [list [::step_check_test::row internal 1.00499e-15 1e-15] \
        [::step_check_test::row internal 1.00501e-15 1e-15] [::step_check_test::row internal -1.00501e-15 -1e-15]]
} -result {0.9980 1.0020 1.0020}

test step_check-2.4 {a small energy is bounded at 0.5 % of the table's largest entry} -body {
    # largest 2 fJ: a bound of 0.01 fJ for an entry of 0.02 fJ
    ::step_check_test::shares [list [::step_check_test::row internal 0.0299e-15 0.02e-15 2e-15] \
        [::step_check_test::row internal 0.0301e-15 0.02e-15 2e-15]]
} -result {0.9900 1.0100}

test step_check-2.5 {a row of five fields fails} -body {
    ::ervolt::step_check::compare {{p0_0 rise delay 1e-12 1e-12}}
} -returnCodes error -result {ervolt: step check row 'p0_0 rise delay 1e-12 1e-12' does not hold\
    label, direction, quantity, deck, fine and largest}

test step_check-2.6 {a garbled value fails} -body {
    ::ervolt::step_check::compare {{p0_0 rise delay 1e-12x 1e-12 1e-12}}
} -returnCodes error -result {ervolt: step check row 'p0_0 rise delay 1e-12x 1e-12 1e-12' holds\
    '1e-12x', which is not a number}

test step_check-2.7 {an unknown quantity fails} -body {
    ::ervolt::step_check::compare {{p0_0 rise leakage 1 1 1}}
} -returnCodes error -result {ervolt: step check row 'p0_0 rise leakage 1 1 1' names quantity 'leakage'}

# Worst comparison

test step_check-3.1 {the larger share is the worst in either order} -body {
    set small [::step_check_test::row delay 10.01e-12 10e-12]
    set large [list p6_6 fall delay 10.04e-12 10e-12 10e-12]
    lmap rows [list [list $small $large] [list $large $small]] {
        set worst [::ervolt::step_check::worst [::ervolt::step_check::compare $rows]]
        dict get $worst delay label
    }
} -result {p6_6 p6_6}

test step_check-3.2 {each quantity keeps its own worst} -body {
    set worst [::ervolt::step_check::worst [::ervolt::step_check::compare [list \
        [::step_check_test::row delay 10.01e-12 10e-12] [::step_check_test::row internal 1.001e-15 1e-15]]]]
    lsort [dict keys $worst]
} -result {delay internal}

# Result files

test step_check-4.1 {the largest fine entry of each table is taken by magnitude} -body {
    set data [dict create runs [dict create \
        deck {quantities {{p0_0 fall internal -1.9e-15} {p0_1 fall internal 0.5e-15}}} \
        fine {quantities {{p0_0 fall internal -2e-15} {p0_1 fall internal 0.5e-15}}}]]
    lmap row [::ervolt::step_check::rows_of $data case] {lindex $row 5}
} -result {2e-15 2e-15}

test step_check-4.2 {a result with no fine run fails} -body {
    ::ervolt::step_check::rows_of {runs {deck {quantities {}}}} case
} -returnCodes error -result {ervolt: case holds no fine run}

test step_check-4.3 {a deck entry that the fine run lacks fails} -body {
    ::ervolt::step_check::rows_of {runs {deck {quantities {{p0_0 rise delay 1e-12}}}
        fine {quantities {{p0_1 rise delay 1e-12}}}}} case
} -returnCodes error -result {ervolt: case: the fine run has no delay for p0_0, output rise}

test step_check-4.4 {a fine entry that the deck's run lacks fails} -body {
    ::ervolt::step_check::rows_of {runs {deck {quantities {{p0_0 rise delay 1e-12}}}
        fine {quantities {{p0_0 rise delay 1e-12} {p0_1 rise delay 1e-12}}}}} case
} -returnCodes error -result {ervolt: case: the deck and fine runs hold different entries}

# Report

test step_check-5.1 {a cell within every bound is reported within, with its run times} -body {
    lassign [::step_check_test::report [::step_check_test::runs 10.01e-12 20.01e-12 1.001e-15]] misses text
    list $misses [lsearch -all -inline [split $text \n] {| INVx1*}] \
        [lsearch -inline [split $text \n] {The deck's runs*}]
} -result {0 {{| INVx1_ASAP7_75t_R | 1 | 1 | 0.20 (-0.01 ps at p0_0 rise) | 0.20 (-0.01 ps at p0_0 rise) | 0.20 (-0.001 fJ at p0_0 rise) | 1.5 | 6.0 | within |}}\
    {The deck's runs took 2 s and the fine runs 6 s, one thread each.}}

test step_check-5.2 {a delay past its bound is counted and reported} -body {
    lassign [::step_check_test::report [::step_check_test::runs 10.06e-12 20e-12 1e-15]] misses text
    list $misses [lindex [split [lsearch -inline [split $text \n] {| INVx1*}] |] end-1] \
        [lindex [split [string trim $text] \n] end]
} -result {1 { 1 past the bound } {1 comparisons are past their bound.}}

test step_check-5.3 {a side state with no result fails naming the file} -body {
    ::step_check_test::report {}
} -returnCodes error -match glob -result {ervolt: cannot read *A_Y.s0.step.tcl*}

test step_check-5.4 {a garbled result fails} -body {
    ::step_check_test::report {deck}
} -returnCodes error -match glob -result {ervolt: *A_Y.s0.step.tcl holds no deck run}

cleanupTests

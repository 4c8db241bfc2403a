# Run count tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::runs_test {
    variable folder [makeDirectory runs_cases]

    # Write the set tiny and a fragment for each {cell flavour points transients ?corner?},
    # at tt0p70 unless a corner is given; no points, no fragment.
    proc scratch_root {fragments} {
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
                    [dict create cell [::ervolt::kit::cell_name $cell $flavour] points $points \
                        transients $transients]
            }
        }
        return $root
    }

    proc of_set {fragments corners} {
        set saved_root $::ervolt::root
        set ::ervolt::root [scratch_root $fragments]
        try {
            return [::ervolt::runs::of_set tiny $corners]
        } finally {
            set ::ervolt::root $saved_root
        }
    }

    proc figures {totals} {
        list [dict get $totals jobs] [dict get $totals points] [dict get $totals edges] \
            [dict get $totals transients] [format %.3f [dict get $totals ratio]] \
            [dict get $totals worst] [dict get $totals worst_ratio] [dict get $totals even]
    }
}

# Counts of one job

test runs-1.1 {two transients per grid point, one an edge, pass} -body {
    ::ervolt::runs::check_counts job 49 98
} -result {}

test runs-1.2 {one transient fewer than the edges fails} -body {
    ::ervolt::runs::check_counts job 49 97
} -returnCodes error -result {ervolt: job: 97 transients for 98 edges of 49 grid points, fewer than one an edge}

test runs-1.3 {one transient more than the edges passes} -body {
    ::ervolt::runs::check_counts job 49 99
} -result {}

test runs-1.4 {one grid point and two transients pass} -body {
    ::ervolt::runs::check_counts job 1 2
} -result {}

test runs-1.5 {one transient per grid point, the floor of a transient for both edges, fails} -body {
    ::ervolt::runs::check_counts job 1 1
} -returnCodes error -result {ervolt: job: 1 transients for 2 edges of 1 grid points, fewer than one an edge}

test runs-1.6 {zero grid points fail} -body {
    ::ervolt::runs::check_counts job 0 0
} -returnCodes error -result {ervolt: job: points count '0' is not a positive whole number}

test runs-1.7 {zero transients fail} -body {
    ::ervolt::runs::check_counts job 49 0
} -returnCodes error -result {ervolt: job: transients count '0' is not a positive whole number}

test runs-1.8 {a negative count fails} -body {
    ::ervolt::runs::check_counts job -49 98
} -returnCodes error -result {ervolt: job: points count '-49' is not a positive whole number}

test runs-1.9 {a garbled count fails} -body {
    ::ervolt::runs::check_counts job 49 98x
} -returnCodes error -result {ervolt: job: transients count '98x' is not a positive whole number}

test runs-1.10 {a fractional count fails} -body {
    ::ervolt::runs::check_counts job 49.0 98
} -returnCodes error -result {ervolt: job: points count '49.0' is not a positive whole number}

test runs-1.11 {an empty count fails} -body {
    ::ervolt::runs::check_counts job 49 {}
} -returnCodes error -result {ervolt: job: transients count '' is not a positive whole number}

test runs-1.12 {a count with a leading zero fails rather than reading as octal} -body {
    ::ervolt::runs::check_counts job 010 98
} -returnCodes error -result {ervolt: job: points count '010' is not a positive whole number}

# Totals over jobs

# 98 + 196 edges and 98 + 294 transients: 392 over 294 is 1.33 an edge, and B runs 1.5
test runs-2.1 {unequal jobs add up and name the same worst job in both orders} -body {
    set jobs {{A 49 98} {B 98 294}}
    lmap order [list $jobs [lreverse $jobs]] {
        ::runs_test::figures [::ervolt::runs::total $order]
    }
} -result {{2 147 294 392 1.333 B 1.5 0} {2 147 294 392 1.333 B 1.5 0}}

test runs-2.2 {jobs at the same count an edge name the same job in both orders} -body {
    set jobs {{B 49 147} {A 98 294}}
    lmap order [list $jobs [lreverse $jobs]] {
        ::runs_test::figures [::ervolt::runs::total $order]
    }
} -result {{2 147 294 441 1.500 A 1.5 1} {2 147 294 441 1.500 A 1.5 1}}

test runs-2.3 {an empty list of jobs fails} -body {
    ::ervolt::runs::total {}
} -returnCodes error -result {ervolt: no job counts to add up}

test runs-2.4 {a job with too few transients stops the total and is named} -body {
    ::ervolt::runs::total {{A 49 98} {B 98 195}}
} -returnCodes error -result {ervolt: B: 195 transients for 196 edges of 98 grid points, fewer than one an edge}

test runs-2.5 {a job with a garbled count stops the total} -body {
    ::ervolt::runs::total {{A 49 98} {B many 196}}
} -returnCodes error -result {ervolt: B: points count 'many' is not a positive whole number}

# Counts of a set

test runs-3.1 {a set adds up the fragments of every flavour} -body {
    set totals [::runs_test::of_set {{NAND2xp5 R 98 196} {INVx1 SL 49 147}} tt0p70]
    list [dict keys $totals] [::runs_test::figures [dict get $totals tt0p70]]
} -result {tt0p70 {2 147 294 343 1.167 INVx1_ASAP7_75t_SL 1.5 0}}

test runs-3.2 {two corners give a total each, in the order given} -body {
    set totals [::runs_test::of_set {
        {NAND2xp5 R 98 196 tt0p70} {INVx1 SL 49 98 tt0p70}
        {NAND2xp5 R 98 200 tt0p65} {INVx1 SL 49 147 tt0p65}
    } {tt0p70 tt0p65}]
    list [dict keys $totals] [::runs_test::figures [dict get $totals tt0p70]] \
        [::runs_test::figures [dict get $totals tt0p65]]
} -result {{tt0p70 tt0p65} {2 147 294 294 1.000 INVx1_ASAP7_75t_SL 1.0 1} {2 147 294 347 1.180 INVx1_ASAP7_75t_SL 1.5 0}}

test runs-3.3 {a missing fragment fails naming it} -body {
    ::runs_test::of_set {{NAND2xp5 R 98 196} {INVx1 SL}} tt0p70
} -returnCodes error -match glob -result {ervolt: cannot read */build/cells/tt0p70/SL/INVx1.tcl}

test runs-3.4 {a fragment missing at the second corner fails naming it} -body {
    ::runs_test::of_set {{INVx1 R 49 98 tt0p70}} {tt0p70 tt0p65}
} -returnCodes error -match glob -result {ervolt: cannot read */build/cells/tt0p65/R/INVx1.tcl}

test runs-3.5 {a fragment with no transient count fails naming it} -body {
    set root [::runs_test::scratch_root {{INVx1 R 49 98}}]
    ::ervolt::util::write_file [file join $root build cells tt0p70 R INVx1.tcl] \
        {cell INVx1_ASAP7_75t_R points 49}
    set saved_root $::ervolt::root
    set ::ervolt::root $root
    try {
        ::ervolt::runs::of_set tiny tt0p70
    } finally {
        set ::ervolt::root $saved_root
    }
} -returnCodes error -match glob -result {ervolt: */build/cells/tt0p70/R/INVx1.tcl is not a job result (no transients)}

test runs-3.6 {a fragment with a garbled count fails naming it} -body {
    ::runs_test::of_set {{INVx1 R 49 98} {INVx1 R 49 lots tt0p65}} {tt0p70 tt0p65}
} -returnCodes error -match glob -result {ervolt: */build/cells/tt0p65/R/INVx1.tcl: transients count 'lots' is not a positive whole number}

test runs-3.7 {a fragment below the floor fails naming it} -body {
    ::runs_test::of_set {{NAND2xp5 R 98 196} {INVx1 SL 49 49}} tt0p70
} -returnCodes error -match glob -result {ervolt: */build/cells/tt0p70/SL/INVx1.tcl: 49 transients for 98 edges of 49 grid points, fewer than one an edge}

test runs-3.8 {an interpolated corner runs no transients and fails} -body {
    ::runs_test::of_set {{INVx1 R 49 98}} tt0p675
} -returnCodes error -result {ervolt: corner tt0p675 is written by supply interpolation and runs no transients}

test runs-3.9 {an unknown corner fails} -body {
    ::runs_test::of_set {{INVx1 R 49 98}} ff0p70
} -returnCodes error -match glob -result {ervolt: unknown corner 'ff0p70' (known: *)}

test runs-3.10 {a corner given twice fails} -body {
    ::runs_test::of_set {{INVx1 R 49 98}} {tt0p70 tt0p70}
} -returnCodes error -result {ervolt: corner tt0p70 is given twice}

test runs-3.11 {no corner fails} -body {
    ::runs_test::of_set {{INVx1 R 49 98}} {}
} -returnCodes error -result {ervolt: no corner to count the runs of}

# Run count text

test runs-4.1 {the text names the job with the most transients per edge in both orders} -body {
    set jobs {{A 49 98} {B 98 294}}
    lmap order [list $jobs [lreverse $jobs]] {
        set text [::ervolt::report::runs_text [dict create tt0p70 [::ervolt::runs::total $order]] \
            tiny tt0p70]
        lindex [split $text \n] 2
    }
} -result {{| tiny | tt0p70 | 2 | 147 | 294 | 392 | 1.33 | B (1.50) |} {| tiny | tt0p70 | 2 | 147 | 294 | 392 | 1.33 | B (1.50) |}}

test runs-4.2 {the text says so when every job runs the same count an edge} -body {
    set totals [dict create tt0p70 [::ervolt::runs::total {{A 49 98} {B 98 196}}]]
    set lines [split [::ervolt::report::runs_text $totals tiny tt0p70] \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines end]
} -result {{| Set | Corner | Jobs | Grid points | Edges | Transients | Transients per edge | Most per edge |} {| tiny | tt0p70 | 2 | 147 | 294 | 294 | 1.00 | every job at 1.00 |} {One transient measures one edge of a grid point, so the floor is 1.0 transient per edge.}}

test runs-4.3 {two corners give two rows, each with its own figure} -body {
    set totals [::runs_test::of_set {
        {NAND2xp5 R 98 196 tt0p70} {INVx1 SL 49 98 tt0p70}
        {NAND2xp5 R 98 200 tt0p65} {INVx1 SL 49 147 tt0p65}
    } {tt0p65 tt0p70}]
    set lines [split [::ervolt::report::runs_text $totals tiny {tt0p65 tt0p70}] \n]
    lrange $lines 2 4
} -result {{| tiny | tt0p65 | 2 | 147 | 294 | 347 | 1.18 | INVx1_ASAP7_75t_SL (1.50) |} {| tiny | tt0p70 | 2 | 147 | 294 | 294 | 1.00 | every job at 1.00 |} {}}

test runs-4.4 {a corner with no counts fails} -body {
    set totals [dict create tt0p70 [::ervolt::runs::total {{A 49 98}}]]
    ::ervolt::report::runs_text $totals tiny {tt0p70 tt0p65}
} -returnCodes error -result {ervolt: no run counts for corner tt0p65}

removeDirectory runs_cases
cleanupTests

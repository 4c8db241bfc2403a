# Run count tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::runs_test {
    variable folder [makeDirectory runs_cases]

    # Write the set tiny and a fragment for each {cell flavour points transients}; no points, no fragment.
    proc scratch_root {fragments} {
        variable folder
        set root [file join $folder root]
        file delete -force $root
        set names [lmap fragment $fragments {
            lassign $fragment cell flavour
            format {"%s"} [::ervolt::kit::cell_name $cell $flavour]
        }]
        ::ervolt::util::write_file [file join $root signoff cells-tiny.toml] \
            "\[library\]\ncells = \[[join $names {, }]\]\n"
        foreach fragment $fragments {
            lassign $fragment cell flavour points transients
            if {$points ne ""} {
                ::ervolt::util::write_file [file join $root build cells tt0p70 $flavour $cell.tcl] \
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
}

# Counts of one job

test runs-1.1 {as many transients as grid points pass} -body {
    ::ervolt::runs::check_counts job 49 49
} -result {}

test runs-1.2 {one transient fewer than the grid points fails} -body {
    ::ervolt::runs::check_counts job 49 48
} -returnCodes error -match glob -result {ervolt: job: 48 transients for 49 grid points, fewer than one a point}

test runs-1.3 {one grid point and one transient pass} -body {
    ::ervolt::runs::check_counts job 1 1
} -result {}

test runs-1.4 {zero grid points fail} -body {
    ::ervolt::runs::check_counts job 0 0
} -returnCodes error -result {ervolt: job: points count '0' is not a positive whole number}

test runs-1.5 {zero transients fail} -body {
    ::ervolt::runs::check_counts job 49 0
} -returnCodes error -result {ervolt: job: transients count '0' is not a positive whole number}

test runs-1.6 {a negative count fails} -body {
    ::ervolt::runs::check_counts job -49 49
} -returnCodes error -result {ervolt: job: points count '-49' is not a positive whole number}

test runs-1.7 {a garbled count fails} -body {
    ::ervolt::runs::check_counts job 49 49x
} -returnCodes error -result {ervolt: job: transients count '49x' is not a positive whole number}

test runs-1.8 {a fractional count fails} -body {
    ::ervolt::runs::check_counts job 49.0 49
} -returnCodes error -result {ervolt: job: points count '49.0' is not a positive whole number}

# Totals over jobs

# 49 + 98 points and 49 + 147 transients: 196 over 147 is 1.33 a point, and B runs 1.5
test runs-2.1 {unequal jobs add up and name the same worst job in both orders} -body {
    set jobs {{A 49 49} {B 98 147}}
    lmap order [list $jobs [lreverse $jobs]] {
        set totals [::ervolt::runs::total $order]
        list [dict get $totals jobs] [dict get $totals points] [dict get $totals transients] \
            [format %.3f [dict get $totals ratio]] [dict get $totals worst] [dict get $totals worst_ratio]
    }
} -result {{2 147 196 1.333 B 1.5} {2 147 196 1.333 B 1.5}}

test runs-2.2 {an empty list of jobs fails} -body {
    ::ervolt::runs::total {}
} -returnCodes error -result {ervolt: no job counts to add up}

test runs-2.3 {a job with too few transients stops the total and is named} -body {
    ::ervolt::runs::total {{A 49 49} {B 98 97}}
} -returnCodes error -match glob -result {ervolt: B: 97 transients for 98 grid points*}

test runs-2.4 {a job with a garbled count stops the total} -body {
    ::ervolt::runs::total {{A 49 49} {B many 98}}
} -returnCodes error -result {ervolt: B: points count 'many' is not a positive whole number}

# Counts of a set

test runs-3.1 {a set adds up the fragments of every flavour} -body {
    set totals [::runs_test::of_set {{NAND2xp5 R 98 98} {INVx1 SL 49 98}} tt0p70]
    list [dict get $totals jobs] [dict get $totals points] [dict get $totals transients] \
        [dict get $totals worst] [dict get $totals worst_ratio]
} -result {2 147 196 {INVx1_ASAP7_75t_SL tt0p70} 2.0}

test runs-3.2 {a missing fragment fails naming it} -body {
    ::runs_test::of_set {{NAND2xp5 R 98 98} {INVx1 SL}} tt0p70
} -returnCodes error -match glob -result {ervolt: cannot read */build/cells/tt0p70/SL/INVx1.tcl}

test runs-3.3 {a fragment with no transient count fails naming it} -body {
    set root [::runs_test::scratch_root {{INVx1 R 49 49}}]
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

test runs-3.4 {an interpolated corner runs no transients and fails} -body {
    ::runs_test::of_set {{INVx1 R 49 49}} tt0p675
} -returnCodes error -result {ervolt: corner tt0p675 is written by supply interpolation and runs no transients}

test runs-3.5 {an unknown corner fails} -body {
    ::runs_test::of_set {{INVx1 R 49 49}} ff0p70
} -returnCodes error -match glob -result {ervolt: unknown corner 'ff0p70' (known: *)}

# Run count text

test runs-4.1 {the text names the job with the most transients per grid point} -body {
    set text [::ervolt::report::runs_text [::ervolt::runs::total {{A 49 49} {B 98 147}}] tiny {tt0p70 tt0p65}]
    lindex [split $text \n] 2
} -result {| tiny | tt0p70, tt0p65 | 2 | 147 | 196 | 1.33 | B (1.50) |}

test runs-4.2 {the text says so when every job runs the same count a point} -body {
    set text [::ervolt::report::runs_text [::ervolt::runs::total {{A 49 49} {B 98 98}}] tiny tt0p70]
    list [lindex [split $text \n] 2] [lindex [split $text \n] end]
} -result {{| tiny | tt0p70 | 2 | 147 | 147 | 1.00 | every job at 1.00 |} {One transient measures both edges of a grid point, so the floor is 1.0 transient per grid point.}}

removeDirectory runs_cases
cleanupTests

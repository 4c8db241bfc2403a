# R sweep slice fit tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::slice_test {
    variable path [file join $::ervolt::root tests cases sweep_R_nmos_slice.sweep]
    variable settings {v 10 w 6 terms 12 folds 5 seed 1}
}

# The value and gm/Id rows of the slice, as the device fit builds them.
proc ::slice_test::system {} {
    variable path
    variable settings
    set sweep [::ervolt::sweep::read_sweep $path 0]
    set temperature [dict get $sweep temp]
    set samples [::ervolt::fit::samples $sweep gm_ac]
    return [::ervolt::fit::system $samples $temperature [::ervolt::fit::range_of $samples $temperature] \
        [dict get $settings v] [dict get $settings w]]
}

# The numpy and scikit-learn results on the same slice, read once.
proc ::slice_test::reference {} {
    variable path
    variable settings
    variable output
    if {![info exists output]} {
        set python [::ervolt::numerics::reference_python]
        puts "  reference: slice [file tail $path]"
        flush stdout
        set script [file join $::ervolt::root tests numerics_reference.py]
        if {[catch {exec $python $script slice $path {*}[dict values $settings]} text]} {
            error "ervolt: numerics reference slice failed: $text"
        }
        set output [lmap line [split [string trim $text] \n] {regexp -all -inline {\S+} $line}]
    }
    return $output
}

proc ::slice_test::lines {key} {
    return [::ervolt::numerics::reference_lines [reference] $key]
}

proc ::slice_test::within {values references tolerance} {
    set difference [::ervolt::numerics::largest_difference $values $references]
    if {$difference <= $tolerance} {
        return within
    }
    return "off by [format %.3g $difference] of the largest, past $tolerance"
}

test slice-1.1 {the slice holds 360 points of the R nmos training sweep} -body {
    lassign [::slice_test::system] columns target
    list [llength $columns] [llength $target]
} -result {77 720}

test slice-1.2 {least squares on the slice, 77 terms, equals numpy} -body {
    lassign [::slice_test::system] columns target weights
    set coefficients [::ervolt::numerics::least_squares $columns $target $weights]
    set condition [lindex [::slice_test::lines condition] 0 0]
    list [expr {$condition < 1e7}] [::slice_test::within $coefficients [lindex [::slice_test::lines coefficients] 0] 1e-8]
} -result {1 within}

test slice-1.3 {matching pursuit on the slice picks scikit-learn's terms in order, with its coefficients} -body {
    lassign [::slice_test::system] columns target weights
    set path [::ervolt::numerics::omp $columns $target [dict get $::slice_test::settings terms] $weights]
    set steps [::slice_test::lines step]
    set order [lmap step $path {dict get $step index}]
    set results [list [expr {$order eq [lmap step $steps {lindex $step 0}] ? "same order" : "$order"}]]
    foreach step $path reference $steps {
        lappend results [::slice_test::within [dict get $step coefficients] [lrange $reference 2 end] 1e-8]
    }
    lsort -unique $results
} -result {{same order} within}

test slice-1.4 {five-fold cross-validation on the slice gives scikit-learn's fold errors and count} -body {
    lassign [::slice_test::system] columns target weights owners
    set result [::ervolt::numerics::cross_validate $columns $target $weights \
        [dict get $::slice_test::settings folds] [dict get $::slice_test::settings seed] \
        [dict get $::slice_test::settings terms] $owners]
    set results {}
    foreach errors [dict get $result errors] reference [::slice_test::lines errors] {
        lappend results [::slice_test::within $errors [lrange $reference 1 end] 1e-8]
    }
    list [lsort -unique $results] [::slice_test::within [dict get $result curve] [lindex [::slice_test::lines curve] 0] 1e-8] \
        [expr {[dict get $result count] == [lindex [::slice_test::lines count] 0 0]}]
} -result {within within 1}

cleanupTests
namespace delete ::slice_test

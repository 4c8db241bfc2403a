# Fitting numerics tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::numerics_test {
    variable cases [file join $::ervolt::root tests cases]
    variable folder [makeDirectory numerics_cases]
}

proc ::numerics_test::note {message} {
    puts "  $message"
    flush stdout
}

proc ::numerics_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::numerics_test::read {name} {
    return [::ervolt::numerics::read_case [case $name]]
}

# Run the numpy and scikit-learn reference on a case; fails where ERVOLT_PYTHON cannot run.
proc ::numerics_test::reference {mode name} {
    set python [::ervolt::numerics::reference_python]
    note "reference: $mode [file tail $name]"
    return [::ervolt::numerics::reference $python $mode [case $name]]
}

proc ::numerics_test::lines {output key} {
    return [::ervolt::numerics::reference_lines $output $key]
}

# "within" where values and references agree to tolerance of the largest
# reference, else the difference.
proc ::numerics_test::within {values references tolerance} {
    set difference [::ervolt::numerics::largest_difference $values $references]
    if {$difference <= $tolerance} {
        return within
    }
    return "off by [format %.3g $difference] of the largest, past $tolerance: $values against $references"
}

proc ::numerics_test::solve {name} {
    set case [read $name]
    return [::ervolt::numerics::least_squares [dict get $case columns] [dict get $case target] \
        [dict get $case weights]]
}

proc ::numerics_test::path {name} {
    set case [read $name]
    return [::ervolt::numerics::omp [dict get $case columns] [dict get $case target] \
        [dict get $case terms] [dict get $case weights]]
}

proc ::numerics_test::indices {path} {
    return [lmap step $path {dict get $step index}]
}

# Tcl's path against scikit-learn's: the chosen columns in order, then per
# step the coefficients and residual norm.
proc ::numerics_test::compare_path {name tolerance} {
    set path [path $name]
    set steps [lines [reference omp $name] step]
    set results [list [indices $path] [lmap step $steps {lindex $step 0}]]
    foreach step $path reference $steps {
        set coefficients [lrange $reference 2 end]
        lappend results [within [dict get $step coefficients] $coefficients $tolerance] \
            [within [dict get $step residual] [lindex $reference 1] $tolerance]
    }
    return $results
}

proc ::numerics_test::cross_validate {name {terms {}}} {
    set case [read $name]
    if {$terms eq ""} {
        set terms [dict get $case terms]
    }
    return [::ervolt::numerics::cross_validate [dict get $case columns] [dict get $case target] \
        [dict get $case weights] [dict get $case folds] [dict get $case seed] $terms]
}

# The path of a pass in Gram space on a whole case, up to every column.
proc ::numerics_test::gram_path {name} {
    set case [read $name]
    lassign [::ervolt::numerics::weighted [dict get $case columns] [dict get $case target] \
        [dict get $case weights]] columns target
    lassign [::ervolt::numerics::gram $columns $target] gram moment
    ::ervolt::numerics::gram_start state $gram $moment [expr {max([llength $target], [llength $columns])}]
    set path {}
    while {[set step [::ervolt::numerics::gram_step state]] ne ""} {
        lappend path $step
    }
    return $path
}

# Two paths' orders, then per step "within" where their coefficients agree.
proc ::numerics_test::same_path {path reference tolerance} {
    set results [list [indices $path] [indices $reference]]
    foreach step $path other $reference {
        lappend results [within [dict get $step coefficients] [dict get $other coefficients] $tolerance]
    }
    return $results
}

# Each fold's Gram path against the QR path of its training rows, over
# every column, as cross_validate starts the folds.
proc ::numerics_test::fold_paths {name tolerance} {
    set case [read $name]
    set columns [dict get $case columns]
    set target [dict get $case target]
    set weights [dict get $case weights]
    set count [llength $target]
    set fold_of [::ervolt::numerics::folds $count [dict get $case folds] [dict get $case seed]]
    lassign [::ervolt::numerics::fold_rows [::ervolt::numerics::range $count] $fold_of [dict get $case folds]] held training
    lassign [::ervolt::numerics::fold_grams $columns $target $weights $held] whole parts
    set results {}
    foreach train $training rows $held part $parts {
        set size [expr {max([llength $train], [llength $columns])}]
        ::ervolt::numerics::fold_start state [llength $results] $whole $part $size $columns $target $weights $rows
        foreach column $columns {
            ::ervolt::numerics::fold_advance state
        }
        set train_columns [lmap column $columns {::ervolt::numerics::pick_rows $column $train}]
        set reference [::ervolt::numerics::omp $train_columns [::ervolt::numerics::pick_rows $target $train] \
            [llength $columns] [::ervolt::numerics::pick_rows $weights $train]]
        lappend results [same_path $state(path) $reference $tolerance]
    }
    return $results
}

# Least squares

# The exactly solvable case is 2 - x + 0.5 x^2 at x = 0, 1, 2 and 3.
test numerics-1.1 {an exactly solvable system gives its coefficients and no residual} -body {
    set case [::numerics_test::read numerics_exact.txt]
    set coefficients [::numerics_test::solve numerics_exact.txt]
    set residual [::ervolt::numerics::residual_norm [dict get $case columns] [dict get $case target] $coefficients]
    list [::numerics_test::within $coefficients {2.0 -1.0 0.5} 1e-14] [expr {$residual < 1e-13}]
} -result {within 1}

# The 3 by 2 case fits c0 + c1 x to y = 1, 2, 4 at x = 0, 1, 2. Its normal
# equations A^T A c = A^T y are
#     [3 3] [c0]   [ 7]
#     [3 5] [c1] = [10]
# with determinant 15 - 9 = 6, so c0 = (5 * 7 - 3 * 10) / 6 = 5/6 and
# c1 = (3 * 10 - 3 * 7) / 6 = 3/2. The fit is 5/6, 7/3 and 23/6, the
# residuals 1/6, -1/3 and 1/6, and the residual norm sqrt(6) / 6.
test numerics-1.2 {the hand-checked 3 by 2 case} -body {
    set case [::numerics_test::read numerics_hand.txt]
    set coefficients [::numerics_test::solve numerics_hand.txt]
    set residual [::ervolt::numerics::residual_norm [dict get $case columns] [dict get $case target] $coefficients]
    list [::numerics_test::within $coefficients [list [expr {5.0 / 6.0}] 1.5] 1e-14] \
        [::numerics_test::within $residual [expr {sqrt(6.0) / 6.0}] 1e-14]
} -result {within within}

test numerics-1.3 {the hand-checked and the exact cases agree with numpy} -body {
    lmap name {numerics_hand.txt numerics_exact.txt} {
        ::numerics_test::within [::numerics_test::solve $name] \
            [lindex [::numerics_test::lines [::numerics_test::reference lstsq $name] coefficients] 0] 1e-10
    }
} -result {within within}

# Weighted 1, 4 and 0.25, the normal equations of the hand-checked case are
#     [5.25 4.5] [c0]   [10]
#     [4.5  5  ] [c1] = [10]
# with determinant 26.25 - 20.25 = 6, so c0 = (50 - 45) / 6 = 5/6 and
# c1 = (52.5 - 45) / 6 = 5/4, where the unweighted fit has c1 = 3/2.
test numerics-1.4 {weights change the fit, by hand and as numpy finds} -body {
    set case [::numerics_test::read numerics_weighted.txt]
    set coefficients [::numerics_test::solve numerics_weighted.txt]
    set output [::numerics_test::reference lstsq numerics_weighted.txt]
    set residual [::ervolt::numerics::residual_norm [dict get $case columns] [dict get $case target] \
        $coefficients [dict get $case weights]]
    list [::numerics_test::within $coefficients [list [expr {5.0 / 6.0}] 1.25] 1e-14] \
        [::numerics_test::within $coefficients [lindex [::numerics_test::lines $output coefficients] 0] 1e-10] \
        [::numerics_test::within $residual [lindex [::numerics_test::lines $output residual] 0 0] 1e-10]
} -result {within within within}

test numerics-1.5 {a row of weight zero leaves the fit} -body {
    ::numerics_test::within [::ervolt::numerics::least_squares {{1 1 1} {0 1 2}} {1 2 4} {1 1 0}] {1.0 1.0} 1e-14
} -result within

test numerics-1.6 {a pivot at the rank limit fails, just above it passes} -body {
    # 3 rows: the limit is 3 * 2.22e-16 * |R_00| = 6.66e-16, and |R_11| is the small entry
    set failed [catch {::ervolt::numerics::least_squares {{1 0 0} {1 6.6e-16 0}} {1 2 3}} message]
    set passed [llength [::ervolt::numerics::least_squares {{1 0 0} {1 6.7e-16 0}} {1 2 3}]]
    list $failed $message $passed
} -match glob -result {1 {ervolt: least squares is rank deficient: column 1 depends on the columns before it, |R_kk| 6.6e-16 at or below 6.66e-16} 2}

test numerics-1.7 {a repeated column and a zero column are named} -body {
    set results {}
    foreach columns {{{1 2 3 4} {0 1 0 1} {1 2 3 4}} {{0 0 0 0} {0 1 0 1}}} {
        catch {::ervolt::numerics::least_squares $columns {1 2 3 4}} message
        lappend results $message
    }
    set results
} -match glob -result {{ervolt: least squares is rank deficient: column 2 depends on the columns before it*} {ervolt: least squares is rank deficient: column 0 is zero*}}

test numerics-1.7b {a dependent column fails whether it comes after small columns or before them} -body {
    # the third column is 3e5 times the first plus 4e5 times the second
    set small {{1e-6 1e-6 0 0} {0 1e-6 1e-6 0}}
    set large {0.3 0.7 0.4 0}
    set results {}
    foreach columns [list [concat $small [list $large]] [concat [list $large] $small]] {
        catch {::ervolt::numerics::least_squares $columns {1 2 3 4}} message
        lappend results $message
    }
    set results
} -match glob -result {{ervolt: least squares is rank deficient: column 2 depends*} {ervolt: least squares is rank deficient: column 2 depends*}}

test numerics-1.8 {an empty system fails} -body {
    set results {}
    foreach system {{{} {}} {{} {1 2}} {{{} {}} {}}} {
        catch {::ervolt::numerics::least_squares {*}$system} message
        lappend results $message
    }
    set results
} -result {{ervolt: least squares: empty system of 0 rows and 0 columns} {ervolt: least squares: empty system of 2 rows and 0 columns} {ervolt: least squares: empty system of 0 rows and 2 columns}}

test numerics-1.9 {mismatched lengths fail} -body {
    set results {}
    foreach system {{{{1 2} {1 2 3}} {1 2}} {{{1 2} {3 4}} {1 2} {1 1 1}}} {
        catch {::ervolt::numerics::least_squares {*}$system} message
        lappend results $message
    }
    set results
} -result {{ervolt: least squares: column 1 holds 3 rows, the target 2} {ervolt: least squares: 3 weights for 2 rows}}

test numerics-1.10 {a negative or non-finite weight fails, zero does not} -body {
    set results {}
    foreach weight {-1e-300 nan Inf 1e400 0} {
        lappend results [catch {::ervolt::numerics::least_squares {{1 1 1} {0 1 2}} {1 2 4} [list 1 1 $weight]} message]
    }
    list $results [::numerics_test::within $message {1.0 1.0} 1e-14]
} -result {{1 1 1 1 0} within}

test numerics-1.11 {the weight message names the row} -body {
    ::ervolt::numerics::least_squares {{1 1 1} {0 1 2}} {1 2 4} {1 -2 1}
} -returnCodes error -result {ervolt: least squares: the weight of row 1 is '-2', not a finite number of zero or more}

test numerics-1.12 {fewer rows than columns, or an entry that is no number, fails} -body {
    set results {}
    foreach system {{{{1 2} {3 4} {5 6}} {1 2}} {{{1 2} {3 nan}} {1 2}} {{{1 2} {3 4}} {1 x}}} {
        catch {::ervolt::numerics::least_squares {*}$system} message
        lappend results $message
    }
    set results
} -result {{ervolt: least squares is rank deficient: 2 rows for 3 columns} {ervolt: least squares: column 1 holds an entry that is not a finite number} {ervolt: least squares: target holds an entry that is not a finite number}}

test numerics-1.13 {the residual norm weighs each squared residual} -body {
    # residuals 1, -1 and 2 weighted 1, 4 and 0.25: 1 + 4 + 1 = 6
    ::ervolt::numerics::residual_norm {{1 1 1}} {2 0 3} {1.0} {1 4 0.25}
} -result [expr {sqrt(6.0)}]

# Orthogonal matching pursuit

test numerics-2.1 {the larger normalised correlation wins by 4e-8, in both column orders} -body {
    list [::numerics_test::indices [::numerics_test::path numerics_omp_close.txt]] \
        [::numerics_test::indices [::numerics_test::path numerics_omp_close_swapped.txt]]
} -result {{1 2 4 3} {3 2 0 1}}

test numerics-2.2 {the path matches scikit-learn's in order and coefficients} -body {
    ::numerics_test::compare_path numerics_omp_close.txt 1e-8
} -result {{1 2 4 3} {1 2 4 3} within within within within within within within within}

test numerics-2.3 {the swapped path matches scikit-learn's in order and coefficients} -body {
    ::numerics_test::compare_path numerics_omp_close_swapped.txt 1e-8
} -result {{3 2 0 1} {3 2 0 1} within within within within within within within within}

test numerics-2.4 {each step's coefficients equal a fresh solve on the chosen columns} -body {
    set results {}
    foreach name {numerics_omp_close.txt numerics_kfold.txt} {
        set case [::numerics_test::read $name]
        set columns [dict get $case columns]
        set path [::ervolt::numerics::omp $columns [dict get $case target] [llength $columns] [dict get $case weights]]
        set chosen {}
        foreach step $path {
            lappend chosen [lindex $columns [dict get $step index]]
            set fresh [::ervolt::numerics::least_squares $chosen [dict get $case target] [dict get $case weights]]
            set residual [::ervolt::numerics::residual_norm $chosen [dict get $case target] $fresh [dict get $case weights]]
            lappend results [::numerics_test::within [dict get $step coefficients] $fresh 1e-10] \
                [::numerics_test::within [dict get $step residual] $residual 1e-10]
        }
    }
    list [llength $results] [lsort -unique $results]
} -result {24 within}

test numerics-2.5 {a dependent column is never chosen, and the pass stops where only it is left} -body {
    set path [::numerics_test::path numerics_omp_dependent.txt]
    set output [::numerics_test::reference omp numerics_omp_dependent.txt]
    list [::numerics_test::indices $path] [lmap step [::numerics_test::lines $output step] {lindex $step 0}] \
        [::numerics_test::lines $output stopped]
} -result {{1 3 0} {1 3 0} 4}

test numerics-2.6 {the dependent case matches scikit-learn's coefficients} -body {
    lrange [::numerics_test::compare_path numerics_omp_dependent.txt 1e-8] 2 end
} -result {within within within within within within}

test numerics-2.7 {a pivot at the rank limit of its column stops the pass, just above it does not} -body {
    # both columns correlate 1 with the target, so column 0 comes first on the
    # tie; the limit is 3 * 2.22e-16 times the norm of the second column
    lmap second {{1 6.6e-16 0} {1 6.7e-16 0} {1000 6.6e-13 0} {1000 6.7e-13 0}} {
        llength [::ervolt::numerics::omp [list {1 0 0} $second] {1 0 1} 2]
    }
} -result {1 2 1 2}

test numerics-2.8 {an exact tie goes to the lower column, in both orders} -body {
    lmap columns {{{2 0 0} {0 3 0}} {{0 3 0} {2 0 0}}} {
        dict get [lindex [::ervolt::numerics::omp $columns {1 1 0} 1] 0] index
    }
} -result {0 0}

test numerics-2.9 {a count of terms from 1 to the columns passes, past either end fails} -body {
    set results {}
    foreach terms {0 1 2 3} {
        lappend results [catch {::ervolt::numerics::omp {{1 0 0} {0 1 0}} {1 2 3} $terms} message]
    }
    list $results $message
} -result {{1 0 0 1} {ervolt: matching pursuit: a count of terms of '3' is not between 1 and the 2 columns}}

test numerics-2.10 {a zero column is never chosen} -body {
    ::numerics_test::indices [::ervolt::numerics::omp {{0 0 0} {1 1 0}} {1 2 3} 2]
} -result 1

# Column 1 of the close case is 1e-4 column 0 plus 1e-9 column 2, so once
# columns 1 and 2 are in, column 0 is left with a pivot of round-off, 7e-15 of
# its norm 224, while the pivots before it are 1.8 at most.
test numerics-2.11 {a large column with a pivot of round-off is dependent after small ones} -body {
    set case [::numerics_test::read numerics_omp_close.txt]
    ::numerics_test::indices [::ervolt::numerics::omp [dict get $case columns] [dict get $case target] 5]
} -result {1 2 4 3}

# scikit-learn swaps each chosen column to the front, so column 0 moves to
# place 3 here and its argmax then takes column 1 on the tie.
test numerics-2.12 {a tie after the first step still goes to the lower column} -body {
    ::numerics_test::indices [::ervolt::numerics::omp {{1 0 0 0 0} {0 1 0 0 0} {0 0 1 0 0} {0 0 0 1 0}} {1 1 0 5 0} 2]
} -result {3 0}

# Folds

# Seed 1: i = 3 draws 16807, j = 3; i = 2 draws 282475249, j = 1, swapping
# places 1 and 2; i = 1 draws 1622650073, j = 1.
test numerics-3.1 {a shuffle worked by hand} -body {
    ::ervolt::numerics::shuffle 4 1
} -result {0 2 1 3}

test numerics-3.2 {the same seed gives the same folds, the first n mod k folds one larger} -body {
    set first [::ervolt::numerics::folds 42 5 12345]
    set second [::ervolt::numerics::folds 42 5 12345]
    set sizes [lmap fold {0 1 2 3 4} {llength [lsearch -all $first $fold]}]
    list [expr {$first eq $second}] $sizes [expr {$first ne [::ervolt::numerics::folds 42 5 12346]}]
} -result {1 {9 9 8 8 8} 1}

test numerics-3.3 {the folds equal the Python shuffle cut by scikit-learn's KFold} -body {
    set case [::numerics_test::read numerics_kfold.txt]
    set folds [::ervolt::numerics::folds [llength [dict get $case target]] [dict get $case folds] [dict get $case seed]]
    expr {$folds eq [lindex [::numerics_test::lines [::numerics_test::reference kfold numerics_kfold.txt] folds] 0]}
} -result 1

test numerics-3.4 {a seed from 1 to 2^31 - 2 passes, past either end fails} -body {
    lmap seed {0 1 2147483646 2147483647 1.5} {catch {::ervolt::numerics::shuffle 3 $seed}}
} -result {1 0 0 1 1}

test numerics-3.5 {a fold count from 2 to the points passes, past either end fails} -body {
    set results [lmap k {1 2 5 6} {catch {::ervolt::numerics::folds 5 $k 7} message}]
    list $results $message
} -result {{1 0 0 1} {ervolt: cross-validation: 6 folds of 5 points; a fold count runs from 2 to the points}}

test numerics-3.6 {the rows of a point are held together} -body {
    ::ervolt::numerics::fold_rows {0 0 1 1 2 2} {1 0 1} 2
} -result {{{2 3} {0 1 4 5}} {{0 1 4 5} {2 3}}}

# Cross-validation

# The target is L0 + 0.8 L1 - 0.6 L3 of eight Legendre columns with a little noise.
test numerics-4.1 {cross-validation chooses the three terms of the target} -body {
    set result [::numerics_test::cross_validate numerics_kfold.txt]
    list [dict get $result count] [dict get $result at_largest] [dict get $result short]
} -result {3 0 {}}

test numerics-4.2 {fold errors and the curve agree with scikit-learn's} -body {
    set result [::numerics_test::cross_validate numerics_kfold.txt]
    set output [::numerics_test::reference kfold numerics_kfold.txt]
    set results {}
    foreach fold {0 1 2 3 4} errors [dict get $result errors] {
        set reference [lindex [::numerics_test::lines $output "errors"] $fold]
        lappend results [expr {[lindex $reference 0] == $fold}] [::numerics_test::within $errors [lrange $reference 1 end] 1e-8]
    }
    lappend results [::numerics_test::within [dict get $result curve] [lindex [::numerics_test::lines $output curve] 0] 1e-8] \
        [expr {[dict get $result count] == [lindex [::numerics_test::lines $output count] 0 0]}]
} -result {1 within 1 within 1 within 1 within 1 within within 1}

test numerics-4.3 {a least error at the largest count tried is reported} -body {
    set result [::numerics_test::cross_validate numerics_kfold.txt 2]
    list [dict get $result count] [dict get $result at_largest]
} -match glob -output "*ervolt: cross-validation: the least error is at the largest count tried, 2 terms; more terms may fit better\n" \
    -result {2 1}

test numerics-4.4 {the least count of the lowest error, in both orders and on a tie} -body {
    lmap curve {{0.5 0.4} {0.4 0.5} {3 1 2 1} {3 1.0000001 2 1} {3 1 2 1.0000001}} {
        ::ervolt::numerics::least_count $curve
    }
} -result {2 1 2 4 2}

test numerics-4.5 {a fold that holds no weight fails} -body {
    ::ervolt::numerics::cross_validate {{1 1 1 1 1 1} {0 1 2 3 4 5}} {1 2 3 4 5 6} {1 1 1 1 0 0} 3 1 1 {0 0 1 1 2 2}
} -returnCodes error -match glob -result {ervolt: cross-validation: fold * holds no weight}

test numerics-4.6 {point numbers must match the rows and run from 0 without a gap} -body {
    set results {}
    foreach points {{0 0 1} {0 0 2 2} {0 -1 1 1}} {
        catch {::ervolt::numerics::cross_validate {{1 1 1 1}} {1 2 3 4} {} 2 1 1 $points} message
        lappend results $message
    }
    set results
} -result {{ervolt: cross-validation: 3 point numbers for 4 rows} {ervolt: cross-validation: the point numbers skip some of 0 to 2} {ervolt: cross-validation: point number '-1' is not an integer of zero or more}}

test numerics-4.7 {rows given one point each are held together} -body {
    set columns {{1 1 1 1 1 1 1 1 1 1 1 1} {0 1 2 3 4 5 6 7 8 9 10 11}}
    set target {1 1.1 2 2.1 2.9 3 4.2 4 5 5.1 5.8 6.2}
    set result [::ervolt::numerics::cross_validate $columns $target {} 3 9 2 {0 0 1 1 2 2 3 3 4 4 5 5}]
    list [llength [dict get $result folds]] [lsort -unique [lmap fold {0 1 2} {llength [lsearch -all [dict get $result folds] $fold]}]]
} -match glob -output "*ervolt: cross-validation: the least error is at the largest count tried, 2 terms; more terms may fit better\n" \
    -result {6 2}

test numerics-4.8 {a curve may stop once the patience has passed since its least error, in both orders} -body {
    list [lmap curve {{3 1 2} {3 1 2 2.5} {3 2 1 2.5} {1 3 4} {4 3 1}} {::ervolt::numerics::may_stop $curve 2}] \
        [::ervolt::numerics::may_stop {1 2 3 4 5} 0]
} -result {{0 1 0 1 0} 0}

# The case's curve falls to its least error at three terms and rises after.
test numerics-4.9 {stopped two counts past the least error, the count and the curve's start are those of the whole run} -body {
    set case [::numerics_test::read numerics_kfold.txt]
    set whole [::numerics_test::cross_validate numerics_kfold.txt 8]
    set stopped [::ervolt::numerics::cross_validate [dict get $case columns] [dict get $case target] \
        [dict get $case weights] [dict get $case folds] [dict get $case seed] 8 {} 2]
    set length [llength [dict get $stopped curve]]
    list [dict get $whole count] [dict get $stopped count] $length \
        [expr {[dict get $stopped curve] eq [lrange [dict get $whole curve] 0 $length-1]}]
} -match glob -output "*ervolt: cross-validation: stopped at 5 terms, 2 past the least error at 3\n" -result {3 3 5 1}

test numerics-4.10 {a patience that is not a count of zero or more fails} -body {
    lmap patience {-1 1.5 two} {
        catch {::ervolt::numerics::cross_validate {{1 1 1 1}} {1 2 3 4} {} 2 1 1 {} $patience} message
        set message
    }
} -result {{ervolt: cross-validation: a patience of '-1' is not a count of terms of zero or more} {ervolt: cross-validation: a patience of '1.5' is not a count of terms of zero or more} {ervolt: cross-validation: a patience of 'two' is not a count of terms of zero or more}}

# Case files

test numerics-5.1 {a case file is read into columns, target and weights} -body {
    set case [::numerics_test::read numerics_weighted.txt]
    dict with case {list $kind $columns $target $weights}
} -result {lstsq {{1 1 1} {0 1 2}} {1 2 4} {1 4 0.25}}

test numerics-5.2 {a missing or garbled case file fails in Tcl} -body {
    set results {}
    foreach name {numerics_none.txt numerics_no_header.txt numerics_garbled_row.txt numerics_garbled_number.txt} {
        catch {::numerics_test::read $name} message
        lappend results [file tail $message]
    }
    set results
} -result {numerics_none.txt {numerics_no_header.txt: the first line is 'kind lstsq', expected '# ervolt numerics case ...'} {numerics_garbled_row.txt line 5: a row holds 3 numbers, expected weight, target and 2 columns} {numerics_garbled_number.txt line 5: '1.0.0' is not a finite number}}

test numerics-5.3 {a missing or garbled case file fails in Python} -body {
    set results {}
    foreach name {numerics_none.txt numerics_no_header.txt numerics_garbled_row.txt numerics_garbled_number.txt} {
        lappend results [catch {::numerics_test::reference lstsq $name} message]
    }
    list $results [lindex [split $message \n] end]
} -match glob -result {{1 1 1 1} {ervolt: numerics reference lstsq numerics_garbled_number.txt failed: ervolt: numerics reference: *numerics_garbled_number.txt line 5: '1.0.0' is not a finite number}}

test numerics-5.4 {an unknown key or kind, or a missing line, fails} -body {
    set path [file join $::numerics_test::folder bad.txt]
    set results {}
    foreach lines {{{kind lstsq}} {{kind lsq}} {{kind omp} {columns 1} {row 1 1 1}} {{kind lstsq} {columns 1} {rows 1 1 1}}} {
        ::ervolt::util::write_file $path [join [linsert $lines 0 "# ervolt numerics case"] \n]
        catch {::ervolt::numerics::read_case $path} message
        lappend results [lindex [split $message :] end]
    }
    set results
} -result {{ a lstsq case needs a columns line} { kind 'lsq' is not one of lstsq, omp, kfold, basis, bench} { a omp case needs a terms line} { unknown key 'rows'}}

test numerics-5.5 {a written case reads back to the same numbers} -body {
    set path [file join $::numerics_test::folder written.txt]
    set columns [list [list [expr {1.0 / 3.0}] 2.5e-17] [list -7 [expr {sqrt(2.0)}]]]
    ::ervolt::numerics::write_case $path omp $columns {0.1 0.2} {1 0.5} {terms 2}
    set case [::ervolt::numerics::read_case $path]
    list [expr {[dict get $case columns] == $columns}] [dict get $case target] [dict get $case weights] [dict get $case terms]
} -result {1 {0.1 0.2} {1 0.5} 2}

# The Python reference

test numerics-6.1 {the reference fails when ERVOLT_PYTHON is unset or no executable} -body {
    set saved [expr {[info exists ::env(ERVOLT_PYTHON)] ? $::env(ERVOLT_PYTHON) : ""}]
    set results {}
    unset -nocomplain ::env(ERVOLT_PYTHON)
    lappend results [catch {::numerics_test::reference lstsq numerics_hand.txt} message] $message
    set ::env(ERVOLT_PYTHON) [::numerics_test::case numerics_hand.txt]
    lappend results [catch {::numerics_test::reference lstsq numerics_hand.txt} message] [file tail $message]
    if {$saved ne ""} {
        set ::env(ERVOLT_PYTHON) $saved
    } else {
        unset ::env(ERVOLT_PYTHON)
    }
    set results
} -result {1 {ervolt: ERVOLT_PYTHON is not set, so the numpy and scikit-learn references cannot run; run the tests with make test} 1 {numerics_hand.txt' is not an executable file}}

# Matching pursuit in Gram space

test numerics-7.1 {the Gram path equals the QR path, in both orders of the 4e-8 near tie and past a dependent column} -body {
    lmap name {numerics_omp_close.txt numerics_omp_close_swapped.txt numerics_omp_dependent.txt} {
        ::numerics_test::same_path [::numerics_test::gram_path $name] [::numerics_test::path $name] 1e-12
    }
} -result {{{1 2 4 3} {1 2 4 3} within within within within} {{3 2 0 1} {3 2 0 1} within within within within} {{1 3 0} {1 3 0} within within within}}

test numerics-7.2 {each fold's Gram path equals the QR path of its training rows} -body {
    lmap fold [::numerics_test::fold_paths numerics_kfold.txt 1e-12] {
        list [expr {[lindex $fold 0] eq [lindex $fold 1]}] [llength [lindex $fold 0]] [lsort -unique [lrange $fold 2 end]]
    }
} -result {{1 8 within} {1 8 within} {1 8 within} {1 8 within} {1 8 within}}

# Column 1 is column 0 plus a part whose square is d^2 = G_11 - 1; with size
# 3 the limit is 3 eps G_11, met by d^2 = 3 eps and passed by 4 eps.
test numerics-7.3 {a Gram pivot at the rank limit is dependent, just above it is not} -body {
    lmap units {3 4} {
        set diagonal [expr {1.0 + $units * $::ervolt::numerics::epsilon}]
        unset -nocomplain ::numerics_test::pass
        ::ervolt::numerics::gram_start ::numerics_test::pass [list {1.0 1.0} [list 1.0 $diagonal]] {1.0 0.5} 3
        set path {}
        while {[set step [::ervolt::numerics::gram_step ::numerics_test::pass]] ne ""} {
            lappend path [dict get $step index]
        }
        set path
    }
} -result {0 {0 1}}

test numerics-7.4 {the larger score wins in Gram space, in both orders} -body {
    lmap order {{0 1} {1 0}} {
        set moment [lmap column $order {lindex {1.0 1.0000001} $column}]
        unset -nocomplain ::numerics_test::pass
        ::ervolt::numerics::gram_start ::numerics_test::pass {{1.0 0.0} {0.0 1.0}} $moment 2
        dict get [::ervolt::numerics::gram_step ::numerics_test::pass] index
    }
} -result {1 0}

test numerics-7.5 {a garbled Gram matrix or moment fails} -body {
    set results {}
    foreach {gram moment} {{{1 0} {0}} {1 2} {{1 0} {0 1}} {1 2 3} {{1 x} {x 1}} {1 2} {{1 0} {0 1}} {1 nan} {} {}} {
        catch {::ervolt::numerics::gram_start ::numerics_test::pass $gram $moment 2} message
        lappend results $message
    }
    join $results \n
} -result {ervolt: matching pursuit: row 1 of the Gram matrix holds 1 entries, not 2
ervolt: matching pursuit: a Gram matrix of 2 rows for a moment of 3 entries
ervolt: matching pursuit: row 0 of the Gram matrix holds an entry that is not a finite number
ervolt: matching pursuit: moment holds an entry that is not a finite number
ervolt: matching pursuit: a Gram matrix of 0 rows for a moment of 0 entries}

cleanupTests

# Bayesian model fusion tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::fusion_test {
    variable slice [file join $::ervolt::root tests cases sweep_R_nmos_slice.sweep]
    variable seed 7

    # The slice's system at degrees 10 and 6, as the device fit builds it.
    proc system {} {
        variable slice
        variable system
        if {![info exists system]} {
            set sweep [::ervolt::sweep::read_sweep $slice 0]
            set samples [::ervolt::fit::samples $sweep gm_ac]
            set system [::ervolt::fit::system $samples 25 [::ervolt::fit::range_of $samples 25] 10 6]
        }
        return $system
    }

    # The prior of the reference: the slice's least squares, every other
    # coefficient raised by a fifth and the rest lowered by a fifth.
    proc prior {} {
        lassign [system] columns target weights
        set index 0
        lmap value [::ervolt::numerics::least_squares $columns $target $weights] {
            set factor [expr {$index % 2 == 0 ? 1.2 : 0.8}]
            incr index
            expr {$value * $factor}
        }
    }

    # The rows of a subset of points drawn as the reference draws them, with
    # the points numbered afresh.
    proc subset {count} {
        variable seed
        lassign [system] columns target weights owners
        set kept [lsort -integer [lrange [::ervolt::numerics::shuffle [expr {[lindex $owners end] + 1}] $seed] \
            0 [expr {$count - 1}]]]
        set rows {}
        set points {}
        set row 0
        foreach owner $owners {
            set position [lsearch -sorted -integer $kept $owner]
            if {$position >= 0} {
                lappend rows $row
                lappend points $position
            }
            incr row
        }
        set pick {{values rows} {::ervolt::numerics::pick_rows $values $rows}}
        return [list [lmap column $columns {apply $pick $column $rows}] [apply $pick $target $rows] \
            [apply $pick $weights $rows] $points]
    }

    # numpy's results on the same subset, read once per count.
    proc reference {count eta_index} {
        variable slice
        variable seed
        variable output
        if {![info exists output($count)]} {
            set python [::ervolt::numerics::reference_python]
            puts "  reference: fusion on $count points of the slice"
            flush stdout
            set script [file join $::ervolt::root tests numerics_reference.py]
            if {[catch {exec $python $script fusion $slice 10 6 $count $seed $eta_index} text]} {
                error "ervolt: numerics reference fusion failed: $text"
            }
            set output($count) [lmap line [split [string trim $text] \n] {regexp -all -inline {\S+} $line}]
        }
        return $output($count)
    }

    proc lines {count key} {
        lindex [::ervolt::numerics::reference_lines [reference $count 5] $key] 0
    }

    proc within {values references tolerance} {
        set difference [::ervolt::numerics::largest_difference $values $references]
        if {$difference <= $tolerance} {
            return within
        }
        return "off by [format %.3g $difference] of the largest, past $tolerance"
    }
}

# Solve

test fusion-1.1 {the prior equals numpy's} -body {
    ::fusion_test::within [::fusion_test::prior] [::fusion_test::lines 60 prior] 1e-9
} -result within

test fusion-1.2 {the fusion solve on 60 points and 77 terms equals numpy's closed form} -body {
    lassign [::fusion_test::subset 60] columns target weights
    set eta [lindex $::ervolt::fusion::etas 5]
    ::fusion_test::within [::ervolt::fusion::solve $columns $target $weights [::fusion_test::prior] $eta] \
        [::fusion_test::lines 60 solve] 1e-8
} -result within

test fusion-1.3 {the leave-one-out curve in closed form equals numpy's refits, point by point} -body {
    lassign [::fusion_test::subset 60] columns target weights points
    set prior [::fusion_test::prior]
    ::fusion_test::within [::ervolt::fusion::loo_curve $columns $target $weights $prior \
        [::ervolt::fusion::scales $prior] $points] [::fusion_test::lines 60 loo] 1e-7
} -result within

test fusion-1.4 {the five-fold curve on 120 points equals numpy's, with the same folds} -body {
    lassign [::fusion_test::subset 120] columns target weights points
    set prior [::fusion_test::prior]
    ::fusion_test::within [::ervolt::fusion::kfold_curve $columns $target $weights $prior \
        [::ervolt::fusion::scales $prior] $points $::fusion_test::seed \
        [::ervolt::fusion::normal $columns $target $weights]] [::fusion_test::lines 120 kfold] 1e-7
} -result within

test fusion-1.5 {the search range is the reference's} -body {
    set ::ervolt::fusion::etas
} -result {1e-8 1e-7 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1 1 10 100}

# Choice of eta

test fusion-2.1 {99 points take leave-one-out, 100 take five folds} -body {
    lmap count {99 100} {
        lassign [::fusion_test::subset $count] columns target weights points
        dict get [::ervolt::fusion::choose $columns $target $weights [::fusion_test::prior] $points 7] mode
    }
} -result {leave-one-out 5-fold}
test fusion-2.2 {the eta of the least error is taken, with unequal errors in both orders} -body {
    set low {5 4 3 2 1.5 1 1.2 2 3 4 5}
    set high {5 4 3 2 1.2 1 1.5 2 3 4 5}
    list [::ervolt::fusion::pick $low 5-fold] [::ervolt::fusion::pick $high 5-fold] \
        [::ervolt::fusion::pick {5 4 3 2 1 1 2 3 4 5 6} 5-fold]
} -result {{1e-3 0} {1e-3 0} {1e-4 0}}

test fusion-2.3 {an eta at either end of the range is reported, not taken silently} -body {
    list [::ervolt::fusion::pick {1 2 3 4 5 6 7 8 9 10 11} leave-one-out] \
        [::ervolt::fusion::pick {11 10 9 8 7 6 5 4 3 2 1} 5-fold]
} -output "ervolt: fusion: the least leave-one-out error is at eta 1e-8, an end of the range 1e-8 to 100; the best eta may lie beyond it
ervolt: fusion: the least 5-fold error is at eta 100, an end of the range 1e-8 to 100; the best eta may lie beyond it
" -result {{1e-8 1} {100 1}}

test fusion-2.4 {a curve of the wrong length, a prior of the wrong length and a zero prior fail} -body {
    lassign [::fusion_test::subset 60] columns target weights points
    list [catch {::ervolt::fusion::pick {1 2 3} 5-fold} message] $message \
        [catch {::ervolt::fusion::solve $columns $target $weights {1 2} 1e-3} message] $message \
        [catch {::ervolt::fusion::scales {0.0 0.0}} message] $message \
        [catch {::ervolt::fusion::solve $columns $target $weights [::fusion_test::prior] 0} message] $message
} -result {1 {ervolt: fusion: 3 errors for 11 values of eta} 1 {ervolt: fusion: 2 prior coefficients for 77 columns} 1 {ervolt: fusion: every prior coefficient is zero, so no prior scale can be set} 1 {ervolt: fusion: eta '0' is not a positive number}}

test fusion-2.5 {a prior coefficient of zero is floored at a millionth of the largest} -body {
    ::ervolt::fusion::scales {2.0 0.0 -1e-9 -0.5}
} -result {2.0 2e-6 2e-6 0.5}

# Data scattered about the prior's line are best fitted by the prior itself,
# so the largest eta is taken. Data on another line than the prior's are
# best fitted with no prior, so the smallest is taken.
test fusion-2.6 {a right prior takes the largest eta, a wrong one the smallest} -body {
    set columns {{1.0 1.0 1.0 1.0 1.0 1.0} {0.0 1.0 2.0 3.0 4.0 5.0}}
    set scattered {0.8 2.3 4.75 6.15 8.6 10.35}
    set line {0.5 2.5 4.5 6.5 8.5 10.5}
    set results {}
    foreach target [list $scattered $line] prior {{0.5 2.0} {0.5 1.0}} {
        set result [::ervolt::fusion::choose $columns $target {} $prior {0 1 2 3 4 5} 1]
        lappend results [dict get $result eta] [lmap value [dict get $result coefficients] {format %.3f $value}]
    }
    set results
} -match glob -output "*eta 100, an end*eta 1e-8, an end*" -result {100 {0.500 1.986} 1e-8 {0.500 2.000}}

# Normal equations

test fusion-3.1 {the sum of products equals one product a pass to the bit, from any running sum} -body {
    set left {}
    set right {}
    set results {}
    for {set count 0} {$count <= 19} {incr count} {
        lappend results [expr {[::ervolt::fusion::dot $left $right] eq [::ervolt::numerics::dot $left $right]}]
        lappend left [expr {sin(1.7 * $count) * 10.0 ** ($count % 7 - 3)}]
        lappend right [expr {cos(0.3 * $count) - 0.25}]
    }
    set carried [::ervolt::fusion::dot [lrange $left 11 end] [lrange $right 11 end] \
        [::ervolt::fusion::dot [lrange $left 0 10] [lrange $right 0 10]]]
    lappend results [expr {$carried eq [::ervolt::numerics::dot $left $right]}]
    lsort -unique $results
} -result 1

test fusion-3.2 {a Gram matrix summed in blocks of rows equals one summed whole, to the bit} -body {
    lassign [::fusion_test::subset 60] columns target weights
    set columns [lrange $columns 0 7]
    set weighted [lmap column $columns {lmap value $column weight $weights {expr {$value * $weight}}}]
    set whole [lmap left $weighted {lmap right $columns {::ervolt::numerics::dot $left $right}}]
    set saved $::ervolt::fusion::block_rows
    set ::ervolt::fusion::block_rows 13
    set blocked [::ervolt::fusion::gram $weighted $columns]
    set ::ervolt::fusion::block_rows $saved
    list [llength [lindex $columns 0]] [expr {$blocked eq $whole}]
} -result {120 1}

test fusion-3.3 {the training normal equations, all rows less the held, equal those of the training rows} -body {
    set columns {{1.0 2.5 -0.75 3.25 0.5 -1.5 2.0 4.75 -2.25 0.125 1.75}
        {0.3 -1.1 2.9 0.05 -0.7 1.3 -2.6 0.45 3.8 -0.9 0.6}
        {7.5 1.25 -3.5 2.75 -6.0 0.875 4.5 -1.75 2.25 5.5 -0.625}}
    set target {1.1 -0.4 2.7 0.9 -1.8 3.3 0.2 -2.6 1.9 0.7 -1.2}
    set weights {1.0 0.25 2.0 0.5 1.5 0.75 3.0 0.125 1.25 2.5 0.625}
    set held {1 4 5 9}
    set training {0 2 3 6 7 8 10}
    set pick {{values rows} {::ervolt::numerics::pick_rows $values $rows}}
    set subtracted [::ervolt::fusion::less [::ervolt::fusion::normal $columns $target $weights] \
        [::ervolt::fusion::normal [lmap column $columns {apply $pick $column $held}] [apply $pick $target $held] \
            [apply $pick $weights $held]]]
    set direct [::ervolt::fusion::normal [lmap column $columns {apply $pick $column $training}] \
        [apply $pick $target $training] [apply $pick $weights $training]]
    lmap part $subtracted reference $direct {
        ::fusion_test::within [concat {*}$part] [concat {*}$reference] 1e-14
    }
} -result {within within}

test fusion-3.4 {normal equations of another size, garbled or missing cannot be taken from the whole} -body {
    set whole [::ervolt::fusion::normal {{1.0 2.0 3.0} {0.5 -1.0 2.0}} {1.0 0.0 -1.0} {}]
    set part [::ervolt::fusion::normal {{1.0 2.0} {0.5 -1.0}} {1.0 0.0} {}]
    set results {}
    foreach bad [list [::ervolt::fusion::normal {{1.0 2.0}} {1.0 0.0} {}] [list [lindex $part 0] {1.0}] {}] {
        lappend results [catch {::ervolt::fusion::less $whole $bad} message] $message
    }
    lappend results [llength [lindex [::ervolt::fusion::less $whole $part] 0]]
} -result {1 {ervolt: fusion: normal equations of 1 columns and 1 moments cannot be taken from those of 2 and 2} 1 {ervolt: fusion: normal equations of 2 columns and 1 moments cannot be taken from those of 2 and 2} 1 {ervolt: fusion: normal equations of 0 columns and 0 moments cannot be taken from those of 2 and 2} 2}

test fusion-3.5 {the Cholesky factor rebuilds its matrix, and a matrix that is not positive definite fails} -body {
    set matrix {{4.0 2.0 -2.0} {2.0 10.0 2.0} {-2.0 2.0 5.0}}
    set lower [::ervolt::fusion::cholesky $matrix]
    list $lower [catch {::ervolt::fusion::cholesky {{1.0 2.0} {2.0 1.0}}} message] $message
} -result {{{2.0 0.0 0.0} {1.0 3.0 0.0} {-1.0 1.0 1.7320508075688772}} 1 {ervolt: fusion: the regularised normal matrix is not positive definite at column 1}}

cleanupTests
namespace delete ::fusion_test

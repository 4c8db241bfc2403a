# Bayesian model fusion

namespace eval ::ervolt::fusion {
    # a prior scale is at least this share of the largest prior coefficient
    variable floor_share 1e-6

    # eta is searched over these values, one a decade
    variable etas {1e-8 1e-7 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1 1 10 100}

    # k-fold choice of eta, each fold holding at least this many points;
    # leave-one-out below the fold count times that
    variable folds 5
    variable least_fold_points 20

    # rows of a Gram matrix taken at a time, so that their columns stay in
    # the processor's cache
    variable block_rows 128
}

# Matrices are lists of rows.

proc ::ervolt::fusion::check_prior {what columns prior} {
    if {[llength $prior] != [llength $columns]} {
        error "ervolt: $what: [llength $prior] prior coefficients for [llength $columns] columns"
    }
    ::ervolt::numerics::check_finite $what prior $prior
}

# The prior's standard deviation of each coefficient, relative to eta: the
# coefficient's magnitude, floored so that the prior of a zero stays finite.
proc ::ervolt::fusion::scales {prior} {
    variable floor_share
    set largest [tcl::mathfunc::max {*}[lmap value $prior {expr {abs($value)}}]]
    if {$largest == 0.0} {
        error "ervolt: fusion: every prior coefficient is zero, so no prior scale can be set"
    }
    set floor [expr {$floor_share * $largest}]
    return [lmap value $prior {expr {max(abs($value), $floor)}}]
}

# The sum of the products of left and right added in order to a running
# sum, eight products a pass. The order is that of one product a pass, so
# the sum is the same to the bit, in about three quarters of the time.
proc ::ervolt::fusion::dot {left right {sum 0.0}} {
    set end [expr {[llength $left] & ~7}]
    foreach {a0 a1 a2 a3 a4 a5 a6 a7} [lrange $left 0 $end-1] {b0 b1 b2 b3 b4 b5 b6 b7} [lrange $right 0 $end-1] {
        set sum [expr {$sum + $a0 * $b0 + $a1 * $b1 + $a2 * $b2 + $a3 * $b3 + $a4 * $b4 + $a5 * $b5 + $a6 * $b6 \
            + $a7 * $b7}]
    }
    foreach a [lrange $left $end end] b [lrange $right $end end] {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# G^T W G and G^T W y of columns G, weights W and target y.
proc ::ervolt::fusion::normal {columns target weights} {
    if {![llength $weights]} {
        set weights [lrepeat [llength $target] 1.0]
    }
    set weighted [lmap column $columns {lmap value $column weight $weights {expr {$value * $weight}}}]
    return [list [gram $weighted $columns] [lmap column $weighted {dot $column $target}]]
}

# The product of weighted columns and columns, which is symmetric. Its lower
# triangle is summed a block of rows at a time, each sum carried on from the
# block before, so each entry adds its rows in order as one long sum would.
proc ::ervolt::fusion::gram {weighted columns} {
    variable block_rows
    set rows [llength [lindex $columns 0]]
    set lower {}
    for {set i 0} {$i < [llength $columns]} {incr i} {
        lappend lower [lrepeat [expr {$i + 1}] 0.0]
    }
    for {set first 0} {$first < $rows} {incr first $block_rows} {
        set last [expr {$first + $block_rows - 1}]
        set rights [lmap column $columns {lrange $column $first $last}]
        set lower [lmap left $weighted sums $lower {
            set left [lrange $left $first $last]
            lmap right [lrange $rights 0 [llength $sums]-1] sum $sums {dot $left $right $sum}
        }]
    }
    return [symmetric $lower]
}

# The square matrix of a lower triangle given by rows, mirrored above the
# diagonal.
proc ::ervolt::fusion::symmetric {lower} {
    set i 0
    lmap row $lower {
        set row [concat $row [lmap below [lrange $lower $i+1 end] {lindex $below $i}]]
        incr i
        set row
    }
}

# The normal equations of some rows, from those of every row less those of
# the others.
proc ::ervolt::fusion::less {whole part} {
    lassign $whole gram moment
    lassign $part part_gram part_moment
    if {[llength $part_gram] != [llength $gram] || [llength $part_moment] != [llength $moment]} {
        error "ervolt: fusion: normal equations of [llength $part_gram] columns and [llength $part_moment]\
            moments cannot be taken from those of [llength $gram] and [llength $moment]"
    }
    return [list [lmap row $gram part_row $part_gram {lmap value $row part $part_row {expr {$value - $part}}}] \
        [lmap value $moment part $part_moment {expr {$value - $part}}]]
}

# Lower Cholesky factor of a symmetric positive definite matrix, built a row
# at a time from the lower triangle.
proc ::ervolt::fusion::cholesky {matrix} {
    set strict {}
    set pivots {}
    set i 0
    foreach row $matrix {
        set left {}
        foreach above $strict pivot $pivots value [lrange $row 0 $i-1] {
            lappend left [expr {($value - [dot $left $above]) / $pivot}]
        }
        set diagonal [expr {[lindex $row $i] - [dot $left $left]}]
        if {!($diagonal > 0.0)} {
            error "ervolt: fusion: the regularised normal matrix is not positive definite at column $i"
        }
        lappend strict $left
        lappend pivots [expr {sqrt($diagonal)}]
        incr i
    }

    # pad each row with zeros right of the diagonal
    set count [llength $matrix]
    set i 0
    lmap left $strict pivot $pivots {
        incr i
        concat $left [list $pivot] [lrepeat [expr {$count - $i}] 0.0]
    }
}

# Solve L y = b.
proc ::ervolt::fusion::forward_solve {lower right} {
    set result {}
    set i 0
    foreach row $lower value $right {
        lappend result [expr {($value - [dot [lrange $row 0 $i-1] $result]) / [lindex $row $i]}]
        incr i
    }
    return $result
}

# Solve L L^T x = b.
proc ::ervolt::fusion::cholesky_solve {lower right} {
    set count [llength $lower]
    set middle [forward_solve $lower $right]
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $middle $i]
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $lower $k $i] * [lindex $solution $k]}]
        }
        lset solution $i [expr {$sum / [lindex $lower $i $i]}]
    }
    return $solution
}

# The maximum a posteriori coefficients from the normal equations:
# (G^T W G + eta D) c = G^T W y + eta D prior, with D = 1 / scale^2.
proc ::ervolt::fusion::solve_normal {gram moment prior scales eta} {
    set matrix $gram
    set right $moment
    set index 0
    foreach mean $prior scale $scales {
        set penalty [expr {$eta / ($scale * $scale)}]
        lset matrix $index $index [expr {[lindex $matrix $index $index] + $penalty}]
        lset right $index [expr {[lindex $right $index] + $penalty * $mean}]
        incr index
    }
    return [cholesky_solve [cholesky $matrix] $right]
}

proc ::ervolt::fusion::check_eta {eta} {
    if {![::ervolt::util::is_number $eta] || $eta <= 0.0} {
        error "ervolt: fusion: eta '$eta' is not a positive number"
    }
}

# Fusion coefficients of columns at one eta.
proc ::ervolt::fusion::solve {columns target weights prior eta} {
    ::ervolt::numerics::check_system fusion $columns $target $weights
    check_prior fusion $columns $prior
    check_eta $eta
    lassign [normal $columns $target $weights] gram moment
    return [solve_normal $gram $moment $prior [scales $prior] $eta]
}

# Choice of eta

# The weighted squared error of held rows at each eta, fitted on the other
# rows: {sums weight} over the etas. The other rows' normal equations are
# those of every row, whole, less the held rows' own.
proc ::ervolt::fusion::fold_errors {columns target weights prior scales whole held} {
    variable etas
    set pick {{values rows} {::ervolt::numerics::pick_rows $values $rows}}
    set held_columns [lmap column $columns {apply $pick $column $held}]
    set held_target [apply $pick $target $held]
    set held_weights [apply $pick $weights $held]
    lassign [less $whole [normal $held_columns $held_target $held_weights]] gram moment

    # take the held rows across the columns
    set held_rows [lmap row $held {lmap column $columns {lindex $column $row}}]

    set sums {}
    foreach eta $etas {
        set coefficients [solve_normal $gram $moment $prior $scales $eta]
        set sum 0.0
        foreach values $held_rows y $held_target weight $held_weights {
            set sum [expr {$sum + $weight * ($y - [dot $values $coefficients]) ** 2}]
        }
        lappend sums $sum
    }
    return [list $sums [tcl::mathop::+ 0.0 {*}$held_weights]]
}

# Mean weighted squared error at each eta over k folds of the points, given
# the normal equations of every row.
proc ::ervolt::fusion::kfold_curve {columns target weights prior scales points seed whole} {
    variable folds
    set count [::ervolt::numerics::check_points $points [llength $target]]
    set fold_of [::ervolt::numerics::folds $count $folds $seed]
    set held [lindex [::ervolt::numerics::fold_rows $points $fold_of $folds] 0]
    set totals {}
    set total_weight 0.0
    for {set fold 0} {$fold < $folds} {incr fold} {
        lassign [fold_errors $columns $target $weights $prior $scales $whole [lindex $held $fold]] sums weight
        if {![llength $totals]} {
            set totals [lrepeat [llength $sums] 0.0]
        }
        set totals [lmap total $totals sum $sums {expr {$total + $sum}}]
        set total_weight [expr {$total_weight + $weight}]
    }
    return [lmap total $totals {expr {$total / $total_weight}}]
}

# Leave-one-out error at each eta in closed form, a point's rows left out
# together. With the coefficients written c = prior + S g (S the prior
# scales), the fit is a ridge regression in g on rows X = W^1/2 G S and
# target z = W^1/2 (y - G prior). With A = X^T X + eta I and the residuals e
# of the fit on every row, the rows B of a point, fitted without them, have
# the residual (I - H_BB)^-1 e_B, where H_BB = X_B A^-1 X_B^T.
proc ::ervolt::fusion::loo_curve {columns target weights prior scales points} {
    variable etas
    set rows [llength $target]
    ::ervolt::numerics::check_points $points $rows
    set roots [lmap weight $weights {expr {sqrt($weight)}}]

    # columns and rows of X, and the shifted target
    set scaled [lmap column $columns scale $scales {
        lmap value $column root $roots {expr {$root * $scale * $value}}
    }]
    set z {}
    set x {}
    for {set row 0} {$row < $rows} {incr row} {
        set values [lmap column $columns {lindex $column $row}]
        lappend z [expr {[lindex $roots $row] * ([lindex $target $row] - [dot $values $prior])}]
        lappend x [lmap column $scaled {lindex $column $row}]
    }
    set gram [gram $scaled $scaled]
    set moment [lmap column $scaled {dot $column $z}]

    # the rows of each point
    set blocks [dict create]
    set row 0
    foreach point $points {
        dict lappend blocks $point $row
        incr row
    }

    set curve {}
    set total_weight [tcl::mathop::+ 0.0 {*}$weights]
    foreach eta $etas {
        set matrix $gram
        for {set i 0} {$i < [llength $matrix]} {incr i} {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $eta}]
        }
        set lower [cholesky $matrix]
        set solution [cholesky_solve $lower $moment]
        set residuals [lmap values $x value $z {expr {$value - [dot $values $solution]}}]
        set halves [lmap values $x {forward_solve $lower $values}]
        set sum 0.0
        dict for {point block} $blocks {
            set leverage [lmap a $block {
                lmap b $block {expr {($a == $b) - [dot [lindex $halves $a] [lindex $halves $b]]}}
            }]
            set left_out [cholesky_solve [cholesky $leverage] [lmap a $block {lindex $residuals $a}]]
            set sum [expr {$sum + [dot $left_out $left_out]}]
        }
        lappend curve [expr {$sum / $total_weight}]
    }
    return $curve
}

# Choose eta by k folds where each holds enough points, else by leave-one-out,
# and take the least error; an eta at either end of the range is reported.
proc ::ervolt::fusion::choose {columns target weights prior points seed} {
    variable etas
    variable folds
    variable least_fold_points
    set what "fusion"
    ::ervolt::numerics::check_system $what $columns $target $weights
    check_prior $what $columns $prior
    if {![llength $weights]} {
        set weights [lrepeat [llength $target] 1.0]
    }
    set count [::ervolt::numerics::check_points $points [llength $target]]
    if {$count < 2} {
        error "ervolt: $what: $count point; eta needs at least two to be chosen"
    }
    set scales [scales $prior]
    set whole [normal $columns $target $weights]
    if {$count >= $folds * $least_fold_points} {
        set mode "$folds-fold"
        set curve [kfold_curve $columns $target $weights $prior $scales $points $seed $whole]
    } else {
        set mode "leave-one-out"
        set curve [loo_curve $columns $target $weights $prior $scales $points]
    }
    lassign [pick $curve $mode] eta at_end
    lassign $whole gram moment
    return [dict create eta $eta mode $mode curve $curve at_end $at_end \
        coefficients [solve_normal $gram $moment $prior $scales $eta]]
}

# The eta of the least error, the lower on a tie, and whether it lies at an
# end of the range, which is reported because the best may lie beyond it.
proc ::ervolt::fusion::pick {curve mode} {
    variable etas
    if {[llength $curve] != [llength $etas]} {
        error "ervolt: fusion: [llength $curve] errors for [llength $etas] values of eta"
    }
    set index [expr {[::ervolt::numerics::least_count $curve] - 1}]
    set eta [lindex $etas $index]
    set at_end [expr {$index == 0 || $index == [llength $etas] - 1}]
    if {$at_end} {
        ::ervolt::util::progress "fusion: the least $mode error is at eta $eta, an end of the range\
            [lindex $etas 0] to [lindex $etas end]; the best eta may lie beyond it"
    }
    return [list $eta $at_end]
}

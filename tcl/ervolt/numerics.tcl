# Fitting numerics

namespace eval ::ervolt::numerics {
    # machine epsilon of a double, the scale of the rank test
    variable epsilon 2.220446049250313e-16

    # Park-Miller minimal standard generator
    variable multiplier 16807
    variable modulus 2147483647

    variable header "# ervolt numerics case"
    variable kinds {lstsq omp kfold basis bench}
}

# System checks

proc ::ervolt::numerics::check_system {what columns target weights} {
    set rows [llength $target]
    if {[llength $columns] == 0 || $rows == 0} {
        error "ervolt: $what: empty system of $rows rows and [llength $columns] columns"
    }
    set index 0
    foreach column $columns {
        if {[llength $column] != $rows} {
            error "ervolt: $what: column $index holds [llength $column] rows, the target $rows"
        }
        incr index
    }
    if {[llength $weights] && [llength $weights] != $rows} {
        error "ervolt: $what: [llength $weights] weights for $rows rows"
    }
    check_weights $what $weights
    check_finite $what target $target
    set index 0
    foreach column $columns {
        check_finite $what "column $index" $column
        incr index
    }
}

proc ::ervolt::numerics::check_weights {what weights} {
    set row 0
    foreach weight $weights {
        if {![::ervolt::util::is_number $weight] || $weight < 0.0 || $weight > 1.7976931348623157e308} {
            error "ervolt: $what: the weight of row $row is '$weight', not a finite number of zero or more"
        }
        incr row
    }
}

# Sum the magnitudes, since a sum fails on a non-number and overflows on an infinity.
proc ::ervolt::numerics::check_finite {what name values} {
    if {[catch {tcl::mathop::+ 0.0 {*}[lmap value $values {expr {abs($value)}}]} total]
            || $total > 1.7976931348623157e308} {
        error "ervolt: $what: $name holds an entry that is not a finite number"
    }
}

proc ::ervolt::numerics::check_terms {what terms count} {
    if {![string is integer -strict $terms] || $terms < 1 || $terms > $count} {
        error "ervolt: $what: a count of terms of '$terms' is not between 1 and the $count columns"
    }
}

# Scale each row and its target by the root of its weight.
proc ::ervolt::numerics::weighted {columns target weights} {
    if {![llength $weights]} {
        return [list $columns $target]
    }
    set roots [lmap weight $weights {expr {sqrt($weight)}}]
    set scaled [lmap column $columns {
        lmap value $column root $roots {expr {$value * $root}}
    }]
    return [list $scaled [lmap value $target root $roots {expr {$value * $root}}]]
}

# Householder reflections

proc ::ervolt::numerics::dot {left right} {
    set sum 0.0
    foreach a $left b $right {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# The reflection that maps x onto alpha e1: {alpha beta v} with H = I - beta v v^T.
proc ::ervolt::numerics::reflector {x} {
    set sigma [expr {sqrt([dot $x $x])}]
    if {$sigma == 0.0} {
        return [list 0.0 0.0 $x]
    }
    set first [lindex $x 0]
    set alpha [expr {$first >= 0.0 ? -$sigma : $sigma}]
    set v [lreplace $x 0 0 [expr {$first - $alpha}]]
    return [list $alpha [expr {1.0 / ($sigma * ($sigma + abs($first)))}] $v]
}

proc ::ervolt::numerics::reflect {v beta x} {
    set scale [expr {$beta * [dot $v $x]}]
    return [lmap a $v b $x {expr {$b - $scale * $a}}]
}

# Reflect x and split off its first entry: {top rest product}, product being
# the rest's product with z.
proc ::ervolt::numerics::reflect_split {v beta x z} {
    set scale [expr {$beta * [dot $v $x]}]
    set top [expr {[lindex $x 0] - $scale * [lindex $v 0]}]
    set rest {}
    set product 0.0
    foreach a [lrange $v 1 end] b [lrange $x 1 end] c $z {
        set value [expr {$b - $scale * $a}]
        lappend rest $value
        set product [expr {$product + $value * $c}]
    }
    return [list $top $rest $product]
}

# Solve R c = b with R held by columns, each from row 0 to its diagonal.
proc ::ervolt::numerics::back_substitute {rcolumns right} {
    set count [llength $rcolumns]
    set right [lrange $right 0 $count-1]
    set solution [lrepeat $count 0.0]
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set rcolumn [lindex $rcolumns $j]
        set value [expr {[lindex $right $j] / [lindex $rcolumn $j]}]
        lset solution $j $value
        set i 0
        foreach entry [lrange $rcolumn 0 end-1] {
            lset right $i [expr {[lindex $right $i] - $entry * $value}]
            incr i
        }
    }
    return $solution
}

proc ::ervolt::numerics::rank_tolerance {size largest} {
    variable epsilon
    return [expr {$size * $epsilon * $largest}]
}

proc ::ervolt::numerics::dependent_text {column pivot tolerance} {
    set which [expr {$column == 0 ? "column 0 is zero" : "column $column depends on the columns before it"}]
    return "$which, |R_kk| [format %.3g $pivot] at or below [format %.3g $tolerance]"
}

# Least squares

# The columns of R and the top of Q^T y, by Householder QR in column order.
proc ::ervolt::numerics::factor {columns target} {
    set lowers $columns
    set uppers [lrepeat [llength $columns] {}]
    set rest $target
    set rcolumns {}
    set qty {}
    while {[llength $lowers]} {
        set lowers [lassign $lowers column]
        set uppers [lassign $uppers upper]
        lassign [reflector $column] alpha beta v
        lappend rcolumns [linsert $upper end $alpha]
        set rest [lassign [reflect $v $beta $rest] top]
        lappend qty $top

        # reflect the columns still to come
        set next_lowers {}
        set next_uppers {}
        foreach column $lowers upper $uppers {
            lappend next_lowers [lassign [reflect $v $beta $column] top]
            lappend next_uppers [linsert $upper end $top]
        }
        set lowers $next_lowers
        set uppers $next_uppers
    }
    return [list $rcolumns $qty]
}

# Judge each pivot against its own column's norm, so that the test does not
# depend on how the columns are scaled against each other.
proc ::ervolt::numerics::check_rank {what rcolumns size columns} {
    set column 0
    foreach rcolumn $rcolumns original $columns {
        set pivot [expr {abs([lindex $rcolumn end])}]
        set tolerance [rank_tolerance $size [expr {sqrt([dot $original $original])}]]
        if {$pivot <= $tolerance} {
            error "ervolt: $what is rank deficient: [dependent_text $column $pivot $tolerance]"
        }
        incr column
    }
}

# Coefficients of the weighted least-squares fit of target by columns, each
# column a list of its rows.
proc ::ervolt::numerics::least_squares {columns target {weights {}}} {
    set what "least squares"
    check_system $what $columns $target $weights
    set rows [llength $target]
    set count [llength $columns]
    if {$rows < $count} {
        error "ervolt: $what is rank deficient: $rows rows for $count columns"
    }
    lassign [weighted $columns $target $weights] columns target
    lassign [factor $columns $target] rcolumns qty
    check_rank $what $rcolumns [expr {max($rows, $count)}] $columns
    return [back_substitute $rcolumns $qty]
}

proc ::ervolt::numerics::residual_norm {columns target coefficients {weights {}}} {
    check_system "residual norm" $columns $target $weights
    if {[llength $coefficients] != [llength $columns]} {
        error "ervolt: residual norm: [llength $coefficients] coefficients for [llength $columns] columns"
    }
    set residual $target
    foreach column $columns coefficient $coefficients {
        set residual [lmap r $residual a $column {expr {$r - $coefficient * $a}}]
    }
    if {![llength $weights]} {
        return [expr {sqrt([dot $residual $residual])}]
    }
    set sum 0.0
    foreach r $residual weight $weights {
        set sum [expr {$sum + $weight * $r * $r}]
    }
    return [expr {sqrt($sum)}]
}

# Orthogonal matching pursuit

# The state of a pass: candidates in rising column order, each with its weighted
# norm, its rows below the factor (lower), its entries of R (upper) and the
# product of its lower rows with the residual's.
proc ::ervolt::numerics::omp_start {stateName columns target} {
    upvar $stateName state
    array set state {indices {} norms {} lowers {} uppers {} products {} chosen {} rcolumns {} qty {}}
    set state(lists) {indices norms lowers uppers products}
    set state(rest) $target
    set state(size) [expr {max([llength $target], [llength $columns])}]
    set index 0
    foreach column $columns {
        set norm [expr {sqrt([dot $column $column])}]

        # drop a zero column now, since it is dependent on any
        if {$norm > 0.0} {
            lappend state(indices) $index
            lappend state(norms) $norm
            lappend state(lowers) $column
            lappend state(uppers) {}
            lappend state(products) [dot $column $target]
        }
        incr index
    }
}

proc ::ervolt::numerics::omp_drop {stateName position} {
    upvar $stateName state
    foreach name $state(lists) {
        set state($name) [lreplace $state($name) $position $position]
    }
}

# The rank test on the normalised columns that the criterion compares, where
# the largest |R_jj| is that of the first column chosen, 1. Against the raw
# pivots a large column can pass on round-off while the columns chosen
# before it are small.
proc ::ervolt::numerics::omp_dependent {stateName position} {
    upvar $stateName state
    set lower [lindex $state(lowers) $position]
    set pivot [expr {sqrt([dot $lower $lower])}]
    return [expr {$pivot <= [rank_tolerance $state(size) [lindex $state(norms) $position]]}]
}

# The position of the candidate of largest |a^T r| / |a| that is not
# dependent by the test given, the lower column on a tie; -1 when none is left.
proc ::ervolt::numerics::omp_pick {stateName {dependent omp_dependent}} {
    upvar $stateName state
    while {[llength $state(indices)]} {
        set best 0
        set best_score -1.0
        set position 0
        foreach product $state(products) norm $state(norms) {
            set score [expr {abs($product) / $norm}]
            if {$score > $best_score} {
                set best $position
                set best_score $score
            }
            incr position
        }
        if {![$dependent state $best]} {
            return $best
        }

        # a dependent column stays dependent as the factor grows
        omp_drop state $best
    }
    return -1
}

# Add a candidate to the factor: one new reflection, applied to the residual
# and to every candidate left.
proc ::ervolt::numerics::omp_add {stateName position} {
    upvar $stateName state
    lassign [reflector [lindex $state(lowers) $position]] alpha beta v
    lappend state(rcolumns) [linsert [lindex $state(uppers) $position] end $alpha]
    lappend state(chosen) [lindex $state(indices) $position]
    omp_drop state $position
    set state(rest) [lassign [reflect $v $beta $state(rest)] top]
    lappend state(qty) $top

    # reflect the candidates and refresh their products
    set lowers {}
    set uppers {}
    set products {}
    foreach lower $state(lowers) upper $state(uppers) {
        lassign [reflect_split $v $beta $lower $state(rest)] top lower product
        lappend lowers $lower
        lappend uppers [linsert $upper end $top]
        lappend products $product
    }
    set state(lowers) $lowers
    set state(uppers) $uppers
    set state(products) $products
}

# The path of a pass up to terms: per step the chosen column, the
# coefficients of the chosen columns in order of choice and the weighted
# residual norm. The path ends early where every candidate left is dependent.
proc ::ervolt::numerics::omp {columns target terms {weights {}}} {
    set what "matching pursuit"
    check_system $what $columns $target $weights
    check_terms $what $terms [llength $columns]
    lassign [weighted $columns $target $weights] columns target
    omp_start state $columns $target
    set path {}
    while {[llength $path] < $terms} {
        set step [omp_step state]
        if {$step eq ""} {
            break
        }
        lappend path $step
    }
    return $path
}

# Take one more column into a pass: its step of the path, or nothing where
# every candidate left is dependent.
proc ::ervolt::numerics::omp_step {stateName} {
    upvar $stateName state
    set position [omp_pick state]
    if {$position < 0} {
        return ""
    }
    omp_add state $position
    return [dict create index [lindex $state(chosen) end] \
        coefficients [back_substitute $state(rcolumns) $state(qty)] \
        residual [expr {sqrt([dot $state(rest) $state(rest)])}]]
}

# Matching pursuit in Gram space

proc ::ervolt::numerics::sum_vectors {left right {scale 1.0}} {
    return [lmap a $left b $right {expr {$a + $scale * $b}}]
}

proc ::ervolt::numerics::sum_matrices {left right {scale 1.0}} {
    return [lmap a $left b $right {sum_vectors $a $b $scale}]
}

# The Gram matrix A^T A of columns, as a list of rows, and the moment A^T y.
proc ::ervolt::numerics::gram {columns target} {
    set count [llength $columns]
    set rows [lrepeat $count [lrepeat $count 0.0]]
    for {set i 0} {$i < $count} {incr i} {
        set left [lindex $columns $i]
        for {set j $i} {$j < $count} {incr j} {
            set value [dot $left [lindex $columns $j]]
            lset rows $i $j $value
            lset rows $j $i $value
        }
    }
    return [list $rows [lmap column $columns {dot $column $target}]]
}

# A Gram matrix square and of the moment's size, every entry a finite number.
proc ::ervolt::numerics::check_gram {what gram moment} {
    set count [llength $moment]
    if {$count == 0 || [llength $gram] != $count} {
        error "ervolt: $what: a Gram matrix of [llength $gram] rows for a moment of $count entries"
    }
    check_finite $what moment $moment
    set index 0
    foreach row $gram {
        if {[llength $row] != $count} {
            error "ervolt: $what: row $index of the Gram matrix holds [llength $row] entries, not $count"
        }
        check_finite $what "row $index of the Gram matrix" $row
        incr index
    }
}

# Solve L x = b with L held by rows, each from column 0 to its diagonal.
proc ::ervolt::numerics::forward_substitute {lrows right} {
    set solution {}
    foreach lrow $lrows value $right {
        foreach entry [lrange $lrow 0 end-1] known $solution {
            set value [expr {$value - $entry * $known}]
        }
        lappend solution [expr {$value / [lindex $lrow end]}]
    }
    return $solution
}

# The state of a pass on the Gram matrix G and moment b of weighted columns:
# candidates in rising column order, each with its weighted norm, its
# entries of G in the chosen columns (crosses) and its product b_j - G_jS x_S
# with the residual; and the Cholesky factor of G_SS held by rows (factor),
# its solution of b_S (solved) and the coefficients x_S. Size is that of the
# rank test, the larger of the rows and the columns.
proc ::ervolt::numerics::gram_start {stateName gram moment size} {
    upvar $stateName state
    check_gram "matching pursuit" $gram $moment
    array set state {indices {} norms {} crosses {} products {} chosen {} factor {} solved {} coefficients {}}
    set state(lists) {indices norms crosses products}
    set state(gram) $gram
    set state(moment) $moment
    set state(size) $size
    set index 0
    foreach row $gram {
        set square [lindex $row $index]

        # drop a zero column now, since it is dependent on any
        if {$square > 0.0} {
            lappend state(indices) $index
            lappend state(norms) [expr {sqrt($square)}]
            lappend state(crosses) {}
        }
        incr index
    }
}

proc ::ervolt::numerics::gram_products {stateName} {
    upvar $stateName state
    set state(products) [lmap index $state(indices) cross $state(crosses) {
        expr {[lindex $state(moment) $index] - [dot $cross $state(coefficients)]}
    }]
}

# Whether a candidate depends on the columns chosen, judged on the new pivot
# d of the factor of G. Put the rank test to d^2 = G_jj - w^T w against G_jj,
# not to d against the norm, because d^2 carries a round-off of some eps G_jj:
# a column then goes as dependent below sqrt(size eps) of its norm, where QR
# resolves down to size eps. Keep the new row for gram_add, which takes the
# position tested last.
proc ::ervolt::numerics::gram_dependent {stateName position} {
    upvar $stateName state
    set index [lindex $state(indices) $position]
    set diagonal [lindex $state(gram) $index $index]
    set row [forward_substitute $state(factor) [lindex $state(crosses) $position]]
    set square [expr {$diagonal - [dot $row $row]}]
    if {$square <= [rank_tolerance $state(size) $diagonal]} {
        return 1
    }
    set state(row) [linsert $row end [expr {sqrt($square)}]]
    return 0
}

# Add a candidate to the factor: its row, the next entry of the solution of
# b_S, and its entry of G in every candidate left.
proc ::ervolt::numerics::gram_add {stateName position} {
    upvar $stateName state
    set index [lindex $state(indices) $position]
    set row $state(row)
    set known [dot [lrange $row 0 end-1] $state(solved)]
    lappend state(solved) [expr {([lindex $state(moment) $index] - $known) / [lindex $row end]}]
    lappend state(factor) $row
    lappend state(chosen) $index
    omp_drop state $position
    set state(coefficients) [back_substitute $state(factor) $state(solved)]

    # extend the crosses by the new column
    set gram_row [lindex $state(gram) $index]
    set state(crosses) [lmap candidate $state(indices) cross $state(crosses) {
        linsert $cross end [lindex $gram_row $candidate]
    }]
}

# Take one more column into a pass in Gram space: its step of the path
# (the chosen column and the coefficients in order of choice), or nothing
# where every candidate left is dependent. The criterion is that of omp_step.
proc ::ervolt::numerics::gram_step {stateName} {
    upvar $stateName state
    gram_products state
    set position [omp_pick state gram_dependent]
    if {$position < 0} {
        return ""
    }
    gram_add state $position
    return [dict create index [lindex $state(chosen) end] coefficients $state(coefficients)]
}

# Folds

proc ::ervolt::numerics::range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

# Point indices shuffled by Fisher-Yates, each draw j = s mod (i + 1) from the
# next state s of the generator.
proc ::ervolt::numerics::shuffle {count seed} {
    variable multiplier
    variable modulus
    if {![string is entier -strict $seed] || $seed < 1 || $seed >= $modulus} {
        error "ervolt: fold seed '$seed' is not an integer from 1 to [expr {$modulus - 1}]"
    }
    set order [range $count]
    set state $seed
    for {set i [expr {$count - 1}]} {$i > 0} {incr i -1} {
        set state [expr {($state * $multiplier) % $modulus}]
        set j [expr {$state % ($i + 1)}]
        set swapped [lindex $order $j]
        lset order $j [lindex $order $i]
        lset order $i $swapped
    }
    return $order
}

# The fold of each point: the shuffled order cut into k blocks in turn, the
# first count mod k blocks one point larger.
proc ::ervolt::numerics::folds {count k seed} {
    if {![string is integer -strict $k] || $k < 2 || $k > $count} {
        error "ervolt: cross-validation: $k folds of $count points; a fold count runs from 2 to the points"
    }
    set fold_of [lrepeat $count 0]
    set fold 0
    set filled 0
    foreach point [shuffle $count $seed] {
        set size [expr {$count / $k + ($fold < $count % $k)}]
        if {$filled == $size} {
            incr fold
            set filled 0
        }
        lset fold_of $point $fold
        incr filled
    }
    return $fold_of
}

# Cross-validation

proc ::ervolt::numerics::pick_rows {values rows} {
    return [lmap row $rows {lindex $values $row}]
}

# The held and training rows of each fold, a point's rows staying together.
proc ::ervolt::numerics::fold_rows {points fold_of k} {
    set held [lrepeat $k {}]
    set row 0
    foreach point $points {
        set fold [lindex $fold_of $point]
        lset held $fold [linsert [lindex $held $fold] end $row]
        incr row
    }
    set training {}
    for {set fold 0} {$fold < $k} {incr fold} {
        set rows {}
        for {set row 0} {$row < [llength $points]} {incr row} {
            if {[lindex $fold_of [lindex $points $row]] != $fold} {
                lappend rows $row
            }
        }
        lappend training $rows
    }
    return [list $held $training]
}

# The weighted sum of squared errors of the held rows, each row holding the
# entries of the chosen columns in order of choice.
proc ::ervolt::numerics::held_error {rows target weights coefficients} {
    set sum 0.0
    foreach row $rows y $target weight $weights {
        set prediction 0.0
        foreach a $row coefficient $coefficients {
            set prediction [expr {$prediction + $coefficient * $a}]
        }
        set sum [expr {$sum + $weight * ($y - $prediction) ** 2}]
    }
    return $sum
}

# The least count of the lowest error; counts start at 1.
proc ::ervolt::numerics::least_count {curve} {
    set best 0
    set position 0
    foreach error $curve {
        if {$error < [lindex $curve $best]} {
            set best $position
        }
        incr position
    }
    return [expr {$best + 1}]
}

# Whether a curve scored up to its last count may stop: patience counts
# have passed since its least error. A patience of 0 never stops.
proc ::ervolt::numerics::may_stop {curve patience} {
    return [expr {$patience > 0 && [llength $curve] - [least_count $curve] >= $patience}]
}

# The count of points, numbered from 0 without a gap.
proc ::ervolt::numerics::check_points {points rows} {
    if {[llength $points] != $rows} {
        error "ervolt: cross-validation: [llength $points] point numbers for $rows rows"
    }
    foreach point $points {
        if {![regexp {^(0|[1-9][0-9]*)$} $point]} {
            error "ervolt: cross-validation: point number '$point' is not an integer of zero or more"
        }
    }
    set numbers [lsort -integer -unique $points]
    if {[lindex $numbers end] != [llength $numbers] - 1} {
        error "ervolt: cross-validation: the point numbers skip some of 0 to [lindex $numbers end]"
    }
    return [llength $numbers]
}

# The Gram matrix and moment of each fold's held rows, weighted, and of all
# rows as their sum: {whole parts}.
proc ::ervolt::numerics::fold_grams {columns target weights held} {
    lassign [weighted $columns $target $weights] columns target
    set parts [lmap rows $held {
        gram [lmap column $columns {pick_rows $column $rows}] [pick_rows $target $rows]
    }]

    # sum the parts into the whole
    lassign [lindex $parts 0] gram moment
    foreach part [lrange $parts 1 end] {
        lassign $part part_gram part_moment
        set gram [sum_matrices $gram $part_gram]
        set moment [sum_vectors $moment $part_moment]
    }
    return [list [list $gram $moment] $parts]
}

# Start the pass of one fold, in the array named, on the Gram matrix and
# moment of its training rows, the whole's less its held rows' (part), with
# the held rows beside it. Size is that of the rank test, as gram_start takes it.
proc ::ervolt::numerics::fold_start {stateName fold whole part size columns target weights held} {
    upvar $stateName state
    lassign $whole gram moment
    lassign $part held_gram held_moment
    gram_start state [sum_matrices $gram $held_gram -1.0] [sum_vectors $moment $held_moment -1.0] $size
    set state(fold) $fold
    set state(path) {}
    set state(ended) 0
    set state(held_columns) [lmap column $columns {pick_rows $column $held}]
    set state(held_rows) [lrepeat [llength $held] {}]
    set state(held_target) [pick_rows $target $held]
    set state(held_weights) [pick_rows $weights $held]
    set state(weight) [tcl::mathop::+ 0.0 {*}$state(held_weights)]
    if {$state(weight) == 0.0} {
        error "ervolt: cross-validation: fold $fold holds no weight"
    }
}

# Score one fold at the next count: take one more column while any is
# left, and give the weighted sum of squared errors of its held rows.
proc ::ervolt::numerics::fold_advance {stateName} {
    upvar $stateName state
    if {!$state(ended)} {
        set step [gram_step state]
        if {$step eq ""} {
            set state(ended) 1
        } else {
            lappend state(path) $step

            # extend the held rows by the new column
            set column [lindex $state(held_columns) [dict get $step index]]
            set state(held_rows) [lmap row $state(held_rows) value $column {linsert $row end $value}]
        }
    }
    if {![llength $state(path)]} {
        error "ervolt: cross-validation: the training rows of fold $state(fold) leave no independent column"
    }
    return [held_error $state(held_rows) $state(held_target) $state(held_weights) \
        [dict get [lindex $state(path) end] coefficients]]
}

# Score k folds of the points over counts 1 to terms, all folds a count at a
# time. Points is the point of each row, every row its own point when
# empty, so that a point's rows are held together. The curve is the
# weighted mean squared error over all held rows; the errors are the same
# per fold. With a patience above 0 the scoring stops that many counts past
# the least error, as a curve that has not fallen for so long is taken to
# rise from there on.
proc ::ervolt::numerics::cross_validate {columns target weights k seed terms {points {}} {patience 0}} {
    set what "cross-validation"
    check_system $what $columns $target $weights
    check_terms $what $terms [llength $columns]
    if {![string is integer -strict $patience] || $patience < 0} {
        error "ervolt: $what: a patience of '$patience' is not a count of terms of zero or more"
    }
    set rows [llength $target]
    if {![llength $weights]} {
        set weights [lrepeat $rows 1.0]
    }
    if {![llength $points]} {
        set points [range $rows]
    }
    set fold_of [folds [check_points $points $rows] $k $seed]
    lassign [fold_rows $points $fold_of $k] held training

    # start each fold on the whole Gram matrix less its held rows'
    lassign [fold_grams $columns $target $weights $held] whole parts
    ::ervolt::util::progress "cross-validation: Gram matrices of $rows rows by [llength $columns] columns built in $k folds"
    set total_weight 0.0
    for {set fold 0} {$fold < $k} {incr fold} {
        set size [expr {max([llength [lindex $training $fold]], [llength $columns])}]
        fold_start state$fold $fold $whole [lindex $parts $fold] $size $columns $target $weights [lindex $held $fold]
        set total_weight [expr {$total_weight + [set state${fold}(weight)]}]
    }

    # score every fold a count at a time
    set errors [lrepeat $k {}]
    set curve {}
    for {set count 1} {$count <= $terms} {incr count} {
        set total 0.0
        for {set fold 0} {$fold < $k} {incr fold} {
            set sum [fold_advance state$fold]
            lset errors $fold [linsert [lindex $errors $fold] end [expr {$sum / [set state${fold}(weight)]}]]
            set total [expr {$total + $sum}]
        }
        lappend curve [expr {$total / $total_weight}]
        if {$count % 10 == 0} {
            ::ervolt::util::progress "cross-validation: $count of $terms terms scored, least error at [least_count $curve]"
        }
        if {[may_stop $curve $patience]} {
            ::ervolt::util::progress "cross-validation: stopped at $count terms, $patience past the least error at [least_count $curve]"
            break
        }
    }
    set short {}
    for {set fold 0} {$fold < $k} {incr fold} {
        set length [llength [set state${fold}(path)]]
        if {$length < [llength $curve]} {
            lappend short [list $fold $length]
        }
    }
    return [cross_validation_result $fold_of $errors $curve $short $terms]
}

proc ::ervolt::numerics::cross_validation_result {fold_of errors curve short terms} {
    set count [least_count $curve]
    set at_largest [expr {$count == $terms}]
    if {$at_largest} {
        ::ervolt::util::progress "cross-validation: the least error is at the largest count tried, $count terms; more terms may fit better"
    }
    return [dict create folds $fold_of errors $errors curve $curve count $count \
        at_largest $at_largest short $short]
}

# Case files

proc ::ervolt::numerics::case_number {word where {kind number}} {
    set ok [expr {$kind eq "integer" ? [regexp {^(0|[1-9][0-9]*)$} $word]
        : [::ervolt::util::is_number $word] && abs($word) <= 1.7976931348623157e308}]
    if {!$ok} {
        error "ervolt: $where: '$word' is not a finite $kind"
    }
    return $word
}

proc ::ervolt::numerics::case_line {caseName words where} {
    upvar $caseName case
    variable kinds
    set rest [lassign $words key]
    switch -- $key {
        kind {
            if {[llength $rest] != 1 || [lindex $rest 0] ni $kinds} {
                error "ervolt: $where: kind '[join $rest]' is not one of [join $kinds {, }]"
            }
            dict set case kind [lindex $rest 0]
        }
        columns - terms - folds - seed {
            if {[llength $rest] != 1} {
                error "ervolt: $where: $key takes one integer, not [llength $rest] words"
            }
            dict set case $key [case_number [lindex $rest 0] $where integer]
        }
        degrees {
            if {[llength $rest] != 2} {
                error "ervolt: $where: degrees takes two integers, not [llength $rest] words"
            }
            dict set case degrees [lmap word $rest {case_number $word $where integer}]
        }
        temperature {
            if {[llength $rest] != 1} {
                error "ervolt: $where: temperature takes one number, not [llength $rest] words"
            }
            dict set case temperature [case_number [lindex $rest 0] $where]
        }
        row {
            dict lappend case rows [list $where [lmap word $rest {case_number $word $where}]]
        }
        point {
            set values [lassign $rest type]
            if {$type ni {n p} || [llength $values] != 3} {
                error "ervolt: $where: a point is 'point n|p VGS VDS ID', not 'point [join $rest]'"
            }
            dict lappend case points [list $type {*}[lmap word $values {case_number $word $where}]]
        }
        default {
            error "ervolt: $where: unknown key '$key'"
        }
    }
}

# Check a case's keys for its kind and turn its rows into columns.
proc ::ervolt::numerics::case_finish {case path} {
    set needs [dict create lstsq {columns} omp {columns terms} kfold {columns terms folds seed} \
        basis {degrees temperature} bench {columns terms}]
    if {![dict exists $case kind]} {
        error "ervolt: $path: no kind line"
    }
    set kind [dict get $case kind]
    foreach key [dict get $needs $kind] {
        if {![dict exists $case $key]} {
            error "ervolt: $path: a $kind case needs a $key line"
        }
    }
    if {$kind eq "basis"} {
        if {![llength [dict get $case points]]} {
            error "ervolt: $path: a basis case holds no point"
        }
        return $case
    }
    set count [dict get $case columns]
    if {![llength [dict get $case rows]] || $count < 1} {
        error "ervolt: $path: a $kind case needs rows and columns"
    }
    set columns [lrepeat $count {}]
    foreach entry [dict get $case rows] {
        lassign $entry where values
        if {[llength $values] != $count + 2} {
            error "ervolt: $where: a row holds [llength $values] numbers, expected weight, target and $count columns"
        }
        set entries [lassign $values weight value]
        dict lappend case weights $weight
        dict lappend case target $value
        set columns [lmap column $columns entry $entries {linsert $column end $entry}]
    }
    dict set case columns $columns
    return $case
}

proc ::ervolt::numerics::read_case {path} {
    variable header
    set lines [split [::ervolt::util::read_file $path] \n]
    if {![string match "$header*" [lindex $lines 0]]} {
        error "ervolt: $path: the first line is '[lindex $lines 0]', expected '$header ...'"
    }
    set case [dict create rows {} points {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match #* [lindex $words 0]]} {
            continue
        }
        case_line case $words "$path line $number"
    }
    return [case_finish $case $path]
}

proc ::ervolt::numerics::write_case {path kind columns target weights settings} {
    variable header
    set lines [list "$header: 'key value...' lines; a row is 'row WEIGHT TARGET COLUMN...'" "kind $kind" \
        "columns [llength $columns]"]
    dict for {key value} $settings {
        lappend lines "$key $value"
    }
    set row 0
    foreach weight $weights value $target {
        lappend lines "row $weight $value [join [lmap column $columns {lindex $column $row}]]"
        incr row
    }
    ::ervolt::util::write_file $path [join $lines \n]\n
}

# References from numpy and scikit-learn

# The interpreter of the references: ERVOLT_PYTHON, which make test sets.
proc ::ervolt::numerics::reference_python {} {
    if {![info exists ::env(ERVOLT_PYTHON)] || $::env(ERVOLT_PYTHON) eq ""} {
        error "ervolt: ERVOLT_PYTHON is not set, so the numpy and scikit-learn references cannot run; run the tests with make test"
    }
    set python $::env(ERVOLT_PYTHON)
    if {![file isfile $python] || ![file executable $python]} {
        error "ervolt: ERVOLT_PYTHON '$python' is not an executable file"
    }
    return $python
}

# The reference's output lines, each a list of words.
proc ::ervolt::numerics::reference {python mode path} {
    set script [file join $::ervolt::root tests numerics_reference.py]
    if {[catch {exec $python $script $mode $path} output]} {
        error "ervolt: numerics reference $mode [file tail $path] failed: $output"
    }
    return [lmap line [split [string trim $output] \n] {regexp -all -inline {\S+} $line}]
}

# The words after key on the lines that begin with it.
proc ::ervolt::numerics::reference_lines {lines key} {
    set found {}
    foreach line $lines {
        if {[lindex $line 0] eq $key} {
            lappend found [lrange $line 1 end]
        }
    }
    return $found
}

# The largest difference of two vectors relative to the largest magnitude of
# the second; the plain difference where the second is all zero.
proc ::ervolt::numerics::largest_difference {values references} {
    if {[llength $values] != [llength $references]} {
        error "ervolt: [llength $values] values to compare with [llength $references] references"
    }
    set difference 0.0
    set scale 0.0
    foreach value $values reference $references {
        set difference [expr {max($difference, abs($value - $reference))}]
        set scale [expr {max($scale, abs($reference))}]
    }
    if {$scale == 0.0} {
        return $difference
    }
    return [expr {$difference / $scale}]
}

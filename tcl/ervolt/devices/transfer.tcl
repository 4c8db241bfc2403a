# Transfer of the base fit to the other flavours

namespace eval ::ervolt::transfer {
    # the other flavours are fused on this share of their training points,
    # drawn with a fixed seed; no subset may hold fewer than least_points
    variable share 0.75
    variable seed 11
    variable least_points 40
}

# The samples at the first count places of a shuffle with the seed, in their
# own order.
proc ::ervolt::transfer::subset {samples count seed} {
    variable least_points
    if {![string is integer -strict $count] || $count < $least_points || $count > [llength $samples]} {
        error "ervolt: transfer: a subset of $count points is not from the least count of $least_points\
            to the [llength $samples] samples"
    }
    set kept [lsort -integer [lrange [::ervolt::numerics::shuffle [llength $samples] $seed] 0 [expr {$count - 1}]]]
    return [lmap index $kept {lindex $samples $index}]
}

# Fuse a base fit with samples of another flavour: the base's basis, scaling
# and terms, a prior centred on its coefficients, and eta by cross-validation.
proc ::ervolt::transfer::fuse {samples temperature base} {
    variable seed
    set degrees [dict get $base degrees]
    set terms [dict get $base terms]
    lassign [::ervolt::fit::system $samples $temperature [dict get $base range] {*}$degrees] columns target weights owners
    set result [::ervolt::fusion::choose [::ervolt::fit::term_columns $columns $degrees $terms] $target $weights \
        [dict get $base coefficients] $owners $seed]
    return [dict create range [dict get $base range] degrees $degrees terms $terms \
        coefficients [dict get $result coefficients] points [llength $samples] curve {} \
        fusion [dict create eta [dict get $result eta] mode [dict get $result mode] curve [dict get $result curve]]]
}

# Fuse a flavour's device on its fixed share of its training points.
proc ::ervolt::transfer::fit {samples temperature base} {
    variable share
    variable seed
    return [fuse [subset $samples [expr {round($share * [llength $samples])}] $seed] $temperature $base]
}

proc ::ervolt::transfer::method {process flavour} {
    variable share
    return "Bayesian model fusion on [format %g [expr {100.0 * $share}]] % of the training points,\
        prior on the coefficients of $flavour in process $process"
}

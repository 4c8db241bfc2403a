# Device current fit

namespace eval ::ervolt::fit {
    # cross-validation of the term count, with a fixed fold seed, stopped
    # this many counts past the least error (the cross-validation study)
    variable folds 5
    variable seed 1
    variable patience 50

    # the flavour whose fit chooses the terms that the others reuse, and the
    # process whose fits are the priors of the other processes
    variable base_flavour R
    variable base_process tt

}

# Samples

# {Vgs Vds Id gm/Id} of each point of a sweep, all in magnitudes: gm/Id is
# then d ln|Id| / d|Vgs|, which is sign * gm / Id for the signed values.
proc ::ervolt::fit::samples {sweep reference} {
    set sign [::ervolt::sweep::device [dict get $sweep polarity] sign]
    set result {}
    foreach vgs [::ervolt::sweep::column $sweep vgs] vds [::ervolt::sweep::column $sweep vds] \
            id [::ervolt::sweep::column $sweep id] gm [::ervolt::sweep::column $sweep $reference] {
        set current [expr {$sign * $id}]
        if {$current <= 0.0 || $sign * $vds <= 0.0} {
            error "ervolt: fit: the [dict get $sweep polarity] sweep holds Id $id A at Vgs $vgs V,\
                Vds $vds V; a conducting device of this type gives [expr {$sign > 0 ? "positive" : "negative"}] Vds and Id"
        }
        set ratio [expr {$sign * $gm / $id}]
        if {$ratio <= 0.0} {
            error "ervolt: fit: gm/Id is $ratio /V at Vgs $vgs V, Vds $vds V of the\
                [dict get $sweep polarity] sweep ($reference); no relative error can be taken of it"
        }
        lappend result [list [expr {$sign * $vgs}] [expr {$sign * $vds}] $current $ratio]
    }
    if {![llength $result]} {
        error "ervolt: fit: the [dict get $sweep polarity] sweep holds no point"
    }
    return $result
}

# System

# The value and gm/Id rows of each sample in turn, as columns, with targets,
# weights and the sample of each row. A gm/Id row is divided by its own
# gm/Id, so that a 1 % error counts as a 0.01 error of ln Id does.
proc ::ervolt::fit::system {samples temperature range v_degree w_degree} {
    set rows {}
    set target {}
    set weights {}
    set owners {}
    set number 0
    foreach sample $samples {
        lassign $sample vgs vds id ratio
        lappend rows [::ervolt::surface::basis_row $vgs $vds $temperature $range $v_degree $w_degree]
        lappend rows [::ervolt::surface::derivative_row $vgs $vds $temperature $range $v_degree $w_degree]
        lappend target [::ervolt::surface::response $vds $id $temperature] $ratio
        lappend weights 1.0 [expr {1.0 / ($ratio * $ratio)}]
        lappend owners $number $number
        incr number
    }
    set columns {}
    for {set column 0} {$column < [llength [lindex $rows 0]]} {incr column} {
        lappend columns [lmap row $rows {lindex $row $column}]
    }
    return [list $columns $target $weights $owners]
}

proc ::ervolt::fit::range_of {samples temperature} {
    return [::ervolt::surface::scaling [lmap sample $samples {lrange $sample 0 1}] $temperature]
}

# Fits

# Choose terms by matching pursuit and their count by cross-validation over
# the training points, add every lower v degree of each, and fit those terms
# by least squares on every training point.
proc ::ervolt::fit::pursue {samples temperature} {
    variable patience
    set degrees [largest_degrees]
    set range [range_of $samples $temperature]
    lassign [system $samples $temperature $range {*}$degrees] columns target weights owners
    set validation [validate $columns $target $weights $owners $patience]
    set path [::ervolt::numerics::omp $columns $target [dict get $validation count] $weights]
    set basis [::ervolt::surface::terms {*}$degrees]
    set terms [closure [lmap step $path {lindex $basis [dict get $step index]}]]
    return [dict merge [least_squares $samples $temperature $degrees $terms $range] \
        [dict create curve [dict get $validation curve]]]
}

proc ::ervolt::fit::largest_degrees {} {
    return [list $::ervolt::surface::largest_v_degree $::ervolt::surface::largest_w_degree]
}

# Cross-validate the term count of a pursuit over the whole basis, a point's
# value and gm/Id rows held out together.
proc ::ervolt::fit::validate {columns target weights owners patience} {
    variable folds
    variable seed
    return [::ervolt::numerics::cross_validate $columns $target $weights $folds $seed [llength $columns] \
        $owners $patience]
}

# The columns of the given terms, from a system built on the whole basis.
proc ::ervolt::fit::term_columns {columns degrees terms} {
    set basis [::ervolt::surface::terms {*}$degrees]
    set chosen {}
    foreach term $terms {
        set index [lsearch -exact $basis $term]
        if {$index < 0} {
            error "ervolt: fit: term {$term} is not in the basis of degrees [join $degrees { and }]"
        }
        lappend chosen [lindex $columns $index]
    }
    return $chosen
}

# Fit the given terms by weighted least squares on every sample, the basis
# scaled to the range given or else to the samples' own.
proc ::ervolt::fit::least_squares {samples temperature degrees terms {range ""}} {
    if {$range eq ""} {
        set range [range_of $samples $temperature]
    }
    lassign [system $samples $temperature $range {*}$degrees] columns target weights
    return [dict create range $range degrees $degrees terms $terms \
        coefficients [::ervolt::numerics::least_squares [term_columns $columns $degrees $terms] $target $weights] \
        points [llength $samples] curve {} fusion {}]
}

# The terms with every lower v degree of each, in order of first need. The
# flavours differ mostly by threshold, and a shift in v mixes each degree
# in v with all lower ones, so a flavour fitted on another's terms needs them.
proc ::ervolt::fit::closure {terms} {
    set result {}
    foreach term $terms {
        lassign $term i j
        for {set lower 0} {$lower <= $i} {incr lower} {
            set needed [list $lower $j]
            if {$needed ni $result} {
                lappend result $needed
            }
        }
    }
    return $result
}

# Evaluation

# ln|Id| less ln tanh and its slope in v, at v and w.
proc ::ervolt::fit::exponent {device v w} {
    lassign [::ervolt::surface::scaled_polynomials $v $w [dict get $device range] \
        {*}[dict get $device degrees]] v_values v_slopes w_values
    set value 0.0
    set slope 0.0
    foreach term [dict get $device terms] coefficient [dict get $device coefficients] {
        lassign $term i j
        set w_value [lindex $w_values $j]
        set value [expr {$value + $coefficient * [lindex $v_values $i] * $w_value}]
        set slope [expr {$slope + $coefficient * [lindex $v_slopes $i] * $w_value}]
    }
    return [list $value $slope]
}

# The drain current of a device at any terminal voltages, signed as ngspice
# gives it (into the drain), and d ln|Id| / dVg.
proc ::ervolt::fit::current {model polarity vg vd vs} {
    set sign [::ervolt::sweep::device $polarity sign]
    set device [dict get $model devices $polarity]
    set temperature [dict get $model temp]
    lassign [::ervolt::surface::terminal_coordinates [expr {$sign * $vg}] [expr {$sign * $vd}] \
        [expr {$sign * $vs}] $temperature] v w vds
    lassign [exponent $device $v $w] value slope
    set ratio [expr {$vds / (2.0 * [::ervolt::surface::thermal_voltage $temperature])}]
    return [list [expr {$sign * tanh($ratio) * exp($value)}] [expr {$sign * $slope}]]
}

# The current magnitude and gm/Id of a sample bias, as the samples hold them.
proc ::ervolt::fit::sample_current {model polarity vgs vds} {
    set sign [::ervolt::sweep::device $polarity sign]
    lassign [current $model $polarity [expr {$sign * $vgs}] [expr {$sign * $vds}] 0.0] id ratio
    return [list [expr {$sign * $id}] [expr {$sign * $ratio}]]
}

# Command

proc ::ervolt::fit::reference {} {
    set path [::ervolt::util::build_dir devices gm_reference]
    if {![file exists $path]} {
        error "ervolt: fit: no gm reference at $path; bin/ervolt sweep-report chooses it"
    }
    set reference [string trim [::ervolt::util::read_file $path]]
    if {$reference ni $::ervolt::sweep_study::references} {
        error "ervolt: fit: $path names '$reference', not one of [join $::ervolt::sweep_study::references {, }]"
    }
    return $reference
}

# The fit that a flavour's fit in a process takes as its prior, {process
# flavour}, or none for the base flavour in the base process, whose pursuit
# chooses the terms. The other flavours of the base process fuse on the base
# flavour, and every other process fuses on the same flavour in the base process.
proc ::ervolt::fit::prior_of {process flavour} {
    variable base_flavour
    variable base_process
    ::ervolt::kit::flavour $flavour
    ::ervolt::kit::process_temp $process
    if {$process ne $base_process} {
        return [list $base_process $flavour]
    }
    if {$flavour ne $base_flavour} {
        return [list $base_process $base_flavour]
    }
    return {}
}

# Fit one device of a flavour in a process from its training sweep, by
# matching pursuit without a base fit and by fusion on the base fit otherwise.
proc ::ervolt::fit::device {flavour process polarity temperature reference base} {
    set path [::ervolt::sweep::path [::ervolt::device_model::folder $process $flavour] $polarity training]
    set sweep [::ervolt::sweep::read_sweep $path]
    if {[dict get $sweep process] ne $process || [dict get $sweep temp] != $temperature} {
        error "ervolt: fit: $path was swept in process [dict get $sweep process] at [dict get $sweep temp] C,\
            not in $process at $temperature C"
    }
    set samples [samples $sweep $reference]
    ::ervolt::util::progress "fitting $flavour $polarity in process $process on [llength $samples] training points"
    if {$base eq ""} {
        set device [pursue $samples $temperature]
    } else {
        set device [::ervolt::transfer::fit $samples $temperature [dict get $base devices $polarity]]
        ::ervolt::util::progress "fused $flavour $polarity on [dict get $device points] of [llength $samples]\
            training points, eta [dict get $device fusion eta] by [dict get $device fusion mode] cross-validation"
    }
    ::ervolt::util::progress "fitted $flavour $polarity in process $process with [llength [dict get $device terms]] terms"
    return [dict merge [dict create model [dict get $sweep model] \
        on_current [::ervolt::sweep_study::on_current $sweep]] $device]
}

# Fit both devices of a flavour in a process and write its model file.
proc ::ervolt::fit::command {flavour process} {
    variable folds
    set prior [prior_of $process $flavour]
    set started [clock milliseconds]
    set reference [reference]
    if {![llength $prior]} {
        set base ""
        set method "matching pursuit, term count by $folds-fold cross-validation, every lower v degree of each term added"
    } else {
        set base [::ervolt::device_model::load {*}$prior]
        set method [::ervolt::transfer::method {*}$prior]
    }
    set temperature [::ervolt::kit::process_temp $process]
    set devices [dict create]
    foreach polarity $::ervolt::device_model::polarities {
        dict set devices $polarity [device $flavour $process $polarity $temperature $reference $base]
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    set model [dict create flavour $flavour process $process method $method temp $temperature reference $reference \
        seconds $seconds devices $devices]
    set path [::ervolt::device_model::path $process $flavour]
    ::ervolt::device_model::write $path $model "build/devices/$process/$flavour/*.training.sweep"
    ::ervolt::util::progress "wrote $path in $seconds s"
}

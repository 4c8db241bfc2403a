# Cross-validation study

namespace eval ::ervolt::cv_study {}

proc ::ervolt::cv_study::path {flavour polarity} {
    return [file join [::ervolt::device_model::folder $::ervolt::fit::base_process $flavour] cv_study.$polarity.tcl]
}

# Score the pursuit's cross-validation of one device at every term count,
# with no stop, and write its curve.
proc ::ervolt::cv_study::run {flavour polarity} {
    ::ervolt::kit::flavour $flavour
    ::ervolt::sweep::device $polarity
    set started [clock milliseconds]
    set process $::ervolt::fit::base_process
    set temperature [::ervolt::kit::process_temp $process]
    set sweep [::ervolt::sweep::read_sweep [::ervolt::sweep::path [::ervolt::device_model::folder $process $flavour] \
        $polarity training]]
    set samples [::ervolt::fit::samples $sweep [::ervolt::fit::reference]]
    ::ervolt::util::progress "cross-validating every term count of $flavour $polarity on [llength $samples] training points"
    set degrees [::ervolt::fit::largest_degrees]
    lassign [::ervolt::fit::system $samples $temperature [::ervolt::fit::range_of $samples $temperature] {*}$degrees] \
        columns target weights owners
    set validation [::ervolt::fit::validate $columns $target $weights $owners 0]
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    set path [path $flavour $polarity]
    ::ervolt::util::write_file $path [join [list "# Ervolt cross-validation study, written by bin/ervolt cv-study" \
        "flavour $flavour" "polarity $polarity" "points [llength $samples]" "seconds $seconds" \
        "curve {[dict get $validation curve]}"] \n]\n
    ::ervolt::util::progress "wrote $path in $seconds s, least error at [dict get $validation count] terms"
}

proc ::ervolt::cv_study::read {path} {
    return [::ervolt::util::read_dict $path {flavour polarity points seconds curve} "cross-validation study"]
}

# The longest run of counts from one new least error to the next, up to the
# curve's least: a patience below it stops short of the least.
proc ::ervolt::cv_study::longest_wait {curve} {
    if {![llength $curve]} {
        error "ervolt: cross-validation study: an empty curve has no least error"
    }
    set least 0
    set longest 0
    set position 0
    foreach error $curve {
        if {$error < [lindex $curve $least]} {
            set longest [expr {max($longest, $position - $least)}]
            set least $position
        }
        incr position
    }
    return $longest
}

# The count at which a patience stops a curve, and the count it chooses.
proc ::ervolt::cv_study::stopped {curve patience} {
    for {set length 1} {$length <= [llength $curve]} {incr length} {
        set prefix [lrange $curve 0 $length-1]
        if {[::ervolt::numerics::may_stop $prefix $patience]} {
            return [list $length [::ervolt::numerics::least_count $prefix]]
        }
    }
    return [list [llength $curve] [::ervolt::numerics::least_count $curve]]
}

proc ::ervolt::cv_study::report {output} {
    set patience $::ervolt::fit::patience
    set lines [list "# Cross-validation study" "" \
        "Written by `bin/ervolt cv-report` from `build/devices/*/cv_study.*.tcl`, which `make cv-study` writes. Do not edit it by hand." "" \
        "Each device's matching pursuit was cross-validated at every term count up to the whole basis, on its flavour's training sweep, with the folds and seed of the R fit. Only the R fit chooses its terms this way, and the L and SL curves are scored here to choose how far past its least error the R fit's cross-validation runs. A wait is the run of counts from one new least error to the next. The fit stops $patience counts past the least error, which chooses the least count of the whole curve wherever the longest wait before it is $patience or less." "" \
        "| Flavour | Device | Training points | Least error at | Least error | Longest wait | Stopped at, patience $patience | Chosen, patience $patience | CPU (s) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach flavour [::ervolt::kit::flavour_names] {
        foreach polarity $::ervolt::device_model::polarities {
            set study [read [path $flavour $polarity]]
            set curve [dict get $study curve]
            set least [::ervolt::numerics::least_count $curve]
            lassign [stopped $curve $patience] stop chosen
            lappend lines "| $flavour | $polarity | [dict get $study points] | $least |\
                [format %.3g [lindex $curve $least-1]] | [longest_wait $curve] | $stop | $chosen | [dict get $study seconds] |"
        }
    }
    ::ervolt::util::write_file $output [join $lines \n]\n
    ::ervolt::util::progress "wrote $output"
}

# Numerics benchmark

namespace eval ::ervolt::bench {
    variable temperature 25.0
    variable degrees {10 6}

    # derivative rows weigh less, as gm/Id runs to some 40 per volt
    variable slope_weight 0.01
}

proc ::ervolt::bench::command {what} {
    switch -- $what {
        numerics {numerics}
        default {error "ervolt: bench: unknown benchmark '$what'; the one benchmark is numerics"}
    }
}

# Vgs 0 to 0.70 V at 36 values, Vds 0.02 to 0.70 V at 35.
proc ::ervolt::bench::grid {} {
    set points {}
    for {set gate 0} {$gate < 36} {incr gate} {
        for {set drain 1} {$drain <= 35} {incr drain} {
            lappend points [list [expr {0.02 * $gate}] [expr {0.02 * $drain}]]
        }
    }
    return $points
}

# A made-up smooth response and its slope in Vgs.
proc ::ervolt::bench::target {vgs vds} {
    variable temperature
    lassign [::ervolt::surface::coordinates $vgs $vds $temperature] u w
    set bend [expr {tanh(4.0 * ($u - 0.3))}]
    return [list [expr {-16.0 + 10.0 * $bend + 1.5 * $w - 0.8 * $w * $w}] \
        [expr {40.0 * (1.0 - $bend * $bend)}]]
}

# A value row and a derivative row per point, held by columns.
proc ::ervolt::bench::system {} {
    variable temperature
    variable degrees
    variable slope_weight
    set points [grid]
    set range [::ervolt::surface::scaling $points $temperature]
    set count [llength [::ervolt::surface::terms {*}$degrees]]
    for {set j 0} {$j < $count} {incr j} {
        set column($j) {}
    }
    set target {}
    set weights {}
    foreach point $points {
        lassign $point vgs vds
        set rows [list [::ervolt::surface::basis_row $vgs $vds $temperature $range {*}$degrees] \
            [::ervolt::surface::derivative_row $vgs $vds $temperature $range {*}$degrees]]
        foreach row $rows value [target $vgs $vds] weight [list 1.0 $slope_weight] {
            set j 0
            foreach entry $row {
                lappend column($j) $entry
                incr j
            }
            lappend target $value
            lappend weights $weight
        }
    }
    set columns [lmap j [::ervolt::numerics::range $count] {set column($j)}]
    return [list $columns $target $weights]
}

proc ::ervolt::bench::seconds {script} {
    set start [clock microseconds]
    uplevel 1 $script
    return [expr {([clock microseconds] - $start) * 1e-6}]
}

# The first count of terms at which two orders of choice part, or their
# common length.
proc ::ervolt::bench::agreeing {first second} {
    set count 0
    foreach a $first b $second {
        if {$a ne $b} {
            break
        }
        incr count
    }
    return $count
}

# ERVOLT_PYTHON where set, else the venv that make test builds.
proc ::ervolt::bench::python {} {
    if {[info exists ::env(ERVOLT_PYTHON)] && $::env(ERVOLT_PYTHON) ne ""} {
        return [::ervolt::numerics::reference_python]
    }
    set python [::ervolt::util::build_dir venv bin python]
    if {![file isfile $python] || ![file executable $python]} {
        error "ervolt: bench: no Python with numpy at $python; run make test once to build it"
    }
    return $python
}

proc ::ervolt::bench::numerics {} {
    set python [python]
    lassign [system] columns target weights
    set rows [llength $target]
    set count [llength $columns]
    ::ervolt::util::progress "bench numerics: $rows rows by $count columns"

    # time Tcl
    set solve_seconds [seconds {set coefficients [::ervolt::numerics::least_squares $columns $target $weights]}]
    ::ervolt::util::progress "Tcl least squares: [format %.3f $solve_seconds] s"
    set pass_seconds [seconds {set path [::ervolt::numerics::omp $columns $target $count $weights]}]
    ::ervolt::util::progress "Tcl matching pursuit: [format %.3f $pass_seconds] s, [llength $path] terms"

    # time numpy and scikit-learn in one process
    set case_path [::ervolt::util::build_dir bench numerics.txt]
    ::ervolt::numerics::write_case $case_path bench $columns $target $weights [dict create terms $count]
    set lines [::ervolt::numerics::reference $python bench $case_path]
    report $solve_seconds $pass_seconds $coefficients $path $lines
}

proc ::ervolt::bench::report {solve_seconds pass_seconds coefficients path lines} {
    set reference [dict create]
    foreach line $lines {
        dict set reference [lindex $line 0] [lrange $line 1 end]
    }
    set numpy_seconds [dict get $reference lstsq_seconds]
    set sklearn_seconds [dict get $reference omp_seconds]
    puts [format "least squares:    Tcl %8.3f s   numpy        %8.5f s   ratio %8.0f" \
        $solve_seconds $numpy_seconds [expr {$solve_seconds / $numpy_seconds}]]
    puts [format "matching pursuit: Tcl %8.3f s   scikit-learn %8.5f s   ratio %8.0f" \
        $pass_seconds $sklearn_seconds [expr {$pass_seconds / $sklearn_seconds}]]
    puts "Python times are the least of 5 runs, Tcl times one run"

    set difference [::ervolt::numerics::largest_difference $coefficients [dict get $reference coefficients]]
    puts "least-squares coefficients: largest difference from numpy [format %.2g $difference] of the largest"
    set order [lmap step $path {dict get $step index}]
    set sklearn_order [dict get $reference omp_order]
    puts "order of choice: Tcl [llength $order] terms, scikit-learn [llength $sklearn_order]\
        (stopped early: [dict get $reference omp_premature]), the first [agreeing $order $sklearn_order] agree"
}

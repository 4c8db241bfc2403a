# Device fit gates

namespace eval ::ervolt::gates {
    # Id is scored as a relative error above this share of the on-current,
    # and as a log10 error at or below it
    variable on_share 0.01

    # the specification's bounds of the three figures
    variable bounds {id 5.0 log 0.02 gm 5.0}

    # figure names as the bench prints them, with their units
    variable figures {
        id  {name id_worst_pct unit %}
        log {name log_id_worst_dec unit decades}
        gm  {name gm_over_id_worst_pct unit %}
    }
}

# Score a fit at held-out samples {Vgs Vds Id gm/Id}, the fit evaluated in Tcl.
proc ::ervolt::gates::score {model polarity samples} {
    set pairs [lmap sample $samples {
        lassign $sample vgs vds
        concat $sample [::ervolt::fit::sample_current $model $polarity $vgs $vds]
    }]
    return [score_pairs [dict get $model devices $polarity on_current] $polarity $pairs]
}

# Score pairs {Vgs Vds Id gm/Id fitted fitted_gm/Id}, all in magnitudes: each
# figure's worst error with its bias, and the count of points it was taken over.
proc ::ervolt::gates::score_pairs {on_current polarity pairs} {
    variable on_share
    if {![llength $pairs]} {
        error "ervolt: gates: no held-out point to score the $polarity fit at"
    }
    set split [expr {$on_share * $on_current}]
    set result [dict create]
    foreach name {id log gm} {
        dict set result $name {worst -1.0 vgs {} vds {} count 0 past 0}
    }
    foreach pair $pairs {
        lassign $pair vgs vds id ratio fitted fitted_ratio
        if {$id > $split} {
            set result [record $result id [expr {100.0 * abs($fitted / $id - 1.0)}] $vgs $vds]
        } else {
            set result [record $result log [expr {abs(log10($fitted / $id))}] $vgs $vds]
        }
        set result [record $result gm [expr {100.0 * abs($fitted_ratio / $ratio - 1.0)}] $vgs $vds]
    }
    return $result
}

# The figures of a score past their bounds, in the order id, log, gm.
proc ::ervolt::gates::misses {score} {
    variable bounds
    set result {}
    dict for {name bound} $bounds {
        if {[dict get $score $name worst] > $bound} {
            lappend result $name
        }
    }
    return $result
}

# Count an error into a figure, and past its bound, keeping the first of
# equal worst errors.
proc ::ervolt::gates::record {result name error vgs vds} {
    variable bounds
    set entry [dict get $result $name]
    dict incr entry count
    if {$error > [dict get $bounds $name]} {
        dict incr entry past
    }
    if {$error > [dict get $entry worst]} {
        set entry [dict merge $entry [dict create worst $error vgs $vgs vds $vds]]
    }
    dict set result $name $entry
    return $result
}

# The worst of each figure over the scores of several devices, {device score} pairs.
proc ::ervolt::gates::worst {scores} {
    set result [dict create]
    foreach name {id log gm} {
        set best {}
        foreach {device score} $scores {
            set entry [dict get $score $name]
            if {[dict get $entry count] == 0} {
                error "ervolt: gates: the $device fit has no held-out point for its [figure_name $name] figure"
            }
            if {$best eq "" || [dict get $entry worst] > [dict get $best worst]} {
                set best [dict merge $entry [dict create device $device]]
            }
        }
        dict set result $name $best
    }
    return $result
}

proc ::ervolt::gates::figure_name {name} {
    variable figures
    return [dict get $figures $name name]
}

# Print the figures as the bench's name = value lines, and where each worst point lies.
proc ::ervolt::gates::print {flavour worst} {
    variable figures
    foreach name {id log gm} {
        set entry [dict get $worst $name]
        set value [format [expr {$name eq "log" ? "%.5f" : "%.3f"}] [dict get $entry worst]]
        ::ervolt::util::progress "$flavour [figure_name $name]: $value [dict get $figures $name unit]\
            at Vgs [dict get $entry vgs] V, Vds [dict get $entry vds] V ([dict get $entry device],\
            [dict get $entry count] points)"
        puts "[figure_name $name] = $value"
    }
}

# The value of one of the variables that signoff sets for a bench.
proc ::ervolt::gates::signoff_value {flavour name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "ervolt: device bench $flavour: $name is not set; signoff runs this bench at each device corner"
    }
    return $::env($name)
}

# Play the fitted subcircuits of the corner's process back beside the kit's
# transistors in the folder that signoff gives, with signoff's header of the
# corner's cards and temperature, and score ngspice's currents of the fit
# that make wrote for that process and temperature. Nothing is written
# outside that folder.
proc ::ervolt::gates::bench {flavour} {
    ::ervolt::kit::flavour $flavour
    set folder [signoff_value $flavour SIGNOFF_DIR]
    set process [signoff_value $flavour SIGNOFF_PROCESS]
    set temp [signoff_value $flavour SIGNOFF_TEMP]
    set header [signoff_value $flavour SIGNOFF_HEADER]
    set result [::ervolt::playback::run $flavour $process $temp [file join $folder playback] $header]
    set scores {}
    foreach polarity $::ervolt::device_model::polarities {
        lappend scores $polarity [dict get $result $polarity score]
        lassign [dict get $result $polarity disagreement] share vgs vds quantity
        ::ervolt::util::progress "$flavour $polarity in process $process at $temp C: ngspice and the Tcl fit differ\
            by at most [format %.2g $share] ($quantity at Vgs $vgs V, Vds $vds V)"
    }
    foreach row [::ervolt::playback::swap $flavour $process $temp [file join $folder swap] $header] {
        lassign $row polarity vg vds kit_forward kit_swapped fit_forward fit_swapped
        ::ervolt::util::progress "$flavour $polarity swapped at Vg $vg V, Vds $vds V: fit [format %.6e $fit_forward]\
            and [format %.6e $fit_swapped] A into the high node, kit [format %.6e $kit_forward] and [format %.6e $kit_swapped] A"
    }
    print $flavour [worst $scores]
}

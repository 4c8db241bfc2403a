# Fusion against least squares

namespace eval ::ervolt::transfer_study {
    # shares of the training points per fit, from the whole sweep halving
    # down, with the fits' own share among them
    variable shares {1 0.75 0.5 0.25 0.125 0.0625 0.03125}
}

proc ::ervolt::transfer_study::path {process flavour polarity} {
    return [file join [::ervolt::device_model::folder $process $flavour] fusion_study.$polarity.tcl]
}

proc ::ervolt::transfer_study::meets {score} {
    return [expr {![llength [::ervolt::gates::misses $score]]}]
}

# The counts of a study: each share of the sweep's points that is at least
# the least subset, and twice the term count, where least squares starts.
proc ::ervolt::transfer_study::study_counts {size terms} {
    variable shares
    set result {}
    foreach share $shares {
        set count [expr {round($share * $size)}]
        if {$count >= $::ervolt::transfer::least_points} {
            lappend result $count
        }
    }
    set twice [expr {2 * $terms}]
    if {$twice <= $size && $twice ni $result} {
        lappend result $twice
    }
    return [lsort -integer -decreasing -unique $result]
}

# Fit one device of a flavour in a process both ways on nested subsets of its
# training points, on the terms of its prior, and score each fit on its
# held-out sweep.
proc ::ervolt::transfer_study::run {flavour process polarity} {
    set prior [::ervolt::fit::prior_of $process $flavour]
    if {![llength $prior]} {
        error "ervolt: fusion study: $flavour in process $process chooses the terms and has no prior"
    }
    ::ervolt::sweep::device $polarity
    set base_model [::ervolt::device_model::load {*}$prior]
    set base [dict get $base_model devices $polarity]
    set folder [::ervolt::device_model::folder $process $flavour]
    set training [::ervolt::sweep::read_sweep [::ervolt::sweep::path $folder $polarity training]]
    set temperature [dict get $training temp]
    set reference [dict get $base_model reference]
    set samples [::ervolt::fit::samples $training $reference]
    set heldout [::ervolt::fit::samples [::ervolt::sweep::read_sweep [::ervolt::sweep::path $folder $polarity heldout]] \
        $reference]
    set on [::ervolt::sweep_study::on_current $training]
    set terms [llength [dict get $base terms]]

    set rows {}
    foreach count [study_counts [llength $samples] $terms] {
        set subset [::ervolt::transfer::subset $samples $count $::ervolt::transfer::seed]
        set methods [list fusion]
        if {$count >= 2 * $terms} {
            lappend methods least_squares
        }
        foreach method $methods {
            set started [clock milliseconds]
            if {$method eq "fusion"} {
                set device [::ervolt::transfer::fuse $subset $temperature $base]
                set eta [dict get $device fusion eta]
            } else {
                set device [::ervolt::fit::least_squares $subset $temperature [dict get $base degrees] \
                    [dict get $base terms] [dict get $base range]]
                set eta -
            }
            set model [dict create temp $temperature devices [dict create $polarity \
                [dict merge $device [dict create on_current $on]]]]
            set score [::ervolt::gates::score $model $polarity $heldout]
            set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
            set row [dict create count $count method $method eta $eta seconds $seconds meets [meets $score]]
            foreach name {id log gm} {
                dict set row $name [dict get $score $name worst]
            }
            lappend rows $row
            ::ervolt::util::progress "$flavour $polarity, $count points, $method: Id [format %.2f [dict get $row id]] %,\
                log10 Id [format %.4f [dict get $row log]], gm/Id [format %.2f [dict get $row gm]] % in $seconds s"
        }
    }
    set path [path $process $flavour $polarity]
    ::ervolt::util::write_file $path "# Ervolt fusion against least squares, written by bin/ervolt fusion-study\n[list \
        flavour $flavour process $process prior $prior polarity $polarity terms $terms rows $rows]\n"
    ::ervolt::util::progress "wrote $path"
}

proc ::ervolt::transfer_study::read {path} {
    if {![file exists $path]} {
        error "ervolt: no fusion study at $path; make fusion-study writes it"
    }
    set text [::ervolt::util::read_dict $path {rows terms} "a fusion study"]
    foreach row [dict get $text rows] {
        foreach name {count method eta seconds meets id log gm} {
            if {![dict exists $row $name]} {
                error "ervolt: $path: a row has no $name"
            }
        }
    }
    return $text
}

# The least count at which a method meets every bound, or "none".
proc ::ervolt::transfer_study::least_meeting {rows method} {
    set least none
    foreach row $rows {
        if {[dict get $row method] eq $method && [dict get $row meets]
                && ($least eq "none" || [dict get $row count] < $least)} {
            set least [dict get $row count]
        }
    }
    return $least
}

proc ::ervolt::transfer_study::table_lines {study} {
    set lines [list "| Points | Fusion: Id (%), log10 Id, gm/Id (%) | eta | Least squares: Id (%), log10 Id, gm/Id (%) |" \
        "|---|---|---|---|"]
    set by_count [dict create]
    foreach row [dict get $study rows] {
        dict set by_count [dict get $row count] [dict get $row method] $row
    }
    foreach count [lsort -integer -decreasing [dict keys $by_count]] {
        set cells [list $count]
        foreach method {fusion least_squares} {
            if {![dict exists $by_count $count $method]} {
                lappend cells "no solution"
                if {$method eq "fusion"} {
                    lappend cells -
                }
                continue
            }
            set row [dict get $by_count $count $method]
            set text "[format %.2f [dict get $row id]], [format %.4f [dict get $row log]], [format %.2f [dict get $row gm]]"
            lappend cells [expr {[dict get $row meets] ? $text : "$text (misses)"}]
            if {$method eq "fusion"} {
                lappend cells [dict get $row eta]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# The summary rows of one process: a line per fused flavour and device.
proc ::ervolt::transfer_study::summary_lines {process studiesName} {
    upvar $studiesName studies
    set lines {}
    foreach flavour [::ervolt::kit::flavour_names] {
        set prior [::ervolt::fit::prior_of $process $flavour]
        if {![llength $prior]} {
            continue
        }
        foreach polarity $::ervolt::device_model::polarities {
            set study [read [path $process $flavour $polarity]]
            lappend studies $study
            set fused [least_meeting [dict get $study rows] fusion]
            set plain [least_meeting [dict get $study rows] least_squares]
            set ratio [expr {$fused ne "none" && $plain ne "none" ? [format %.1f [expr {double($plain) / $fused}]] : "-"}]
            lappend lines "| $process | $flavour | $polarity | [join $prior] | [dict get $study terms] | $fused | $plain | $ratio |"
        }
    }
    return $lines
}

proc ::ervolt::transfer_study::report {output} {
    set base "$::ervolt::fit::base_flavour in process $::ervolt::fit::base_process"
    set lines [list "# Fusion against least squares" "" \
        "Written by `bin/ervolt fusion-report` from the studies in `build/devices/PROCESS/FLAVOUR/fusion_study.*.tcl`, which `make fusion-study` wrote. Do not edit it by hand." \
        "" \
        "Every fit by fusion is made again on the same nested subsets of its training points in two ways, both on the terms and scaling of its prior: by Bayesian model fusion with a prior centred on the prior's coefficients, eta chosen by cross-validation, and by plain weighted least squares, which needs at least twice as many points as terms. In process $::ervolt::fit::base_process the prior is $base, and in every other process it is the same flavour in process $::ervolt::fit::base_process. Each fit is scored on the whole held-out sweep of its own process against the bounds of the device gates (5 %, 0.02 decades and 5 %). This is a finding and gates nothing." \
        "" "| Process | Flavour | Device | Prior | Terms | Least count meeting every bound, fusion | Least squares | Ratio |" \
        "|---|---|---|---|---|---|---|---|"]
    set studies {}
    foreach process [::ervolt::kit::process_names] {
        lappend lines {*}[summary_lines $process studies]
    }
    lappend lines "" "The least counts are among the counts tried, so each is an upper bound on the true least count." ""
    foreach study $studies {
        lappend lines "## [dict get $study process] [dict get $study flavour] [dict get $study polarity]" "" \
            {*}[table_lines $study] ""
    }
    ::ervolt::util::write_file $output [join $lines \n]
    ::ervolt::util::progress "wrote $output"
}

# Device fit report

namespace eval ::ervolt::device_report {
    # term counts listed from each cross-validation curve, with the chosen one
    variable curve_counts {1 2 5 10 20 50 100 150}

    # the pending row of a probe that misses a bound
    variable probe_row build:devices:low-vds
}

proc ::ervolt::device_report::bias {vgs vds} {
    return "[format %.3f $vgs], [format %.3f $vds]"
}

# The samples of one device on a grid that no fit reads, and the score of its fit.
proc ::ervolt::device_report::score {model process flavour polarity {grid heldout}} {
    set sweep [::ervolt::sweep::read_sweep [::ervolt::sweep::path [::ervolt::device_model::folder $process $flavour] \
        $polarity $grid]]
    set samples [::ervolt::fit::samples $sweep [dict get $model reference]]
    return [list $sweep [::ervolt::gates::score $model $polarity $samples]]
}

# The held-out point of largest non-channel share of the drain current, with
# the same share of the fitted current (the fit less the channel current).
proc ::ervolt::device_report::non_channel {model polarity sweep} {
    set sign [::ervolt::sweep::device $polarity sign]
    set best {}
    foreach vgs [::ervolt::sweep::column $sweep vgs] vds [::ervolt::sweep::column $sweep vds] \
            id [::ervolt::sweep::column $sweep id] ids [::ervolt::sweep::column $sweep ids] {
        set share [expr {($id - $ids) / $id}]
        if {$best eq "" || $share > [lindex $best 0]} {
            set best [list $share $vgs $vds $id $ids]
        }
    }
    lassign $best share vgs vds id ids
    set fitted [lindex [::ervolt::fit::current $model $polarity $vgs $vds 0.0] 0]
    return [list $share [expr {$sign * $vgs}] [expr {$sign * $vds}] [expr {($fitted - $ids) / $fitted}]]
}

proc ::ervolt::device_report::gate_lines {rows} {
    set lines [list \
        "| Process | Flavour | Device | Terms | Id error (%) | at Vgs, Vds (V) | log10 Id error (decades) | at Vgs, Vds (V) | gm/Id error (%) | at Vgs, Vds (V) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row process flavour polarity model score
        set cells [list $process $flavour $polarity [llength [dict get $model devices $polarity terms]]]
        foreach name {id log gm} {
            set entry [dict get $score $name]
            lappend cells [format [expr {$name eq "log" ? "%.4f" : "%.2f"}] [dict get $entry worst]] \
                [bias [dict get $entry vgs] [dict get $entry vds]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# Terms as a v degree and its w degrees, one v degree a line.
proc ::ervolt::device_report::term_lines {model polarity} {
    set by_u [dict create]
    foreach term [lsort -integer -index 1 [lsort -integer -index 0 [dict get $model devices $polarity terms]]] {
        dict lappend by_u [lindex $term 0] [lindex $term 1]
    }
    set lines {}
    dict for {i degrees} $by_u {
        lappend lines "- L${i}(v') times L(w') of degree [join $degrees {, }]"
    }
    return $lines
}

proc ::ervolt::device_report::curve_lines {model} {
    variable curve_counts
    set lines [list "| Terms | nmos CV error | pmos CV error |" "|---|---|---|"]
    set chosen [lmap polarity {nmos pmos} {::ervolt::numerics::least_count [dict get $model devices $polarity curve]}]
    set lengths [lmap polarity {nmos pmos} {llength [dict get $model devices $polarity curve]}]
    set largest [tcl::mathfunc::max {*}$lengths]
    foreach count [lsort -integer -unique [concat $curve_counts $chosen $lengths]] {
        if {$count > $largest} {
            continue
        }
        set cells [list $count]
        foreach polarity {nmos pmos} choice $chosen length $lengths {
            if {$count > $length} {
                lappend cells "not scored"
                continue
            }
            set value [format %.3g [lindex [dict get $model devices $polarity curve] $count-1]]
            lappend cells [expr {$count == $choice ? "**$value** (chosen)" : $count == $length ? "$value (stopped)" : $value}]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# The probe's misses, one text each, from rows {process flavour polarity score}.
proc ::ervolt::device_report::probe_misses {rows} {
    set misses {}
    foreach row $rows {
        lassign $row process flavour polarity score
        foreach name [::ervolt::gates::misses $score] {
            set entry [dict get $score $name]
            lappend misses "$process $flavour $polarity [::ervolt::gates::figure_name $name]\
                [format %.4g [dict get $entry worst]] at Vgs [dict get $entry vgs] V, Vds [dict get $entry vds] V\
                ([dict get $entry past] of [dict get $entry count] points past the bound)"
        }
    }
    return $misses
}

# A probe that misses must stand on the pending list, and one that passes must not.
proc ::ervolt::device_report::check_probe {misses pending} {
    variable probe_row
    set listed [expr {$probe_row in [lmap row [::ervolt::pending::rows $pending] {lindex $row 0}]}]
    if {[llength $misses] && !$listed} {
        error "ervolt: device report: the low-Vds probe misses its bounds ([join $misses {; }]),\
            and $pending holds no $probe_row row"
    }
    if {![llength $misses] && $listed} {
        error "ervolt: device report: the low-Vds probe meets every bound, so $probe_row must leave $pending"
    }
}

proc ::ervolt::device_report::probe_lines {rows} {
    set lines [list "| Process | Flavour | Device | Id error (%) | log10 Id error (decades) | gm/Id error (%) | at Vgs, Vds (V) | gm/Id points past 5 % |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row process flavour polarity score
        set gm [dict get $score gm]
        lappend lines "| $process | $flavour | $polarity | [format %.2f [dict get $score id worst]] |\
            [format %.4f [dict get $score log worst]] | [format %.2f [dict get $gm worst]] |\
            [bias [dict get $gm vgs] [dict get $gm vds]] | [dict get $gm past] of [dict get $gm count] |"
    }
    return $lines
}

proc ::ervolt::device_report::playback_lines {rows playbacks} {
    set lines [list "| Process | Flavour | Device | ngspice: Id (%), log10 Id, gm/Id (%) | Tcl: Id (%), log10 Id, gm/Id (%) | Largest difference, ngspice against Tcl |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row process flavour polarity model score
        set played [dict get $playbacks $process $flavour $polarity score]
        set texts [lmap entry [list $played $score] {
            format "%.3f, %.5f, %.3f" [dict get $entry id worst] [dict get $entry log worst] [dict get $entry gm worst]
        }]
        lassign [dict get $playbacks $process $flavour $polarity disagreement] share vgs vds quantity
        lappend lines "| $process | $flavour | $polarity | [join $texts { | }] | [format %.2g $share] ($quantity at [bias $vgs $vds] V) |"
    }
    return $lines
}

proc ::ervolt::device_report::swap_lines {playbacks} {
    set lines [list "| Process | Flavour | Device | Vg, Vds (V) | Fit forward (A) | Fit swapped (A) | Transistor forward (A) | Transistor swapped (A) |" \
        "|---|---|---|---|---|---|---|---|"]
    dict for {process results} $playbacks {
        dict for {flavour result} $results {
            foreach row [dict get $result swaps] {
                lassign $row polarity vg vds kit_forward kit_swapped fit_forward fit_swapped
                lappend lines "| $process | $flavour | $polarity | $vg, $vds | [join [lmap value [list $fit_forward $fit_swapped $kit_forward $kit_swapped] {
                    format %.6e $value}] { | }] |"
            }
        }
    }
    return $lines
}

proc ::ervolt::device_report::fusion_lines {models} {
    set lines [list "| Process | Flavour | Device | Prior | Training points used | eta | Chosen by |" "|---|---|---|---|---|---|---|"]
    dict for {process byFlavour} $models {
        dict for {flavour model} $byFlavour {
            foreach polarity $::ervolt::device_model::polarities {
                set device [dict get $model devices $polarity]
                if {![llength [dict get $device fusion]]} {
                    continue
                }
                lappend lines "| $process | $flavour | $polarity | [join [::ervolt::fit::prior_of $process $flavour]] |\
                    [dict get $device points] | [dict get $device fusion eta] | [dict get $device fusion mode] cross-validation |"
            }
        }
    }
    return $lines
}

proc ::ervolt::device_report::non_channel_lines {rows} {
    set lines [list "| Process | Flavour | Device | Vgs, Vds (V) | Non-channel share, ngspice | Non-channel share, fit |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row process flavour polarity model score sweep
        lassign [non_channel $model $polarity $sweep] share vgs vds fitted
        lappend lines "| $process | $flavour | $polarity | [bias $vgs $vds] | [format %.2f [expr {100.0 * $share}]] % |\
            [format %.2f [expr {100.0 * $fitted}]] % |"
    }
    return $lines
}

# The fit's form and how each fit was made.
proc ::ervolt::device_report::form_lines {models} {
    set base_process $::ervolt::fit::base_process
    set base [dict get $models $base_process $::ervolt::fit::base_flavour]
    set other_flavour [lindex [lsearch -all -inline -not -exact [::ervolt::kit::flavour_names] $::ervolt::fit::base_flavour] 0]
    set other_process [lindex [lsearch -all -inline -not -exact [dict keys $models] $base_process] 0]
    set lines [list "Each device's drain terminal current is fitted as Id = tanh(Vds / 2Vt) exp(P(v, w)), with w = sqrt(Vds^2 + (2Vt)^2) and v = Vg - (Vd + Vs) / 2 + (w - 2Vt) / 2, about the gate voltage over the lower of drain and source. A swap of drain and source keeps v and w and turns the sign of Id. P is a sum of products of Legendre polynomials in v and w, each scaled to the training range, up to degree [lindex [dict get $base devices nmos degrees] 0] in v and [lindex [dict get $base devices nmos degrees] 1] in w. Value rows fit ln Id, and gm/Id rows fit the slope of ln Id in Vgs against [dict get $base reference], each divided by its own gm/Id so that a 1 % error in either counts alike." \
        "" \
        "In process $base_process, the $::ervolt::fit::base_flavour terms are chosen by [dict get $base method], because the flavours differ mostly in threshold and a shift in v mixes each v degree with the lower ones. The other flavours are fitted on those terms by [dict get $models $base_process $other_flavour method], with eta chosen by cross-validation."]
    if {$other_process ne ""} {
        lappend lines "" "Each flavour in every other process is fitted by [dict get $models $other_process $::ervolt::fit::base_flavour method], at the kit temperature of its process. The process corners are an early model and a late one of the same devices, the case that fusion was made for."
    }
    return $lines
}

proc ::ervolt::device_report::report {models rows playbacks probes} {
    set base [dict get $models $::ervolt::fit::base_process $::ervolt::fit::base_flavour]
    set bounds "5 %, 0.02 decades and 5 %"
    set lines [list "# Device fits" "" \
        "Written by `bin/ervolt device-report` from the fits in `build/devices/PROCESS/FLAVOUR/fit.tcl` and the held-out sweeps beside them. Do not edit it by hand." \
        "" {*}[form_lines $models] \
        "" "## Gates" "" \
        "Scored at the [::ervolt::util::thousands [::ervolt::sweep::point_count heldout]] held-out points of each device ([::ervolt::sweep::describe heldout]), which no fit reads. The Id error is relative where Id exceeds 1 % of the on-current (Vgs = Vds = 0.70 V) and in log10 below it. The bounds are $bounds." \
        "" {*}[gate_lines $rows] "" \
        "## Low drain voltages" "" \
        "Every switching edge ends with its devices at a few millivolts across. The probe scores each fit at [::ervolt::util::thousands [::ervolt::sweep::point_count probe]] points a device ([::ervolt::sweep::describe probe]) against the same bounds, gm/Id against ngspice's AC transconductance. No fit reads these points, though a few of them share a bias with the training grid. A device that misses stands on `signoff/pending` as `$::ervolt::device_report::probe_row`." \
        "" {*}[probe_lines $probes] "" \
        "## Playback" "" \
        "Each fit is written as an ngspice subcircuit per device (`build/devices/PROCESS/FLAVOUR/fit.sp`), a behavioural current source in v and w that carries the fitted drain terminal current from drain to source, so it models the drain current with source and bulk at one potential. It is played back over the held-out grid beside the kit's transistors, the subcircuits and the transistors each in an ngspice session of their own, with the process's cards at its kit temperature and the sweeps' tolerances but an abstol of 1e-18 A. The figures below come from ngspice's currents and AC transconductances of the subcircuits, scored against the transistors' in the same session, and the device gates judge these. The Tcl evaluation of the same fit must agree with ngspice within 1e-5 at every point, for Id and for gm/Id." \
        "" {*}[playback_lines $rows $playbacks] "" \
        "In one more run, each subcircuit and each transistor is placed forward (drain held high) and swapped (source held high), bulk at 0 V, and the current into the node held high is read. The subcircuit's must be the same in both orientations." "" \
        {*}[swap_lines $playbacks] "" \
        "## Terms of the $::ervolt::fit::base_flavour fit" ""]
    foreach polarity {nmos pmos} {
        set device [dict get $base devices $polarity]
        lappend lines "$polarity: cross-validation chose [::ervolt::numerics::least_count [dict get $device curve]] terms,\
            and every lower v degree of each makes [llength [dict get $device terms]]:" "" \
            {*}[term_lines $base $polarity] ""
    }
    lappend lines "## Cross-validation" "" \
        "The weighted mean squared error of the held-out folds over all training rows, for the first terms of each matching pursuit, which stops $::ervolt::fit::patience counts past its least error." \
        "" {*}[curve_lines $base] "" \
        "## Fusion" "" \
        "Each fused device's prior, training points used, its eta and how eta was chosen (5 folds of at least 20 points, or leave-one-out below 100 points):" "" \
        {*}[fusion_lines $models] "" \
        "## Non-channel current" "" \
        "The fit follows the drain terminal current, which holds GIDL and gate current beside the channel current (the model's ids). At the held-out point where that other current is the largest share of the drain current, the table gives that share, and the share of the fitted current that is not channel current (the fit less ids)." \
        "" {*}[non_channel_lines $rows] "" \
        "## Fit time" "" {*}[time_lines $models]
    return [join $lines \n]\n
}

proc ::ervolt::device_report::time_lines {models} {
    set lines [list "| Process | Temperature (C) | Flavour | Method | Seconds |" "|---|---|---|---|---|"]
    dict for {process byFlavour} $models {
        dict for {flavour model} $byFlavour {
            lappend lines "| $process | [dict get $model temp] | $flavour | [dict get $model method] | [dict get $model seconds] |"
        }
    }
    return $lines
}

proc ::ervolt::device_report::command {output} {
    set models [dict create]
    set playbacks [dict create]
    set rows {}
    set probes {}
    foreach process [::ervolt::kit::process_names] {
        foreach flavour [::ervolt::kit::flavour_names] {
            set model [::ervolt::device_model::load $process $flavour]
            dict set models $process $flavour $model
            dict set playbacks $process $flavour [::ervolt::playback::read_result $process $flavour]
            foreach polarity $::ervolt::device_model::polarities {
                lassign [score $model $process $flavour $polarity] sweep score
                lappend rows [list $process $flavour $polarity $model $score $sweep]
                lappend probes [list $process $flavour $polarity [lindex [score $model $process $flavour $polarity probe] 1]]
            }
        }
    }
    ::ervolt::util::write_file $output [report $models $rows $playbacks $probes]
    ::ervolt::util::progress "wrote $output"
    set misses [probe_misses $probes]
    foreach miss $misses {
        ::ervolt::util::progress "low-Vds probe misses: $miss"
    }
    check_probe $misses [file join $::ervolt::root signoff pending]
}

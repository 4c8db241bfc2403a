# Device sweep study

namespace eval ::ervolt::sweep_study {
    # gm references of the terminal current, and the differences among them
    variable references {gm_ac gm_d1 gm_d2 gm_d5}
    variable differences {gm_d1 gm_d2 gm_d5}

    # a reference is chosen when its noise and its strong-inversion
    # disagreement with every difference stay below these, in percent
    variable noise_limit 1.0
    variable agreement_limit 0.1

    # strong inversion: Vgs at least this far past the model's threshold, in V
    variable overdrive 0.2

    # biases of the on-current, in V
    variable on_bias 0.700

    # rows of the table of largest disagreements
    variable listed 5
}

# Return {|vgs| |vds| value} of each point of a sweep, for one column.
proc ::ervolt::sweep_study::points {sweep name} {
    return [lmap vgs [::ervolt::sweep::column $sweep vgs] vds [::ervolt::sweep::column $sweep vds] \
        value [::ervolt::sweep::column $sweep $name] {
            list [expr {abs($vgs)}] [expr {abs($vds)}] $value
        }]
}

# gm/Id of each point for a reference; the channel reference divides by the channel current.
proc ::ervolt::sweep_study::ratios {sweep reference} {
    set current [expr {$reference eq "gm_ids" ? "ids" : "id"}]
    return [lmap point [points $sweep $reference] id [::ervolt::sweep::column $sweep $current] {
        lassign $point vgs vds gm
        if {$id == 0} {
            error "ervolt: zero drain current at Vgs = $vgs V, Vds = $vds V"
        }
        list $vgs $vds [expr {$gm / $id}]
    }]
}

# Group points into rows of equal Vgs, each sorted by Vds.
proc ::ervolt::sweep_study::rows_by_vgs {points} {
    set rows {}
    foreach point [lsort -real -index 1 [lsort -real -index 0 $points]] {
        dict lappend rows [format %.3f [lindex $point 0]] $point
    }
    return $rows
}

# Predict the middle value of five points along Vds from the other four by a cubic.
proc ::ervolt::sweep_study::cubic_middle {xs ys} {
    set x [lindex $xs 2]
    set prediction 0.0
    foreach i {0 1 3 4} {
        set weight 1.0
        foreach j {0 1 3 4} {
            if {$j != $i} {
                set weight [expr {$weight * ($x - [lindex $xs $j]) / ([lindex $xs $i] - [lindex $xs $j])}]
            }
        }
        set prediction [expr {$prediction + $weight * [lindex $ys $i]}]
    }
    return $prediction
}

# Scatter of a reference about a smooth local fit along Vds: each point with
# two neighbours on either side, against the cubic through those four.
proc ::ervolt::sweep_study::noise {sweep reference} {
    set squares 0.0
    set count 0
    set worst {0.0 {} {}}
    dict for {vgs row} [rows_by_vgs [ratios $sweep $reference]] {
        for {set i 2} {$i < [llength $row] - 2} {incr i} {
            set window [lrange $row [expr {$i - 2}] [expr {$i + 2}]]
            set predicted [cubic_middle [lmap point $window {lindex $point 1}] \
                [lmap point $window {lindex $point 2}]]
            set value [lindex $row $i 2]
            set percent [expr {100.0 * abs($value - $predicted) / abs($predicted)}]
            set squares [expr {$squares + $percent ** 2}]
            incr count
            if {$percent > [lindex $worst 0]} {
                set worst [list $percent [lindex $row $i 0] [lindex $row $i 1]]
            }
        }
    }
    if {$count == 0} {
        error "ervolt: no point of the sweep has two neighbours on either side along Vds"
    }
    lassign $worst percent vgs vds
    return [dict create rms [expr {sqrt($squares / $count)}] worst $percent vgs $vgs vds $vds \
        points $count]
}

# Largest disagreement in percent between a reference and each difference,
# over the points in strong inversion.
proc ::ervolt::sweep_study::agreement {sweep reference} {
    variable differences
    variable overdrive
    set others [lsearch -all -inline -not -exact $differences $reference]
    set values [::ervolt::sweep::column $sweep $reference]
    set thresholds [::ervolt::sweep::column $sweep vth]
    set worst {0.0 {} {} {}}
    set count 0
    foreach other $others {
        foreach point [points $sweep $other] value $values threshold $thresholds {
            lassign $point vgs vds compared
            if {$vgs - abs($threshold) < $overdrive} {
                continue
            }
            incr count
            set percent [expr {100.0 * abs($compared - $value) / abs($value)}]
            if {$percent > [lindex $worst 0]} {
                set worst [list $percent $vgs $vds $other]
            }
        }
    }
    if {$count == 0} {
        error "ervolt: no point of the sweep is $overdrive V past the threshold"
    }
    lassign $worst percent vgs vds other
    return [dict create worst $percent vgs $vgs vds $vds other $other \
        points [expr {$count / [llength $others]}]]
}

# Drain current at the on bias, from a training sweep.
proc ::ervolt::sweep_study::on_current {sweep} {
    variable on_bias
    foreach point [points $sweep id] {
        lassign $point vgs vds id
        if {abs($vgs - $on_bias) < 1e-6 && abs($vds - $on_bias) < 1e-6} {
            return [expr {abs($id)}]
        }
    }
    error "ervolt: the sweep has no point at Vgs = Vds = $on_bias V"
}

# Largest shares of GIDL, gate and all non-channel current in the drain
# current at the lowest Vgs of a sweep, each with its Vds.
proc ::ervolt::sweep_study::leakage_shares {sweep} {
    set lowest [tcl::mathfunc::min {*}[lmap vgs [::ervolt::sweep::column $sweep vgs] {expr {abs($vgs)}}]]
    set result [dict create vgs $lowest]
    foreach name {gidl gate other} {
        dict set result $name {0.0 {}}
    }
    foreach point [points $sweep id] ids [::ervolt::sweep::column $sweep ids] \
            igidl [::ervolt::sweep::column $sweep igidl] igd [::ervolt::sweep::column $sweep igd] {
        lassign $point vgs vds id
        if {$vgs - $lowest > 1e-6} {
            continue
        }
        set shares [dict create gidl [expr {abs($igidl / $id)}] gate [expr {abs($igd / $id)}] \
            other [expr {abs(($id - $ids) / $id)}]]
        dict for {name share} $shares {
            if {$share > [lindex [dict get $result $name] 0]} {
                dict set result $name [list $share $vds]
            }
        }
    }
    return $result
}

# The points where the differences stray furthest from the AC reference.
proc ::ervolt::sweep_study::disagreements {sweep} {
    variable differences
    variable listed
    set ac [ratios $sweep gm_ac]
    set columns [lmap name $differences {ratios $sweep $name}]
    set found {}
    for {set i 0} {$i < [llength $ac]} {incr i} {
        lassign [lindex $ac $i] vgs vds reference
        set values [lmap column $columns {lindex $column $i 2}]
        set spread [tcl::mathfunc::max {*}[lmap value $values {expr {100.0 * abs($value / $reference - 1.0)}}]]
        lappend found [list $spread $vgs $vds $reference {*}$values]
    }
    return [lrange [lsort -real -decreasing -index 0 $found] 0 [expr {$listed - 1}]]
}

# Choose the reference whose noise and strong-inversion disagreement stay
# below their limits on every device, the least noisy of those.
proc ::ervolt::sweep_study::choose {studies} {
    variable references
    variable noise_limit
    variable agreement_limit
    set best ""
    foreach reference $references {
        set noisiest 0.0
        set passes 1
        dict for {device study} $studies {
            set noise [dict get $study noise $reference rms]
            set disagreement [dict get $study agreement $reference worst]
            set noisiest [expr {max($noisiest, $noise)}]
            if {$noise >= $noise_limit || $disagreement >= $agreement_limit} {
                set passes 0
            }
        }
        if {$passes && ($best eq "" || $noisiest < [lindex $best 1])} {
            set best [list $reference $noisiest]
        }
    }
    if {$best eq ""} {
        error "ervolt: no gm reference has noise below $noise_limit % and agrees with the\
            differences within $agreement_limit % in strong inversion on every device"
    }
    return [lindex $best 0]
}

# Study one device: on-current, leakage shares, noise and agreement of each reference.
proc ::ervolt::sweep_study::study {training heldout} {
    variable references
    set study [dict create on [on_current $training] leakage [leakage_shares $training] \
        disagreements [disagreements $heldout]]
    foreach reference [concat $references gm_ids] {
        dict set study noise $reference [noise $heldout $reference]
    }
    foreach reference $references {
        dict set study agreement $reference [agreement $heldout $reference]
    }
    return $study
}

proc ::ervolt::sweep_study::percent {value {digits 2}} {
    return [format %.${digits}f $value]
}

proc ::ervolt::sweep_study::bias {vgs vds} {
    return "[format %.2f $vgs], [format %.2f $vds]"
}

# Read the four sweeps of each flavour in each process from its build folder
# and study each device.
proc ::ervolt::sweep_study::study_all {processes flavours} {
    set studies {}
    foreach process $processes {
        foreach flavour $flavours {
            set folder [::ervolt::device_model::folder $process $flavour]
            foreach polarity {nmos pmos} {
                set sweeps [lmap grid {training heldout} {
                    ::ervolt::sweep::read_sweep [::ervolt::sweep::path $folder $polarity $grid]
                }]
                dict set studies "$process $flavour $polarity" [study {*}$sweeps]
                ::ervolt::util::progress "studied the $flavour $polarity sweeps of process $process"
            }
        }
    }
    return $studies
}

proc ::ervolt::sweep_study::current_lines {studies} {
    set lines {
        "| Process | Flavour | Device | Ion (uA) | GIDL share | Gate share | Non-channel share |"
        "|---|---|---|---|---|---|---|"
    }
    dict for {device study} $studies {
        set cells [list {*}$device [format %.2f [expr {[dict get $study on] * 1e6}]]]
        foreach name {gidl gate other} {
            lassign [dict get $study leakage $name] share vds
            if {$share == 0.0} {
                lappend cells "0"
            } else {
                lappend cells "[percent [expr {100.0 * $share}] 1] % at Vds = [format %.2f $vds] V"
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

proc ::ervolt::sweep_study::noise_lines {studies} {
    set lines {
        "| Process | Flavour | Device | Reference | Noise, RMS (%) | Worst scatter (%) at Vgs, Vds (V) | Strong inversion, worst disagreement (%) |"
        "|---|---|---|---|---|---|---|"
    }
    dict for {device study} $studies {
        dict for {reference noise} [dict get $study noise] {
            set agreement "-"
            if {[dict exists $study agreement $reference]} {
                set entry [dict get $study agreement $reference]
                set agreement "[percent [dict get $entry worst] 4] ([dict get $entry other])"
            }
            lappend lines "| [join $device { | }] | $reference | [percent [dict get $noise rms] 3] |\
                [percent [dict get $noise worst]] at [bias [dict get $noise vgs] [dict get $noise vds]] |\
                $agreement |"
        }
    }
    return $lines
}

proc ::ervolt::sweep_study::disagreement_lines {studies} {
    set lines {
        "| Process | Flavour | Device | Vgs, Vds (V) | gm_ac/Id (1/V) | gm_d1/Id | gm_d2/Id | gm_d5/Id | Largest difference from gm_ac (%) |"
        "|---|---|---|---|---|---|---|---|---|"
    }
    dict for {device study} $studies {
        foreach entry [lrange [dict get $study disagreements] 0 2] {
            set values [lmap value [lrange $entry 3 end] {format %.2f [expr {abs($value)}]}]
            lappend lines "| [join $device { | }] | [bias {*}[lrange $entry 1 2]] | [join $values { | }] |\
                [percent [lindex $entry 0] 1] |"
        }
    }
    return $lines
}

proc ::ervolt::sweep_study::choice_lines {studies chosen} {
    variable references
    variable noise_limit
    variable agreement_limit
    set lines {}
    foreach reference $references {
        set noise [tcl::mathfunc::max {*}[lmap study [dict values $studies] {dict get $study noise $reference rms}]]
        set agreement [tcl::mathfunc::max {*}[lmap study [dict values $studies] {
            dict get $study agreement $reference worst}]]
        set verdict [expr {$reference eq $chosen ? "chosen" : "not chosen"}]
        lappend lines "| $reference | [percent $noise 3] | [percent $agreement 4] | $verdict |"
    }
    return [concat [list \
        "| Reference | Largest RMS noise (%), limit $noise_limit | Largest disagreement in strong inversion (%), limit $agreement_limit | Choice |" \
        "|---|---|---|---|"] $lines]
}

proc ::ervolt::sweep_study::temperature_text {} {
    return [join [lmap process [::ervolt::kit::process_names] {
        string cat "$process at [::ervolt::kit::process_temp $process] C"}] {, }]
}

proc ::ervolt::sweep_study::report {studies chosen source} {
    variable overdrive
    variable on_bias
    set lines [list "# Device sweeps" "" \
        "Written by `bin/ervolt sweep-report` from the sweeps in `$source`. Do not edit it by hand." \
        "" \
        "Each flavour's n and p devices in each process (one fin, the channel length drawn in the kit's cells, source and bulk grounded) were swept in one ngspice session with the process's cards at its kit temperature ([temperature_text]), with abstol 1e-16 A, reltol 1e-6 and gmin 1e-15 S. The training grid takes [::ervolt::sweep::describe training], and the held-out grid [::ervolt::sweep::describe heldout]. Voltages and currents below are magnitudes." \
        "" "## On-current and leakage" "" \
        "Ion is the drain current at Vgs = Vds = $on_bias V. The shares are the largest, over Vds, of each current in the drain terminal current at Vgs = 0 V: GIDL (the model's igidl), gate tunnelling at the drain (igd), and all current that is not the channel current (drain current less ids)." \
        "" {*}[current_lines $studies] "" \
        "## gm references" "" \
        "Every held-out point carries four references for the transconductance of the drain terminal current: a low-frequency AC analysis (gm_ac, the real part of the drain current at 1 Hz per volt of gate) and central differences over +-1, +-2 and +-5 mV (gm_d1, gm_d2, gm_d5) from the same sweeps with the gate grid shifted by those voltages. gm_ids is the model's own gm of its channel current over ids, which is not the terminal current and is listed only to compare the noise." \
        "" \
        "The noise of a reference is its scatter in gm/Id about a cubic through its four neighbours along Vds (two either side), as an RMS over every held-out point that has those neighbours. The worst scatter is listed with its bias. Part of that scatter is true curvature, where GIDL sets in at the lowest Vgs. Strong inversion is Vgs at least $overdrive V past the model's threshold, where the worst disagreement with the other differences is listed." \
        "" {*}[noise_lines $studies] "" \
        "## Largest disagreements" "" \
        "The three points of each device where a difference strays furthest from gm_ac:" "" \
        {*}[disagreement_lines $studies] "" \
        "## Choice" "" \
        "A reference is chosen when its RMS noise is below the limit on every device and it agrees with the differences in strong inversion within the limit; of those, the least noisy is taken. The device fits score gm/Id against the chosen reference, always on the drain terminal current." \
        "" {*}[choice_lines $studies $chosen] ""]
    return [join $lines \n]
}

# Study the sweeps of every flavour, write the report and the chosen reference.
proc ::ervolt::sweep_study::command {output} {
    set folder [::ervolt::util::build_dir devices]
    set studies [study_all [::ervolt::kit::process_names] [::ervolt::kit::flavour_names]]
    set chosen [choose $studies]
    ::ervolt::util::write_file $output [report $studies $chosen build/devices/]
    ::ervolt::util::write_file [file join $folder gm_reference] $chosen\n
    ::ervolt::util::progress "wrote $output; the gm reference is $chosen"
}

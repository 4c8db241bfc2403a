# Flavour order against the fitted drive strengths

namespace eval ::ervolt::flavour_order {
    # drive strengths are taken at the kit's nominal supply
    variable supply 0.70

    # the fitted drive strength must equal the sweep's within this share
    variable agreement 0.01

    # the device that drives each table's output edge
    variable devices {
        cell_rise pmos rise_transition pmos
        cell_fall nmos fall_transition nmos
    }
}

# Drive strengths

# I_eff = (Id(V, V) + Id(V, V/2)) / 2 of a fitted device, in magnitudes.
proc ::ervolt::flavour_order::drive {model polarity supply} {
    set full [lindex [::ervolt::fit::sample_current $model $polarity $supply $supply] 0]
    set half [lindex [::ervolt::fit::sample_current $model $polarity $supply [expr {$supply / 2.0}]] 0]
    return [expr {($full + $half) / 2.0}]
}

# The same I_eff from a sweep's own currents, Id(V, V/2) taken linearly
# between the two drain voltages of the sweep that enclose V/2.
proc ::ervolt::flavour_order::sweep_drive {sweep supply} {
    set half [expr {$supply / 2.0}]
    set row {}
    foreach vgs [::ervolt::sweep::column $sweep vgs] vds [::ervolt::sweep::column $sweep vds] \
            id [::ervolt::sweep::column $sweep id] {
        if {abs(abs($vgs) - $supply) < 1e-6} {
            lappend row [list [expr {abs($vds)}] [expr {abs($id)}]]
        }
    }
    set row [lsort -real -index 0 $row]
    set full ""
    set below ""
    set above ""
    foreach point $row {
        lassign $point vds id
        if {abs($vds - $supply) < 1e-6} {
            set full $id
        }
        if {$vds <= $half + 1e-9} {
            set below $point
        } elseif {$above eq ""} {
            set above $point
        }
    }
    if {$full eq "" || $below eq "" || $above eq ""} {
        error "ervolt: flavour order: the [dict get $sweep polarity] sweep of [dict get $sweep flavour] has no points at\
            Vgs $supply V enclosing Vds $half V and at Vds $supply V"
    }
    lassign $below low low_id
    lassign $above high high_id
    set middle [expr {$low_id + ($high_id - $low_id) * ($half - $low) / ($high - $low)}]
    return [expr {($full + $middle) / 2.0}]
}

# The drive strength of each flavour and device from its fit in a process,
# checked against its training sweep: {flavour {nmos {fit sweep} pmos {fit sweep}}}.
proc ::ervolt::flavour_order::strengths {flavours process} {
    variable supply
    set result [dict create]
    foreach flavour $flavours {
        set model [::ervolt::device_model::load $process $flavour]
        foreach polarity $::ervolt::device_model::polarities {
            set fitted [drive $model $polarity $supply]
            set swept [sweep_drive [::ervolt::sweep::read_sweep [::ervolt::sweep::path \
                [::ervolt::device_model::folder $process $flavour] $polarity training]] $supply]
            check_agreement $flavour $polarity $fitted $swept
            dict set result $flavour $polarity [list $fitted $swept]
        }
    }
    return $result
}

proc ::ervolt::flavour_order::check_agreement {flavour polarity fitted swept} {
    variable agreement
    if {abs($fitted / $swept - 1.0) > $agreement} {
        error "ervolt: flavour order: the fitted drive strength of $flavour $polarity, [format %.4g $fitted] A,\
            is [format %.2f [expr {100.0 * ($fitted / $swept - 1.0)}]] % from its sweep's [format %.4g $swept] A\
            (bound [format %g [expr {100.0 * $agreement}]] %)"
    }
}

# Order

# The flavours in order of falling fitted drive strength of one device.
proc ::ervolt::flavour_order::ranking {strengths polarity} {
    set pairs [lmap flavour [dict keys $strengths] {
        list $flavour [lindex [dict get $strengths $flavour $polarity] 0]
    }]
    return [lmap pair [lsort -real -decreasing -index 1 $pairs] {lindex $pair 0}]
}

# Index every entry by cell, arc, table and its slew and load values.
proc ::ervolt::flavour_order::index_entries {entries grids} {
    set result [dict create]
    foreach entry $entries {
        set grid [dict get $grids [dict get $entry full] [dict get $entry output] [dict get $entry related]]
        set slew [lindex [dict get $grid index_1] [dict get $entry row]]
        set load [lindex [dict get $grid index_2] [dict get $entry column]]
        set key [list [dict get $entry cell] [dict get $entry arc] [dict get $entry table] $slew $load]
        dict set result $key [dict get $entry flavour] [list [dict get $entry kit] [dict get $entry own]]
    }
    return $result
}

# Entries where a stronger flavour's shipped value is larger than a weaker
# one's, for the cells that the set holds in every flavour.
proc ::ervolt::flavour_order::compare {entries grids strengths cells} {
    variable devices
    set flavours [dict keys $strengths]
    set indexed [index_entries $entries $grids]
    set findings {}
    set compared 0
    set own_contradictions 0
    dict for {key values} $indexed {
        lassign $key cell arc table slew load
        if {$cell ni $cells} {
            continue
        }
        foreach flavour $flavours {
            if {![dict exists $values $flavour]} {
                error "ervolt: flavour order: $cell $arc $table at $slew ps and $load fF has no $flavour entry"
            }
        }
        set polarity [dict get $devices $table]
        set order [ranking $strengths $polarity]
        for {set i 0} {$i < [llength $order]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $order]} {incr j} {
                set strong [lindex $order $i]
                set weak [lindex $order $j]
                lassign [dict get $values $strong] strong_kit strong_own
                lassign [dict get $values $weak] weak_kit weak_own
                incr compared
                set own_against [expr {$strong_own > $weak_own}]
                incr own_contradictions $own_against
                if {$strong_kit > $weak_kit} {
                    set ratio [expr {[lindex [dict get $strengths $strong $polarity] 0] \
                        / [lindex [dict get $strengths $weak $polarity] 0]}]
                    lappend findings [dict create cell $cell arc $arc table $table slew $slew load $load \
                        strong $strong weak $weak strong_kit $strong_kit weak_kit $weak_kit \
                        strong_own $strong_own weak_own $weak_own ratio $ratio own_against $own_against]
                }
            }
        }
    }
    return [dict create findings $findings compared $compared own_contradictions $own_contradictions]
}

# The cells that the set holds in every flavour.
proc ::ervolt::flavour_order::common_cells {set} {
    set flavours_of [dict create]
    foreach member [::ervolt::kit::set_members $set] {
        lassign $member cell flavour
        dict lappend flavours_of $cell $flavour
    }
    set cells {}
    dict for {cell flavours} $flavours_of {
        if {[llength $flavours] == [llength [::ervolt::kit::flavour_names]]} {
            lappend cells $cell
        }
    }
    return $cells
}

# Report

proc ::ervolt::flavour_order::strength_lines {strengths} {
    set lines [list "| Flavour | nmos I_eff, fit (uA) | nmos, sweep (uA) | pmos I_eff, fit (uA) | pmos, sweep (uA) |" \
        "|---|---|---|---|---|"]
    dict for {flavour devices} $strengths {
        set cells [list $flavour]
        foreach polarity {nmos pmos} {
            foreach value [dict get $devices $polarity] {
                lappend cells [format %.3f [expr {$value * 1e6}]]
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    return $lines
}

# Findings counted by flavour pair and table, split into those that Ervolt's
# own tables share and those that they do not.
proc ::ervolt::flavour_order::count_lines {result} {
    set counts [dict create]
    foreach finding [dict get $result findings] {
        set key [list "[dict get $finding strong] over [dict get $finding weak]" [dict get $finding table]]
        dict update counts $key entry {
            if {![info exists entry]} {
                set entry {0 0}
            }
            lset entry [dict get $finding own_against] [expr {[lindex $entry [dict get $finding own_against]] + 1}]
        }
    }
    set lines [list "| Stronger over weaker | Table | Kit only | Kit and Ervolt |" "|---|---|---|---|"]
    dict for {key entry} $counts {
        lappend lines "| [lindex $key 0] | [lindex $key 1] | [lindex $entry 0] | [lindex $entry 1] |"
    }
    return $lines
}

# The largest findings that Ervolt's own tables do not share, by the shipped difference.
proc ::ervolt::flavour_order::largest_lines {result limit} {
    set ranked [lsort -real -decreasing -index 0 [lmap finding [dict get $result findings] {
        if {[dict get $finding own_against]} {
            continue
        }
        list [expr {[dict get $finding strong_kit] - [dict get $finding weak_kit]}] $finding
    }]]
    set lines [list "| Cell | Arc | Table | Slew (ps) | Load (fF) | Stronger, shipped (ps) | Weaker, shipped (ps) | Ervolt, stronger and weaker (ps) | Drive ratio |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach pair [lrange $ranked 0 [expr {$limit - 1}]] {
        set finding [lindex $pair 1]
        dict with finding {
            lappend lines "| $cell | $arc | $table | $slew | $load | $strong $strong_kit | $weak $weak_kit |\
                [format %.2f $strong_own], [format %.2f $weak_own] | [format %.3f $ratio] |"
        }
    }
    return $lines
}

proc ::ervolt::flavour_order::section {strengths result cells} {
    variable supply
    set findings [dict get $result findings]
    set shared [llength [lsearch -all -exact [lmap finding $findings {dict get $finding own_against}] 1]]
    set lines [list "## Flavour order" "" \
        "Each flavour's drive strength is I_eff = (Id(V, V) + Id(V, V/2)) / 2 at V = $supply V, from its device fit, the n device for falling outputs and the p device for rising ones. The sweep's own value, with Id(V, V/2) taken linearly between the two drain voltages that enclose V/2, must agree within 1 %." \
        "" {*}[strength_lines $strengths] "" \
        "At every entry of the cells held in every flavour ([join $cells {, }]), the shipped value of a stronger flavour must not exceed that of a weaker one. [dict get $result compared] flavour pairs of entries were compared, and [llength $findings] contradict the drive strengths in the shipped tables. Ervolt's own tables contradict them at [dict get $result own_contradictions] pairs, and at $shared of the shipped findings, which are therefore physical rather than the kit's." \
        ""]
    if {[llength $findings]} {
        lappend lines {*}[count_lines $result] "" \
            "The largest that Ervolt's tables do not share, by the shipped difference:" "" \
            {*}[largest_lines $result 10]
    }
    return $lines
}

proc ::ervolt::flavour_order::write_list {result path} {
    set lines [list "cell,arc,table,slew_ps,load_ff,stronger,weaker,stronger_kit_ps,weaker_kit_ps,stronger_own_ps,weaker_own_ps,drive_ratio,ervolt_same_order"]
    foreach finding [dict get $result findings] {
        dict with finding {
            lappend lines [join [list $cell $arc $table $slew $load $strong $weak $strong_kit $weak_kit \
                $strong_own $weak_own [format %.4f $ratio] $own_against] ,]
        }
    }
    ::ervolt::util::write_file $path [join $lines \n]\n
}

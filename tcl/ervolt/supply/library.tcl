# Libraries at any supply
#
# A library between two direct supplies is written with no new run, on the one
# index that every direct supply shares: each delay and transition entry
# linear in its edge's tau, capacitance linear in the supply, leakage linear in
# its logarithm, and internal energy linear in energy / V^2.

namespace eval ::ervolt::supply_library {
    # a supply within this of a direct one is that supply
    variable same_supply 1e-9
    variable timing_tables {cell_rise rise_transition cell_fall fall_transition}
    variable energy_tables {rise_energy fall_energy rise_internal fall_internal}
}

# The direct corners that enclose a supply, as a list of one or two
# {corner vdd} pairs, highest first; one where the supply is direct.
proc ::ervolt::supply_library::neighbours {vdd} {
    variable same_supply
    if {![::ervolt::util::is_number $vdd]} {
        error "ervolt: supply '$vdd' is not a number"
    }
    set corners [::ervolt::scaling::direct_corners]
    foreach pair $corners {
        if {abs($vdd - [lindex $pair 1]) < $same_supply} {
            return [list $pair]
        }
    }
    foreach high [lrange $corners 0 end-1] low [lrange $corners 1 end] {
        if {$vdd < [lindex $high 1] && $vdd > [lindex $low 1]} {
            return [list $high $low]
        }
    }
    error "ervolt: supply $vdd V lies outside the characterised range,\
        [lindex $corners end 1] to [lindex $corners 0 1] V"
}

# The name of a supply's corner: the kit's, or tt and the supply with p for
# its point (0.66 V is tt0p66).
proc ::ervolt::supply_library::corner_name {vdd} {
    foreach name [::ervolt::kit::corner_names] {
        if {abs([::ervolt::kit::corner $name vdd] - $vdd) < $::ervolt::supply_library::same_supply} {
            return $name
        }
    }
    return tt[string map {. p} [::ervolt::writer::number $vdd]]
}

# Weights of the high and low supply's values at vdd, for a quantity that is
# linear in x, where x is given at the high supply, the low one and vdd.
proc ::ervolt::supply_library::weight {x_high x_low x} {
    if {$x_high == $x_low} {
        error "ervolt: two supplies with one interpolation variable ($x_high) define no line"
    }
    return [expr {double($x - $x_low) / ($x_high - $x_low)}]
}

proc ::ervolt::supply_library::blend {high low weight} {
    return [expr {$low + $weight * ($high - $low)}]
}

# A table at vdd from the same table at the two supplies, entry by entry.
proc ::ervolt::supply_library::blend_table {high low weight where} {
    foreach axis {index_1 index_2} {
        if {[dict get $high $axis] != [dict get $low $axis]} {
            error "ervolt: $where has another $axis at the two supplies; every direct supply\
                must use one index"
        }
    }
    set values [lmap row_high [dict get $high values] row_low [dict get $low values] {
        if {[llength $row_high] != [llength $row_low]} {
            error "ervolt: $where has rows of other lengths at the two supplies"
        }
        lmap value_high $row_high value_low $row_low {blend $value_high $value_low $weight}
    }]
    return [dict replace $high values $values]
}

# Energy tables scale as energy / V^2, linear in V.
proc ::ervolt::supply_library::blend_energy {high low v_high v_low vdd where} {
    set weight [weight $v_high $v_low $vdd]
    set scaled_high [dict replace $high values [lmap row [dict get $high values] {
        lmap value $row {expr {$value / ($v_high * $v_high)}}}]]
    set scaled_low [dict replace $low values [lmap row [dict get $low values] {
        lmap value $row {expr {$value / ($v_low * $v_low)}}}]]
    set table [blend_table $scaled_high $scaled_low $weight $where]
    return [dict replace $table values [lmap row [dict get $table values] {
        lmap value $row {expr {$value * $vdd * $vdd}}}]]
}

# The tables of a timing group or side state at vdd: timing tables by tau of
# their edge's device, energy tables by energy / V^2.
proc ::ervolt::supply_library::blend_tables {high low weights v_high v_low vdd where} {
    variable timing_tables
    variable energy_tables
    set result {}
    dict for {name table} $high {
        if {![dict exists $low $name]} {
            error "ervolt: $where has a $name table at one supply only"
        }
        if {$name in $timing_tables} {
            set weight [dict get $weights [::ervolt::scaling::polarity_of $name]]
            dict set result $name [blend_table $table [dict get $low $name] $weight "$where $name"]
        } elseif {$name in $energy_tables} {
            dict set result $name [blend_energy $table [dict get $low $name] $v_high $v_low $vdd "$where $name"]
        } else {
            error "ervolt: $where has a table $name that no rule interpolates"
        }
    }
    return $result
}

# Leakage power is linear in its logarithm.
proc ::ervolt::supply_library::blend_leakage {high low weight where} {
    if {$high <= 0 || $low <= 0} {
        error "ervolt: $where leakage of [format %.4g $high] W and [format %.4g $low] W cannot be\
            interpolated in its logarithm"
    }
    return [expr {exp([blend [expr {log($high)}] [expr {log($low)}] $weight])}]
}

proc ::ervolt::supply_library::group_label {group} {
    if {[dict get $group when] eq ""} {
        return "[dict get $group sense] group"
    }
    return "group when [dict get $group when]"
}

# A characterised cell at vdd from its data at the two enclosing supplies.
# taus holds {high low at} per device, each {nmos tau pmos tau}.
proc ::ervolt::supply_library::blend_cell {high low v_high v_low vdd taus corner} {
    set full [dict get $high cell]
    set weights [dict create]
    foreach polarity {nmos pmos} {
        dict set weights $polarity [weight [dict get $taus high $polarity] [dict get $taus low $polarity] \
            [dict get $taus at $polarity]]
    }
    set linear [weight $v_high $v_low $vdd]

    # timing groups and side states, arc by arc
    set arcs_high [dict get $high arcs]
    set arcs_low [dict get $low arcs]
    if {[llength $arcs_high] != [llength $arcs_low]} {
        error "ervolt: $full has [llength $arcs_high] arcs at $v_high V and [llength $arcs_low] at $v_low V"
    }
    set arcs [lmap arc $arcs_high other $arcs_low {
        set where "$full [dict get $arc input] -> [dict get $arc output]"
        if {[dict get $arc input] ne [dict get $other input] || [dict get $arc output] ne [dict get $other output]} {
            error "ervolt: $where is not the same arc at $v_low V"
        }
        dict set arc groups [lmap group [dict get $arc groups] group_low [dict get $other groups] {
            dict replace $group tables [blend_tables [dict get $group tables] [dict get $group_low tables] \
                $weights $v_high $v_low $vdd "$where [group_label $group]"]
        }]
        dict set arc states [lmap state [dict get $arc states] state_low [dict get $other states] {
            dict replace $state tables [blend_tables [dict get $state tables] [dict get $state_low tables] \
                $weights $v_high $v_low $vdd "$where side state [dict get $state when]"]
        }]
        set arc
    }]

    # pins: capacitance linear in the supply; limits are the index's
    set pins [dict get $high pins]
    dict for {pin info} $pins {
        foreach key {rise_capacitance fall_capacitance} {
            if {[dict exists $info $key]} {
                dict set pins $pin $key [blend [dict get $info $key] [dict get $low pins $pin $key] $linear]
            }
        }
    }

    set leakage [lmap state [dict get $high leakage] state_low [dict get $low leakage] {
        if {[dict get $state inputs] ne [dict get $state_low inputs]} {
            error "ervolt: $full leakage states differ between $v_high V and $v_low V"
        }
        dict replace $state power [blend_leakage [dict get $state power] [dict get $state_low power] \
            $linear "$full [dict get $state when]"]
    }]
    return [dict replace $high corner $corner vdd $vdd arcs $arcs pins $pins leakage $leakage \
        points 0 transients 0]
}

# tau of each device of a flavour at the given supplies, from its fit in a process.
proc ::ervolt::supply_library::device_taus {flavour process supplies} {
    set model [::ervolt::device_model::load $process $flavour]
    set result {}
    foreach name [dict keys $supplies] {
        foreach polarity {nmos pmos} {
            dict set result $name $polarity [::ervolt::scaling::tau $model $polarity [dict get $supplies $name]]
        }
    }
    return $result
}

# Write a flavour's library of a set at any supply in the characterised range.
proc ::ervolt::supply_library::write {vdd flavour set {output ""}} {
    ::ervolt::kit::flavour $flavour
    set pairs [neighbours $vdd]
    set corner [corner_name $vdd]
    set name ervolt_${flavour}_$corner
    if {$output eq ""} {
        set output [::ervolt::util::build_dir lib $set $corner $name.lib]
    }
    set corners [lmap pair $pairs {lindex $pair 0}]
    set cells [::ervolt::assemble::kept_cells $flavour [lsort -unique [concat $corners $corner]] $set]
    set datas {}
    foreach cell $cells {
        set versions [lmap pair $pairs {
            set path [::ervolt::util::build_dir cells [lindex $pair 0] $flavour $cell.tcl]
            if {![file exists $path]} {
                error "ervolt: $cell $flavour is not built at [lindex $pair 0] (run: make SET=$set)"
            }
            ::ervolt::assemble::cell_data $flavour [lindex $pair 0] $cell
        }]
        if {[llength $pairs] == 1} {
            lappend datas [lindex $versions 0]
            continue
        }
        lassign $pairs high low
        set taus [device_taus $flavour [::ervolt::kit::corner [lindex $high 0] process] [dict create high [lindex $high 1] low [lindex $low 1] at $vdd]]
        lappend datas [blend_cell {*}$versions [lindex $high 1] [lindex $low 1] $vdd $taus $corner]
    }
    set source [expr {[llength $pairs] == 1 ? "from its own\n   ngspice runs at [lindex $pairs 0 0]."
        : "with no run of its own, from its\n   ngspice runs at [join $corners { and }], each delay and\
            transition linear in tau of the fitted devices."}]
    set text [::ervolt::assemble::text $name $datas [lmap data $datas {::ervolt::writer::cell $data}] \
        $vdd [::ervolt::kit::corner [lindex $pairs 0 0] temp] "bin/ervolt library -vdd $vdd\
        -flavour $flavour -set $set" $source]
    ::ervolt::util::write_file $output $text
    ::ervolt::util::progress "wrote $output ([llength $datas] cells at $vdd V)"
    return $output
}

# bin/ervolt library -vdd V -flavour F -set S ?-output PATH?
proc ::ervolt::supply_library::command {args} {
    set options [dict create -vdd "" -flavour "" -set "" -output ""]
    if {[llength $args] % 2} {
        error "ervolt: library takes -vdd V -flavour F -set S ?-output PATH?"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "ervolt: library: unknown option $key (known: [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    foreach key {-vdd -flavour -set} {
        if {[dict get $options $key] eq ""} {
            error "ervolt: library needs $key"
        }
    }
    write [dict get $options -vdd] [dict get $options -flavour] [dict get $options -set] \
        [dict get $options -output]
}

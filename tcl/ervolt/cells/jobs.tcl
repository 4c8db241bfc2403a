# Cell jobs

namespace eval ::ervolt::jobs {}

proc ::ervolt::jobs::folder {cell flavour corner} {
    return [::ervolt::util::build_dir cells $corner $flavour $cell]
}

proc ::ervolt::jobs::state_file {plan key} {
    return [file join [dict get $plan folder] $key.tcl]
}

# Read a dict that a job wrote, failing on a missing, garbled or foreign file.
proc ::ervolt::jobs::read_data {path keys} {
    set data [::ervolt::util::read_file $path]
    if {[catch {dict size $data}]} {
        error "ervolt: $path is not a job result"
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "ervolt: $path is not a job result (no $key)"
        }
    }
    return $data
}

# Sort the netlist ports into inputs and outputs by the shipped pins.
proc ::ervolt::jobs::pins_of {full ports info} {
    set inputs {}
    set outputs {}
    set functions {}
    foreach port $ports {
        if {$port in {VDD VSS}} {
            continue
        }
        if {![dict exists $info pins $port]} {
            error "ervolt: $full: netlist port $port is not a pin of the shipped Liberty"
        }
        set pin [dict get $info pins $port]
        switch -- [dict get $pin direction] {
            input {lappend inputs $port}
            output {
                lappend outputs $port
                dict set functions $port [dict get $pin function]
            }
            default {
                error "ervolt: $full: pin $port is [dict get $pin direction], which is not built yet"
            }
        }
    }
    if {[llength $inputs] + [llength $outputs] != [dict size [dict get $info pins]]} {
        error "ervolt: $full: the shipped Liberty has pins that the netlist lacks"
    }
    return [list $inputs $outputs $functions]
}

# Scale factors of the shipped units; the decks take slews in ps and loads in fF.
proc ::ervolt::jobs::units_of {header shipped} {
    set scale ::ervolt::writer::unit_scale
    set units [dict create \
        time [$scale [dict get $header time_unit]] \
        capacitance [$scale [join [dict get $header capacitive_load_unit]]] \
        leakage [$scale [dict get $header leakage_power_unit]] \
        voltage [$scale [dict get $header voltage_unit]]]
    dict set units energy [expr {[dict get $units capacitance] * [dict get $units voltage] ** 2}]
    if {[dict get $units time] != 1e-12 || [dict get $units capacitance] != 1e-15} {
        error "ervolt: $shipped: time and load units other than 1ps and 1ff are not built yet"
    }
    return $units
}

# Deck settings shared by every arc of a cell, from the corner and the shipped header.
proc ::ervolt::jobs::base_spec {full corner netlist ports inputs header shipped} {
    set conditions [::ervolt::kit::corner $corner]
    foreach name {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        if {[dict get $header ${name}_rise] != [dict get $header ${name}_fall]} {
            error "ervolt: $shipped: $name differs between rise and fall, which is not built yet"
        }
    }
    return [dict create cell $full corner $corner vdd [dict get $conditions vdd] \
        temp [dict get $conditions temp] \
        models [::ervolt::kit::model_file [dict get $conditions process]] \
        netlist [file normalize $netlist] ports $ports inputs $inputs \
        tstart $::ervolt::characterise::tstart \
        input_pct_rise [dict get $header input_threshold_pct_rise] \
        input_pct_fall [dict get $header input_threshold_pct_fall] \
        output_pct [dict get $header output_threshold_pct_rise] \
        lower_pct [dict get $header slew_lower_threshold_pct_rise] \
        upper_pct [dict get $header slew_upper_threshold_pct_rise] \
        derate [dict get $header slew_derate_from_library]]
}

# The spec of every side state of one arc, keyed as its job is named.
proc ::ervolt::jobs::state_specs {base arc outputs functions} {
    set full [dict get $base cell]
    set corner [dict get $base corner]
    set pin [dict get $arc input]
    set output [dict get $arc output]
    set specs {}
    foreach state [dict get $arc states] index [lsearch -all [dict get $arc states] *] {
        set side [dict get $state side]
        set start [dict merge $side [dict create $pin 0]]
        set nodeset {}
        set other_after {}
        foreach name $outputs {
            set tree [::ervolt::arcs::parse [dict get $functions $name]]
            dict set nodeset [string tolower $name] [::ervolt::arcs::evaluate $tree $start]
            if {$name ne $output} {
                dict set other_after $name \
                    [::ervolt::arcs::evaluate $tree [dict merge $side [dict create $pin 1]]]
            }
        }
        set positive [expr {[dict get $state sense] eq "positive_unate"}]
        dict set specs ${pin}_$output.s$index [dict merge $base [dict create \
            largest_load [::tcl::mathfunc::max {*}[dict get $arc loads]] \
            label "$full $pin->$output state $index at $corner" arc ${pin}_$output \
            pin $pin output $output side $side \
            other_after $other_after \
            nodeset $nodeset input_start 0 output_start [expr {!$positive}] \
            run_folder [::ervolt::util::build_dir runs $corner $full ${pin}_$output s$index]]]
    }
    return $specs
}

# Plan one cell in one flavour at one direct corner: its pins, units, grid
# and the spec of every arc and side state. The netlist defaults to the
# prepared one under build/.
proc ::ervolt::jobs::plan {cell flavour corner {netlist ""}} {
    set full [::ervolt::kit::cell_name $cell $flavour]
    set conditions [::ervolt::kit::corner $corner]
    if {[dict get $conditions method] ne "direct"} {
        error "ervolt: corner $corner is written by supply interpolation, not by direct runs"
    }
    if {$netlist eq ""} {
        set netlist [::ervolt::util::build_dir netlists $flavour $cell.sp]
    }
    if {![file readable $netlist]} {
        error "ervolt: prepared netlist $netlist is missing (run: bin/ervolt prepare $cell $flavour)"
    }

    # read the shipped cell for its pins, functions and grid
    set shipped [::ervolt::kit::liberty_file $cell $flavour]
    set header [::ervolt::liberty::header $shipped]
    set info [::ervolt::liberty::cell $shipped $full]
    set grid [::ervolt::liberty::cell_grid $info]
    set ports [::ervolt::netlist::ports $flavour $cell]
    lassign [pins_of $full $ports $info] inputs outputs functions
    set base [base_spec $full $corner $netlist $ports $inputs $header $shipped]

    # every arc and side state over its index, the shipped one with the
    # points that the grid study added
    set grids [::ervolt::grids::read $cell $flavour]
    set arcs {}
    foreach arc [::ervolt::arcs::enumerate $inputs $outputs $functions] {
        set output [dict get $arc output]
        set pin [dict get $arc input]
        if {![dict exists $grid $output $pin]} {
            error "ervolt: $full: the shipped Liberty has no tables for $pin -> $output"
        }
        set arc [dict merge $arc [::ervolt::grids::index_of $grids $cell $flavour $output $pin \
            [dict get $grid $output $pin]]]
        lappend arcs [dict merge $arc [dict create specs [state_specs $base $arc $outputs $functions]]]
    }

    # name the shipped templates of the shipped grid; a table that gained
    # points gives its own index
    set units [units_of $header $shipped]
    set first [lindex [dict values [lindex [dict values $grid] 0]] 0]
    set rows [llength [dict get $first index_1]]
    set columns [llength [dict get $first index_2]]
    dict set units delay_template [::ervolt::characterise::template_for \
        [dict get $header lu_table_template] input_net_transition total_output_net_capacitance \
        $rows $columns]
    dict set units power_template [::ervolt::characterise::template_for \
        [dict get $header power_lut_template] input_transition_time total_output_net_capacitance \
        $rows $columns]

    return [dict create cell $full short $cell flavour $flavour corner $corner \
        vdd [dict get $conditions vdd] temp [dict get $conditions temp] \
        folder [folder $cell $flavour $corner] shipped $shipped units $units \
        area [::ervolt::lef::cell_area [::ervolt::kit::lef_file $flavour] $full] \
        inputs $inputs outputs $outputs functions $functions base $base arcs $arcs]
}

proc ::ervolt::jobs::state_keys {plan} {
    set keys {}
    foreach arc [dict get $plan arcs] {
        lappend keys {*}[dict keys [dict get $arc specs]]
    }
    return $keys
}

# Make rules of one cell: the leakage job, a job for each side state and its
# grid-study centres, and the fragment after them. Each job depends on its own
# spec file, which the plan rewrites only when the job's content changes, so a
# new index reruns only the side states of its arc.
proc ::ervolt::jobs::rules {plan} {
    lassign [list [dict get $plan short] [dict get $plan flavour] [dict get $plan corner]] \
        cell flavour corner
    set relative [file join build cells $corner $flavour $cell]
    set inputs "build/netlists/$flavour/$cell.sp \$(RUN_SOURCES)"
    set lines [list "# $cell $flavour $corner jobs, written by bin/ervolt plan"]
    lappend lines "$relative/leakage.spec.tcl: $relative/plan.tcl ;" \
        "$relative/leakage.tcl: $relative/leakage.spec.tcl $inputs" \
        "\t\$(ERVOLT) leakage $cell $flavour $corner"
    set results {}
    set centres {}
    foreach key [state_keys $plan] {
        lassign [split $key .] arc state
        lappend results $relative/$key.tcl
        lappend centres $relative/$key.centres.tcl
        lappend lines "$relative/$key.spec.tcl: $relative/plan.tcl ;" \
            "$relative/$key.tcl: $relative/$key.spec.tcl $inputs" \
            "\t\$(ERVOLT) state $cell $flavour $corner $arc $state" \
            "$relative/$key.centres.tcl: $relative/$key.spec.tcl $inputs" \
            "\t\$(ERVOLT) centres $cell $flavour $corner $arc $state" \
            "STEP_CHECKS += $relative/$key.step.tcl" \
            "$relative/$key.step.tcl: $relative/$key.spec.tcl $relative/leakage.tcl tcl/ervolt/cells/step_check.tcl" \
            "\t\$(ERVOLT) step-check $cell $flavour $corner $arc $state"
    }
    lappend lines "build/cells/$corner/$flavour/$cell.lib: $relative/plan.tcl\
        $relative/leakage.tcl [join $results] tcl/ervolt/cells/fragment.tcl tcl/ervolt/cells/writer.tcl" \
        "\t\$(ERVOLT) finish $cell $flavour $corner"
    set check build/grid-study/$corner/$flavour/$cell.tcl
    lappend lines "GRID_CHECKS_$corner += $check" \
        "$check: $relative/plan.tcl [join $results] [join $centres] \$(STUDY_REPORT)\
            tcl/ervolt/cells/grid_study.tcl" \
        "\t\$(ERVOLT) grid-check $cell $flavour $corner \$(STUDY_REPORT)"
    return [join $lines \n]\n
}

# The content of each job's spec file: what its results depend on in the plan.
proc ::ervolt::jobs::job_specs {plan} {
    set specs [dict create leakage [dict create base [dict get $plan base] \
        inputs [dict get $plan inputs]]]
    foreach arc [dict get $plan arcs] {
        dict for {key spec} [dict get $arc specs] {
            dict set specs $key [dict create spec $spec slews [dict get $arc slews] \
                loads [dict get $arc loads]]
        }
    }
    return $specs
}

# Write a cell's plan, its make rules, and each job's spec file where it changed.
proc ::ervolt::jobs::write_plan {cell flavour corner} {
    set plan [plan $cell $flavour $corner]
    set folder [dict get $plan folder]
    ::ervolt::util::write_file [file join $folder plan.tcl] $plan\n
    ::ervolt::util::write_file [file join $folder jobs.mk] [rules $plan]
    set changed {}
    dict for {key content} [job_specs $plan] {
        if {[::ervolt::util::write_if_changed [file join $folder $key.spec.tcl] $content\n]} {
            lappend changed $key
        }
    }
    ::ervolt::util::progress "planned [dict get $plan cell] at $corner:\
        [llength [state_keys $plan]] side-state jobs, spec changed for\
        [expr {[llength $changed] ? [join $changed {, }] : {none}}]"
    return $plan
}

proc ::ervolt::jobs::load_plan {cell flavour corner} {
    set path [file join [folder $cell $flavour $corner] plan.tcl]
    if {![file exists $path]} {
        error "ervolt: $path is missing (run: bin/ervolt plan $cell $flavour $corner)"
    }
    return [read_data $path {cell flavour corner folder arcs base units}]
}

# Run the leakage job of a planned cell.
proc ::ervolt::jobs::leakage {plan} {
    set base [dict get $plan base]
    set states [::ervolt::characterise::leakage \
        [dict merge $base [dict create label "[dict get $plan cell] [dict get $plan corner]"]] \
        [dict get $plan inputs] \
        [::ervolt::util::build_dir runs [dict get $plan corner] [dict get $plan cell] leakage]]
    ::ervolt::util::write_file [file join [dict get $plan folder] leakage.tcl] \
        [dict create leakage $states]\n
    ::ervolt::util::progress "[dict get $plan cell] at [dict get $plan corner]:\
        leakage in [llength $states] input states"
}

proc ::ervolt::jobs::find_spec {plan key} {
    foreach arc [dict get $plan arcs] {
        if {[dict exists $arc specs $key]} {
            return [list $arc [dict get $arc specs $key]]
        }
    }
    error "ervolt: [dict get $plan cell] has no side state $key (planned: [state_keys $plan])"
}

# Run one side-state job of a planned cell over its grid.
proc ::ervolt::jobs::state {plan key} {
    lassign [find_spec $plan $key] arc spec
    set slews [dict get $arc slews]
    set loads [dict get $arc loads]
    set label [dict get $spec label]
    ::ervolt::util::progress "running $label ([llength $slews] by [llength $loads] points)"
    set started [clock milliseconds]
    set results [::ervolt::characterise::run_state $spec $slews $loads \
        [dict get $spec run_folder] transients]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set points [expr {[llength $slews] * [llength $loads]}]
    ::ervolt::util::write_file [state_file $plan $key] \
        [dict create key $key results $results points $points transients $transients \
            round [dict get $arc round] started [expr {$started / 1000}] seconds $seconds]\n
    ::ervolt::util::progress "$label: $points grid points, [expr {2 * $points}] edges,\
        $transients transients"
}

# Midpoints of consecutive index values.
proc ::ervolt::jobs::midpoints {values} {
    ::ervolt::grids::check_index $values index
    return [lmap low [lrange $values 0 end-1] high [lrange $values 1 end] {
        expr {($low + $high) / 2.0}
    }]
}

proc ::ervolt::jobs::centres_file {plan key} {
    return [file join [dict get $plan folder] $key.centres.tcl]
}

# Run one side-state job at the centre of every cell of its index, for the grid study.
proc ::ervolt::jobs::centres {plan key} {
    lassign [::ervolt::jobs::find_spec $plan $key] arc spec
    set slews [midpoints [dict get $arc slews]]
    set loads [midpoints [dict get $arc loads]]
    set label [dict get $spec label]
    ::ervolt::util::progress "running $label at [llength $slews] by [llength $loads] centres"
    set started [clock milliseconds]
    set results [::ervolt::characterise::run_state $spec $slews $loads \
        "[dict get $spec run_folder].centres" transients]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set points [expr {[llength $slews] * [llength $loads]}]
    ::ervolt::util::write_file [centres_file $plan $key] [dict create key $key \
        slews $slews loads $loads round [dict get $arc round] results $results \
        points $points transients $transients started [expr {$started / 1000}] seconds $seconds]\n
    ::ervolt::util::progress "$label: $points centres, $transients transients, [format %.1f $seconds] s"
}

# Characterise one cell in one process: plan, leakage, every side state, fragment.
proc ::ervolt::jobs::characterise {cell flavour corner} {
    set plan [write_plan $cell $flavour $corner]
    leakage $plan
    foreach key [state_keys $plan] {
        state $plan $key
    }
    ::ervolt::fragment::finish $plan
}

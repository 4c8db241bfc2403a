# Ervolt commands

source [file join [file dirname [info script]] ervolt.tcl]

namespace eval ::ervolt {
    # command, its arguments, and the procedure that runs it
    variable commands {
        prepare     {{CELL FLAVOUR} ::ervolt::command_prepare}
        plan        {{CELL FLAVOUR CORNER} ::ervolt::jobs::write_plan}
        leakage     {{CELL FLAVOUR CORNER} ::ervolt::command_leakage}
        state       {{CELL FLAVOUR CORNER ARC STATE} ::ervolt::command_state}
        finish      {{CELL FLAVOUR CORNER} ::ervolt::command_finish}
        step-check  {{CELL FLAVOUR CORNER ARC STATE} ::ervolt::command_step_check}
        step-report {{OUTPUT_MD CORNER FLAVOUR CELL...} ::ervolt::command_step_report}
        characterise {{CELL FLAVOUR CORNER} ::ervolt::jobs::characterise}
        assemble    {{FLAVOUR CORNER SET} ::ervolt::assemble::library}
        map         {{FLAVOUR CORNER SET} ::ervolt::command_map}
        report      {{REPORT_JSON OUTPUT_MD SET CORNER...} ::ervolt::command_report}
        runs        {{SET CORNER...} ::ervolt::command_runs}
        pending     {{PENDING_LIST} ::ervolt::command_pending}
        cells       {{SET} ::ervolt::command_cells}
        rebuilt     {{} ::ervolt::command_rebuilt}
        priors      {{} ::ervolt::command_priors}
        sweep       {{FLAVOUR PROCESS} ::ervolt::command_sweep}
        sweep-report {{OUTPUT_MD} ::ervolt::sweep_study::command}
        fit         {{FLAVOUR PROCESS} ::ervolt::fit::command}
        device-bench {{FLAVOUR} ::ervolt::gates::bench}
        device-report {{OUTPUT_MD} ::ervolt::device_report::command}
        device-spice {{FLAVOUR PROCESS} ::ervolt::device_spice::write}
        playback    {{FLAVOUR PROCESS} ::ervolt::playback::command}
        fusion-study {{FLAVOUR PROCESS POLARITY} ::ervolt::transfer_study::run}
        fusion-report {{OUTPUT_MD} ::ervolt::transfer_study::report}
        cv-study    {{FLAVOUR POLARITY} ::ervolt::cv_study::run}
        cv-report   {{OUTPUT_MD} ::ervolt::cv_study::report}
        findings    {{?-set SET? ?-corner CORNER? ?-reference CSV? ?-audit set|kit? ?-output DIR? ?-report MD?}
                     ::ervolt::findings::command}
        bench       {{WHAT} ::ervolt::bench::command}
        grids       {{CELL FLAVOUR} ::ervolt::grids::command}
        scaling     {{OUTPUT_MD SET} ::ervolt::scaling::command}
        library     {{-vdd V -flavour F -set S ?-output PATH?} ::ervolt::supply_library::command}
        centres     {{CELL FLAVOUR CORNER ARC STATE} ::ervolt::command_centres}
        grid-check  {{CELL FLAVOUR CORNER REPORT_JSON} ::ervolt::grid_study::command_check}
        grid-refine {{SET CORNER...} ::ervolt::grid_study::command_refine}
        grid-report {{OUTPUT_MD SET CORNER...} ::ervolt::grid_study::command_report}
        extrapolation {{-liberty LIB -verilog V -top TOP ?-sdc SDC? ?-output FILE?} ::ervolt::extrapolation::command}
        paths       {{-set S -corner C -flavour F -mapping abc|fa ?-output DIR? ?-arcs 1|0?}
                     ::ervolt::correlation::command}
        path-bench  {{SET} ::ervolt::correlation::bench}
        paths-report {{OUTPUT_MD SET CORNER...} ::ervolt::path_report::command}
    }
}

proc ::ervolt::usage {} {
    variable commands
    set lines {}
    dict for {name entry} $commands {
        lappend lines "ervolt $name [join [lindex $entry 0]]"
    }
    return "usage: [join $lines "\n       "]"
}

proc ::ervolt::command_prepare {cell flavour} {
    set path [::ervolt::util::build_dir netlists $flavour $cell.sp]
    ::ervolt::netlist::prepare $flavour $cell $path
    ::ervolt::util::progress "prepared $path"
}

proc ::ervolt::command_leakage {cell flavour corner} {
    ::ervolt::jobs::leakage [::ervolt::jobs::load_plan $cell $flavour $corner]
}

proc ::ervolt::command_state {cell flavour corner arc state} {
    ::ervolt::jobs::state [::ervolt::jobs::load_plan $cell $flavour $corner] $arc.$state
}

proc ::ervolt::command_centres {cell flavour corner arc state} {
    ::ervolt::jobs::centres [::ervolt::jobs::load_plan $cell $flavour $corner] $arc.$state
}

proc ::ervolt::command_finish {cell flavour corner} {
    ::ervolt::fragment::finish [::ervolt::jobs::load_plan $cell $flavour $corner]
}

proc ::ervolt::command_step_check {cell flavour corner arc state} {
    ::ervolt::step_check::state [::ervolt::jobs::load_plan $cell $flavour $corner] $arc.$state
}

# Write the step check's report, then fail if any comparison is past its bound.
proc ::ervolt::command_step_report {output corner flavour args} {
    set misses [::ervolt::step_check::report $corner $flavour $args $output]
    if {$misses} {
        error "ervolt: $misses step check comparisons are past their bound, see $output"
    }
}

# Map the adder with one library, and again onto FAx1 where the set holds it
# in that flavour.
proc ::ervolt::command_map {flavour corner set} {
    set design [file join $::ervolt::root designs add4.v]
    set liberty [::ervolt::util::build_dir lib $set $corner ervolt_${flavour}_$corner.lib]
    set folder [::ervolt::util::build_dir map $set $corner $flavour]
    ::ervolt::mapping::map $design add4 $liberty $folder
    if {"fa" in [::ervolt::correlation::mappings $set $flavour]} {
        ::ervolt::mapping::map_fa $design add4 $liberty $folder [::ervolt::kit::cell_name FAx1 $flavour]
    }
}

proc ::ervolt::command_report {input output set args} {
    ::ervolt::util::write_file $output [::ervolt::report::summary $input $set $args]
    ::ervolt::util::progress "wrote $output"
}

proc ::ervolt::command_runs {set args} {
    set totals [::ervolt::runs::of_set $set $args]
    puts [::ervolt::report::runs_text $totals $set $args]
    puts "\n[::ervolt::report::cell_runs_text $totals $args]"
}

proc ::ervolt::command_pending {path} {
    set found [::ervolt::pending::accuracy_rows $path]
    foreach row $found {
        puts stderr "ervolt: accuracy check on the pending list: [join $row {  }]"
    }
    set unlisted [::ervolt::pending::unlisted_corners [::ervolt::pending::signoff_files corner_limits] \
        [::ervolt::pending::signoff_files configurations] $path]
    foreach corner $unlisted {
        puts stderr "ervolt: corner $corner has no library in [join $::ervolt::pending::configurations { or }]\
            and no build:corners row on $path"
    }
    if {[llength $found] || [llength $unlisted]} {
        exit 1
    }
    ::ervolt::util::progress "no accuracy check stands on $path, and every corner without a library is listed"
}

proc ::ervolt::command_sweep {flavour process} {
    ::ervolt::sweep::run $flavour $process [::ervolt::device_model::folder $process $flavour]
}

# Print a set as FLAVOUR/CELL words, for make.
proc ::ervolt::command_cells {set} {
    puts [join [lmap member [::ervolt::kit::set_members $set] {
        lassign $member cell flavour
        string cat $flavour / $cell
    }]]
}

proc ::ervolt::command_rebuilt {} {
    puts [join [::ervolt::pending::rebuilt [file join $::ervolt::root signoff ervolt.toml]]]
}

# Print every device fit as PROCESS/FLAVOUR:PRIOR, for make.
proc ::ervolt::command_priors {} {
    set words {}
    foreach process [::ervolt::kit::process_names] {
        foreach flavour [::ervolt::kit::flavour_names] {
            lappend words $process/$flavour:[join [::ervolt::fit::prior_of $process $flavour] /]
        }
    }
    puts [join $words]
}

proc ::ervolt::main {arguments} {
    variable commands
    set rest [lassign $arguments command]
    if {![dict exists $commands $command]} {
        error [usage]
    }
    lassign [dict get $commands $command] names procedure
    set count [llength $names]
    if {[string match ?-* [lindex $names 0]] || [string match -* [lindex $names 0]]} {
        # keyword arguments, checked by the command
    } elseif {[string match *... [lindex $names end]]} {
        if {[llength $rest] < $count} {
            error [usage]
        }
    } elseif {[llength $rest] != $count} {
        error [usage]
    }
    $procedure {*}$rest
}

set arguments [expr {[info exists ::env(ERVOLT_ARGS)] ? $::env(ERVOLT_ARGS) : ""}]
if {[catch {::ervolt::main $arguments} message]} {
    puts stderr $message
    exit 1
}
exit 0

# Path correlation with ngspice

namespace eval ::ervolt::correlation {
    # the specification's paths: the three worst of the mapped adder
    variable path_count 3
    variable top add4
    # mapped netlists by mapping
    variable netlists {abc add4.v fa add4_fa.v}
}

proc ::ervolt::correlation::library {set corner flavour} {
    return [::ervolt::util::build_dir lib $set $corner ervolt_${flavour}_$corner.lib]
}

proc ::ervolt::correlation::netlist {set corner flavour mapping} {
    variable netlists
    if {![dict exists $netlists $mapping]} {
        error "ervolt: unknown mapping '$mapping' (known: [join [dict keys $netlists] {, }])"
    }
    return [::ervolt::util::build_dir map $set $corner $flavour [dict get $netlists $mapping]]
}

# The mappings that a set gets in one flavour: ABC always, FAx1 where the set holds it.
proc ::ervolt::correlation::mappings {set flavour} {
    set result abc
    if {"FAx1" in [::ervolt::kit::set_cells $set $flavour]} {
        lappend result fa
    }
    return $result
}

# Write one file of every cell netlist that a path deck may place.
proc ::ervolt::correlation::cell_file {set flavour path} {
    set text ""
    foreach cell [::ervolt::kit::set_cells $set $flavour] {
        append text [::ervolt::util::read_file [::ervolt::util::build_dir netlists $flavour $cell.sp]] \n
    }
    ::ervolt::util::write_file $path $text
    return $path
}

# Every stage of a path with its side state and its table's index: the
# stage as STA timed it, the arc, the state's index and side, and whether
# the slew or load lies outside the index. Netlists other than the prepared
# ones can be given by cell.
proc ::ervolt::correlation::stage_states {stages flavour grids {netlists {}}} {
    set result {}
    foreach stage $stages {
        set cell [lindex [::ervolt::kit::split_name [dict get $stage cell] "the mapped adder"] 0]
        set netlist [expr {[dict exists $netlists $cell] ? [dict get $netlists $cell] : ""}]
        set plan [::ervolt::stage::plan $cell $flavour $netlist]
        set arc [::ervolt::stage::plan_arc $plan [dict get $stage input] [dict get $stage output]]
        set index [::ervolt::stage::choose $arc $stage]
        set side [::ervolt::stage::side $arc $index]
        set grid [dict get $grids [dict get $stage cell] [dict get $stage output] [dict get $stage input]]
        lappend result [dict merge $stage [dict create short $cell netlist $netlist state $index \
            side $side when [::ervolt::arcs::when_string $side] \
            slew_position [::ervolt::extrapolation::position [dict get $stage input_slew] [dict get $grid index_1]] \
            load_position [::ervolt::extrapolation::position [dict get $stage load] [dict get $grid index_2]] \
            index_1 [dict get $grid index_1] index_2 [dict get $grid index_2]]]
    }
    return $result
}

# The slew and load index of every cell of a library, by cell, output and input.
proc ::ervolt::correlation::grids {liberty cells} {
    set grids {}
    foreach cell [lsort -unique $cells] {
        dict set grids $cell [::ervolt::liberty::cell_grid [::ervolt::liberty::cell $liberty $cell]]
    }
    return $grids
}

# The loads that write_path_spice leaves off: the STA capacitance of the net
# on each side output of a gate, and each output port's set_load.
proc ::ervolt::correlation::side_loads {stages} {
    set loads {}
    set scene [sta::cmd_scene]
    foreach stage $stages {
        set instance [dict get $stage instance]
        foreach pin [get_pins -of_objects [get_cells $instance] -filter "direction == output"] {
            set name [get_full_name $pin]
            if {$name eq [dict get $stage output_pin]} {
                continue
            }
            set net [get_nets -quiet -of_objects $pin]
            if {$net ne ""} {
                dict set loads $instance $name [expr {[$net capacitance $scene max] * 1e15}]
            }
        }
    }
    return $loads
}

proc ::ervolt::correlation::port_loads {} {
    set loads {}
    foreach port [all_outputs] {
        dict set loads [get_full_name $port] [expr {[sta::port_ext_pin_cap $port max] * 1e15}]
    }
    return $loads
}

# Write one path's deck with write_path_spice in an empty folder, and return its file.
proc ::ervolt::correlation::write_deck {path corner cells folder} {
    set conditions [::ervolt::kit::corner $corner]
    file delete -force $folder
    file mkdir $folder
    write_path_spice -path_args [list -[dict get $path start_edge]_from [dict get $path start] \
        -[dict get $path end_edge]_to [dict get $path end]] \
        -spice_file [file join $folder path.sp] -lib_subckt_file $cells \
        -model_file [::ervolt::kit::model_file [dict get $conditions process]] \
        -power VDD -ground VSS -simulator ngspice
    set written [glob -nocomplain -directory $folder path.sp_*.sp]
    if {[llength $written] != 1} {
        error "ervolt: write_path_spice wrote [llength $written] decks for the path to\
            [dict get $path end] in $folder, not one"
    }
    return [lindex $written 0]
}

proc ::ervolt::correlation::deck_label {path corner} {
    return "path deck of [dict get $path start] [dict get $path start_edge] to\
        [dict get $path end] [dict get $path end_edge] at $corner"
}

# Write, correct and run the deck of one path in its folder.
proc ::ervolt::correlation::simulate {path stages corner cells folder} {
    set deck [write_deck $path $corner $cells $folder]
    set where [deck_label $path $corner]
    set sides {}
    foreach stage $stages {
        dict set sides [dict get $stage instance] [dict get $stage side]
    }
    set corrected [::ervolt::path_deck::correct [::ervolt::util::read_file $deck] $stages \
        $corner $sides [side_loads $stages] [port_loads] $where]
    return [::ervolt::path_deck::run $folder $corrected $corner $where]
}

# Run a gate alone at the slew, load and side state that STA looked up,
# once for every gate and edge that several paths share.
proc ::ervolt::correlation::direct_run {stage flavour corner folder runsVar} {
    upvar 1 $runsVar runs
    set key [join [list [dict get $stage instance] [dict get $stage input] [dict get $stage input_edge] \
        [dict get $stage input_slew] [dict get $stage load] [dict get $stage state]] ,]
    if {![dict exists $runs $key]} {
        set plan [::ervolt::stage::plan [dict get $stage short] $flavour [dict get $stage netlist]]
        set arc [::ervolt::stage::plan_arc $plan [dict get $stage input] [dict get $stage output]]
        set run_folder [file join $folder [dict get $stage instance]_[dict get $stage input]_[dict get $stage input_edge]]
        set spec [::ervolt::stage::spec $plan $arc [dict get $stage state] $corner $run_folder]
        dict set runs $key [::ervolt::stage::run $spec $stage $run_folder]
    }
    return [dict get $runs $key]
}

proc ::ervolt::correlation::error_pct {sta spice} {
    return [expr {($sta - $spice) / $spice * 100.0}]
}

# Time one mapped adder, and compare its three worst paths, and optionally
# every stage alone, with ngspice. Returns the results and writes them to
# the folder as paths.tcl.
proc ::ervolt::correlation::analyse {set corner flavour mapping folder {arcs 1}} {
    variable path_count
    variable top
    set liberty [library $set $corner $flavour]
    set design [netlist $set $corner $flavour $mapping]
    ::ervolt::timing::load $liberty $design $top
    set cells [cell_file $set $flavour [file join $folder cells.sp]]
    set paths [::ervolt::timing::worst_paths $path_count]
    set timed [lmap path $paths {::ervolt::timing::stages $path}]
    set grids [grids $liberty [concat {*}[lmap stages $timed {
        lmap stage $stages {dict get $stage cell}}]]]

    set results {}
    set runs {}
    foreach path $paths number [lsearch -all $paths *] {
        set name path[expr {$number + 1}]
        set stages [stage_states [lindex $timed $number] $flavour $grids]
        ::ervolt::util::progress "$flavour $corner $mapping $name: [dict get $path start]\
            [dict get $path start_edge] to [dict get $path end] [dict get $path end_edge],\
            [llength $stages] gates, STA [format %.2f [dict get $path arrival]] ps"
        set deck [simulate $path $stages $corner $cells [file join $folder $name]]

        # every gate's STA, deck and, if asked, direct figures
        set rows {}
        foreach stage $stages measured [dict get $deck stages] {
            set row [dict merge [dict remove $stage arcs] [dict create \
                deck_delay [dict get $measured delay] deck_slew [dict get $measured slew]]]
            if {$arcs} {
                set direct [direct_run $stage $flavour $corner [file join $folder stages] runs]
                dict set row direct_delay [dict get $direct delay]
                dict set row direct_slew [dict get $direct transition]
                dict set row delay_error_pct [error_pct [dict get $stage delay] [dict get $direct delay]]
                dict set row slew_error_pct [error_pct [dict get $stage slew] [dict get $direct transition]]
            }
            lappend rows $row
        }
        set error [error_pct [dict get $path arrival] [dict get $deck delay]]
        ::ervolt::util::progress "$flavour $corner $mapping $name: ngspice [format %.2f [dict get $deck delay]] ps,\
            STA [format %+.2f $error] %"
        lappend results [dict create name $name start [dict get $path start] \
            start_edge [dict get $path start_edge] end [dict get $path end] end_edge [dict get $path end_edge] \
            sta_delay [dict get $path arrival] spice_delay [dict get $deck delay] error_pct $error \
            stages $rows]
    }

    set data [dict create set $set corner $corner flavour $flavour mapping $mapping \
        liberty $liberty netlist $design arcs $arcs paths $results \
        worst_path_pct [worst_path [lmap path $results {dict get $path error_pct}]]]
    ::ervolt::util::write_file [file join $folder paths.tcl] \
        "# written by bin/ervolt paths, from OpenSTA and ngspice\n$data\n"
    return $data
}

# The largest whole-path error by magnitude.
proc ::ervolt::correlation::worst_path {errors} {
    if {[llength $errors] == 0} {
        error "ervolt: no path error to take the worst of"
    }
    set worst 0.0
    foreach error $errors {
        if {![::ervolt::util::is_number $error]} {
            error "ervolt: path error '$error' is not a number"
        }
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# Read keyword arguments into a dict, failing on an unknown or missing key.
proc ::ervolt::correlation::options {arguments allowed required usage} {
    if {[llength $arguments] % 2} {
        error "ervolt: usage: $usage"
    }
    set options {}
    foreach {key value} $arguments {
        if {$key ni $allowed} {
            error "ervolt: unknown option '$key' (usage: $usage)"
        }
        dict set options [string range $key 1 end] $value
    }
    foreach key $required {
        if {![dict exists $options [string range $key 1 end]]} {
            error "ervolt: option $key is missing (usage: $usage)"
        }
    }
    return $options
}

proc ::ervolt::correlation::folder {set corner flavour mapping} {
    return [::ervolt::util::build_dir paths $set $corner $flavour $mapping]
}

# bin/ervolt paths: one flavour, corner and mapping of a set.
proc ::ervolt::correlation::command {args} {
    set usage "bin/ervolt paths -set S -corner C -flavour F -mapping abc|fa ?-output DIR? ?-arcs 1|0?"
    set options [options $args {-set -corner -flavour -mapping -output -arcs} \
        {-set -corner -flavour -mapping} $usage]
    dict with options {}
    ::ervolt::kit::corner $corner
    ::ervolt::kit::flavour $flavour
    if {![info exists arcs]} {
        set arcs 1
    }
    if {$arcs ni {0 1}} {
        error "ervolt: -arcs must be 1 or 0, not '$arcs'"
    }
    if {$mapping ni [mappings $set $flavour]} {
        error "ervolt: set $set has no $mapping mapping in flavour $flavour\
            (it has: [join [mappings $set $flavour] {, }])"
    }
    if {![info exists output]} {
        set output [folder $set $corner $flavour $mapping]
    }
    set data [analyse $set $corner $flavour $mapping $output $arcs]
    ::ervolt::util::progress "$flavour $corner $mapping: worst path error\
        [format %.2f [dict get $data worst_path_pct]] % over [llength [dict get $data paths]] paths,\
        written to [file join $output paths.tcl]"
}

# The path bench that signoff runs at each corner: every flavour and mapping
# of the set in its own sta, each in its own folder, and the largest
# whole-path error over all of them.
proc ::ervolt::correlation::bench {set} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "ervolt: path bench: $name is not set; signoff runs this bench at each corner"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    ::ervolt::kit::corner $corner
    set errors {}
    foreach flavour [::ervolt::kit::flavour_names] {
        if {[llength [::ervolt::kit::set_cells $set $flavour]] == 0} {
            continue
        }
        foreach mapping [mappings $set $flavour] {
            set output [file join $::env(SIGNOFF_DIR) $flavour $mapping]
            exec -ignorestderr [file join $::ervolt::root bin ervolt] paths -set $set -corner $corner \
                -flavour $flavour -mapping $mapping -output $output -arcs 0 >@ stdout 2>@ stderr
            set data [::ervolt::util::read_dict [file join $output paths.tcl] {paths worst_path_pct} \
                "a path correlation result"]
            foreach path [dict get $data paths] {
                lappend errors [dict get $path error_pct]
            }
        }
    }
    puts "worst_path_pct = [format %.4f [worst_path $errors]]"
}

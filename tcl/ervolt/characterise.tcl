# Cell characterisation

namespace eval ::ervolt::characterise {
    # a point's window doubles at most this many times
    variable max_doublings 3
    # settled means within this share of the supply from the rail
    variable settle_share 0.01
    # shortest transition that is taken as a real edge
    variable min_transition 1e-12
    variable tstart 10e-12
}

# Decide one point from its measures: ok, unsettled, or an error.
proc ::ervolt::characterise::judge_point {values problems spec point} {
    variable settle_share
    variable min_transition
    set vdd [dict get $spec vdd]
    set label [dict get $point label]
    set where "[dict get $spec label] point $label\
        (slew [dict get $point slew] ps, load [dict get $point load] fF)"

    foreach name {v0 v1 v2} {
        if {![dict exists $values $name]} {
            error "ervolt: $where: measure $name missing ([join $problems {; }])"
        }
    }
    set start [expr {[dict get $spec output_start] * $vdd}]
    set other [expr {$vdd - $start}]
    set tolerance [expr {$settle_share * $vdd}]
    if {abs([dict get $values v0] - $start) > $tolerance} {
        error "ervolt: $where: output is at [format %.4g [dict get $values v0]] V, not at its rail,\
            when the input ramp starts"
    }
    if {abs([dict get $values v1] - $other) > $tolerance
            || abs([dict get $values v2] - $start) > $tolerance} {
        return [dict create status unsettled]
    }

    foreach name [::ervolt::deck::measure_names] {
        if {![dict exists $values $name]} {
            error "ervolt: $where: measure $name failed ([join $problems {; }])"
        }
    }

    # each edge: input 50 % time from the ramp, output crossings from ngspice
    set ramp [dict get $point ramp]
    set window [dict get $point window]
    set tstart [dict get $spec tstart]
    set result [dict create status ok]
    foreach edge {1 2} begin [list $tstart [expr {$tstart + $window}]] {
        set input_rises [expr {($edge == 1) != [dict get $spec input_start]}]
        set output_rises [expr {($edge == 1) != [dict get $spec output_start]}]
        # a falling ramp reaches a threshold of pct % of the supply after (100 - pct) % of it
        if {$input_rises} {
            set share [expr {[dict get $spec input_pct_rise] / 100.0}]
        } else {
            set share [expr {1.0 - [dict get $spec input_pct_fall] / 100.0}]
        }
        set input_cross [expr {$begin + $ramp * $share}]
        set delay [expr {[dict get $values m$edge] - $input_cross}]
        set transition [expr {abs([dict get $values u$edge] - [dict get $values l$edge])}]
        if {$transition < $min_transition} {
            error "ervolt: $where: output transition [format %.3g [expr {$transition * 1e12}]] ps\
                is shorter than 1 ps"
        }
        set direction [expr {$output_rises ? "rise" : "fall"}]
        dict set result $direction delay $delay
        dict set result $direction transition $transition
        dict set result $direction supply_energy [expr {-$vdd * [dict get $values e$edge]}]
        dict set result $direction input_charge [expr {-[dict get $values q$edge]}]
        dict set result $direction window $window
    }
    return $result
}

# Run one arc and side state over its grid, doubling windows that do not settle.
proc ::ervolt::characterise::run_state {spec slews loads folder} {
    variable max_doublings
    set vdd [dict get $spec vdd]
    set waiting {}
    foreach i [lsearch -all $slews *] {
        foreach j [lsearch -all $loads *] {
            dict set waiting p${i}_$j [list $i $j 0]
        }
    }

    set results {}
    set session 0
    while {[dict size $waiting]} {
        set points {}
        dict for {label entry} $waiting {
            lassign $entry i j doublings
            if {$doublings > $max_doublings} {
                error "ervolt: [dict get $spec label] point $label (slew [lindex $slews $i] ps,\
                    load [lindex $loads $j] fF): output did not settle after $max_doublings\
                    window doublings"
            }
            set timing [::ervolt::deck::point_timing [lindex $slews $i] [lindex $loads $j] \
                $vdd $doublings [expr {([dict get $spec upper_pct] - [dict get $spec lower_pct]) / 100.0}] \
                [dict get $spec derate]]
            lappend points [dict merge $timing [dict create label $label i $i j $j \
                slew [lindex $slews $i] load [lindex $loads $j] doublings $doublings]]
        }

        set run_folder [expr {$session ? [file join $folder retry$session] : $folder}]
        set log [::ervolt::ngspice::run $run_folder [::ervolt::deck::arc $spec $points] \
            [dict get $spec label]]
        set measured [::ervolt::ngspice::points $log]

        set waiting {}
        foreach point $points {
            set label [dict get $point label]
            if {![dict exists $measured $label done]} {
                error "ervolt: [dict get $spec label] point $label: no measures in the ngspice log"
            }
            set verdict [judge_point [dict get $measured $label values] \
                [dict get $measured $label problems] $spec $point]
            if {[dict get $verdict status] eq "unsettled"} {
                dict set waiting $label [list [dict get $point i] [dict get $point j] \
                    [expr {[dict get $point doublings] + 1}]]
            } else {
                dict set results $label $verdict
            }
        }
        incr session
    }
    return $results
}

# Arrange point results as Liberty tables, rows by slew and columns by load.
proc ::ervolt::characterise::tables {results slews loads} {
    set tables {}
    foreach {table direction quantity} {
        cell_rise rise delay  rise_transition rise transition
        cell_fall fall delay  fall_transition fall transition
        rise_energy rise supply_energy  fall_energy fall supply_energy
    } {
        set rows {}
        foreach i [lsearch -all $slews *] {
            set row {}
            foreach j [lsearch -all $loads *] {
                lappend row [dict get $results p${i}_$j $direction $quantity]
            }
            lappend rows $row
        }
        dict set tables $table [dict create index_1 $slews index_2 $loads values $rows]
    }
    return $tables
}

# Choose the template that a table of these variables and sizes can name.
proc ::ervolt::characterise::template_for {templates variable1 variable2 rows columns} {
    dict for {name template} $templates {
        if {[dict get $template variable_1] eq $variable1
                && [dict exists $template variable_2] && [dict get $template variable_2] eq $variable2
                && [llength [dict get $template index_1]] == $rows
                && [llength [dict get $template index_2]] == $columns} {
            return $name
        }
    }
    error "ervolt: the shipped header has no template of $variable1 by $variable2,\
        $rows by $columns"
}

# Leakage power in every input state, in watts.
proc ::ervolt::characterise::leakage {spec inputs folder} {
    set states {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set assignment {}
        foreach pin $inputs position [lsearch -all $inputs *] {
            dict set assignment $pin [expr {($code >> ($count - 1 - $position)) & 1}]
        }
        lappend states [dict create label s$code inputs $assignment]
    }

    set log [::ervolt::ngspice::run $folder [::ervolt::deck::leakage $spec $states] \
        "[dict get $spec label] leakage"]
    set measured [::ervolt::ngspice::points $log]
    set result {}
    foreach state $states {
        set label [dict get $state label]
        if {![dict exists $measured $label values i]} {
            error "ervolt: [dict get $spec label] leakage state [dict get $state inputs]:\
                no supply current in $folder/ngspice.log"
        }
        set power [expr {-[dict get $measured $label values i] * [dict get $spec vdd]}]
        lappend result [dict create inputs [dict get $state inputs] power $power \
            when [::ervolt::arcs::when_string [dict get $state inputs]]]
    }
    return $result
}

proc ::ervolt::characterise::leakage_of {leakage assignment} {
    foreach state $leakage {
        set match 1
        dict for {pin value} [dict get $state inputs] {
            if {![dict exists $assignment $pin] || [dict get $assignment $pin] != $value} {
                set match 0
            }
        }
        if {$match && [dict size $assignment] == [dict size [dict get $state inputs]]} {
            return [dict get $state power]
        }
    }
    error "ervolt: no leakage for input state $assignment"
}

# Internal energy of an edge: the supply's energy less the load's CV2 on a
# rising output and less the leakage over the window.
proc ::ervolt::characterise::internal_energy {supply load vdd output_rises leakage window} {
    set load_energy [expr {$output_rises ? $load * $vdd ** 2 : 0.0}]
    return [expr {$supply - $load_energy - $leakage * $window}]
}

# Pin capacitance: the largest charge over the pin's side states, over the swing.
proc ::ervolt::characterise::capacitance {charges vdd} {
    if {[llength $charges] == 0} {
        error "ervolt: no input charge to take a capacitance from"
    }
    foreach charge $charges {
        if {![::ervolt::util::is_number $charge]} {
            error "ervolt: input charge '$charge' is not a number"
        }
    }
    return [expr {[::tcl::mathfunc::max {*}$charges] / $vdd}]
}

# Characterise one cell in one flavour at one direct corner.
proc ::ervolt::characterise::job {cell flavour corner} {
    variable tstart
    set full [::ervolt::kit::cell_name $cell $flavour]
    set conditions [::ervolt::kit::corner $corner]
    if {[dict get $conditions method] ne "direct"} {
        error "ervolt: corner $corner is written by supply interpolation, not by direct runs"
    }
    set vdd [dict get $conditions vdd]
    set netlist [::ervolt::util::build_dir netlists $flavour $cell.sp]
    if {![file readable $netlist]} {
        error "ervolt: prepared netlist $netlist is missing (run: bin/ervolt prepare $cell $flavour)"
    }
    ::ervolt::util::progress "characterising $full at $corner ([format %.3f $vdd] V)"

    # read the shipped cell for its pins, functions and grid
    set shipped [::ervolt::kit::liberty_file $cell $flavour]
    set header [::ervolt::liberty::header $shipped]
    set info [::ervolt::liberty::cell $shipped $full]
    set grid [::ervolt::liberty::cell_grid $info]
    set inputs {}
    set outputs {}
    set functions {}
    set ports [::ervolt::netlist::ports $flavour $cell]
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

    set units [dict create \
        time [::ervolt::writer::unit_scale [dict get $header time_unit]] \
        capacitance [::ervolt::writer::unit_scale [join [dict get $header capacitive_load_unit]]] \
        leakage [::ervolt::writer::unit_scale [dict get $header leakage_power_unit]] \
        voltage [::ervolt::writer::unit_scale [dict get $header voltage_unit]]]
    dict set units energy [expr {[dict get $units capacitance] * [dict get $units voltage] ** 2}]

    # the decks take slews in ps and loads in fF
    if {[dict get $units time] != 1e-12 || [dict get $units capacitance] != 1e-15} {
        error "ervolt: $shipped: time and load units other than 1ps and 1ff are not built yet"
    }

    set base [dict create cell $full corner $corner vdd $vdd temp [dict get $conditions temp] \
        models [::ervolt::kit::model_file [dict get $conditions process]] \
        netlist [file normalize $netlist] ports $ports inputs $inputs tstart $tstart \
        input_pct_rise [dict get $header input_threshold_pct_rise] \
        input_pct_fall [dict get $header input_threshold_pct_fall] \
        output_pct [dict get $header output_threshold_pct_rise] \
        lower_pct [dict get $header slew_lower_threshold_pct_rise] \
        upper_pct [dict get $header slew_upper_threshold_pct_rise] \
        derate [dict get $header slew_derate_from_library]]
    foreach name {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        if {[dict get $header ${name}_rise] != [dict get $header ${name}_fall]} {
            error "ervolt: $shipped: $name differs between rise and fall, which is not built yet"
        }
    }
    set runs [::ervolt::util::build_dir runs $corner $full]

    # leakage in every input state
    set leakage [leakage [dict merge $base [dict create label "$full $corner"]] $inputs \
        [file join $runs leakage]]

    # every arc and side state over the shipped grid
    set arcs {}
    set charges {}
    foreach arc [::ervolt::arcs::enumerate $inputs $outputs $functions] {
        set output [dict get $arc output]
        set pin [dict get $arc input]
        if {![dict exists $grid $output $pin]} {
            error "ervolt: $full: the shipped Liberty has no tables for $pin -> $output"
        }
        set slews [dict get $grid $output $pin index_1]
        set loads [dict get $grid $output $pin index_2]
        set by_state {}
        set states {}
        foreach state [dict get $arc states] index [lsearch -all [dict get $arc states] *] {
            set side [dict get $state side]
            set positive [expr {[dict get $state sense] eq "positive_unate"}]
            set start [dict merge $side [dict create $pin 0]]
            set nodeset {}
            foreach name $outputs {
                set tree [::ervolt::arcs::parse [dict get $functions $name]]
                dict set nodeset [string tolower $name] [::ervolt::arcs::evaluate $tree $start]
            }
            set label "$full $pin->$output state $index at $corner"
            set spec [dict merge $base [dict create label $label arc ${pin}_$output \
                pin $pin output $output side $side other_loads {} nodeset $nodeset \
                input_start 0 output_start [expr {!$positive}]]]
            ::ervolt::util::progress "running $label ([llength $slews] by [llength $loads] points)"
            set results [run_state $spec $slews $loads [file join $runs ${pin}_$output s$index]]
            set tables [tables $results $slews $loads]
            dict set by_state $index [dict filter $tables key cell_* *_transition]

            # internal energy: supply energy less the load's CV2 and leakage
            foreach direction {rise fall} {
                set rows {}
                set output_rises [expr {$direction eq "rise"}]
                set input_after [expr {$output_rises == $positive}]
                set after [leakage_of $leakage [dict merge $start [dict create $pin $input_after]]]
                foreach i [lsearch -all $slews *] {
                    set row {}
                    foreach j [lsearch -all $loads *] {
                        set point [dict get $results p${i}_$j $direction]
                        lappend row [internal_energy [dict get $point supply_energy] \
                            [expr {[lindex $loads $j] * [dict get $units capacitance]}] $vdd \
                            $output_rises $after [dict get $point window]]
                    }
                    lappend rows $row
                }
                dict set tables ${direction}_internal [dict create index_1 $slews index_2 $loads values $rows]

                # input charge at the first point, for pin capacitance
                set point [dict get $results p0_0 $direction]
                set input_direction [expr {$input_after ? "rise" : "fall"}]
                dict lappend charges $pin,$input_direction [expr {abs([dict get $point input_charge])}]
            }
            lappend states [dict merge $state [dict create tables $tables \
                power_when [expr {[llength [dict get $arc states]] > 1 ? [dict get $state when] : ""}]]]
        }

        # timing groups: one per side state where there are several, and a default per sense
        set groups {}
        if {[llength $states] == 1} {
            set only [lindex $states 0]
            lappend groups [dict create sense [dict get $only sense] when "" \
                tables [dict get $by_state 0]]
        } else {
            foreach state $states index [lsearch -all $states *] {
                lappend groups [dict create sense [dict get $state sense] when [dict get $state when] \
                    tables [dict get $by_state $index]]
            }
            foreach default [::ervolt::arcs::default_arcs $arc $by_state] {
                lappend groups [dict create sense [dict get $default sense] when "" \
                    tables [dict get $default tables]]
            }
        }
        lappend arcs [dict create output $output input $pin states $states groups $groups \
            slews $slews loads $loads]
    }

    # pins: capacitance is the largest charge over any side state, over the swing
    set pins {}
    foreach port $ports {
        if {$port in $inputs} {
            foreach direction {rise fall} {
                if {![dict exists $charges $port,$direction]} {
                    error "ervolt: $full: input $port drives no arc, so its capacitance is not measured"
                }
            }
            set slews_seen [lsort -real -unique [concat {*}[lmap arc $arcs {
                expr {[dict get $arc input] eq $port ? [dict get $arc slews] : {}}}]]]
            dict set pins $port [dict create direction input \
                rise_capacitance [capacitance [dict get $charges $port,rise] $vdd] \
                fall_capacitance [capacitance [dict get $charges $port,fall] $vdd] \
                max_transition [lindex $slews_seen end]]
        } elseif {$port in $outputs} {
            set loads_seen [lsort -real -unique [concat {*}[lmap arc $arcs {
                expr {[dict get $arc output] eq $port ? [dict get $arc loads] : {}}}]]]
            dict set pins $port [dict create direction output \
                function [dict get $functions $port] max_capacitance [lindex $loads_seen end]]
        }
    }

    # the cell's templates from the shipped header
    set some_arc [lindex $arcs 0]
    set rows [llength [dict get $some_arc slews]]
    set columns [llength [dict get $some_arc loads]]
    dict set units delay_template [template_for [dict get $header lu_table_template] \
        input_net_transition total_output_net_capacitance $rows $columns]
    dict set units power_template [template_for [dict get $header power_lut_template] \
        input_transition_time total_output_net_capacitance $rows $columns]

    set data [dict create cell $full short $cell flavour $flavour corner $corner vdd $vdd \
        temp [dict get $conditions temp] shipped $shipped units $units \
        area [::ervolt::lef::cell_area [::ervolt::kit::lef_file $flavour] $full] \
        pins $pins leakage $leakage arcs $arcs]

    set folder [::ervolt::util::build_dir cells $corner $flavour]
    ::ervolt::util::write_file [file join $folder $cell.tcl] $data\n
    ::ervolt::util::write_file [file join $folder $cell.lib] [::ervolt::writer::cell $data]\n
    ::ervolt::util::progress "wrote [file join $folder $cell.lib]"
}

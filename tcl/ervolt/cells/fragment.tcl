# Cell fragments

namespace eval ::ervolt::fragment {
    # a rising output's measured load charge must lie this close to its load times the supply
    variable charge_share 0.05
}

# Outputs that rise in one edge of the input, by the cell's functions.
proc ::ervolt::fragment::rising_outputs {functions side pin input_after} {
    set before [dict merge $side [dict create $pin [expr {!$input_after}]]]
    set after [dict merge $side [dict create $pin $input_after]]
    set rising {}
    dict for {output function} $functions {
        set tree [::ervolt::arcs::parse $function]
        if {![::ervolt::arcs::evaluate $tree $before] && [::ervolt::arcs::evaluate $tree $after]} {
            lappend rising $output
        }
    }
    return $rising
}

# Charge drawn into the loads of the rising outputs at one point, as measured.
# Each must be near its load times the supply, which catches a charge of the
# wrong output or sign.
proc ::ervolt::fragment::rising_charge {point rising load vdd where} {
    variable charge_share
    set total 0.0
    set expected [expr {$load * $vdd}]
    foreach output $rising {
        set node [string tolower $output]
        if {![dict exists $point load_charges $node]} {
            error "ervolt: $where: no load charge measured for rising output $output"
        }
        set charge [dict get $point load_charges $node]
        if {![::ervolt::util::is_number $charge]
                || abs($charge - $expected) > $charge_share * $expected} {
            error "ervolt: $where: rising output $output drew [format %.4g $charge] C into\
                its load, not [format %.4g $expected] C"
        }
        set total [expr {$total + $charge}]
    }
    return $total
}

# Internal energy of one edge at one point: supply energy less the energy of
# the charge drawn by every rising output and the leakage of the state after the edge.
proc ::ervolt::fragment::point_energy {plan arc spec point direction leakage load where} {
    set pin [dict get $arc input]
    set vdd [dict get $plan vdd]
    set positive [expr {![dict get $spec output_start]}]
    set input_after [expr {($direction eq "rise") == $positive}]
    set after [::ervolt::characterise::leakage_of $leakage \
        [dict merge [dict get $spec side] [dict create $pin $input_after]]]
    set rising [rising_outputs [dict get $plan functions] [dict get $spec side] $pin $input_after]
    set charge [rising_charge $point $rising [expr {$load * [dict get $plan units capacitance]}] \
        $vdd $where]
    return [::ervolt::characterise::internal_energy \
        [dict get $point supply_energy] $charge $vdd $after [dict get $point window]]
}

# Internal energy tables of one side state.
proc ::ervolt::fragment::energy_tables {plan arc spec results leakage} {
    set slews [dict get $arc slews]
    set loads [dict get $arc loads]
    set tables {}
    foreach direction {rise fall} {
        set rows {}
        foreach i [lsearch -all $slews *] {
            set row {}
            foreach j [lsearch -all $loads *] {
                lappend row [point_energy $plan $arc $spec [dict get $results p${i}_$j $direction] \
                    $direction $leakage [lindex $loads $j] \
                    "[dict get $spec label] point p${i}_$j, output $direction"]
            }
            lappend rows $row
        }
        dict set tables ${direction}_internal [dict create index_1 $slews index_2 $loads values $rows]
    }
    return $tables
}

# Input charge of one side state at the first grid point, by input edge:
# the charge drawn until the cell's output crosses its delay threshold.
proc ::ervolt::fragment::input_charges {spec results} {
    set positive [expr {![dict get $spec output_start]}]
    set charges {}
    foreach direction {rise fall} {
        set input_rises [expr {($direction eq "rise") == $positive}]
        set charge [dict get $results p0_0 $direction switch_charge]
        dict set charges [expr {$input_rises ? "rise" : "fall"}] [expr {abs($charge)}]
    }
    return $charges
}

# Timing groups: one per side state where there are several, and a default per sense.
proc ::ervolt::fragment::timing_groups {arc states by_state} {
    if {[llength $states] == 1} {
        return [list [dict create sense [dict get [lindex $states 0] sense] when "" \
            tables [dict get $by_state 0]]]
    }
    set groups {}
    foreach state $states index [lsearch -all $states *] {
        lappend groups [dict create sense [dict get $state sense] when [dict get $state when] \
            tables [dict get $by_state $index]]
    }
    foreach default [::ervolt::arcs::default_arcs $arc $by_state] {
        lappend groups [dict create sense [dict get $default sense] when "" \
            tables [dict get $default tables]]
    }
    return $groups
}

# Pin groups: an input's capacitance is the largest charge over its side states.
proc ::ervolt::fragment::pin_groups {plan arcs charges} {
    set pins {}
    foreach port [dict get $plan base ports] {
        if {$port in [dict get $plan inputs]} {
            foreach direction {rise fall} {
                if {![dict exists $charges $port,$direction]} {
                    error "ervolt: [dict get $plan cell]: input $port drives no arc,\
                        so its capacitance is not measured"
                }
            }
            set slews_seen [lsort -real -unique [concat {*}[lmap arc $arcs {
                expr {[dict get $arc input] eq $port ? [dict get $arc slews] : {}}}]]]
            dict set pins $port [dict create direction input \
                rise_capacitance [::ervolt::characterise::capacitance \
                    [dict get $charges $port,rise] [dict get $plan vdd]] \
                fall_capacitance [::ervolt::characterise::capacitance \
                    [dict get $charges $port,fall] [dict get $plan vdd]] \
                max_transition [lindex $slews_seen end]]
        } elseif {$port in [dict get $plan outputs]} {
            set loads_seen [lsort -real -unique [concat {*}[lmap arc $arcs {
                expr {[dict get $arc output] eq $port ? [dict get $arc loads] : {}}}]]]
            dict set pins $port [dict create direction output \
                function [dict get $plan functions $port] max_capacitance [lindex $loads_seen end]]
        }
    }
    return $pins
}

# The plan's units with the size of each shipped template, so that the writer
# names a template of a table's own size where the grid study refined it.
proc ::ervolt::fragment::template_sizes {plan} {
    set units [dict get $plan units]
    set header [::ervolt::liberty::header [dict get $plan shipped]]
    foreach {kind group} {delay lu_table_template power power_lut_template} {
        set template [dict get $header $group [dict get $units ${kind}_template]]
        dict set units ${kind}_size [list [llength [dict get $template index_1]] \
            [llength [dict get $template index_2]]]
    }
    return $units
}

# Join the leakage and side-state results of a planned cell into its fragment.
proc ::ervolt::fragment::finish {plan} {
    set leakage [::ervolt::jobs::read_data [file join [dict get $plan folder] leakage.tcl] leakage]
    set leakage [dict get $leakage leakage]
    set arcs {}
    set charges {}
    set points 0
    set transients 0
    foreach arc [dict get $plan arcs] {
        set by_state {}
        set states {}
        set several [expr {[llength [dict get $arc states]] > 1}]
        foreach state [dict get $arc states] {key spec} [dict get $arc specs] {
            set path [::ervolt::jobs::state_file $plan $key]
            set result [::ervolt::jobs::read_data $path {key results points transients}]
            if {[dict get $result key] ne $key} {
                error "ervolt: $path holds side state [dict get $result key], not $key"
            }
            ::ervolt::runs::check_counts $path [dict get $result points] [dict get $result transients]
            incr points [dict get $result points]
            incr transients [dict get $result transients]
            set results [dict get $result results]
            set tables [::ervolt::characterise::tables $results \
                [dict get $arc slews] [dict get $arc loads]]
            dict set by_state [llength $states] [dict filter $tables key cell_* *_transition]
            set tables [dict merge $tables [energy_tables $plan $arc $spec $results $leakage]]
            dict for {direction charge} [input_charges $spec $results] {
                dict lappend charges [dict get $arc input],$direction $charge
            }
            lappend states [dict merge $state [dict create tables $tables \
                power_when [expr {$several ? [dict get $state when] : ""}]]]
        }
        lappend arcs [dict create output [dict get $arc output] input [dict get $arc input] \
            states $states groups [timing_groups $arc $states $by_state] \
            slews [dict get $arc slews] loads [dict get $arc loads]]
    }

    set data [dict merge [dict filter $plan key cell short flavour corner vdd temp shipped \
        area] [dict create units [template_sizes $plan] pins [pin_groups $plan $arcs $charges] leakage $leakage \
        arcs $arcs points $points transients $transients]]
    set folder [file dirname [dict get $plan folder]]
    set short [dict get $plan short]
    ::ervolt::util::write_file [file join $folder $short.tcl] $data\n
    ::ervolt::util::write_file [file join $folder $short.lib] [::ervolt::writer::cell $data]\n
    ::ervolt::util::progress "[dict get $plan cell] at [dict get $plan corner]:\
        $points grid points, [expr {2 * $points}] edges, $transients transients"
    ::ervolt::util::progress "wrote [file join $folder $short.lib]"
}


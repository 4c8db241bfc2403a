# Cell characterisation

namespace eval ::ervolt::characterise {
    # a point's window doubles at most this many times
    variable max_doublings 3
    # settled means within this share of the supply from the rail
    variable settle_share 0.01
    # shortest transition that is taken as a real edge
    variable min_transition 1e-12
    # An output edge with fewer steps than this is run again at the step that
    # puts the deck's count on it, at most this many times.
    variable least_edge_steps 40
    variable max_refinements 2
    variable tstart 10e-12
}

# Check every output of one edge at its rails: at its start rail when the
# ramp starts, or fail, and at its end rail at the window's end, or return 0.
proc ::ervolt::characterise::settled {values problems spec levels where} {
    variable settle_share
    set vdd [dict get $spec vdd]
    set tolerance [expr {$settle_share * $vdd}]
    set pins [list [dict get $spec output] {*}[dict keys [dict get $spec other_after]]]

    # every output at its rail when the ramp starts, before any is judged settled
    foreach pin $pins index [lsearch -all $pins *] {
        set node [string tolower $pin]
        set names [expr {$index == 0 ? {v0 v1} : [list o0_$node o1_$node]}]
        set which [expr {$index == 0 ? "output" : "output $pin"}]
        set of [expr {$index == 0 ? "" : " of output $pin"}]
        foreach name $names {
            if {![dict exists $values $name]} {
                error "ervolt: $where: measure $name$of missing ([join $problems {; }])"
            }
        }
        set value [dict get $values [lindex $names 0]]
        if {abs($value - [dict get $levels before $node] * $vdd) > $tolerance} {
            error "ervolt: $where: $which is at [format %.4g $value] V, not at its rail,\
                when the input ramp starts"
        }
    }

    # every output at its other rail at the window's end
    foreach pin $pins index [lsearch -all $pins *] {
        set node [string tolower $pin]
        set name [expr {$index == 0 ? "v1" : "o1_$node"}]
        if {abs([dict get $values $name] - [dict get $levels after $node] * $vdd) > $tolerance} {
            return 0
        }
    }
    return 1
}

# Decide one edge of one point from its measures: ok, unsettled, coarse
# (with the step to run it again at), or an error.
proc ::ervolt::characterise::judge_point {values problems spec point edge} {
    variable min_transition
    variable least_edge_steps
    set vdd [dict get $spec vdd]
    set where "[dict get $spec label] point [dict get $point label] input $edge\
        (slew [dict get $point slew] ps, load [dict get $point load] fF)"
    set levels [::ervolt::deck::edge_levels $spec $edge]
    if {![settled $values $problems $spec $levels $where]} {
        return [dict create status unsettled]
    }
    foreach name [::ervolt::deck::measure_names] {
        if {![dict exists $values $name]} {
            error "ervolt: $where: measure $name failed ([join $problems {; }])"
        }
    }

    # input 50 % time from the ramp, output crossings from ngspice; a falling
    # ramp reaches a threshold of pct % of the supply after (100 - pct) % of it
    if {[dict get $levels input_after]} {
        set share [expr {[dict get $spec input_pct_rise] / 100.0}]
    } else {
        set share [expr {1.0 - [dict get $spec input_pct_fall] / 100.0}]
    }
    set input_cross [expr {[dict get $spec tstart] + [dict get $point ramp] * $share}]
    set delay [expr {[dict get $values m] - $input_cross}]
    set transition [expr {abs([dict get $values u] - [dict get $values l])}]
    if {$transition < $min_transition} {
        error "ervolt: $where: output transition [format %.3g [expr {$transition * 1e12}]] ps\
            is shorter than 1 ps"
    }
    if {![dict exists $spec step_override]
            && $transition < $least_edge_steps * [dict get $point step]} {
        return [dict create status coarse \
            step [expr {$transition / $::ervolt::deck::edge_steps}]]
    }

    # Each load is linear, so its charge is its capacitance times its swing.
    set farad [expr {[dict get $point load] * 1e-15}]
    set output [string tolower [dict get $spec output]]
    set charges [dict create $output [expr {$farad * ([dict get $values v1] - [dict get $values v0])}]]
    foreach pin [dict keys [dict get $spec other_after]] {
        set node [string tolower $pin]
        dict set charges $node [expr {$farad * ([dict get $values o1_$node] - [dict get $values o0_$node])}]
    }
    set unit $::ervolt::deck::integrator_charge
    set rises [expr {[dict get $levels after $output] > [dict get $levels before $output]}]
    return [dict create status ok direction [expr {$rises ? "rise" : "fall"}] \
        delay $delay transition $transition \
        supply_energy [expr {-$vdd * $unit * [dict get $values e]}] \
        input_charge [expr {-$unit * [dict get $values q]}] \
        switch_charge [expr {-$unit * [dict get $values c]}] load_charges $charges \
        window [dict get $point window]]
}

# Points of one grid: every slew with every load, or the {i j} pairs given.
proc ::ervolt::characterise::grid_points {slews loads {pairs ""}} {
    if {$pairs eq ""} {
        foreach i [lsearch -all $slews *] {
            foreach j [lsearch -all $loads *] {
                lappend pairs [list $i $j]
            }
        }
    }
    return $pairs
}

# A point waiting to run: its window, step and counts, failing past a count.
# An entry is {i j doublings refinements step}, with an empty step for the deck's.
proc ::ervolt::characterise::edge_point {spec slews loads label entry edge} {
    variable max_doublings
    variable max_refinements
    variable least_edge_steps
    lassign $entry i j doublings refinements step
    set where "[dict get $spec label] point $label input $edge (slew [lindex $slews $i] ps,\
        load [lindex $loads $j] fF)"
    if {$refinements > $max_refinements} {
        error "ervolt: $where: output edge still has fewer than $least_edge_steps steps\
            after $max_refinements refinements"
    }
    if {$doublings > $max_doublings} {
        error "ervolt: $where: output did not settle after $max_doublings window doublings"
    }
    set timing [::ervolt::deck::point_timing [lindex $slews $i] [lindex $loads $j] \
        [dict get $spec vdd] $doublings \
        [expr {([dict get $spec upper_pct] - [dict get $spec lower_pct]) / 100.0}] \
        [dict get $spec derate] [dict get $spec largest_load]]
    if {[dict exists $spec step_override]} {
        dict set timing step [{*}[dict get $spec step_override] [dict get $timing ramp]]
    } elseif {$step ne ""} {
        dict set timing step $step
    }
    return [dict merge $timing [dict create label $label i $i j $j \
        slew [lindex $slews $i] load [lindex $loads $j] doublings $doublings \
        refinements $refinements]]
}

# Run one edge of one arc and side state over the given points, doubling
# windows that do not settle and shortening steps that are coarse for the
# output edge. Returns label -> result, and adds the transients run, reruns
# included, to countVar.
proc ::ervolt::characterise::run_edge {spec slews loads pairs edge folder countVar} {
    upvar 1 $countVar transients
    set waiting {}
    foreach pair $pairs {
        lassign $pair i j
        dict set waiting p${i}_$j [list $i $j 0 0 ""]
    }

    set results {}
    set session 0
    while {[dict size $waiting]} {
        set points [lmap {label entry} $waiting {edge_point $spec $slews $loads $label $entry $edge}]
        set run_folder [file join $folder input_$edge]
        if {$session} {
            set run_folder [file join $run_folder retry$session]
        }
        set log [::ervolt::ngspice::run $run_folder [::ervolt::deck::arc $spec $points $edge] \
            "[dict get $spec label] input $edge"]
        set measured [::ervolt::ngspice::points $log]
        incr transients [llength $points]

        # judge each point; an unsettled one doubles its window, a coarse one takes a shorter step
        set waiting {}
        foreach point $points {
            set label [dict get $point label]
            if {![dict exists $measured $label done]} {
                error "ervolt: [dict get $spec label] point $label input $edge: no measures in the ngspice log"
            }
            set verdict [judge_point [dict get $measured $label values] \
                [dict get $measured $label problems] $spec $point $edge]
            set entry [list [dict get $point i] [dict get $point j] [dict get $point doublings] \
                [dict get $point refinements] [dict get $point step]]
            switch -- [dict get $verdict status] {
                unsettled {
                    lset entry 2 [expr {[dict get $point doublings] + 1}]
                    dict set waiting $label $entry
                }
                coarse {
                    lset entry 3 [expr {[dict get $point refinements] + 1}]
                    lset entry 4 [dict get $verdict step]
                    dict set waiting $label $entry
                }
                default {
                    dict set results $label $verdict
                }
            }
        }
        incr session
    }
    return $results
}

# Run one arc and side state over its grid, each input edge in its own
# session and each edge from its own DC state. Results are keyed by point
# and by output direction. The transients run go to countVar.
proc ::ervolt::characterise::run_state {spec slews loads folder {countVar ""} {pairs ""}} {
    if {$countVar ne ""} {
        upvar 1 $countVar transients
    }
    set transients 0
    set pairs [grid_points $slews $loads $pairs]
    set results {}
    foreach edge {rise fall} {
        dict for {label verdict} [run_edge $spec $slews $loads $pairs $edge $folder transients] {
            set direction [dict get $verdict direction]
            if {[dict exists $results $label $direction]} {
                error "ervolt: [dict get $spec label] point $label: both input edges move\
                    the output in the $direction direction"
            }
            dict set results $label $direction [dict remove $verdict status direction]
        }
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

# Internal energy of an edge: the supply's energy less the energy of the
# charge that rising outputs drew into their loads, and less the leakage over
# the window.
proc ::ervolt::characterise::internal_energy {supply load_charge vdd leakage window} {
    return [expr {$supply - $load_charge * $vdd - $leakage * $window}]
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

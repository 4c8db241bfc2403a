# Path stage side states and direct runs

namespace eval ::ervolt::stage {
    variable plans [dict create]
}

# A cell's plan at the first direct corner, read once: its pins, functions,
# arcs and the deck settings of every side state. The netlist defaults to
# the prepared one under build/.
proc ::ervolt::stage::plan {cell flavour {netlist ""}} {
    variable plans
    set key $cell,$flavour,$netlist
    if {![dict exists $plans $key]} {
        foreach corner [::ervolt::kit::corner_names] {
            if {[::ervolt::kit::corner $corner method] eq "direct"} {
                dict set plans $key [::ervolt::jobs::plan $cell $flavour $corner $netlist]
                break
            }
        }
    }
    return [dict get $plans $key]
}

# The arc of a plan from one input to one output.
proc ::ervolt::stage::plan_arc {plan input output} {
    foreach arc [dict get $plan arcs] {
        if {[dict get $arc input] eq $input && [dict get $arc output] eq $output} {
            return $arc
        }
    }
    error "ervolt: [dict get $plan cell] has no arc $input -> $output"
}

# Choose the side state of a stage among the states of its arc that give
# the stage's edges: the only one, or that of the when arc of the largest
# delay at the stage's slew and load, which is the state that the default
# arc holds there. Returns the state's index in the arc.
proc ::ervolt::stage::choose {arc stage} {
    set where "[dict get $stage instance] ([dict get $stage cell])\
        [dict get $stage input] -> [dict get $stage output]"
    set sense [expr {[dict get $stage input_edge] eq [dict get $stage output_edge]
        ? "positive_unate" : "negative_unate"}]
    set candidates {}
    foreach state [dict get $arc states] index [lsearch -all [dict get $arc states] *] {
        if {[dict get $state sense] eq $sense} {
            lappend candidates $index
        }
    }
    if {[llength $candidates] == 0} {
        error "ervolt: $where: no side state gives [dict get $stage input_edge] ->\
            [dict get $stage output_edge]"
    }
    if {[llength $candidates] == 1} {
        return [lindex $candidates 0]
    }

    # the slowest when arc; a tie keeps the first in library order
    set best ""
    foreach candidate [dict get $stage arcs] {
        set when [dict get $candidate when]
        if {$when eq ""} {
            continue
        }
        set index [state_of $arc $candidates $when $where]
        if {$best eq "" || [dict get $candidate delay] > $best_delay} {
            set best $index
            set best_delay [dict get $candidate delay]
        }
    }
    if {$best eq ""} {
        error "ervolt: $where: [llength $candidates] side states give these edges, and the\
            library holds no when arc to choose among them"
    }
    return $best
}

# The one candidate state under which a when string holds.
proc ::ervolt::stage::state_of {arc candidates when where} {
    set tree [::ervolt::arcs::parse $when]
    set found {}
    foreach index $candidates {
        set side [dict get [lindex [dict get $arc states] $index] side]
        if {[::ervolt::arcs::evaluate $tree [dict replace $side [dict get $arc input] 0]]} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        error "ervolt: $where: when \"$when\" holds in [llength $found] side states of these edges, not one"
    }
    return [lindex $found 0]
}

# Deck settings of one side state at any corner, from the plan's.
proc ::ervolt::stage::spec {plan arc index corner folder} {
    set conditions [::ervolt::kit::corner $corner]
    set key [dict get $arc input]_[dict get $arc output].s$index
    set spec [dict get $arc specs $key]
    return [dict merge $spec [dict create corner $corner vdd [dict get $conditions vdd] \
        temp [dict get $conditions temp] \
        models [::ervolt::kit::model_file [dict get $conditions process]] \
        label "[dict get $plan cell] [dict get $arc input]->[dict get $arc output] state $index at $corner" \
        run_folder $folder]]
}

# Run one stage in ngspice alone, as its table's decks run: its input edge
# at its own slew, its load, its side state. Returns delay and transition in ps.
proc ::ervolt::stage::run {spec stage folder} {
    set transients 0
    set results [::ervolt::characterise::run_edge $spec [list [dict get $stage input_slew]] \
        [list [dict get $stage load]] {{0 0}} [dict get $stage input_edge] $folder transients]
    set result [dict get $results p0_0]
    if {[dict get $result direction] ne [dict get $stage output_edge]} {
        error "ervolt: [dict get $spec label]: the output makes a [dict get $result direction]\
            edge where the path's makes a [dict get $stage output_edge] edge"
    }
    return [dict create delay [expr {[dict get $result delay] * 1e12}] \
        transition [expr {[dict get $result transition] * 1e12}] transients $transients]
}

# Side inputs of a state as {pin level} pairs.
proc ::ervolt::stage::side {arc index} {
    return [dict get [lindex [dict get $arc states] $index] side]
}

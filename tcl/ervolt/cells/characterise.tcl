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

    # other outputs: at their start before the first edge, settled after each edge
    dict for {pin after} [dict get $spec other_after] {
        set node [string tolower $pin]
        set before [expr {[dict get $spec nodeset $node] * $vdd}]
        set after [expr {$after * $vdd}]
        foreach name [list o0_$node o1_$node o2_$node] {
            if {![dict exists $values $name]} {
                error "ervolt: $where: measure $name of output $pin missing ([join $problems {; }])"
            }
        }
        if {abs([dict get $values o0_$node] - $before) > $tolerance} {
            error "ervolt: $where: output $pin is at [format %.4g [dict get $values o0_$node]] V,\
                not at its rail, when the input ramp starts"
        }
        if {abs([dict get $values o1_$node] - $after) > $tolerance
                || abs([dict get $values o2_$node] - $before) > $tolerance} {
            return [dict create status unsettled]
        }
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

# Run one arc and side state over its grid, doubling windows that do not
# settle. The number of transients run, reruns included, goes to countVar.
proc ::ervolt::characterise::run_state {spec slews loads folder {countVar ""}} {
    variable max_doublings
    if {$countVar ne ""} {
        upvar 1 $countVar transients
    }
    set transients 0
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
                [dict get $spec derate] [dict get $spec largest_load]]
            lappend points [dict merge $timing [dict create label $label i $i j $j \
                slew [lindex $slews $i] load [lindex $loads $j] doublings $doublings]]
        }

        set run_folder [expr {$session ? [file join $folder retry$session] : $folder}]
        set log [::ervolt::ngspice::run $run_folder [::ervolt::deck::arc $spec $points] \
            [dict get $spec label]]
        set measured [::ervolt::ngspice::points $log]
        incr transients [llength $points]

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

# Internal energy of an edge: the supply's energy less the CV2 of the
# capacitance it charged and less the leakage over the window.
proc ::ervolt::characterise::internal_energy {supply charged vdd leakage window} {
    return [expr {$supply - $charged * $vdd ** 2 - $leakage * $window}]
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

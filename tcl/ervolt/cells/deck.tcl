# SPICE deck writing

namespace eval ::ervolt::deck {
    # largest load of the kit's 7 by 7 template, in fF, for which the settling estimate holds
    variable reference_load 46.08
    # The input ramp is drawn with this many corners inside it. Each corner is a
    # breakpoint, after which ngspice restarts with a short step, so the ramp is
    # resolved however long the largest step is.
    variable ramp_corners 8
    # the charge integrators of the template read 1 V for this charge
    variable integrator_charge 1e-15
    # The largest step puts this many steps on the output edge, whose 10 to 90 %
    # time is first taken as this share of the larger of the settling estimate
    # and the ramp. A faster edge is run again at its own step.
    variable edge_steps 50
    variable edge_share 0.1
}

proc ::ervolt::deck::template {name} {
    set path [file join $::ervolt::root templates $name.sp]
    if {![file readable $path]} {
        error "ervolt: deck template $path is missing"
    }
    return [::ervolt::util::read_file $path]
}

# Fill a template, failing on any placeholder left over.
proc ::ervolt::deck::render {name mapping} {
    set pairs {}
    dict for {key value} $mapping {
        lappend pairs @$key@ $value
    }
    set text [string map $pairs [template $name]]
    if {[regexp {@[A-Z0-9_]+@} $text leftover]} {
        error "ervolt: deck template $name has no value for $leftover"
    }
    return $text
}

proc ::ervolt::deck::seconds {value} {
    return [format %.6g $value]
}

# The step that the decks took before it followed the point: a 25th of the
# ramp, from 0.05 to 2 ps. The step check runs at a quarter of it.
proc ::ervolt::deck::ramp_step {ramp} {
    return [expr {min(max($ramp / 25.0, 0.05e-12), 2e-12)}]
}

# Window and largest time step of one edge, in seconds. The ramp's full swing
# takes the slew over the share of the swing between the slew thresholds,
# times the derate. The step follows the output edge, which is estimated from
# the settling time and the ramp, and the ramp's corners keep the input resolved.
proc ::ervolt::deck::point_timing {slew load vdd doublings {swing_share 0.8} {derate 1.0}
        {largest_load ""}} {
    # qualified, because the tests wrap this procedure under another name
    foreach name {reference_load edge_steps edge_share} {
        set $name [set ::ervolt::deck::$name]
    }
    if {$largest_load eq ""} {
        set largest_load $reference_load
    }
    set ramp [expr {$slew * 1e-12 * $derate / $swing_share}]

    # A cell's load index ends at the largest load it is sized to drive, so
    # the weak-cell estimate is taken at the load's share of that largest load.
    set scaled [expr {$load * $reference_load / $largest_load}]
    set settle [expr {(100e-12 + 40e-12 * $scaled) * pow(0.7 / $vdd, 2)}]
    set window [expr {($ramp + $settle) * pow(2, $doublings)}]

    set edge [expr {$edge_share * max($settle, $ramp)}]
    return [dict create ramp $ramp window $window step [expr {$edge / $edge_steps}]]
}

# Levels of one edge of the active input: the input and every output before
# and after it, and the nodeset of the state before it.
proc ::ervolt::deck::edge_levels {spec edge} {
    if {$edge ni {rise fall}} {
        error "ervolt: input edge '$edge' is neither rise nor fall"
    }
    set input_after [expr {$edge eq "rise"}]
    set input_before [expr {!$input_after}]
    set output [string tolower [dict get $spec output]]

    # the spec holds every output with the input at its start level, and the
    # other outputs with the input at the other level
    set at_start [dict get $spec nodeset]
    set at_other [dict create $output [expr {![dict get $at_start $output]}]]
    dict for {pin level} [dict get $spec other_after] {
        dict set at_other [string tolower $pin] $level
    }
    if {$input_before == [dict get $spec input_start]} {
        lassign [list $at_start $at_other] before after
    } else {
        lassign [list $at_other $at_start] before after
    }
    return [dict create input_before $input_before input_after $input_after \
        before $before after $after]
}

# Input source of one edge: a straight ramp with corners inside it.
proc ::ervolt::deck::input_source {pin levels} {
    variable ramp_corners
    set from [dict get $levels input_before]
    set to [dict get $levels input_after]
    set pairs [list 0 [level $from] {{tstart}} [level $from]]
    for {set k 1} {$k <= $ramp_corners} {incr k} {
        set share [expr {double($k) / $ramp_corners}]
        lappend pairs [format {{tstart+ramp*%.6g}} $share] [level [expr {$from + ($to - $from) * $share}]]
    }
    return "vin $pin 0 pwl([join $pairs])"
}

# A level as a share of the supply parameter.
proc ::ervolt::deck::level {share} {
    if {$share == 0} {
        return 0
    }
    if {$share == 1} {
        return {{vsup}}
    }
    return [format {{vsup*%.6g}} $share]
}

# Control lines of one edge at one grid point: re-parameterise, run, measure.
proc ::ervolt::deck::point_lines {label point spec} {
    set vdd [dict get $spec vdd]
    set output [string tolower [dict get $spec output]]
    set tstart [dict get $spec tstart]
    set window [dict get $point window]
    # ngspice cannot find a value at the very end of a run, so it runs a little past the window
    set last [expr {$tstart + $window}]
    set stop [expr {$last + 1e-3 * $window}]
    set middle [expr {[dict get $spec output_pct] / 100.0 * $vdd}]
    set lower [expr {[dict get $spec lower_pct] / 100.0 * $vdd}]
    set upper [expr {[dict get $spec upper_pct] / 100.0 * $vdd}]

    set lines [list "echo ERVOLT-BEGIN $label"]
    lappend lines "alterparam ramp=[seconds [dict get $point ramp]]"
    lappend lines "alterparam load=[format %.6g [dict get $point load]]f"
    lappend lines reset
    set step [seconds [dict get $point step]]
    lappend lines "tran $step [seconds $stop] 0 $step"

    set prefix ${label}_
    set td [seconds $tstart]
    lappend lines "meas tran ${prefix}v0 find v($output) at=$td"
    lappend lines "meas tran ${prefix}v1 find v($output) at=[seconds $last]"
    # Each threshold is taken at the output's last crossing of it, on the edge
    # that settles. A glitch ahead of the edge (FAx1 SN at a fast CI ramp dips
    # to 87 % of the supply) would otherwise start the transition early, and the
    # transition would jump with slew and load wherever the glitch's depth
    # passes the threshold.
    lappend lines "meas tran ${prefix}m when v($output)=[format %.6g $middle] cross=LAST td=$td"
    lappend lines "meas tran ${prefix}l when v($output)=[format %.6g $lower] cross=LAST td=$td"
    lappend lines "meas tran ${prefix}u when v($output)=[format %.6g $upper] cross=LAST td=$td"
    lappend lines "meas tran ${prefix}e find v(qsupply) at=[seconds $last]"
    lappend lines "meas tran ${prefix}q find v(qinput) at=[seconds $last]"
    lappend lines "meas tran ${prefix}c find v(qinput) when v($output)=[format %.6g $middle] cross=LAST td=$td"

    # other outputs, which must settle too
    foreach pin [dict keys [dict get $spec other_after]] {
        set node [string tolower $pin]
        lappend lines "meas tran ${prefix}o0_$node find v($node) at=$td"
        lappend lines "meas tran ${prefix}o1_$node find v($node) at=[seconds $last]"
    }
    lappend lines "echo ERVOLT-END $label"
    return [join $lines \n]
}

proc ::ervolt::deck::measure_names {} {
    return {v0 v1 m l u e q c}
}

# Arc deck: one session over the given points of one arc, side state and
# input edge. Each point's transient starts from the DC state before the edge.
proc ::ervolt::deck::arc {spec points edge} {
    set vdd [dict get $spec vdd]
    set levels [edge_levels $spec $edge]

    set sides {}
    dict for {pin value} [dict get $spec side] {
        lappend sides "v[string tolower $pin] $pin 0 [expr {$value ? {{vsup}} : 0}]"
    }
    set loads {}
    foreach pin [dict keys [dict get $spec other_after]] {
        lappend loads "c[string tolower $pin] $pin 0 {load}"
    }
    set nodeset {}
    dict for {node value} [dict get $levels before] {
        lappend nodeset "v($node)=[format %.6g [expr {$value * $vdd}]]"
    }

    set blocks {}
    foreach point $points {
        lappend blocks [point_lines [dict get $point label] $point $spec]
    }
    set first [lindex $points 0]
    return [render arc [dict create \
        CELL [dict get $spec cell] ARC [dict get $spec arc] EDGE $edge CORNER [dict get $spec corner] \
        MODELS [dict get $spec models] NETLIST [dict get $spec netlist] \
        TEMP [dict get $spec temp] VDD [format %.6g $vdd] \
        RAMP [seconds [dict get $first ramp]] \
        LOAD [format %.6g [dict get $first load]]f TSTART [seconds [dict get $spec tstart]] \
        SIDES [join $sides \n] INPUT [input_source [dict get $spec pin] $levels] \
        PORTS [join [dict get $spec ports]] OUTPUT [dict get $spec output] \
        LOADS [join $loads \n] NODESET [join $nodeset] POINTS [join $blocks \n]]]
}

# Leakage deck: an operating point in every input state.
proc ::ervolt::deck::leakage {spec states} {
    set inputs {}
    foreach pin [dict get $spec inputs] {
        lappend inputs "v[string tolower $pin] $pin 0 0"
    }
    set vdd [dict get $spec vdd]
    set lines {}
    foreach state $states {
        set label [dict get $state label]
        dict for {pin value} [dict get $state inputs] {
            lappend lines "alter v[string tolower $pin] dc=[expr {$value ? [format %.6g $vdd] : 0}]"
        }
        lappend lines op
        lappend lines "let ${label}_i = i(vdd)"
        lappend lines "echo ERVOLT-BEGIN $label"
        lappend lines "echo ${label}_i = \$&${label}_i"
        lappend lines "echo ERVOLT-END $label"
    }
    return [render leakage [dict create \
        CELL [dict get $spec cell] CORNER [dict get $spec corner] \
        MODELS [dict get $spec models] NETLIST [dict get $spec netlist] \
        TEMP [dict get $spec temp] VDD [format %.6g $vdd] \
        INPUTS [join $inputs \n] PORTS [join [dict get $spec ports]] \
        STATES [join $lines \n]]]
}

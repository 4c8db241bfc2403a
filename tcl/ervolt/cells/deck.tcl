# SPICE deck writing

namespace eval ::ervolt::deck {
    # largest load of the kit's 7 by 7 template, in fF, for which the settling estimate holds
    variable reference_load 46.08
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

# Window and time step of one point, in seconds. The ramp's full swing takes
# the slew over the share of the swing between the slew thresholds, times the derate.
proc ::ervolt::deck::point_timing {slew load vdd doublings {swing_share 0.8} {derate 1.0}
        {largest_load ""}} {
    set reference_load $::ervolt::deck::reference_load
    if {$largest_load eq ""} {
        set largest_load $reference_load
    }
    set ramp [expr {$slew * 1e-12 * $derate / $swing_share}]

    # A cell's load index ends at the largest load it is sized to drive, so
    # the weak-cell estimate is taken at the load's share of that largest load.
    set scaled [expr {$load * $reference_load / $largest_load}]
    set settle [expr {(100e-12 + 40e-12 * $scaled) * pow(0.7 / $vdd, 2)}]
    set window [expr {($ramp + $settle) * pow(2, $doublings)}]

    set step [expr {min(max($ramp / 25.0, 0.05e-12), 2e-12)}]
    return [dict create ramp $ramp window $window step $step]
}

# Control lines of one grid point: re-parameterise, run both edges, measure.
proc ::ervolt::deck::point_lines {label point spec} {
    set vdd [dict get $spec vdd]
    set output [string tolower [dict get $spec output]]
    set pin [string tolower [dict get $spec pin]]
    set tstart [dict get $spec tstart]
    set ramp [dict get $point ramp]
    set window [dict get $point window]
    set first $tstart
    set second [expr {$tstart + $window}]
    set stop [expr {$tstart + 2 * $window}]
    set middle [expr {[dict get $spec output_pct] / 100.0 * $vdd}]
    set lower [expr {[dict get $spec lower_pct] / 100.0 * $vdd}]
    set upper [expr {[dict get $spec upper_pct] / 100.0 * $vdd}]

    set lines [list "echo ERVOLT-BEGIN $label"]
    lappend lines "alterparam ramp=[seconds $ramp]"
    lappend lines "alterparam window=[seconds $window]"
    lappend lines "alterparam load=[format %.6g [dict get $point load]]f"
    lappend lines reset
    lappend lines "tran [seconds [dict get $point step]] [seconds $stop]"

    set prefix ${label}_
    lappend lines "meas tran ${prefix}v0 find v($output) at=[seconds $first]"
    lappend lines "meas tran ${prefix}v1 find v($output) at=[seconds $second]"
    # ngspice cannot find a value at the very end of the run
    lappend lines "meas tran ${prefix}v2 find v($output) at=[seconds [expr {$stop - 1e-3 * $window}]]"

    # other outputs, which must settle too before the next edge
    foreach pin [dict keys [dict get $spec other_after]] {
        set node [string tolower $pin]
        foreach index {0 1 2} at [list $first $second [expr {$stop - 1e-3 * $window}]] {
            lappend lines "meas tran ${prefix}o${index}_$node find v($node) at=[seconds $at]"
        }
    }
    foreach edge {1 2} from [list $first $second] to [list $second $stop] {
        set td [seconds $from]
        lappend lines "meas tran ${prefix}m$edge when v($output)=[format %.6g $middle] cross=1 td=$td"
        lappend lines "meas tran ${prefix}l$edge when v($output)=[format %.6g $lower] cross=1 td=$td"
        lappend lines "meas tran ${prefix}u$edge when v($output)=[format %.6g $upper] cross=1 td=$td"
        lappend lines "meas tran ${prefix}e$edge integ i(vdd) from=$td to=[seconds $to]"
        lappend lines "meas tran ${prefix}q$edge integ i(vin) from=$td to=[seconds $to]"
    }
    lappend lines "echo ERVOLT-END $label"
    return [join $lines \n]
}

proc ::ervolt::deck::measure_names {} {
    return {v0 v1 v2 m1 l1 u1 e1 q1 m2 l2 u2 e2 q2}
}

# Arc deck: one session over the given points of one arc and side state.
proc ::ervolt::deck::arc {spec points} {
    set vdd [dict get $spec vdd]
    set level [dict get $spec input_start]
    set v0 [expr {$level ? "{vsup}" : "0"}]
    set v1 [expr {$level ? "0" : "{vsup}"}]

    set sides {}
    dict for {pin value} [dict get $spec side] {
        lappend sides "v[string tolower $pin] $pin 0 [expr {$value ? {{vsup}} : 0}]"
    }
    set loads {}
    foreach pin [dict keys [dict get $spec other_after]] {
        lappend loads "c[string tolower $pin] $pin 0 {load}"
    }
    set nodeset {}
    dict for {node value} [dict get $spec nodeset] {
        lappend nodeset "v($node)=[format %.6g [expr {$value * $vdd}]]"
    }

    set blocks {}
    foreach point $points {
        lappend blocks [point_lines [dict get $point label] $point $spec]
    }
    set first [lindex $points 0]
    return [render arc [dict create \
        CELL [dict get $spec cell] ARC [dict get $spec arc] CORNER [dict get $spec corner] \
        MODELS [dict get $spec models] NETLIST [dict get $spec netlist] \
        TEMP [dict get $spec temp] VDD [format %.6g $vdd] \
        RAMP [seconds [dict get $first ramp]] WINDOW [seconds [dict get $first window]] \
        LOAD [format %.6g [dict get $first load]]f TSTART [seconds [dict get $spec tstart]] \
        SIDES [join $sides \n] PIN [dict get $spec pin] V0 $v0 V1 $v1 \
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

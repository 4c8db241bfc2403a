# Cell job tests in ngspice

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::cells_test {
    variable scratch
    variable plans {}
}

# make a scratch folder outside the checkout
set channel [file tempfile ::cells_test::scratch ervolt_cells]
close $channel
file delete $::cells_test::scratch
file mkdir $::cells_test::scratch
unset channel

proc ::cells_test::note {message} {
    puts "  $message"
    flush stdout
}

proc ::cells_test::folder {args} {
    variable scratch
    return [file join $scratch {*}$args]
}

# Plan a cell on a netlist prepared into the scratch folder, once.
proc ::cells_test::plan {cell flavour corner} {
    variable plans
    if {![dict exists $plans $cell,$flavour,$corner]} {
        set netlist [folder netlists $flavour $cell.sp]
        if {![file exists $netlist]} {
            note "preparing $cell $flavour"
            ::ervolt::netlist::prepare $flavour $cell $netlist
        }
        dict set plans $cell,$flavour,$corner [::ervolt::jobs::plan $cell $flavour $corner $netlist]
    }
    return [dict get $plans $cell,$flavour,$corner]
}

proc ::cells_test::spec {cell flavour corner key} {
    return [lindex [::ervolt::jobs::find_spec [plan $cell $flavour $corner] $key] 1]
}

# Run some points of one side state and return the results and the transient count.
proc ::cells_test::run {spec slews loads name} {
    set results [::ervolt::characterise::run_state $spec $slews $loads [folder runs $name] count]
    return [dict create results $results transients $count]
}

# FAx1 first arc

proc ::cells_test::gmin_steps {name edges} {
    set count 0
    foreach edge $edges {
        set log [::ervolt::util::read_file [folder runs $name input_$edge ngspice.log]]
        incr count [llength [regexp -all -inline {Starting dynamic gmin stepping} $log]]
    }
    return $count
}

# The kit's 1e-5 ohm resistors left FAx1's operating point to gmin stepping,
# whose inexact solution stalled the first time steps of some points.
# The input-high state of the falling edge is solved by dynamic gmin stepping,
# which completes, and its outputs are checked at their rails by the judge.
test cells-1.1 {FAx1 R A to CON runs two 10 ps points, each edge from DC, the input-low state with no gmin stepping} -body {
    set spec [::cells_test::spec FAx1 R tt0p70 A_CON.s0]
    set run [::cells_test::run $spec {10} {0.72 46.08} fax1_first_arc]
    set results [dict get $run results]
    foreach label {p0_0 p0_1} {
        ::cells_test::note "FAx1 R A->CON $label: fall [format %.2f [expr {[dict get $results $label fall delay] * 1e12}]] ps,\
            rise [format %.2f [expr {[dict get $results $label rise delay] * 1e12}]] ps"
    }
    # the 46.08 fF point may rerun in a second session until SN has settled too
    ::cells_test::note "FAx1 R A->CON: [dict get $run transients] transients for 2 points,\
        [::cells_test::gmin_steps fax1_first_arc fall] gmin steppings from the input-high state"
    list [lsort [dict keys [dict get $results p0_0]]] [lsort [dict keys [dict get $results p0_1]]] \
        [expr {[dict get $run transients] >= 4}] [::cells_test::gmin_steps fax1_first_arc rise]
} -result {{fall rise} {fall rise} 1 0}

test cells-1.2 {with the kit's resistors below 1 ohm kept, every edge needs gmin stepping} -setup {
    set saved $::ervolt::netlist::min_resistance
    set ::ervolt::netlist::min_resistance 0
} -body {
    set netlist [::cells_test::folder netlists unfloored FAx1.sp]
    ::ervolt::netlist::prepare R FAx1 $netlist
    set spec [dict replace [::cells_test::spec FAx1 R tt0p70 A_CON.s0] netlist $netlist]
    ::cells_test::run $spec {10} {0.72 46.08} fax1_unfloored
    ::cells_test::gmin_steps fax1_unfloored {rise fall}
} -cleanup {
    set ::ervolt::netlist::min_resistance $saved
} -result 4

# Run counts

test cells-2.1 {one transient measures one edge of a grid point} -body {
    set run [::cells_test::run [::cells_test::spec INVx1 R tt0p70 A_Y.s0] {20} {2.88} inverter_count]
    set point [dict get $run results p0_0]
    list [dict get $run transients] [dict exists $point rise delay] [dict exists $point fall delay]
} -result {2 1 1}

test cells-2.2 {an edge rerun after its window doubled counts twice} -setup {
    rename ::ervolt::deck::point_timing ::cells_test::plain_timing
    # a first window 5 ps past the ramp, too short for INVx1 to settle
    proc ::ervolt::deck::point_timing {slew load vdd doublings args} {
        set timing [::cells_test::plain_timing $slew $load $vdd $doublings {*}$args]
        if {$doublings == 0} {
            dict set timing window [expr {[dict get $timing ramp] + 5e-12}]
        }
        return $timing
    }
} -body {
    dict get [::cells_test::run [::cells_test::spec INVx1 R tt0p70 A_Y.s0] {20} {2.88 5.76} \
        inverter_doubled] transients
} -cleanup {
    rename ::ervolt::deck::point_timing {}
    rename ::cells_test::plain_timing ::ervolt::deck::point_timing
} -result 8

# BUFx8 window

foreach corner {tt0p70 tt0p60} {
    test cells-3.1.$corner "BUFx8 R at 320 ps into 368.64 fF settles in its first window at $corner" -body {
        set spec [::cells_test::spec BUFx8 R $corner A_Y.s0]
        set run [::cells_test::run $spec {320} {368.64} bufx8_$corner]
        set point [dict get $run results p0_0]
        ::cells_test::note "BUFx8 R $corner: window [format %.0f [expr {[dict get $point rise window] * 1e12}]] ps,\
            rise delay [format %.1f [expr {[dict get $point rise delay] * 1e12}]] ps,\
            transition [format %.1f [expr {[dict get $point rise transition] * 1e12}]] ps"
        dict get $run transients
    } -result 2
}
unset corner

# FAx1 other output

# Return the side state of an arc whose side inputs hold the given values.
proc ::cells_test::state_key {plan input output side} {
    foreach arc [dict get $plan arcs] {
        if {[dict get $arc input] ne $input || [dict get $arc output] ne $output} {
            continue
        }
        foreach {key spec} [dict get $arc specs] {
            if {[dict get $spec side] eq $side} {
                return $key
            }
        }
    }
    error "no side state $side of $input -> $output"
}

# Run the fixture deck of signoff's arcs check on the prepared netlist and return its delay.
proc ::cells_test::signoff_delay {netlist} {
    plan FAx1 SL tt0p70
    set deck [::ervolt::util::read_file [file join $::ervolt::root tests fixtures signoff_fax1_sl_ci_sn.sp]]
    set deck [string map [list @MODELS@ [::ervolt::kit::model_file tt] @NETLIST@ $netlist] $deck]
    set log [::ervolt::ngspice::run [folder runs fax1_signoff_deck] $deck "signoff's FAx1 deck"]
    if {![regexp -line {^delay\s*=\s*(\S+)} $log -> delay] || ![::ervolt::util::is_number $delay]} {
        error "signoff's FAx1 deck printed no delay"
    }
    return $delay
}

# Run CI to SN rising, with CON loaded as planned or left open.
proc ::cells_test::fax1_sn_rise {loaded name} {
    set plan [plan FAx1 SL tt0p70]
    set spec [spec FAx1 SL tt0p70 [state_key $plan CI SN {A 0 B 1}]]
    if {!$loaded} {
        dict set spec other_after {}
    }
    return [dict get [run $spec {40} {2.88} $name] results p0_0 rise delay]
}

test cells-4.1 {FAx1 SL CI to SN at 40 ps and 2.88 fF agrees with signoff's deck within 5 % or 2 ps} -body {
    set reference [::cells_test::signoff_delay [::cells_test::folder netlists SL FAx1.sp]]
    set ervolt [::cells_test::fax1_sn_rise 1 fax1_loaded]
    ::cells_test::note "CI->SN rise: Ervolt [format %.2f [expr {$ervolt * 1e12}]] ps with CON at 2.88 fF,\
        signoff's deck [format %.2f [expr {$reference * 1e12}]] ps"
    expr {abs($ervolt - $reference) <= max(0.05 * abs($reference), 2e-12)}
} -result 1

test cells-4.2 {with CON open the same point departs from signoff's deck by more than 5 %} -body {
    set reference [::cells_test::signoff_delay [::cells_test::folder netlists SL FAx1.sp]]
    set open [::cells_test::fax1_sn_rise 0 fax1_open]
    ::cells_test::note "CI->SN rise: Ervolt [format %.2f [expr {$open * 1e12}]] ps with CON open"
    expr {abs($open - $reference) > 0.05 * abs($reference)}
} -result 1

# FAx1 edge from DC

# Run the case deck written from scratch, whose transient starts from the DC
# state with CI high, and return its SN rise delay.
proc ::cells_test::from_dc_delay {netlist} {
    set deck [::ervolt::util::read_file [file join $::ervolt::root tests cases fax1_r_ci_sn_from_dc.sp]]
    set deck [string map [list @MODELS@ [::ervolt::kit::model_file tt] @NETLIST@ $netlist \
        @PORTS@ [join [::ervolt::netlist::ports R FAx1]]] $deck]
    set log [::ervolt::ngspice::run [folder runs fax1_from_dc] $deck "FAx1 R deck from DC"]
    if {![regexp -line {^delay = (\S+)$} $log -> delay] || ![::ervolt::util::is_number $delay]} {
        error "the FAx1 R deck from DC printed no delay"
    }
    return $delay
}

# Before each edge started from its own DC state, this point read 37.27 ps,
# because the CI fall inherited the charge that the CI rise left inside the cell.
test cells-5.1 {FAx1 R CI falling with A and B high, SN rising at 80 ps and 1.44 fF, agrees with a deck from DC within 0.5 %} -body {
    ::cells_test::plan FAx1 R tt0p70
    set reference [::cells_test::from_dc_delay [::cells_test::folder netlists R FAx1.sp]]
    set plan [::cells_test::plan FAx1 R tt0p70]
    set spec [::cells_test::spec FAx1 R tt0p70 [::cells_test::state_key $plan CI SN {A 1 B 1}]]
    set ervolt [dict get [::cells_test::run $spec {80} {1.44} fax1_r_point] results p0_0 rise delay]
    ::cells_test::note "CI->SN rise: Ervolt [format %.3f [expr {$ervolt * 1e12}]] ps,\
        deck from DC [format %.3f [expr {$reference * 1e12}]] ps"
    expr {abs($ervolt - $reference) <= 0.005 * abs($reference)}
} -result 1

# Supply of a written deck

# The value of a source's level in a written deck, with vsup from its .param line.
proc ::cells_test::level {word vsup} {
    set text [string map [list "vsup" $vsup] [string trim $word "{}"]]
    return [expr $text]
}

test cells-6.1 {a deck written at 0.60 V holds 0.60 V on the supply and on every driven input's high level} -body {
    set spec [::cells_test::spec NAND3xp33 R tt0p60 C_Y.s0]
    ::cells_test::run $spec {20} {0.72} nand3_low_supply
    set deck [::ervolt::util::read_file [::cells_test::folder runs nand3_low_supply input_rise deck.sp]]
    if {![regexp -line {^\.param vsup=(\S+) } $deck -> vsup]} {
        error "no vsup in the deck"
    }
    set levels {}
    foreach line [split $deck \n] {
        if {[regexp {^v(dd|a|b|in) \S+ 0 (.+)$} $line -> name value]} {
            set words [regexp -all -inline {\{[^\}]*\}|[-0-9.e]+} [regsub {^pwl\(} $value {}]]
            set values [lmap word $words {expr {[string match *vsup* $word] || [string is double -strict $word]
                ? [::cells_test::level $word $vsup] : [continue]}}]
            lappend levels $name [format %.2f [tcl::mathfunc::max {*}$values]]
        }
    }
    list $vsup $levels
} -result {0.6 {dd 0.60 a 0.60 b 0.60 in 0.60}}

file delete -force $::cells_test::scratch
cleanupTests

# ngspice simulation tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::simulate_test {
    variable cases [file join $::ervolt::root tests cases]
    variable scratch
    variable runs {}
}

# make a scratch folder outside the checkout
set channel [file tempfile ::simulate_test::scratch ervolt_simulate]
close $channel
file delete $::simulate_test::scratch
file mkdir $::simulate_test::scratch
unset channel

proc ::simulate_test::note {message} {
    puts "  $message"
    flush stdout
}

proc ::simulate_test::folder {args} {
    variable scratch
    return [file join $scratch {*}$args]
}

# Prepare a cell's flat netlist once into the scratch folder.
proc ::simulate_test::netlist {cell flavour} {
    set path [folder netlists $flavour $cell.sp]
    if {![file exists $path]} {
        file mkdir [file dirname $path]
        note "preparing $cell $flavour"
        ::ervolt::netlist::prepare $flavour $cell $path
    }
    return $path
}

# Build the spec of one arc and side state as the characterisation job does.
proc ::simulate_test::spec {cell flavour pin output side outputStart {corner tt0p70}} {
    set conditions [::ervolt::kit::corner $corner]
    set full [::ervolt::kit::cell_name $cell $flavour]
    set ports [::ervolt::netlist::ports $flavour $cell]
    set inputs {}
    foreach port $ports {
        if {$port ni [list VDD VSS $output]} {
            lappend inputs $port
        }
    }
    # thresholds of the shipped ASAP7 headers
    set models [::ervolt::kit::model_file [dict get $conditions process]]
    return [dict create cell $full corner $corner vdd [dict get $conditions vdd] \
        temp [dict get $conditions temp] models $models \
        netlist [netlist $cell $flavour] ports $ports inputs $inputs \
        tstart $::ervolt::characterise::tstart \
        input_pct_rise 50 input_pct_fall 50 output_pct 50 lower_pct 10 upper_pct 90 derate 1 \
        largest_load 46.08 \
        label "$full $pin->$output at $corner" arc ${pin}_$output pin $pin output $output \
        side $side other_after {} nodeset [dict create [string tolower $output] $outputStart] \
        input_start 0 output_start $outputStart]
}

proc ::simulate_test::inverter_spec {} {
    return [spec INVx1 R A Y {} 1]
}

# Run the INVx1 R point at 20 ps and 2.88 fF once; later tests read its results and log.
proc ::simulate_test::inverter_run {} {
    variable runs
    if {![dict exists $runs inverter]} {
        set folder [folder runs inverter]
        set results [::ervolt::characterise::run_state [inverter_spec] {20} {2.88} $folder]
        dict set runs inverter [dict create results $results folder $folder]
    }
    return [dict get $runs inverter]
}

# Pass each point's timing through a script that may change the dict in $timing.
proc ::simulate_test::wrap_timing {script} {
    rename ::ervolt::deck::point_timing ::simulate_test::plain_timing
    proc ::ervolt::deck::point_timing {slew load vdd doublings args} [string cat \
        {set timing [::simulate_test::plain_timing $slew $load $vdd $doublings {*}$args]} \n \
        $script \n {return $timing}]
}

proc ::simulate_test::restore_timing {} {
    rename ::ervolt::deck::point_timing {}
    rename ::simulate_test::plain_timing ::ervolt::deck::point_timing
}

# Compare numbers to pairs of an expected value and a relative tolerance.
proc ::simulate_test::near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected got $actual {
        lassign $pair want share
        if {![string is double -strict $got] || abs($got - $want) > $share * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch near ::simulate_test::near

proc ::simulate_test::temperatures {log} {
    set text [::ervolt::util::read_file $log]
    return [lsort -unique [lmap {whole value} \
        [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {set value}]]
}

# Window limit

test simulate-1.1 {a window that needs one doubling past the limit fails naming the point} -setup {
    set saved $::ervolt::characterise::max_doublings
    set ::ervolt::characterise::max_doublings 1
    # windows of 5 ps past the ramp until the second doubling, too short for INVx1 to settle
    ::simulate_test::wrap_timing {
        if {$doublings < 2} {
            dict set timing window [expr {[dict get $timing ramp] + 5e-12}]
        }
    }
} -body {
    ::ervolt::characterise::run_state [::simulate_test::inverter_spec] {20} {2.88} \
        [::simulate_test::folder runs limit_past]
} -cleanup {
    ::simulate_test::restore_timing
    set ::ervolt::characterise::max_doublings $saved
} -returnCodes error -result {ervolt: INVx1_ASAP7_75t_R A->Y at tt0p70 point p0_0 input rise (slew 20 ps,\
    load 2.88 fF): output did not settle after 1 window doublings}

test simulate-1.2 {a window that settles at the last allowed doubling passes} -setup {
    set saved $::ervolt::characterise::max_doublings
    set ::ervolt::characterise::max_doublings 1
    ::simulate_test::wrap_timing {
        if {$doublings < 1} {
            dict set timing window [expr {[dict get $timing ramp] + 5e-12}]
        }
    }
} -body {
    set folder [::simulate_test::folder runs limit_inside]
    set results [::ervolt::characterise::run_state [::simulate_test::inverter_spec] {20} {2.88} $folder]
    # the settled window is the plain one after one doubling, 2 * (25 + 215.2) ps, for each edge
    list [dict get $results p0_0 fall window] [dict get $results p0_0 rise window] \
        [file isdirectory [file join $folder input_rise retry1]] \
        [file isdirectory [file join $folder input_fall retry1]] \
        [file exists [file join $folder input_rise retry2]]
} -cleanup {
    ::simulate_test::restore_timing
    set ::ervolt::characterise::max_doublings $saved
} -result {4.804e-10 4.804e-10 1 1 0}

# Step refinement

test simulate-1.3 {an edge run at a step too long for its output edge is run again at a 50th of its transition} -setup {
    # a first step of 5 ps puts only a few steps on INVx1's 20 ps edge
    ::simulate_test::wrap_timing {dict set timing step 5e-12}
} -body {
    set folder [::simulate_test::folder runs refined_step]
    set results [::ervolt::characterise::run_state [::simulate_test::inverter_spec] {20} {2.88} \
        $folder transients]
    set rerun [::ervolt::util::read_file [file join $folder input_rise retry1 deck.sp]]
    regexp -line {^tran (\S+)} $rerun -> step
    set transition [dict get $results p0_0 fall transition]
    ::simulate_test::note "rerun step [format %.4f [expr {$step * 1e12}]] ps for a\
        [format %.3f [expr {$transition * 1e12}]] ps falling transition"
    # the rerun step comes from the transition read at the coarse step, within a few % of the final one
    list $transients [expr {abs($step - $transition / 50.0) < 0.1 * $step}]
} -cleanup {
    ::simulate_test::restore_timing
} -result {4 1}

test simulate-1.4 {an edge still coarse past the last refinement fails naming the point} -setup {
    set saved $::ervolt::characterise::max_refinements
    set ::ervolt::characterise::max_refinements 0
    ::simulate_test::wrap_timing {dict set timing step 5e-12}
} -body {
    ::ervolt::characterise::run_state [::simulate_test::inverter_spec] {20} {2.88} \
        [::simulate_test::folder runs refined_limit]
} -cleanup {
    ::simulate_test::restore_timing
    set ::ervolt::characterise::max_refinements $saved
} -returnCodes error -result {ervolt: INVx1_ASAP7_75t_R A->Y at tt0p70 point p0_0 input rise (slew 20 ps,\
    load 2.88 fF): output edge still has fewer than 40 steps after 0 refinements}

# Delay and temperature

test simulate-2.1 {NAND2xp5 SL A to falling Y at 320 ps and 0.36 fF keeps its negative delay} -body {
    set spec [::simulate_test::spec NAND2xp5 SL A Y {B 1} 1]
    set results [::ervolt::characterise::run_state $spec {320} {0.36} \
        [::simulate_test::folder runs nand2_negative]]
    set delay [expr {[dict get $results p0_0 fall delay] * 1e12}]
    ::simulate_test::note "NAND2xp5 SL A->Y fall delay [format %.2f $delay] ps"
    list [expr {$delay < 0}] [expr {abs($delay + 7.0) < 2.0}]
} -result {1 1}

test simulate-2.2 {the arc deck runs at 25 C, not ngspice's default 27 C} -body {
    set folder [dict get [::simulate_test::inverter_run] folder]
    lmap edge {rise fall} {::simulate_test::temperatures [file join $folder input_$edge ngspice.log]}
} -result {25.000000 25.000000}

test simulate-2.3 {the leakage deck runs at 25 C} -body {
    set folder [::simulate_test::folder runs inverter_leakage]
    ::ervolt::characterise::leakage [::simulate_test::inverter_spec] {A} $folder
    ::simulate_test::temperatures [file join $folder ngspice.log]
} -result 25.000000

test simulate-2.4 {the deck's step agrees with the fine fixed step within the step check's bounds} -body {
    set plain [dict get [::simulate_test::inverter_run] results p0_0]
    set spec [dict merge [::simulate_test::inverter_spec] \
        [dict create step_override ::ervolt::step_check::fine_step]]
    set folder [::simulate_test::folder runs inverter_fine_step]
    set fine [dict get [::ervolt::characterise::run_state $spec {20} {2.88} $folder] p0_0]
    # the fine step is a 100th of the 25 ps ramp
    set steps [lmap {line step} [regexp -all -inline -line {^tran (\S+)} \
        [::ervolt::util::read_file [file join $folder input_rise deck.sp]]] {set step}]
    set rows {}
    foreach direction {rise fall} {
        foreach quantity {delay transition} {
            set value [dict get $plain $direction $quantity]
            set reference [dict get $fine $direction $quantity]
            ::simulate_test::note "$direction $quantity: [format %.3f [expr {$value * 1e12}]] ps,\
                fine step [format %.3f [expr {$reference * 1e12}]] ps"
            lappend rows [list p0_0 $direction $quantity $value $reference $reference]
        }
    }
    list $steps [lmap entry [::ervolt::step_check::compare $rows] {expr {[dict get $entry share] <= 1}}]
} -result {2.5e-13 {1 1 1 1}}

# Capacitance and leakage of a known circuit

namespace eval ::simulate_test {
    # the behavioural inverter of the cases folder: 2 fF on A and 1 Mohm from VDD to VSS
    variable capacitance 2e-15
    variable resistance 1e6
}

proc ::simulate_test::behavioural_spec {} {
    variable cases
    set spec [inverter_spec]
    dict set spec cell behavioural_inverter
    dict set spec netlist [file join $cases behavioural_inverter.sp]
    dict set spec label "behavioural_inverter A->Y at tt0p70"
    return $spec
}

test simulate-3.1 {leakage power in each state is VDD squared over R} -body {
    set spec [::simulate_test::behavioural_spec]
    set folder [::simulate_test::folder runs behavioural_leakage]
    set leakage [::ervolt::characterise::leakage $spec {A} $folder]
    set expected [expr {[dict get $spec vdd] ** 2 / $::simulate_test::resistance}]
    ::simulate_test::note "leakage [lmap state $leakage {dict get $state power}] W, hand $expected W"
    lmap state $leakage {expr {[dict get $state power] / $expected}}
} -match near -result {{1 0.001} {1 0.001}}

test simulate-3.2 {input charge over VDD is the input capacitance, drawn on the rising input} -body {
    set spec [::simulate_test::behavioural_spec]
    set results [::ervolt::characterise::run_state $spec {20} {2.88} \
        [::simulate_test::folder runs behavioural_arc]]
    set vdd [dict get $spec vdd]
    # the rising input makes the falling output of this inverter
    set rising [expr {[dict get $results p0_0 fall input_charge] / $vdd}]
    set falling [expr {[dict get $results p0_0 rise input_charge] / $vdd}]
    ::simulate_test::note "charge over VDD: [format %.4g $rising] F rising,\
        [format %.4g $falling] F falling"
    set capacitance $::simulate_test::capacitance
    list [expr {$rising / $capacitance}] [expr {$falling / $capacitance}]
} -match near -result {{1 0.01} {-1 0.01}}

# The output (1 kohm into 2.88 fF) crosses 50 % RC ln 2 = 2.0 ps after the
# drive switches at the input's 50 %, when the 25 ps ramp has moved 8 % more,
# so the charge to the output's crossing is about 0.58 of the full charge.
test simulate-3.2b {the charge to the output's crossing over VDD is the capacitance times the input's share then} -body {
    set spec [::simulate_test::behavioural_spec]
    set results [::ervolt::characterise::run_state $spec {20} {2.88} \
        [::simulate_test::folder runs behavioural_switch]]
    set vdd [dict get $spec vdd]
    set rising [expr {[dict get $results p0_0 fall switch_charge] / $vdd / $::simulate_test::capacitance}]
    set falling [expr {-[dict get $results p0_0 rise switch_charge] / $vdd / $::simulate_test::capacitance}]
    ::simulate_test::note "charge to the output's crossing over VDD and C: [format %.4f $rising] rising,\
        [format %.4f $falling] falling, hand 0.58"
    list [expr {abs($rising - 0.58) < 0.04}] [expr {abs($falling - 0.58) < 0.04}]
} -result {1 1}

test simulate-3.3 {supply energy of each edge is the leakage power over the window} -body {
    # the behavioural drive takes no current from VDD, so only the resistor draws on it
    set spec [::simulate_test::behavioural_spec]
    set results [::ervolt::characterise::run_state $spec {20} {2.88} \
        [::simulate_test::folder runs behavioural_energy]]
    set power [expr {[dict get $spec vdd] ** 2 / $::simulate_test::resistance}]
    lmap direction {rise fall} {
        expr {[dict get $results p0_0 $direction supply_energy]
            / ($power * [dict get $results p0_0 $direction window])}
    }
} -match near -result {{1 0.001} {1 0.001}}

# Watchdog and simulator errors

test simulate-4.1 {the watchdog stops a point that cannot finish and names it} -setup {
    set saved $::ervolt::ngspice::watchdog_seconds
    set ::ervolt::ngspice::watchdog_seconds 3
    # the second load runs a one-second transient at a tenth of a picosecond
    ::simulate_test::wrap_timing {
        if {$load > 5} {
            dict set timing window 1.0
            dict set timing step 1e-13
        }
    }
} -body {
    ::ervolt::characterise::run_state [::simulate_test::inverter_spec] {20} {2.88 5.76} \
        [::simulate_test::folder runs watchdog_arc]
} -cleanup {
    ::simulate_test::restore_timing
    set ::ervolt::ngspice::watchdog_seconds $saved
} -returnCodes error -match glob -result {ervolt: INVx1_ASAP7_75t_R A->Y at tt0p70 input rise: ngspice did not\
    finish within 3 s (watchdog), last point p0_1, see *watchdog_arc/input_rise/ngspice.log}

test simulate-4.2 {the watchdog names the point of a control loop that never ends} -setup {
    set saved $::ervolt::ngspice::watchdog_seconds
    set ::ervolt::ngspice::watchdog_seconds 3
} -body {
    set deck [join {
        {* Loop that never ends}
        {vsupply supply 0 0.7}
        {rload supply 0 1k}
        .control
        {echo ERVOLT-BEGIN p0_0}
        {let count = 0}
        {while count >= 0}
        {let count = count + 1}
        end
        {echo ERVOLT-END p0_0}
        .endc
        .end
    } \n]
    ::ervolt::ngspice::run [::simulate_test::folder runs watchdog_loop] $deck\n {loop case}
} -cleanup {
    set ::ervolt::ngspice::watchdog_seconds $saved
} -returnCodes error -match glob -result {ervolt: loop case: ngspice did not finish within 3 s\
    (watchdog), last point p0_0, see *watchdog_loop/ngspice.log}

test simulate-4.3 {a deck that includes a missing netlist fails naming the label and the log} -body {
    set spec [dict merge [::simulate_test::inverter_spec] \
        [dict create netlist [::simulate_test::folder nokit.sp]]]
    ::ervolt::characterise::run_state $spec {20} {2.88} [::simulate_test::folder runs missing_include]
} -returnCodes error -match glob \
    -result {ervolt: INVx1_ASAP7_75t_R A->Y at tt0p70 input rise: ngspice *, see *missing_include/input_rise/ngspice.log}

test simulate-4.4 {a deck that includes a missing netlist fails quoting ngspice's reason} -body {
    set spec [dict merge [::simulate_test::inverter_spec] \
        [dict create netlist [::simulate_test::folder nokit.sp]]]
    ::ervolt::characterise::run_state $spec {20} {2.88} [::simulate_test::folder runs missing_reason]
} -returnCodes error -match glob -result {*Could not find include file *nokit.sp*}

# Clean up
file delete -force $::simulate_test::scratch
cleanupTests

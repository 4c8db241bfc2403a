# Point measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::measure_test {
    variable cases [file join $::ervolt::root tests cases]

    # an INVx1 arc at 0.70 V with the thresholds of the shipped ASAP7 headers
    variable spec {
        label {INVx1_ASAP7_75t_R A->Y state 0 at tt0p70} vdd 0.7 tstart 10e-12
        input_pct_rise 50 input_pct_fall 50 output_pct 50 lower_pct 10 upper_pct 90 derate 1
        output Y input_start 0 output_start 1 other_after {} nodeset {y 1}
    }
    # 20 ps and 2.88 fF: ramp 25 ps, window 25 + 215.2 ps, step 0.06 * 215.2 / 50 ps
    variable point {label p0_0 slew 20 load 2.88 ramp 25e-12 window 240.2e-12 step 0.25824e-12}

    # measures of that point as ngspice printed them in the case logs of each
    # input edge; the charge to the output's crossing (c), which those logs
    # predate, from a run of the present deck at the same point
    variable values {
        rise {
            v0 6.999999e-01 v1 1.081188e-07 m 4.064533e-11 l 5.380450e-11 u 3.117380e-11
            e 6.893345e-02 q -4.305674e-01 c -3.677296e-01
        }
        fall {
            v0 1.081187e-07 v1 6.999999e-01 m 4.288983e-11 l 3.188390e-11 u 6.052281e-11
            e -2.361257e+00 q 4.304980e-01 c 3.661587e-01
        }
    }

    # FAx1 from A to CON with B high and CI low, where SN rises as CON falls
    variable adder_spec {
        label {FAx1_ASAP7_75t_R A->CON state 0 at tt0p70} vdd 0.7 tstart 10e-12
        input_pct_rise 50 input_pct_fall 50 output_pct 50 lower_pct 10 upper_pct 90 derate 1
        output CON input_start 0 output_start 1 other_after {SN 1} nodeset {con 1 sn 0}
    }
    # its measures at the same point from the second-output case log
    variable adder_values {
        v0 6.999995e-01 v1 2.679426e-04 m 5.442737e-11 l 8.488268e-11 u 3.461726e-11
        e -2.266267e+00 q -1.171027e+00 c -1.170840e+00 o0_sn 4.298396e-07 o1_sn 6.997219e-01
    }
}

proc ::measure_test::case_text {name} {
    variable cases
    return [::ervolt::util::read_file [file join $cases $name]]
}

proc ::measure_test::case_points {name} {
    return [::ervolt::ngspice::points [case_text $name]]
}

# Judge one edge of the INVx1 point with some measures, spec keys or point keys changed.
proc ::measure_test::judge {edge changes {specChanges {}} {pointChanges {}}} {
    variable values
    variable spec
    variable point
    return [::ervolt::characterise::judge_point [dict merge [dict get $values $edge] $changes] \
        {} [dict merge $spec $specChanges] [dict merge $point $pointChanges] $edge]
}

# Judge the rising input of the FAx1 point, or its falling input with the levels swapped.
proc ::measure_test::judge_adder {edge changes} {
    variable adder_spec
    variable adder_values
    variable point
    set values $adder_values
    if {$edge eq "fall"} {
        set values [dict merge $values {v0 2.679426e-04 v1 6.999995e-01 o0_sn 6.997219e-01
            o1_sn 4.298396e-07}]
    }
    return [::ervolt::characterise::judge_point [dict merge $values $changes] {} \
        $adder_spec $point $edge]
}

proc ::measure_test::without {edge name} {
    variable values
    variable spec
    variable point
    return [::ervolt::characterise::judge_point [dict remove [dict get $values $edge] $name] {} \
        $spec $point $edge]
}

# Status, output direction, delay and transition of a verdict, times in picoseconds.
proc ::measure_test::timing {verdict} {
    return [list [dict get $verdict status] [dict get $verdict direction] \
        [expr {[dict get $verdict delay] * 1e12}] [expr {[dict get $verdict transition] * 1e12}]]
}

# Compare two lists item by item, numbers to a relative 1e-9 and words exactly.
proc ::measure_test::close {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $want]} {
            if {$got ne $want} {
                return 0
            }
        } elseif {![string is double -strict $got]
                || abs($got - $want) > 1e-9 * max(abs($want), abs($got)) + 1e-30} {
            return 0
        }
    }
    return 1
}
customMatch close ::measure_test::close

# Reading points

test measure-1.1 {a good log gives every measure of both points} -body {
    set points [::measure_test::case_points ngspice_two_points.out]
    list [dict keys $points] [dict get $points p0_0 done] [dict get $points p1_0 done] \
        [dict get $points p0_0 problems] [dict get $points p1_0 problems] \
        [lsort [dict keys [dict get $points p1_0 values]]] \
        [dict get $points p0_0 values m] [dict get $points p1_0 values e]
} -result {{p0_0 p1_0} 1 1 {} {} {e l m q u v0 v1} 4.064533e-11 8.026083e-02}

test measure-1.2 {the first point of each edge's log holds the values judged below} -body {
    lmap {edge name} {rise ngspice_two_points.out fall ngspice_input_fall.out} {
        ::measure_test::close [dict remove [dict get $::measure_test::values $edge] c] \
            [dict get [::measure_test::case_points $name] p0_0 values]
    }
} -result {1 1}

test measure-1.3 {the log of a cell with a second output holds its levels} -body {
    set points [::measure_test::case_points ngspice_second_output.out]
    list [::measure_test::close [dict remove $::measure_test::adder_values c] [dict get $points p0_0 values]] \
        [dict get $points p0_0 problems]
} -result {1 {}}

test measure-1.4 {a failed measure gives its point a problem and no value} -body {
    set point [dict get [::measure_test::case_points ngspice_failed_measure.out] p0_0]
    list [dict exists $point values m] [dict exists $point values l] \
        [dict get $point values u] [dict get $point values v1] [llength [dict get $point problems]] \
        [lindex [dict get $point problems] 0] [lindex [dict get $point problems] 1]
} -result {0 0 3.117380e-11 3.696691e-01 4 {Error: measure  p0_0_m  when(WHEN) : out of interval}\
    {meas tran p0_0_m when v(y)=0.35 cross=1 td=1.000000e-11 failed!}}

test measure-1.5 {a measure value that is not a number fails} -body {
    ::measure_test::case_points ngspice_garbled_value.out
} -returnCodes error \
    -result {ervolt: garbled ngspice log: 'p0_0_m              =  4.064533e-' in point p0_0}

test measure-1.6 {a measure value of nan fails} -body {
    ::measure_test::case_points ngspice_nan_value.out
} -returnCodes error -match glob -result {ervolt: garbled ngspice log: 'p1_0_m * nan' in point p1_0}

test measure-1.7 {a point whose end marker is missing at the end of the log fails} -body {
    ::measure_test::case_points ngspice_no_end.out
} -returnCodes error -result {ervolt: garbled ngspice log: point p1_0 has no end marker}

test measure-1.8 {a point whose end marker is missing before the next point fails} -body {
    ::measure_test::case_points ngspice_no_end_before_next.out
} -returnCodes error \
    -result {ervolt: garbled ngspice log: point p0_0 has no end marker before p1_0 begins}

test measure-1.9 {an end marker of another point fails} -body {
    ::measure_test::case_points ngspice_wrong_end.out
} -returnCodes error -result {ervolt: garbled ngspice log: point p1_0 ends inside p0_0}

# Judging one edge

test measure-2.1 {a rising input gives the falling output's delay and transition} -body {
    # input 50 % at 10 + 0.5 * 25 = 22.5 ps; output 50 % at 40.64533 ps, 90 to 10 % from
    # 31.1738 to 53.8045 ps
    ::measure_test::timing [::measure_test::judge rise {}]
} -match close -result {ok fall 18.14533 22.6307}

test measure-2.2 {a falling input gives the rising output's delay and transition} -body {
    # input 50 % at 22.5 ps; output 50 % at 42.88983 ps, 10 to 90 % from 31.8839 to 60.52281 ps
    ::measure_test::timing [::measure_test::judge fall {}]
} -match close -result {ok rise 20.38983 28.63891}

test measure-2.3 {energy and charges carry the sign of what each edge draws} -body {
    # the integrators read fC: energy drawn is -0.7 V times the supply's charge, charge
    # drawn is minus the input's, and the load's charge is 2.88 fF times the output's swing
    concat {*}[lmap edge {rise fall} {
        set verdict [::measure_test::judge $edge {}]
        list [dict get $verdict supply_energy] [dict get $verdict input_charge] \
            {*}[dict get $verdict load_charges] [dict get $verdict window]
    }]
} -match close -result {-4.8253415e-17 4.305674e-16 y -2.0159994006179e-15 240.2e-12\
    1.6528799e-15 -4.30498e-16 y 2.0159994006181e-15 240.2e-12}

test measure-2.4 {each edge takes the input threshold of its own direction} -body {
    # rising input at 40 %: 10 + 0.4 * 25 = 20 ps; falling input reaches 60 % after 40 %
    # of its ramp, also 20 ps; swapped, both cross at 10 + 0.6 * 25 = 25 ps
    concat {*}[lmap {rise fall} {40 60 60 40} {
        lmap edge {rise fall} {
            expr {[dict get [::measure_test::judge $edge {} \
                [dict create input_pct_rise $rise input_pct_fall $fall]] delay] * 1e12}
        }
    }]
} -match close -result {20.64533 22.88983 15.64533 17.88983}

test measure-2.5 {a positive unate arc's rising input gives the rising output} -body {
    ::measure_test::timing [::measure_test::judge rise {v0 1.081188e-07 v1 6.999999e-01} \
        {output_start 0 nodeset {y 0}}]
} -match close -result {ok rise 18.14533 22.6307}

test measure-2.6 {a crossing between the ramp's start and the input's 50 % is a negative delay} -body {
    # ramp starts at 10 ps, input 50 % at 22.5 ps, output 50 % at 20 ps
    ::measure_test::timing [::measure_test::judge rise {m 20e-12}]
} -match close -result {ok fall -2.5 22.6307}

test measure-2.7 {an output just over 1 % below its high rail when the ramp starts fails} -body {
    ::measure_test::judge rise {v0 0.6929}
} -returnCodes error -result {ervolt: INVx1_ASAP7_75t_R A->Y state 0 at tt0p70 point p0_0 input rise\
    (slew 20 ps, load 2.88 fF): output is at 0.6929 V, not at its rail, when the input ramp starts}

test measure-2.8 {an output just under 1 % below its high rail when the ramp starts passes} -body {
    dict get [::measure_test::judge rise {v0 0.6931}] status
} -result ok

test measure-2.9 {an output just over 1 % above its low rail when the ramp starts fails} -body {
    ::measure_test::judge fall {v0 0.0071}
} -returnCodes error -match glob -result {*point p0_0 input fall (slew 20 ps, load 2.88 fF):\
    output is at 0.0071 V, not at its rail, when the input ramp starts}

test measure-2.10 {an output just under 1 % above its low rail when the ramp starts passes} -body {
    dict get [::measure_test::judge fall {v0 0.0069}] status
} -result ok

test measure-2.11 {a falling output just over 1 % above its rail at the end is unsettled} -body {
    ::measure_test::judge rise {v1 0.0071}
} -result {status unsettled}

test measure-2.12 {a falling output just under 1 % above its rail at the end is settled} -body {
    dict get [::measure_test::judge rise {v1 0.0069}] status
} -result ok

test measure-2.13 {a rising output just over 1 % below its rail at the end is unsettled} -body {
    ::measure_test::judge fall {v1 0.6929}
} -result {status unsettled}

test measure-2.14 {a rising output just under 1 % below its rail at the end is settled} -body {
    dict get [::measure_test::judge fall {v1 0.6931}] status
} -result ok

test measure-2.15 {the failed-measure case log is an unsettled point} -body {
    set points [::measure_test::case_points ngspice_failed_measure.out]
    ::ervolt::characterise::judge_point [dict get $points p0_0 values] \
        [dict get $points p0_0 problems] $::measure_test::spec \
        [dict merge $::measure_test::point {window 30e-12}] rise
} -result {status unsettled}

test measure-2.16 {a falling output transition of 0.99 ps fails} -body {
    ::measure_test::judge rise {u 50e-12 l 50.99e-12}
} -returnCodes error -match glob -result {*point p0_0 input rise (slew 20 ps, load 2.88 fF): output\
    transition 0.99 ps is shorter than 1 ps}

test measure-2.17 {a rising output transition of 0.99 ps fails} -body {
    ::measure_test::judge fall {l 50e-12 u 50.99e-12}
} -returnCodes error -match glob -result {*input fall *: output transition 0.99 ps is shorter than 1 ps}

test measure-2.18 {a transition of 1.01 ps passes at a step that puts 40 steps on it} -body {
    lmap {edge changes} {rise {u 50e-12 l 51.01e-12} fall {l 50e-12 u 51.01e-12}} {
        dict get [::measure_test::judge $edge $changes {} {step 0.02e-12}] transition
    }
} -match close -result {1.01e-12 1.01e-12}

test measure-2.19 {a transition just under 40 steps is coarse and asks for a 50th of it} -body {
    # 40 steps of 0.25824 ps are 10.3296 ps
    ::measure_test::judge rise {u 30e-12 l 40.32e-12}
} -match close -result {status coarse step 0.2064e-12}

test measure-2.20 {a transition just over 40 steps is ok} -body {
    ::measure_test::timing [::measure_test::judge rise {u 30e-12 l 40.34e-12}]
} -match close -result {ok fall 18.14533 10.34}

test measure-2.21 {a transition just under 40 steps is ok when the spec sets the step} -body {
    set verdict [::measure_test::judge rise {u 30e-12 l 40.32e-12} \
        {step_override ::ervolt::step_check::fine_step}]
    ::measure_test::timing $verdict
} -match close -result {ok fall 18.14533 10.32}

test measure-2.22 {a failed crossing measure fails and quotes ngspice} -body {
    ::ervolt::characterise::judge_point [dict remove [dict get $::measure_test::values rise] m] \
        {{Error: measure  p0_0_m  when(WHEN) : out of interval}} $::measure_test::spec \
        $::measure_test::point rise
} -returnCodes error -match glob -result {*point p0_0 input rise (slew 20 ps, load 2.88 fF): measure m\
    failed (Error: measure  p0_0_m  when(WHEN) : out of interval)}

test measure-2.23 {a missing settling measure fails} -body {
    ::measure_test::without rise v1
} -returnCodes error -match glob -result {*point p0_0 input rise (slew 20 ps, load 2.88 fF): measure v1 missing*}

test measure-2.24 {a missing energy measure fails} -body {
    ::measure_test::without fall e
} -returnCodes error -match glob -result {*point p0_0 input fall *: measure e failed*}

test measure-2.25 {a missing input charge fails} -body {
    ::measure_test::without rise q
} -returnCodes error -match glob -result {*: measure q failed*}

test measure-2.26 {a garbled measure value fails} -body {
    ::measure_test::judge rise {v1 1.081188e-}
} -returnCodes error -result {can't use non-numeric string as operand of "-"}

# Other outputs

test measure-3.1 {a second output at its rails gives each output's load charge} -body {
    # 2.88 fF times each output's swing
    set verdict [::measure_test::judge_adder rise {}]
    concat [::measure_test::timing $verdict] [dict get $verdict load_charges]
} -match close -result {ok fall 31.92737 50.26542 con -2.015226885312e-15 sn 2.015197834062e-15}

test measure-3.2 {a second output just over 1 % above its rail when the ramp starts fails} -body {
    ::measure_test::judge_adder rise {o0_sn 0.0071}
} -returnCodes error -match glob -result {*point p0_0 input rise (slew 20 ps, load 2.88 fF): output SN\
    is at 0.0071 V, not at its rail, when the input ramp starts}

test measure-3.3 {a second output just under 1 % above its rail when the ramp starts passes} -body {
    dict get [::measure_test::judge_adder rise {o0_sn 0.0069}] status
} -result ok

test measure-3.4 {a second output just over 1 % below its rail at the end is unsettled} -body {
    ::measure_test::judge_adder rise {o1_sn 0.6929}
} -result {status unsettled}

test measure-3.5 {a second output just under 1 % below its rail at the end is settled} -body {
    dict get [::measure_test::judge_adder rise {o1_sn 0.6931}] status
} -result ok

test measure-3.6 {a second output's rails follow the input edge} -body {
    concat [::measure_test::timing [::measure_test::judge_adder fall {}]] \
        [catch {::measure_test::judge_adder fall {o0_sn 0.6929}}]
} -match close -result {ok rise 31.92737 50.26542 1}

test measure-3.7 {a missing measure of the second output fails} -body {
    ::ervolt::characterise::judge_point [dict remove $::measure_test::adder_values o1_sn] {} \
        $::measure_test::adder_spec $::measure_test::point rise
} -returnCodes error -match glob -result {*: measure o1_sn of output SN missing*}

test measure-3.8 {a second output off its rail at the start fails even when the output is unsettled} -body {
    ::measure_test::judge_adder rise {v1 0.0071 o0_sn 0.0071}
} -returnCodes error -match glob -result {*output SN is at 0.0071 V, not at its rail, when the input ramp starts}

# Simulator errors

test measure-4.1 {an error line outside the point markers fails} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_error_outside.out] \
        {INVx1 case} run/ngspice.log
} -returnCodes error -result {ervolt: INVx1 case: ngspice reported 'Error: unknown subckt: x0 vss vdd a y\
    invx2_asap7_75t_r', see run/ngspice.log}

test measure-4.2 {timestep too small fails even inside a point} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_timestep.out] \
        {INVx1 case} run/ngspice.log
} -returnCodes error -result {ervolt: INVx1 case: ngspice reported 'doAnalyses: TRAN:  Timestep too small;\
    initial timepoint: trouble with node "x0.n_m1_g"', see run/ngspice.log}

# The singular-matrix and gmin-stepping lines of this case were written into a
# real log, because no deck of this project produced a singular matrix that
# gmin stepping then resolved.
test measure-4.3 {a singular matrix that gmin stepping resolved passes} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_singular_gmin.out] \
        {INVx1 case} run/ngspice.log
} -result {}

test measure-4.4 {failed measures inside a point pass to the judge} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_failed_measure.out] \
        {INVx1 case} run/ngspice.log
} -result {}

test measure-4.5 {an alterparam error inside a point fails} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_alterparam_error.out] \
        {INVx1 case} run/ngspice.log
} -returnCodes error -match glob -result {*ngspice reported 'Error: parameter 'ramps' not found,'*}

test measure-4.6 {the good logs of both edges and of a second output pass} -body {
    lmap name {ngspice_two_points.out ngspice_input_fall.out ngspice_second_output.out} {
        ::ervolt::ngspice::check_errors [::measure_test::case_text $name] {INVx1 case} run/ngspice.log
    }
} -result {{} {} {}}

# Leakage by input state

namespace eval ::measure_test {
    variable leakage {
        {inputs {A 0 B 0} power 1e-9}
        {inputs {A 0 B 1} power 2e-9}
        {inputs {A 1 B 0} power 3e-9}
    }
}

test measure-5.1 {a state is found whatever the key order} -body {
    lmap state {{A 0 B 1} {B 1 A 0} {A 1 B 0} {B 0 A 1}} {
        ::ervolt::characterise::leakage_of $::measure_test::leakage $state
    }
} -result {2e-9 2e-9 3e-9 3e-9}

test measure-5.2 {a missing state fails} -body {
    ::ervolt::characterise::leakage_of $::measure_test::leakage {B 1 A 1}
} -returnCodes error -result {ervolt: no leakage for input state B 1 A 1}

test measure-5.3 {a state of fewer pins fails} -body {
    ::ervolt::characterise::leakage_of $::measure_test::leakage {A 1}
} -returnCodes error -result {ervolt: no leakage for input state A 1}

test measure-5.4 {a state of more pins fails} -body {
    ::ervolt::characterise::leakage_of $::measure_test::leakage {A 1 B 0 C 0}
} -returnCodes error -result {ervolt: no leakage for input state A 1 B 0 C 0}

# Tables from point results

test measure-6.1 {tables put slews in rows and loads in columns} -body {
    set results {}
    foreach i {0 1} {
        foreach j {0 1 2} {
            dict set results p${i}_$j [dict create \
                rise [dict create delay $i$j transition 1$i$j supply_energy 2$i$j] \
                fall [dict create delay 3$i$j transition 4$i$j supply_energy 5$i$j]]
        }
    }
    set tables [::ervolt::characterise::tables $results {5 10} {0.72 1.44 2.88}]
    list [dict keys $tables] [dict get $tables cell_rise index_1] [dict get $tables cell_rise index_2] \
        [dict get $tables cell_rise values] [dict get $tables fall_transition values] \
        [dict get $tables rise_energy values]
} -result {{cell_rise rise_transition cell_fall fall_transition rise_energy fall_energy} {5 10}\
    {0.72 1.44 2.88} {{00 01 02} {10 11 12}} {{400 401 402} {410 411 412}} {{200 201 202} {210 211 212}}}

cleanupTests

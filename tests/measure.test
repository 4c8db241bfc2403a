# Point measurement tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::measure_test {
    variable cases [file join $::ervolt::root tests cases]

    # an INVx1 arc at 0.70 V with the thresholds of the shipped ASAP7 headers
    variable spec {
        label {INVx1_ASAP7_75t_R A->Y state 0 at tt0p70} vdd 0.7 tstart 10e-12
        input_pct_rise 50 input_pct_fall 50 output_pct 50 lower_pct 10 upper_pct 90 derate 1
        input_start 0 output_start 1 other_after {} nodeset {y 1}
    }
    variable point {label p0_0 slew 20 load 2.88 ramp 25e-12 window 240.2e-12}

    # measures of that point as ngspice printed them for the two-point case log
    variable values {
        v0 6.999999e-01 v1 1.080217e-07 v2 6.999999e-01
        m1 4.062785e-11 l1 5.380056e-11 u1 3.111973e-11 e1 6.88576e-17 q1 -4.30371e-16
        m2 2.830756e-10 l2 2.720332e-10 u2 3.006965e-10 e2 -2.35883e-15 q2 4.30459e-16
    }
}

proc ::measure_test::case_text {name} {
    variable cases
    return [::ervolt::util::read_file [file join $cases $name]]
}

proc ::measure_test::judge {changes {specChanges {}} {problems {}}} {
    variable values
    variable spec
    variable point
    return [::ervolt::characterise::judge_point [dict merge $values $changes] $problems \
        [dict merge $spec $specChanges] $point]
}

proc ::measure_test::without {name} {
    variable values
    return [dict remove $values $name]
}

# Pick delay and transition of both edges out of a verdict, in picoseconds.
proc ::measure_test::timing {verdict} {
    return [lmap {direction quantity} {fall delay fall transition rise delay rise transition} {
        expr {[dict get $verdict $direction $quantity] * 1e12}
    }]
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
    set points [::ervolt::ngspice::points [::measure_test::case_text ngspice_two_points.out]]
    list [dict keys $points] [dict get $points p0_0 done] [dict get $points p1_0 done] \
        [dict get $points p0_0 problems] [dict get $points p1_0 problems] \
        [lsort [dict keys [dict get $points p1_0 values]]] \
        [dict get $points p0_0 values m1] [dict get $points p1_0 values e2]
} -result {{p0_0 p1_0} 1 1 {} {} {e1 e2 l1 l2 m1 m2 q1 q2 u1 u2 v0 v1 v2} 4.062785e-11 -2.35337e-15}

test measure-1.2 {the first point of the good log holds the values judged below} -body {
    set points [::ervolt::ngspice::points [::measure_test::case_text ngspice_two_points.out]]
    dict get $points p0_0 values
} -match close -result $::measure_test::values

test measure-1.3 {a failed measure gives its point a problem and no value} -body {
    set points [::ervolt::ngspice::points [::measure_test::case_text ngspice_failed_measure.out]]
    set point [dict get $points p0_0]
    list [dict exists $point values l1] [dict exists $point values l2] \
        [dict exists $point values u2] [dict get $point values u1] [llength [dict get $point problems]] \
        [lindex [dict get $point problems] 0] [lindex [dict get $point problems] 1]
} -result {0 0 0 3.111973e-11 6 {Error: measure  p0_0_l1  when(WHEN) : out of interval}\
    {meas tran p0_0_l1 when v(y)=0.07 cross=1 td=1.000000e-11 failed!}}

test measure-1.4 {a measure value that is not a number fails} -body {
    ::ervolt::ngspice::points [::measure_test::case_text ngspice_garbled_value.out]
} -returnCodes error \
    -result {ervolt: garbled ngspice log: 'p0_0_m1             =  4.062785e-' in point p0_0}

test measure-1.5 {a measure value of nan fails} -body {
    ::ervolt::ngspice::points [::measure_test::case_text ngspice_nan_value.out]
} -returnCodes error -match glob -result {ervolt: garbled ngspice log: 'p1_0_m2 * nan' in point p1_0}

test measure-1.6 {a point whose end marker is missing at the end of the log fails} -body {
    ::ervolt::ngspice::points [::measure_test::case_text ngspice_no_end.out]
} -returnCodes error -result {ervolt: garbled ngspice log: point p1_0 has no end marker}

test measure-1.7 {a point whose end marker is missing before the next point fails} -body {
    ::ervolt::ngspice::points [::measure_test::case_text ngspice_no_end_before_next.out]
} -returnCodes error -match glob -result {ervolt: garbled ngspice log: point p0_0 *}

test measure-1.8 {an end marker of another point fails} -body {
    ::ervolt::ngspice::points [::measure_test::case_text ngspice_wrong_end.out]
} -returnCodes error -result {ervolt: garbled ngspice log: point p1_0 ends inside p0_0}

# Judging one point

test measure-2.1 {a good point gives delay and transition per edge} -body {
    # input 50 % of edge 1 at 10 + 25 * 0.5 = 22.5 ps, of edge 2 at 10 + 240.2 + 12.5 = 262.7 ps
    set verdict [::measure_test::judge {}]
    list [dict get $verdict status] {*}[::measure_test::timing $verdict]
} -match close -result {ok 18.12785 22.68083 20.3756 28.6633}

test measure-2.2 {supply energy and input charge carry the sign of the energy drawn} -body {
    # energy drawn is -0.7 V times the integral of i(vdd); charge drawn is -integral of i(vin)
    set verdict [::measure_test::judge {}]
    lmap {direction quantity} {fall supply_energy rise supply_energy fall input_charge
        rise input_charge fall window rise window} {dict get $verdict $direction $quantity}
} -match close -result {-4.820032e-17 1.651181e-15 4.30371e-16 -4.30459e-16 240.2e-12 240.2e-12}

test measure-2.3 {each edge takes the input threshold of its own direction} -body {
    # rising input at 40 %: 10 + 0.4 * 25 = 20 ps; falling input reaches 60 % of the
    # supply after 40 % of its ramp: 250.2 + 10 = 260.2 ps
    set first [::measure_test::judge {} {input_pct_rise 40 input_pct_fall 60}]
    # and swapped: 10 + 15 = 25 ps and 250.2 + 15 = 265.2 ps
    set second [::measure_test::judge {} {input_pct_rise 60 input_pct_fall 40}]
    concat [::measure_test::timing $first] [::measure_test::timing $second]
} -match close -result {20.62785 22.68083 22.8756 28.6633 15.62785 22.68083 17.8756 28.6633}

test measure-2.4 {a positive unate arc files edge 1 as the rising output} -body {
    set verdict [::measure_test::judge {v0 0 v1 0.7 v2 1e-7} {output_start 0}]
    list [dict get $verdict rise delay] [dict get $verdict fall delay]
} -match close -result {18.12785e-12 20.3756e-12}

test measure-2.5 {an output off its rail by just over 1 % when the input starts fails} -body {
    ::measure_test::judge {v0 0.6929}
} -returnCodes error -result {ervolt: INVx1_ASAP7_75t_R A->Y state 0 at tt0p70 point p0_0 (slew 20 ps,\
    load 2.88 fF): output is at 0.6929 V, not at its rail, when the input ramp starts}

test measure-2.6 {an output off its rail by just under 1 % when the input starts passes} -body {
    dict get [::measure_test::judge {v0 0.6931}] status
} -result ok

test measure-2.7 {v1 just past 1 % of the other rail is unsettled} -body {
    ::measure_test::judge {v1 0.0071}
} -result {status unsettled}

test measure-2.8 {v1 just inside 1 % of the other rail is settled} -body {
    dict get [::measure_test::judge {v1 0.0069}] status
} -result ok

test measure-2.9 {v2 just past 1 % of the starting rail is unsettled} -body {
    ::measure_test::judge {v2 0.6929}
} -result {status unsettled}

test measure-2.10 {the failed-measure case log is an unsettled point} -body {
    set points [::ervolt::ngspice::points [::measure_test::case_text ngspice_failed_measure.out]]
    ::ervolt::characterise::judge_point [dict get $points p0_0 values] \
        [dict get $points p0_0 problems] $::measure_test::spec \
        [dict merge $::measure_test::point {window 30e-12}]
} -result {status unsettled}

test measure-2.11 {a falling output transition of 0.9 ps fails} -body {
    ::measure_test::judge {u1 50e-12 l1 50.9e-12}
} -returnCodes error -match glob -result {*point p0_0 (slew 20 ps, load 2.88 fF): output\
    transition 0.9 ps is shorter than 1 ps}

test measure-2.12 {a rising output transition of 0.9 ps fails} -body {
    ::measure_test::judge {l2 280e-12 u2 280.9e-12}
} -returnCodes error -match glob -result {*output transition 0.9 ps is shorter than 1 ps}

test measure-2.13 {a transition of 1.1 ps passes} -body {
    set verdict [::measure_test::judge {u1 50e-12 l1 51.1e-12 l2 280e-12 u2 281.1e-12}]
    list [dict get $verdict fall transition] [dict get $verdict rise transition]
} -match close -result {1.1e-12 1.1e-12}

test measure-2.14 {a failed crossing measure fails and quotes ngspice} -body {
    ::measure_test::judge {} {} {{Error: measure  p0_0_m2  when(WHEN) : out of interval}}
} -setup {
    set saved $::measure_test::values
    set ::measure_test::values [::measure_test::without m2]
} -cleanup {
    set ::measure_test::values $saved
} -returnCodes error -match glob -result {*point p0_0 (slew 20 ps, load 2.88 fF): measure m2 failed\
    (Error: measure  p0_0_m2  when(WHEN) : out of interval)}

test measure-2.15 {a missing settling measure fails} -body {
    ::ervolt::characterise::judge_point [::measure_test::without v1] {} \
        $::measure_test::spec $::measure_test::point
} -returnCodes error -match glob -result {*point p0_0 (slew 20 ps, load 2.88 fF): measure v1 missing*}

test measure-2.16 {a missing energy measure fails} -body {
    ::ervolt::characterise::judge_point [::measure_test::without e1] {} \
        $::measure_test::spec $::measure_test::point
} -returnCodes error -match glob -result {*measure e1 failed*}

test measure-2.17 {a crossing between the ramp's start and the input's 50 % is a negative delay} -body {
    # ramp starts at 10 ps, input 50 % at 22.5 ps, output 50 % at 20 ps
    set verdict [::measure_test::judge {m1 20e-12}]
    list [dict get $verdict status] [dict get $verdict fall delay]
} -match close -result {ok -2.5e-12}

# Other outputs

# A second output CON that starts low, rises with the first edge and falls with the second.
proc ::measure_test::judge_other {changes} {
    set values [dict merge {o0_con 0.0 o1_con 0.7 o2_con 0.0} $changes]
    return [judge $values {other_after {CON 1} nodeset {y 1 con 0}}]
}

test measure-2.18 {a second output settled at its levels passes} -body {
    dict get [::measure_test::judge_other {}] status
} -result ok

test measure-2.19 {a second output just past 1 % after the first edge is unsettled} -body {
    ::measure_test::judge_other {o1_con 0.6929}
} -result {status unsettled}

test measure-2.20 {a second output just inside 1 % after the first edge is settled} -body {
    dict get [::measure_test::judge_other {o1_con 0.6931}] status
} -result ok

test measure-2.21 {a second output just past 1 % after the second edge is unsettled} -body {
    ::measure_test::judge_other {o2_con 0.0071}
} -result {status unsettled}

test measure-2.22 {a second output off its rail when the input starts fails} -body {
    ::measure_test::judge_other {o0_con 0.0071}
} -returnCodes error -match glob -result {*output CON is at 0.0071 V, not at its rail, when the input ramp starts}

test measure-2.23 {a missing measure of the second output fails} -body {
    ::measure_test::judge [dict create o0_con 0.0 o2_con 0.0] {other_after {CON 1} nodeset {y 1 con 0}}
} -returnCodes error -match glob -result {*measure o1_con of output CON missing*}

# Simulator errors

test measure-3.1 {an error line outside the point markers fails} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_error_outside.out] \
        {INVx1 case} run/ngspice.log
} -returnCodes error -result {ervolt: INVx1 case: ngspice reported 'Error: unknown subckt: x0 vss vdd a y\
    invx2_asap7_75t_r', see run/ngspice.log}

test measure-3.2 {timestep too small fails even inside a point} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_timestep.out] \
        {INVx1 case} run/ngspice.log
} -returnCodes error -match glob -result {ervolt: INVx1 case: ngspice reported 'doAnalyses: TRAN: \
    Timestep too small; time = 9.41537e-11*', see run/ngspice.log}

test measure-3.3 {a singular matrix that gmin stepping resolved passes} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_singular_gmin.out] \
        {INVx1 case} run/ngspice.log
} -result {}

test measure-3.4 {failed measures inside a point pass to the judge} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_failed_measure.out] \
        {INVx1 case} run/ngspice.log
} -result {}

test measure-3.5 {an alterparam error inside a point fails} -body {
    ::ervolt::ngspice::check_errors [::measure_test::case_text ngspice_alterparam_error.out] \
        {INVx1 case} run/ngspice.log
} -returnCodes error -match glob -result {*ngspice reported 'Error: parameter 'ramps' not found,'*}

# Leakage by input state

namespace eval ::measure_test {
    variable leakage {
        {inputs {A 0 B 0} power 1e-9}
        {inputs {A 0 B 1} power 2e-9}
        {inputs {A 1 B 0} power 3e-9}
    }
}

test measure-4.1 {a state is found whatever the key order} -body {
    lmap state {{A 0 B 1} {B 1 A 0} {A 1 B 0} {B 0 A 1}} {
        ::ervolt::characterise::leakage_of $::measure_test::leakage $state
    }
} -result {2e-9 2e-9 3e-9 3e-9}

test measure-4.2 {a missing state fails} -body {
    ::ervolt::characterise::leakage_of $::measure_test::leakage {B 1 A 1}
} -returnCodes error -result {ervolt: no leakage for input state B 1 A 1}

test measure-4.3 {a state of fewer pins fails} -body {
    ::ervolt::characterise::leakage_of $::measure_test::leakage {A 1}
} -returnCodes error -result {ervolt: no leakage for input state A 1}

test measure-4.4 {a state of more pins fails} -body {
    ::ervolt::characterise::leakage_of $::measure_test::leakage {A 1 B 0 C 0}
} -returnCodes error -result {ervolt: no leakage for input state A 1 B 0 C 0}

# Tables from point results

test measure-5.1 {tables put slews in rows and loads in columns} -body {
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

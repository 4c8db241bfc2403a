# Deck writer tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::deck_test {
    # a NAND3xp33 arc from A with B high and C low, and a second output to load
    variable spec {
        cell NAND3xp33_ASAP7_75t_R arc A_Y corner tt0p70 label {NAND3xp33_ASAP7_75t_R A->Y case}
        vdd 0.7 temp 25 models models.pm netlist cell.sp ports {VSS VDD A B C Y} inputs {A B C}
        tstart 10e-12 input_pct_rise 50 input_pct_fall 50 output_pct 50 lower_pct 10 upper_pct 90 derate 1
        pin A output Y side {B 1 C 0} other_after {CON 1} nodeset {y 1 con 0}
        input_start 0 output_start 1
    }
}

proc ::deck_test::points {} {
    set points {}
    foreach label {p0_0 p0_1 p1_0} slew {5 5 80} load {0.72 1.44 0.72} {
        lappend points [dict merge [::ervolt::deck::point_timing $slew $load 0.7 0] \
            [dict create label $label slew $slew load $load]]
    }
    return $points
}

proc ::deck_test::arc {{changes {}}} {
    variable spec
    return [::ervolt::deck::arc [dict merge $spec $changes] [points]]
}

# Lines of one point's block, markers excluded.
proc ::deck_test::block {text label} {
    set lines [split $text \n]
    set first [lsearch -exact $lines "echo ERVOLT-BEGIN $label"]
    set last [lsearch -exact $lines "echo ERVOLT-END $label"]
    if {$first < 0 || $last < $first} {
        error "no block for point $label"
    }
    return [join [lrange $lines $first+1 $last-1] \n]
}

proc ::deck_test::lines_matching {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

# Compare two lists item by item, numbers to a relative 1e-9 and words exactly.
proc ::deck_test::close {expected actual} {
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
customMatch close ::deck_test::close

# Template filling

test deck-1.1 {a placeholder with no value fails} -body {
    ::ervolt::deck::render leakage {CELL INVx1 CORNER tt0p70 MODELS m.pm NETLIST c.sp VDD 0.7
        INPUTS {} PORTS {VSS VDD A Y} STATES op}
} -returnCodes error -result {ervolt: deck template leakage has no value for @TEMP@}

test deck-1.2 {a template that does not exist fails naming its path} -body {
    ::ervolt::deck::render nokit {}
} -returnCodes error -match glob -result {ervolt: deck template *templates/nokit.sp is missing}

test deck-1.3 {a full mapping leaves no placeholder} -body {
    set text [::ervolt::deck::render leakage {CELL INVx1 CORNER tt0p70 MODELS m.pm NETLIST c.sp
        TEMP 25 VDD 0.7 INPUTS {} PORTS {VSS VDD A Y} STATES op}]
    list [string first @ $text] [::deck_test::lines_matching $text {^(\.temp|x0|\.include)}]
} -result {-1 {{.include "m.pm"} {.include "c.sp"} {.temp 25} {x0 VSS VDD A Y INVx1}}}

# Point timing

test deck-2.1 {the ramp's 10 to 90 % time equals the slew} -body {
    lmap slew {5 20 320} {
        expr {0.8 * [dict get [::ervolt::deck::point_timing $slew 0.72 0.7 0] ramp]}
    }
} -match close -result {5e-12 20e-12 320e-12}

test deck-2.1b {other slew thresholds and a derate stretch the ramp} -body {
    # 20 to 80 % holds 0.6 of the swing; a derate of 0.5 halves the full swing
    list [dict get [::ervolt::deck::point_timing 30 0.72 0.7 0 0.6 1.0] ramp] \
        [dict get [::ervolt::deck::point_timing 30 0.72 0.7 0 0.8 0.5] ramp]
} -match close -result {50e-12 18.75e-12}

test deck-2.2 {the first window is the ramp and the settling estimate} -body {
    # 25 ps ramp and 100 + 40 * 2.88 = 215.2 ps, scaled by (0.7 / 0.6)^2 at 0.6 V
    list [dict get [::ervolt::deck::point_timing 20 2.88 0.7 0] window] \
        [dict get [::ervolt::deck::point_timing 20 2.88 0.6 0] window]
} -match close -result {240.2e-12 317.91111111111e-12}

test deck-2.2b {the settling estimate scales with the load's share of the index's largest load} -body {
    # BUFx8: 400 ps ramp and 100 + 40 * 46.08 * (368.64 / 368.64) = 1943.2 ps
    # NAND3xp33, index to 23.04 fF: 25 ps ramp and 100 + 40 * 46.08 * (2.88 / 23.04) = 330.4 ps
    list [dict get [::ervolt::deck::point_timing 320 368.64 0.7 0 0.8 1.0 368.64] window] \
        [dict get [::ervolt::deck::point_timing 20 2.88 0.7 0 0.8 1.0 23.04] window] \
        [dict get [::ervolt::deck::point_timing 20 2.88 0.7 0 0.8 1.0 46.08] window]
} -match close -result {2343.2e-12 355.4e-12 240.2e-12}

test deck-2.3 {the window doubles with each doubling} -body {
    set first [dict get [::ervolt::deck::point_timing 80 5.76 0.65 0] window]
    lmap doublings {1 2 3} {
        expr {[dict get [::ervolt::deck::point_timing 80 5.76 0.65 $doublings] window] / $first}
    }
} -match close -result {2 4 8}

test deck-2.4 {ramp and step do not change with the doublings} -body {
    concat {*}[lmap doublings {0 1 2 3} {
        set timing [::ervolt::deck::point_timing 80 5.76 0.65 $doublings]
        list [dict get $timing ramp] [dict get $timing step]
    }]
} -match close -result {1e-10 2e-12 1e-10 2e-12 1e-10 2e-12 1e-10 2e-12}

test deck-2.5 {the step is a 25th of the ramp between its bounds} -body {
    lmap slew {0.9 1 1.1 39 40 41} {
        expr {[dict get [::ervolt::deck::point_timing $slew 0.72 0.7 0] step] * 1e12}
    }
} -match close -result {0.05 0.05 0.055 1.95 2 2}

test deck-2.6 {every step of the shipped grid lies inside its bounds} -body {
    set outside {}
    foreach slew {5 10 20 40 80 160 320} {
        foreach load {0.72 46.08 368.64} {
            foreach vdd {0.6 0.65 0.7} {
                set timing [::ervolt::deck::point_timing $slew $load $vdd 0]
                set step [dict get $timing step]
                set most [expr {[dict get $timing ramp] / 25.0 * 1.000001}]
                if {$step < 0.05e-12 || $step > 2e-12 || $step > $most} {
                    lappend outside [list $slew $load $vdd $step]
                }
            }
        }
    }
    set outside
} -result {}

# Arc deck

test deck-3.1 {the deck sets the spec's temperature} -body {
    list [::deck_test::lines_matching [::deck_test::arc] {^\.temp}] \
        [::deck_test::lines_matching [::deck_test::arc {temp 0}] {^\.temp}]
} -result {{{.temp 25}} {{.temp 0}}}

test deck-3.2 {the nodeset holds each output's logic level times the supply} -body {
    list [::deck_test::lines_matching [::deck_test::arc] {^\.nodeset}] \
        [::deck_test::lines_matching [::deck_test::arc {vdd 0.6 nodeset {y 0 con 1}}] {^\.nodeset}]
} -result {{{.nodeset v(y)=0.7 v(con)=0}} {{.nodeset v(y)=0 v(con)=0.6}}}

test deck-3.3 {the deck runs one tran per point inside its markers} -body {
    # p0_0: ramp 6.25 ps, window 6.25 + 100 + 40 * 0.72 = 135.05 ps, stop 10 + 2 * 135.05 ps
    set text [::deck_test::arc]
    list [llength [::deck_test::lines_matching $text {^tran }]] \
        [::deck_test::lines_matching [::deck_test::block $text p0_0] {^tran }] \
        [::deck_test::lines_matching [::deck_test::block $text p0_1] {^tran }] \
        [::deck_test::lines_matching [::deck_test::block $text p1_0] {^(tran|alterparam) }]
} -result {3 {{tran 2.5e-13 2.801e-10}} {{tran 2.5e-13 3.377e-10}} {{alterparam ramp=1e-10}\
    {alterparam window=2.288e-10} {alterparam load=0.72f} {tran 2e-12 4.676e-10}}}

test deck-3.4 {each point measures every name the judge reads} -body {
    set lines [::deck_test::block [::deck_test::arc] p0_1]
    lmap name [::ervolt::deck::measure_names] {
        llength [::deck_test::lines_matching $lines "^meas tran p0_1_$name "]
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test deck-3.5 {crossings and settling are measured at the thresholds and times of the point} -body {
    # window 163.85 ps: second edge at 173.85 ps, stop at 337.7 ps, v2 a thousandth of a window earlier
    set lines [::deck_test::block [::deck_test::arc] p0_1]
    lmap line [::deck_test::lines_matching $lines {_(v1|v2|m2|l2|u2) }] {lrange $line 2 end}
} -result {{p0_1_v1 find v(y) at=1.7385e-10} {p0_1_v2 find v(y) at=3.37536e-10}\
    {p0_1_m2 when v(y)=0.35 cross=1 td=1.7385e-10} {p0_1_l2 when v(y)=0.07 cross=1 td=1.7385e-10}\
    {p0_1_u2 when v(y)=0.63 cross=1 td=1.7385e-10}}

test deck-3.6 {side inputs sit at the rails, in both assignments} -body {
    list [::deck_test::lines_matching [::deck_test::arc] {^v[bc] }] \
        [::deck_test::lines_matching [::deck_test::arc {side {B 0 C 1}}] {^v[bc] }]
} -result {{{vb B 0 {vsup}} {vc C 0 0}} {{vb B 0 0} {vc C 0 {vsup}}}}

test deck-3.7 {the active input starts at the level the spec gives} -body {
    list [::deck_test::lines_matching [::deck_test::arc] {^vin }] \
        [::deck_test::lines_matching [::deck_test::arc {input_start 1}] {^vin }]
} -result {{{vin A 0 pwl(0 0 {tstart} 0 {tstart+ramp} {vsup} {tstart+window} {vsup} {tstart+window+ramp} 0)}}\
    {{vin A 0 pwl(0 {vsup} {tstart} {vsup} {tstart+ramp} 0 {tstart+window} 0 {tstart+window+ramp} {vsup})}}}

test deck-3.8 {the output and the second output carry the point's load} -body {
    ::deck_test::lines_matching [::deck_test::arc] {^(c\S+|x0) }
} -result {{x0 VSS VDD A B C Y NAND3xp33_ASAP7_75t_R} {cload Y 0 {load}} {ccon CON 0 {load}}}

test deck-3.9 {the second output is measured at the start and after each edge} -body {
    set lines [::deck_test::block [::deck_test::arc] p0_1]
    lmap line [::deck_test::lines_matching $lines {_o[0-2]_con }] {lrange $line 2 end}
} -result {{p0_1_o0_con find v(con) at=1e-11} {p0_1_o1_con find v(con) at=1.7385e-10}\
    {p0_1_o2_con find v(con) at=3.37536e-10}}

# Leakage deck

test deck-4.1 {the leakage deck sets each state at the rails before its operating point} -body {
    set text [::ervolt::deck::leakage $::deck_test::spec \
        {{label s0 inputs {A 0 B 1 C 0}} {label s1 inputs {A 1 B 1 C 1}}}]
    list [::deck_test::lines_matching $text {^\.temp}] [::deck_test::lines_matching $text {^v[abc] }] \
        [::deck_test::lines_matching $text {^(alter|op)}] \
        [llength [::deck_test::lines_matching $text {^echo s[01]_i}]]
} -result {{{.temp 25}} {{va A 0 0} {vb B 0 0} {vc C 0 0}} {{alter va dc=0} {alter vb dc=0.7}\
    {alter vc dc=0} op {alter va dc=0.7} {alter vb dc=0.7} {alter vc dc=0.7} op} 2}

cleanupTests

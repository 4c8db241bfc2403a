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

    # the same outputs described from the input's high level
    variable spec_from_high {output Y other_after {CON 0} nodeset {y 0 con 1} input_start 1}
}

proc ::deck_test::points {} {
    set points {}
    foreach label {p0_0 p0_1 p1_0} slew {5 5 320} load {0.72 1.44 0.72} {
        lappend points [dict merge [::ervolt::deck::point_timing $slew $load 0.7 0] \
            [dict create label $label slew $slew load $load]]
    }
    return $points
}

proc ::deck_test::arc {{edge rise} {changes {}}} {
    variable spec
    return [::ervolt::deck::arc [dict merge $spec $changes] [points] $edge]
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

# Levels of one edge with the output dicts in key order, so specs can be compared.
proc ::deck_test::levels {spec edge} {
    set levels [::ervolt::deck::edge_levels $spec $edge]
    return [list [dict get $levels input_before] [dict get $levels input_after] \
        [lsort -stride 2 [dict get $levels before]] [lsort -stride 2 [dict get $levels after]]]
}

# Corners of an input ramp as {share of the ramp, share of the supply}.
proc ::deck_test::corners {line} {
    set corners {}
    foreach {whole time level} [regexp -all -inline {\{tstart\+ramp\*([^\}]+)\} (0|\{vsup\*?[^\}]*\})} $line] {
        switch -regexp -matchvar parts -- $level {
            {^0$} {set share 0.0}
            {^\{vsup\}$} {set share 1.0}
            {^\{vsup\*(.+)\}$} {set share [lindex $parts 1]}
        }
        lappend corners [list $time $share]
    }
    return $corners
}

# Number of time and level pairs in a pwl source.
proc ::deck_test::pairs {line} {
    regexp {pwl\((.*)\)$} $line -> inside
    return [expr {[llength [regexp -all -inline {\S+} $inside]] / 2}]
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

test deck-2.2 {other slew thresholds and a derate stretch the ramp} -body {
    # 20 to 80 % holds 0.6 of the swing; a derate of 0.5 halves the full swing
    list [dict get [::ervolt::deck::point_timing 30 0.72 0.7 0 0.6 1.0] ramp] \
        [dict get [::ervolt::deck::point_timing 30 0.72 0.7 0 0.8 0.5] ramp]
} -match close -result {50e-12 18.75e-12}

test deck-2.3 {the first window is the ramp and the settling estimate of one edge} -body {
    # 25 ps ramp and 100 + 40 * 2.88 = 215.2 ps, scaled by (0.7 / 0.6)^2 at 0.6 V
    list [dict get [::ervolt::deck::point_timing 20 2.88 0.7 0] window] \
        [dict get [::ervolt::deck::point_timing 20 2.88 0.6 0] window]
} -match close -result {240.2e-12 317.91111111111e-12}

test deck-2.4 {the settling estimate scales with the load's share of the index's largest load} -body {
    # BUFx8: 400 ps ramp and 100 + 40 * 46.08 * (368.64 / 368.64) = 1943.2 ps
    # NAND3xp33, index to 23.04 fF: 25 ps ramp and 100 + 40 * 46.08 * (2.88 / 23.04) = 330.4 ps
    list [dict get [::ervolt::deck::point_timing 320 368.64 0.7 0 0.8 1.0 368.64] window] \
        [dict get [::ervolt::deck::point_timing 20 2.88 0.7 0 0.8 1.0 23.04] window] \
        [dict get [::ervolt::deck::point_timing 20 2.88 0.7 0 0.8 1.0 46.08] window]
} -match close -result {2343.2e-12 355.4e-12 240.2e-12}

test deck-2.5 {the window doubles with each doubling} -body {
    set first [dict get [::ervolt::deck::point_timing 80 5.76 0.65 0] window]
    lmap doublings {1 2 3} {
        expr {[dict get [::ervolt::deck::point_timing 80 5.76 0.65 $doublings] window] / $first}
    }
} -match close -result {2 4 8}

test deck-2.6 {the step is a tenth of the settling estimate over 50 when the estimate is longer} -body {
    # settle 215.2 ps against a 25 ps ramp: 0.1 * 215.2 / 50
    dict get [::ervolt::deck::point_timing 20 2.88 0.7 0] step
} -match close -result 0.4304e-12

test deck-2.7 {the step is a tenth of the ramp over 50 when the ramp is longer} -body {
    # ramp 400 ps against 100 + 40 * 0.72 = 128.8 ps: 0.1 * 400 / 50
    dict get [::ervolt::deck::point_timing 320 0.72 0.7 0] step
} -match close -result 0.8e-12

test deck-2.8 {at 0.60 V the settling estimate grows with the supply and the ramp does not} -body {
    # 0.1 * 215.2 * (0.7 / 0.6)^2 = 29.291111 ps over 50; 128.8 * 1.3611 = 175.31 ps
    # stays under the 400 ps ramp
    list [dict get [::ervolt::deck::point_timing 20 2.88 0.6 0] step] \
        [dict get [::ervolt::deck::point_timing 320 0.72 0.6 0] step]
} -match close -result {0.58582222222222e-12 0.8e-12}

test deck-2.9 {the step follows the load's share of the index's largest load} -body {
    # settle 330.4 ps at 2.88 of 23.04 fF: 0.1 * 330.4 / 50
    dict get [::ervolt::deck::point_timing 20 2.88 0.7 0 0.8 1.0 23.04] step
} -match close -result 0.6608e-12

test deck-2.10 {ramp and step do not change with the doublings} -body {
    # settle 330.4 * (0.7 / 0.65)^2 = 383.1858 ps: a tenth of it over 50
    concat {*}[lmap doublings {0 1 2 3} {
        set timing [::ervolt::deck::point_timing 80 5.76 0.65 $doublings]
        list [dict get $timing ramp] [dict get $timing step]
    }]
} -match close -result {1e-10 0.76637159763e-12 1e-10 0.76637159763e-12 1e-10 0.76637159763e-12
    1e-10 0.76637159763e-12}

test deck-2.11 {ramp_step is a 25th of the ramp between 0.05 and 2 ps} -body {
    lmap ramp {1 1.25 1.375 48.75 50 51.25} {
        expr {[::ervolt::deck::ramp_step [expr {$ramp * 1e-12}]] * 1e12}
    }
} -match close -result {0.05 0.05 0.055 1.95 2 2}

# Edge levels

test deck-3.1 {a rising input from a spec at the low level starts in the spec's nodeset} -body {
    ::deck_test::levels $::deck_test::spec rise
} -result {0 1 {con 0 y 1} {con 1 y 0}}

test deck-3.2 {a falling input from a spec at the low level ends in the spec's nodeset} -body {
    ::deck_test::levels $::deck_test::spec fall
} -result {1 0 {con 1 y 0} {con 0 y 1}}

test deck-3.3 {a rising input from a spec at the high level ends in the spec's nodeset} -body {
    ::deck_test::levels [dict merge $::deck_test::spec $::deck_test::spec_from_high] rise
} -result {0 1 {con 0 y 1} {con 1 y 0}}

test deck-3.4 {a falling input from a spec at the high level starts in the spec's nodeset} -body {
    ::deck_test::levels [dict merge $::deck_test::spec $::deck_test::spec_from_high] fall
} -result {1 0 {con 1 y 0} {con 0 y 1}}

test deck-3.5 {an edge other than rise or fall fails} -body {
    ::ervolt::deck::edge_levels $::deck_test::spec both
} -returnCodes error -result {ervolt: input edge 'both' is neither rise nor fall}

# Input source

test deck-4.1 {a rising input holds 0 until tstart and ends at the supply after 8 corners} -body {
    set line [::ervolt::deck::input_source A [::ervolt::deck::edge_levels $::deck_test::spec rise]]
    set corners [::deck_test::corners $line]
    list [string range $line 0 25] [llength $corners] [lindex $corners end] [::deck_test::pairs $line]
} -result {{vin A 0 pwl(0 0 {tstart} 0} 8 {1 1.0} 10}

test deck-4.2 {a falling input holds the supply until tstart and ends at 0 after 8 corners} -body {
    set line [::ervolt::deck::input_source A [::ervolt::deck::edge_levels $::deck_test::spec fall]]
    set corners [::deck_test::corners $line]
    list [string range $line 0 35] [llength $corners] [lindex $corners end] [::deck_test::pairs $line]
} -result {{vin A 0 pwl(0 {vsup} {tstart} {vsup}} 8 {1 0.0} 10}

test deck-4.3 {the corners of both edges lie evenly on the straight ramp} -body {
    lmap edge {rise fall} {
        set line [::ervolt::deck::input_source A [::ervolt::deck::edge_levels $::deck_test::spec $edge]]
        set worst 0.0
        set k 0
        foreach corner [::deck_test::corners $line] {
            lassign $corner time level
            set straight [expr {$edge eq "rise" ? $time : 1.0 - $time}]
            set worst [expr {max($worst, abs($time - [incr k] / 8.0), abs($level - $straight))}]
        }
        set worst
    }
} -result {0.0 0.0}

# Arc deck

test deck-5.1 {the deck sets the spec's temperature} -body {
    list [::deck_test::lines_matching [::deck_test::arc] {^\.temp}] \
        [::deck_test::lines_matching [::deck_test::arc rise {temp 0}] {^\.temp}]
} -result {{{.temp 25}} {{.temp 0}}}

test deck-5.2 {the title names the input edge} -body {
    list [lindex [split [::deck_test::arc rise] \n] 0] [lindex [split [::deck_test::arc fall] \n] 0]
} -result {{* Ervolt arc deck NAND3xp33_ASAP7_75t_R A_Y input rise tt0p70}\
    {* Ervolt arc deck NAND3xp33_ASAP7_75t_R A_Y input fall tt0p70}}

test deck-5.3 {the nodeset holds the outputs before the edge times the supply} -body {
    list [::deck_test::lines_matching [::deck_test::arc rise] {^\.nodeset}] \
        [::deck_test::lines_matching [::deck_test::arc fall] {^\.nodeset}] \
        [::deck_test::lines_matching [::deck_test::arc fall {vdd 0.6}] {^\.nodeset}]
} -result {{{.nodeset v(y)=0.7 v(con)=0}} {{.nodeset v(y)=0 v(con)=0.7}} {{.nodeset v(y)=0 v(con)=0.6}}}

test deck-5.4 {the nodeset follows the edge whichever level the spec starts from} -body {
    set changes $::deck_test::spec_from_high
    list [::deck_test::lines_matching [::deck_test::arc rise $changes] {^\.nodeset}] \
        [::deck_test::lines_matching [::deck_test::arc fall $changes] {^\.nodeset}]
} -result {{{.nodeset v(y)=0.7 v(con)=0}} {{.nodeset v(y)=0 v(con)=0.7}}}

test deck-5.5 {the active input follows the edge whichever level the spec starts from} -body {
    set high $::deck_test::spec_from_high
    lmap {edge changes} [list rise {} fall {} rise $high fall $high] {
        set line [lindex [::deck_test::lines_matching [::deck_test::arc $edge $changes] {^vin }] 0]
        expr {[string match "vin A 0 pwl(0 0 *" $line] ? "low" : "high"}
    }
} -result {low high low high}

test deck-5.6 {the parameters start at the first point and each point sets its own} -body {
    set text [::deck_test::arc]
    list [::deck_test::lines_matching $text {^\.param}] \
        [::deck_test::lines_matching [::deck_test::block $text p1_0] {^alterparam }]
} -result {{{.param vsup=0.7 ramp=6.25e-12 load=0.72f} {.param tstart=1e-11}}\
    {{alterparam ramp=4e-10} {alterparam load=0.72f}}}

test deck-5.7 {the deck runs one tran per point at its step, printed and largest, just past its window} -body {
    # p0_1: window 6.25 + 157.6 = 163.85 ps, step 0.1 * 157.6 / 50 = 0.3152 ps
    # p1_0: window 400 + 128.8 = 528.8 ps, step 0.1 * 400 / 50 = 0.8 ps
    # each stops a thousandth of its window after tstart + window
    set text [::deck_test::arc]
    list [llength [::deck_test::lines_matching $text {^tran }]] \
        [::deck_test::lines_matching [::deck_test::block $text p0_1] {^tran }] \
        [::deck_test::lines_matching [::deck_test::block $text p1_0] {^tran }]
} -result {3 {{tran 3.152e-13 1.74014e-10 0 3.152e-13}} {{tran 8e-13 5.39329e-10 0 8e-13}}}

test deck-5.8 {every point's tran takes the step and the window of that point} -body {
    set text [::deck_test::arc]
    set wrong {}
    foreach point [::deck_test::points] {
        set label [dict get $point label]
        set step [::ervolt::deck::seconds [dict get $point step]]
        set stop [::ervolt::deck::seconds [expr {10e-12 + 1.001 * [dict get $point window]}]]
        set tran [::deck_test::lines_matching [::deck_test::block $text $label] {^tran }]
        if {$tran ne [list "tran $step $stop 0 $step"]} {
            lappend wrong $label $tran
        }
    }
    set wrong
} -result {}

test deck-5.9 {each point sets its ramp and load, resets, then runs its tran} -body {
    set text [::deck_test::arc]
    lmap label {p0_0 p0_1 p1_0} {
        lmap line [lrange [split [::deck_test::block $text $label] \n] 0 3] {lindex $line 0}
    }
} -result {{alterparam alterparam reset tran} {alterparam alterparam reset tran} {alterparam alterparam reset tran}}

test deck-5.10 {the judge's measures are the output's levels, crossings and three charges} -body {
    ::ervolt::deck::measure_names
} -result {v0 v1 m l u e q c}

test deck-5.11 {each point measures every name the judge reads once} -body {
    set text [::deck_test::arc fall]
    set names [concat [::ervolt::deck::measure_names] o0_con o1_con]
    lmap label {p0_0 p0_1 p1_0} {
        set lines [::deck_test::block $text $label]
        lmap name $names {llength [::deck_test::lines_matching $lines "^meas tran ${label}_$name "]}
    }
} -result {{1 1 1 1 1 1 1 1 1 1} {1 1 1 1 1 1 1 1 1 1} {1 1 1 1 1 1 1 1 1 1}}

test deck-5.12 {crossings, settling and charges are taken at the thresholds and times of the point} -body {
    # p0_1: the window ends at 10 + 163.85 = 173.85 ps
    set lines [::deck_test::block [::deck_test::arc] p0_1]
    lmap line [::deck_test::lines_matching $lines {_(v0|v1|m|l|u|e|q|c) }] {lrange $line 2 end}
} -result {{p0_1_v0 find v(y) at=1e-11} {p0_1_v1 find v(y) at=1.7385e-10}\
    {p0_1_m when v(y)=0.35 cross=LAST td=1e-11} {p0_1_l when v(y)=0.07 cross=LAST td=1e-11}\
    {p0_1_u when v(y)=0.63 cross=LAST td=1e-11} {p0_1_e find v(qsupply) at=1.7385e-10}\
    {p0_1_q find v(qinput) at=1.7385e-10}\
    {p0_1_c find v(qinput) when v(y)=0.35 cross=LAST td=1e-11}}

test deck-5.12b {a glitch past the 90 % threshold ahead of the edge does not start the transition} -body {
    # y dips to 0.6 V at 20 ps and returns by 30 ps, then falls linearly from
    # 0.7 V at 40 ps to 0 at 60 ps: 0.63 V at 42 ps, 0.35 V at 50 ps, 0.07 V at
    # 58 ps, so the transition is 16 ps. Taken at the dip, it would be 46 ps.
    set spec {vdd 0.7 output Y tstart 1e-11 output_pct 50 lower_pct 10 upper_pct 90 other_after {}}
    set point {ramp 10e-12 load 1 step 0.1e-12 window 190e-12}
    set deck [join [list "* glitch ahead of an edge" ".param ramp=10p load=1f" \
        "vy y 0 pwl(0 0.7 15p 0.7 20p 0.6 30p 0.7 40p 0.7 60p 0 200p 0)" \
        "vq qsupply 0 0" "vi qinput 0 0" ".control" \
        [::ervolt::deck::point_lines p0_0 $point $spec] ".endc" ".end"] \n]\n
    set log [::ervolt::ngspice::run [file join [temporaryDirectory] deck_glitch] $deck "glitch deck"]
    set values [dict get [::ervolt::ngspice::points $log] p0_0 values]
    list [format %.2f [expr {1e12 * ([dict get $values l] - [dict get $values u])}]] \
        [format %.2f [expr {1e12 * [dict get $values m]}]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] deck_glitch]
} -result {16.00 50.00}

test deck-5.13 {side inputs sit at the rails, in both assignments} -body {
    list [::deck_test::lines_matching [::deck_test::arc] {^v[bc] }] \
        [::deck_test::lines_matching [::deck_test::arc rise {side {B 0 C 1}}] {^v[bc] }]
} -result {{{vb B 0 {vsup}} {vc C 0 0}} {{vb B 0 0} {vc C 0 {vsup}}}}

test deck-5.14 {the output and the second output carry the point's load} -body {
    ::deck_test::lines_matching [::deck_test::arc] {^(x0 |c\S+ .*\{load\}$)}
} -result {{x0 VSS VDD A B C Y NAND3xp33_ASAP7_75t_R} {cload Y 0 {load}} {ccon CON 0 {load}}}

test deck-5.15 {the supply and input currents charge 1 fF integrators from tstart} -body {
    ::deck_test::lines_matching [::deck_test::arc] {^[bcr](supply|input) }
} -result {{bsupply 0 qsupply i={i(vdd)*u(time-tstart)}} {csupply qsupply 0 1f} {rsupply qsupply 0 1e15}\
    {binput 0 qinput i={i(vin)*u(time-tstart)}} {cinput qinput 0 1f} {rinput qinput 0 1e15}}

test deck-5.16 {the second output is measured at the start and at the end of the window} -body {
    set lines [::deck_test::block [::deck_test::arc] p0_1]
    lmap line [::deck_test::lines_matching $lines {_o[01]_con }] {lrange $line 2 end}
} -result {{p0_1_o0_con find v(con) at=1e-11} {p0_1_o1_con find v(con) at=1.7385e-10}}

test deck-5.17 {a deck for an edge other than rise or fall fails} -body {
    ::deck_test::arc up
} -returnCodes error -result {ervolt: input edge 'up' is neither rise nor fall}

# Leakage deck

test deck-6.1 {the leakage deck sets each state at the rails before its operating point} -body {
    set text [::ervolt::deck::leakage $::deck_test::spec \
        {{label s0 inputs {A 0 B 1 C 0}} {label s1 inputs {A 1 B 1 C 1}}}]
    list [::deck_test::lines_matching $text {^\.temp}] [::deck_test::lines_matching $text {^v[abc] }] \
        [::deck_test::lines_matching $text {^(alter|op)}] \
        [llength [::deck_test::lines_matching $text {^echo s[01]_i}]]
} -result {{{.temp 25}} {{va A 0 0} {vb B 0 0} {vc C 0 0}} {{alter va dc=0} {alter vb dc=0.7}\
    {alter vc dc=0} op {alter va dc=0.7} {alter vb dc=0.7} {alter vc dc=0.7} op} 2}

cleanupTests

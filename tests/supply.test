# Supply scaling and supply interpolation tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::supply_test {
    variable cases [file join $::ervolt::root tests cases supply]

    # a fitted n device of two terms: ln Id = ln tanh(Vds / 2Vt) + ln(1e-5) + v',
    # with v scaled from [0, 1] V to [-1, 1]
    variable model [dict create temp 25 devices [dict create nmos [dict create \
        range {0 1 0 1} degrees {1 0} terms {{0 0} {1 0}} coefficients [list [expr {log(1e-5)}] 1.0]]]]

    # A cell of one arc and one side state with a 2 by 3 table per timing
    # table whose entries all differ, written at one supply from a line in tau.
    proc cell {corner vdd tau_n tau_p} {
        set tables {}
        foreach {name device} {cell_rise p rise_transition p cell_fall n fall_transition n} {
            set tau [expr {$device eq "n" ? $tau_n : $tau_p}]
            set rows [lmap slew {5 10} {
                lmap load {1 2 4} {expr {(2.0 + 0.1 * $slew + $load * $tau / 1e4) * 1e-12}}
            }]
            dict set tables $name [dict create index_1 {5 10} index_2 {1 2 4} values $rows]
        }
        set energy {}
        foreach name {rise_energy fall_energy rise_internal fall_internal} {
            dict set energy $name [dict create index_1 {5 10} index_2 {1 2 4} values [lmap slew {5 10} {
                lmap load {1 2 4} {expr {(1.0 + $slew + $load) * 1e-16 * $vdd * $vdd}}
            }]]
        }
        return [dict create cell INV_ASAP7_75t_R corner $corner flavour R vdd $vdd \
            pins [dict create A [dict create direction input rise_capacitance [expr {1e-15 * (0.5 + $vdd)}] \
                fall_capacitance 0.6e-15 max_transition 10] Y {direction output max_capacitance 4}] \
            leakage [list [dict create inputs {A 0} power [expr {1e-12 * exp(10 * $vdd)}] when !A]] \
            arcs [list [dict create input A output Y \
                states [list [dict create side {} sense negative_unate when {} power_when {} \
                    tables [dict merge $tables $energy]]] \
                groups [list [dict create sense negative_unate when {} tables $tables]]]]]
    }
}

# Time constants

test supply-1.1 {tau of a two-term fit, worked by hand} -body {
    # 2Vt = 51.385 mV at 25 C. At Vgs = Vds = 0.70 V: w = 0.701883, v = 0.675249,
    # v' = 0.350498, Id = tanh(13.62) 1e-5 exp(v') = 1.419775e-5 A. At Vds = 0.35 V:
    # w = 0.353752, v = 0.676183, v' = 0.352367, Id = tanh(6.811) 1e-5 exp(v')
    # = 1.422427e-5 A. I_eff = 1.421101e-5 A, tau = 0.70 / I_eff = 49257.6 V/A.
    format %.1f [::ervolt::scaling::tau $::supply_test::model nmos 0.70]
} -result 49257.6

test supply-1.2 {a garbled supply fails} -body {
    ::ervolt::scaling::tau $::supply_test::model nmos 0.7x
} -returnCodes error -result {ervolt: supply '0.7x' is not a positive number}

test supply-1.3 {the drain currents of a tau log, and a log that lacks a bias fails} -body {
    set log "ERVOLT-ID 0.6 0.6 -2.0E-05 1.5E-05\nERVOLT-ID 0.6 0.3 -1.0E-05 0.5E-05\n"
    set currents [::ervolt::scaling::read_currents $log 0.6]
    list [format %.1f [::ervolt::scaling::tau_of_currents $currents nmos 0.6]] \
        [format %.1f [::ervolt::scaling::tau_of_currents $currents pmos 0.6]] \
        [catch {::ervolt::scaling::read_currents $log {0.6 0.65}} message] $message
} -result {40000.0 60000.0 1 {ervolt: the drain current log has no bias at Vgs 0.65 V, Vds 0.65 V}}

test supply-1.4 {a garbled current fails} -body {
    ::ervolt::scaling::read_currents "ERVOLT-ID 0.6 0.6 -2.0E-05 nan\n" 0.6
} -returnCodes error -result {ervolt: drain current 'nan' at Vgs 0.6 V, Vds 0.6 V is not a number}

test supply-1.6 {tau from the fit within 1 % of ngspice's passes, and just past 1 % either way fails} -body {
    set results {}
    foreach fitted {1.0099 0.9901 1.0101 0.9899} {
        lappend results [catch {::ervolt::scaling::check_tau "R nmos in process ss at 0.7 V" $fitted 1.0} message]
    }
    list $results $message
} -result {{0 0 1 1} {ervolt: tau of R nmos in process ss at 0.7 V is -1.01 % from ngspice's (bound 1 %)}}

test supply-1.7 {the drive-current deck of a process takes its cards at the temperature of its device corner} -body {
    lmap process {tt ss ff} {
        set deck [::ervolt::scaling::tau_deck R $process {0.7}]
        list [lindex [regexp -inline {7nm_[A-Z]+\.pm} $deck] 0] [lindex [regexp -inline -line {^\.temp .*$} $deck] 0]
    }
} -result {{7nm_TT.pm {.temp 25}} {7nm_SS.pm {.temp 100}} {7nm_FF.pm {.temp 0}}}

test supply-1.8 {the report gives tau of every process side by side, each fit against ngspice} -body {
    set pair {0.7 {25000.0 25100.0} 0.65 {27000.0 27100.0} 0.6 {30000.0 30150.0}}
    set taus [dict create]
    foreach process {tt ss ff} {
        dict set taus $process R [dict create nmos $pair pmos $pair]
    }
    set study [dict create corners {{tt0p70 0.7} {tt0p65 0.65} {tt0p60 0.6}} process tt taus $taus cells {}]
    set text [::ervolt::scaling::report_text $study sample]
    list [regexp -line {^\| Flavour \| Edge \| Device \| Supply \(V\) \| tt at 25 C: fit, ngspice, difference \| ss at 100 C: fit, ngspice, difference \| ff at 0 C: fit, ngspice, difference \|$} $text] \
        [regexp -all -line {^\| R \| falling output \| nmos \| 0.6 \| 30.0000, 30.1500, -0.498 % \| 30.0000, 30.1500, -0.498 % \| 30.0000, 30.1500, -0.498 % \|$} $text]
} -result {1 1}

test supply-1.5 {rising tables scale with the p device and falling ones with the n device} -body {
    lmap table {cell_rise rise_transition cell_fall fall_transition} {::ervolt::scaling::polarity_of $table}
} -result {pmos pmos nmos nmos}

# Prediction and findings

test supply-2.1 {the prediction of one entry, worked by hand} -body {
    # through (tau 10, 20 ps) and (tau 12, 24 ps): slope 2 ps a unit, so 24 + 2 * 3 at tau 15
    ::ervolt::scaling::predict 10 20 12 24 15
} -result 30.0

test supply-2.2 {a negative entry follows its line toward zero} -body {
    ::ervolt::scaling::predict 10 -8 12 -6 15
} -result -3.0

test supply-2.3 {above 40 ps, a departure just past 5 % is a finding and one just inside is not} -body {
    list [dict get [::ervolt::scaling::departure 47.4 50] finding] \
        [dict get [::ervolt::scaling::departure 47.6 50] finding] \
        [dict get [::ervolt::scaling::departure 52.6 50] finding] \
        [dict get [::ervolt::scaling::departure 52.4 50] finding]
} -result {1 0 1 0}

test supply-2.4 {below 40 ps, a departure just past 2 ps is a finding and one just inside is not} -body {
    list [dict get [::ervolt::scaling::departure 27.9 30] finding] \
        [dict get [::ervolt::scaling::departure 28.1 30] finding]
} -result {1 0}

test supply-2.5 {two supplies with one tau fail} -body {
    ::ervolt::scaling::predict 10 20 10 24 15
} -returnCodes error -result {ervolt: two supplies with one tau (10) define no line}

test supply-2.6 {the worst entry is the largest share, in either order} -body {
    set low {share 0.4 name low}
    set high {share 0.9 name high}
    list [dict get [::ervolt::scaling::worst_entry [list $low $high]] name] \
        [dict get [::ervolt::scaling::worst_entry [list $high $low]] name]
} -result {high high}

test supply-2.7 {a clean cell's three tables of its own runs give no finding} -body {
    set case [::ervolt::util::read_dict [file join $::supply_test::cases clean_cell.tcl] \
        {corners groups taus} "a clean cell case"]
    set entries [::ervolt::scaling::entries_of INVx1 [dict get $case groups] [dict get $case corners] \
        [dict get $case taus]]
    set worst [::ervolt::scaling::worst_entry $entries]
    list [llength $entries] [llength [lmap entry $entries {expr {[dict get $entry finding] ? 1 : [continue]}}]] \
        [expr {[dict get $worst share] < 1.0}]
} -result {196 0 1}

test supply-2.8 {the same tables with one 0.60 V entry moved past 5 % and 2 ps give one finding, by hand} -body {
    set case [::ervolt::util::read_dict [file join $::supply_test::cases clean_cell.tcl] \
        {corners groups taus} "a clean cell case"]
    set groups [dict get $case groups]
    set low [lindex $groups 2]
    set table [dict get $low A-Y cell_fall]
    set values [dict get $table values]
    lset values 3 3 [expr {[lindex $values 3 3] * 1.10}]
    dict set low A-Y cell_fall values $values
    lset groups 2 $low
    set entries [::ervolt::scaling::entries_of INVx1 $groups [dict get $case corners] [dict get $case taus]]
    set found [lmap entry $entries {expr {[dict get $entry finding] ? $entry : [continue]}}]
    set entry [lindex $found 0]
    # the prediction by hand from the n device's tau at the three supplies
    set taus [dict get $case taus nmos]
    lassign [lmap corner {0 1 2} {expr {1e12 * [lindex [dict get [lindex $groups $corner] A-Y cell_fall values] 3 3]}}] v1 v2 v3
    set tau1 [dict get $taus 0.70]
    set tau2 [dict get $taus 0.65]
    set tau3 [dict get $taus 0.60]
    set hand [expr {$v2 + ($v2 - $v1) * ($tau3 - $tau2) / ($tau2 - $tau1)}]
    list [llength $found] [dict get $entry table] [dict get $entry i] [dict get $entry j] \
        [expr {abs([dict get $entry predicted] - $hand) < 1e-9}] [format %.2f [expr {$v3 - $hand}]]
} -result {1 cell_fall 3 3 1 3.73}

# Causes

test supply-3.1 {series stacks and an internal stage from a flat netlist with parasitic resistors} -body {
    set circuit [::ervolt::scaling::circuit [file join $::supply_test::cases stack.sp]]
    list [::ervolt::scaling::stack $circuit A Y nmos] [::ervolt::scaling::stack $circuit A Y pmos] \
        [::ervolt::scaling::stack $circuit B Y nmos] [::ervolt::scaling::stack $circuit A Z nmos] \
        [::ervolt::scaling::stack $circuit A Z pmos]
} -result {2 1 2 0 0}

test supply-3.2 {the stated rule: slope first, then internal stage, then series stack} -body {
    set circuit [::ervolt::scaling::circuit [file join $::supply_test::cases stack.sp]]
    list [::ervolt::scaling::cause cell_fall {direct 30.0} 10.0 $circuit A Y] \
        [::ervolt::scaling::cause cell_fall {direct 19.0} 10.0 $circuit A Z] \
        [::ervolt::scaling::cause cell_fall {direct 19.0} 10.0 $circuit A Y] \
        [::ervolt::scaling::cause cell_rise {direct 19.0} 10.0 $circuit A Y]
} -result {{input-slope dominated} {internal stage} {series stack} {none of the three}}

test supply-3.3 {a netlist with no device fails} -body {
    ::ervolt::scaling::circuit [file join $::supply_test::cases empty.sp]
} -returnCodes error -match glob -result {ervolt: *empty.sp holds no device}

# Supply interpolation

test supply-4.1 {the enclosing direct supplies, a direct one, and a supply outside the range} -body {
    list [::ervolt::supply_library::neighbours 0.675] [::ervolt::supply_library::neighbours 0.62] \
        [::ervolt::supply_library::neighbours 0.65] \
        [catch {::ervolt::supply_library::neighbours 0.705} message] $message
} -result {{{tt0p70 0.70} {tt0p65 0.65}} {{tt0p65 0.65} {tt0p60 0.60}} {{tt0p65 0.65}} 1\
    {ervolt: supply 0.705 V lies outside the characterised range, 0.60 to 0.70 V}}

test supply-4.2 {corner names: the kit's where it has one, else tt and the supply} -body {
    lmap vdd {0.675 0.6 0.66} {::ervolt::supply_library::corner_name $vdd}
} -result {tt0p675 tt0p60 tt0p66}

test supply-4.3 {in the last interval, each entry linear in tau, off the grid in supply, on both neighbours' index} -body {
    # n tau 40000 at 0.70 V and 50000 at 0.65 V, 44000 at 0.68 V: weight 0.6 of 0.70 V.
    # cell_fall at 10 ps, 4 fF: 2 + 1 + 4 tau / 1e4 = 19.0 and 23.0 ps, so 20.6 ps
    set high [::supply_test::cell tt0p70 0.70 40000 30000]
    set low [::supply_test::cell tt0p65 0.65 50000 36000]
    set taus {high {nmos 40000 pmos 30000} low {nmos 50000 pmos 36000} at {nmos 44000 pmos 33000}}
    set cell [::ervolt::supply_library::blend_cell $high $low 0.70 0.65 0.68 $taus tt0p68]
    set tables [dict get [lindex [dict get $cell arcs] 0] groups]
    set tables [dict get [lindex $tables 0] tables]
    list [format %.4f [expr {1e12 * [lindex [dict get $tables cell_fall values] 1 2]}]] \
        [format %.4f [expr {1e12 * [lindex [dict get $tables cell_rise values] 0 1]}]] \
        [dict get $cell corner] [dict get $cell vdd] \
        [expr {[dict get $tables cell_fall index_1] eq [dict get [lindex [dict get [lindex [dict get $high arcs] 0] groups] 0] tables cell_fall index_1]}] \
        [expr {[dict get $tables cell_fall index_2] eq [dict get [lindex [dict get [lindex [dict get $low arcs] 0] groups] 0] tables cell_fall index_2]}]
} -result {20.6000 9.1000 tt0p68 0.68 1 1}

test supply-4.4 {in the first interval, capacitance linear in supply, leakage in its log, energy in energy / V^2} -body {
    set high [::supply_test::cell tt0p65 0.65 50000 36000]
    set low [::supply_test::cell tt0p60 0.60 62000 43000]
    set taus {high {nmos 50000 pmos 36000} low {nmos 62000 pmos 43000} at {nmos 57200 pmos 40200}}
    set cell [::ervolt::supply_library::blend_cell $high $low 0.65 0.60 0.62 $taus tt0p62]
    set state [lindex [dict get [lindex [dict get $cell arcs] 0] states] 0]
    list [format %.4f [expr {1e15 * [dict get $cell pins A rise_capacitance]}]] \
        [format %.4f [expr {1e12 * [dict get [lindex [dict get $cell leakage] 0] power]}]] \
        [format %.6f [expr {1e16 * [lindex [dict get $state tables rise_internal values] 1 2]}]] \
        [format %.4f [expr {1e12 * [lindex [dict get $state tables cell_fall values] 1 2]}]]
} -result {1.1200 492.7490 5.766000 25.8800}

test supply-4.5 {a table of another index at the two supplies fails} -body {
    set high [::supply_test::cell tt0p70 0.70 40000 30000]
    set low [::supply_test::cell tt0p65 0.65 50000 36000]
    set arc [lindex [dict get $low arcs] 0]
    set group [lindex [dict get $arc groups] 0]
    dict set group tables cell_fall {index_1 {5 20} index_2 {1 2 4} values {{1 2 3} {4 5 6}}}
    dict set arc groups [list $group]
    dict set low arcs [list $arc]
    ::ervolt::supply_library::blend_cell $high $low 0.70 0.65 0.68 \
        {high {nmos 1 pmos 1} low {nmos 2 pmos 2} at {nmos 1.5 pmos 1.5}} tt0p68
} -returnCodes error -match glob -result {ervolt: INV_ASAP7_75t_R A -> Y negative_unate group cell_fall has another index_1 at the two supplies*}

test supply-4.6 {the library command refuses a missing option, an unknown one and a garbled supply} -body {
    list [catch {::ervolt::supply_library::command -vdd 0.66 -flavour R} one] $one \
        [catch {::ervolt::supply_library::command -vdd 0.66 -flavour R -set sample -corner x} two] $two \
        [catch {::ervolt::supply_library::command -vdd 0.6.6 -flavour R -set sample} three] $three
} -result {1 {ervolt: library needs -set} 1 {ervolt: library: unknown option -corner (known: -vdd, -flavour, -set, -output)}\
    1 {ervolt: supply '0.6.6' is not a number}}

# Spot check

test supply-5.1 {a spot check entry just inside 2 ps passes and one just past fails} -body {
    set spot {cell INVx1_ASAP7_75t_R vdd 0.66 slew 20 load 2.88 library build/scaling/spot/ervolt_R_tt0p66.lib}
    set inside [dict replace $spot checks {{table cell_rise written 20.0 direct 18.05 percent 10.8}}]
    set past [dict replace $spot checks {{table cell_rise written 20.0 direct 17.95 percent 11.4}}]
    list [llength [::ervolt::scaling::spot_lines $inside]] \
        [catch {::ervolt::scaling::spot_lines $past} message] $message
} -result {8 1 {ervolt: the spot check at 0.66 V misses 5 % or 2 ps in cell_rise}}

cleanupTests

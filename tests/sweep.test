# Device sweep tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::sweep_test {
    variable cases [file join $::ervolt::root tests cases]
    variable folder [makeDirectory sweep_runs]

    # a 3 by 3 grid in strong enough inversion that every reference is smooth,
    # and one with a second drain segment at a few mV
    dict set ::ervolt::sweep::grids small {vgs {{300 340 20}} vds {{300 340 20}}}
    dict set ::ervolt::sweep::grids split {vgs {{300 340 20}} vds {{3 5 2} {300 320 20}}}

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    # Write a copy of the small sweep case with its text changed by a string map.
    proc variant {name mapping} {
        variable folder
        set path [file join $folder $name.sweep]
        ::ervolt::util::write_file $path [string map $mapping [::ervolt::util::read_file [case sweep_small.sweep]]]
        return $path
    }

    # Run the small grid of one flavour once, in a folder of its own.
    proc small_run {} {
        variable folder
        set run [file join $folder R]
        if {![file exists [::ervolt::sweep::path $run pmos small]]} {
            ::ervolt::sweep::run R tt $run {small}
        }
        return $run
    }

    # Drain current of one device at one bias, from an .op run of a deck of its own.
    proc op_current {model vgs vds} {
        variable folder
        set deck [join [list "* Ervolt sweep test: one operating point" \
            ".include \"[::ervolt::kit::model_file tt]\"" ".temp 25" \
            ".option abstol=1e-16 reltol=1e-6 gmin=1e-15" \
            "vd d 0 $vds" "vg g 0 $vgs" "nm1 d g 0 0 $model l=2e-08 nfin=1" \
            ".control" "set numdgt=15" "op" "print -i(vd)" ".endc" ".end"] \n]
        set text [::ervolt::ngspice::run [file join $folder op_[incr ::sweep_test::ops]] $deck "op test" 1]
        if {![regexp -line {^-i\(vd\) = (\S+)$} $text -> current]} {
            error "no drain current in the op log"
        }
        return $current
    }
    variable ops 0

    proc value_at {sweep name vgs vds} {
        foreach row [dict get $sweep rows] {
            set values [dict create {*}[concat {*}[lmap column [dict get $sweep columns] value $row {
                list $column $value}]]]
            if {abs([dict get $values vgs] - $vgs) < 1e-6 && abs([dict get $values vds] - $vds) < 1e-6} {
                return [dict get $values $name]
            }
        }
        error "no point at $vgs, $vds"
    }
}

# Grids and deck

test sweep-1.1 {the training grid takes Vgs from 0 to 0.70 V in 20 mV steps, and Vds at 2 to 8 mV and from 0.02 to 0.70 V} -body {
    set vds [::ervolt::sweep::axis training vds]
    list [llength [::ervolt::sweep::axis training vgs]] [lindex [::ervolt::sweep::axis training vgs] 0] \
        [llength $vds] [lrange $vds 0 4] [lindex $vds end]
} -result {36 0.000 39 {0.002 0.004 0.006 0.008 0.020} 0.700}

test sweep-1.2 {the held-out grid is offset by 10 mV and its rows below 10 mV by 1 mV, so it shares no point with the training grid} -body {
    set shared 0
    foreach vgs [::ervolt::sweep::axis heldout vgs] {
        foreach vds [::ervolt::sweep::axis heldout vds] {
            if {$vgs in [::ervolt::sweep::axis training vgs] && $vds in [::ervolt::sweep::axis training vds]} {
                incr shared
            }
        }
    }
    list [llength [::ervolt::sweep::axis heldout vgs]] [lindex [::ervolt::sweep::axis heldout vgs] 0] \
        [lrange [::ervolt::sweep::axis heldout vds] 0 4] $shared
} -result {35 0.010 {0.001 0.003 0.005 0.007 0.010} 0}

test sweep-1.10 {the probe takes Vgs from 7 to 693 mV in 7 mV steps and Vds from 1 to 5 mV} -body {
    set vgs [::ervolt::sweep::axis probe vgs]
    list [llength $vgs] [lindex $vgs 0] [lindex $vgs end] [::ervolt::sweep::axis probe vds] \
        [::ervolt::sweep::point_count probe]
} -result {99 0.007 0.693 {0.001 0.002 0.003 0.004 0.005} 495}

test sweep-1.3 {the channel length drawn in the kit's cells is read from each flavour's netlist} -body {
    lmap flavour {R L SL} {::ervolt::sweep::drawn_length $flavour}
} -result {2e-08 2e-08 2e-08}

test sweep-1.4 {cells that draw two channel lengths fail} -body {
    ::ervolt::sweep::drawn_length R [::sweep_test::case sweep_lengths.sp] {ONEx1_ASAP7_75t_R TWOx1_ASAP7_75t_R}
} -returnCodes error -match glob -result {*draw 2 channel lengths (2e-08, 3e-08), not one}

test sweep-1.5 {one length written in two ways is one length} -body {
    ::ervolt::sweep::drawn_length R [::sweep_test::case sweep_lengths.sp] {ONEx1_ASAP7_75t_R}
} -result 2e-08

test sweep-1.6 {a device with no drawn length fails} -body {
    ::ervolt::sweep::drawn_length R [::sweep_test::case sweep_lengths.sp] {NOLENGTHx1_ASAP7_75t_R}
} -returnCodes error -match glob -result {*device M0 of NOLENGTHx1_ASAP7_75t_R in *sweep_lengths.sp has no drawn length}

test sweep-1.7 {the deck sets the temperature and the tolerances, and sweeps the p device with negative voltages} -body {
    set deck [::ervolt::sweep::deck SL tt {small}]
    list [regexp -line {^\.temp 25$} $deck] [regexp -line {^\.option abstol=1e-16 reltol=1e-6 gmin=1e-15$} $deck] \
        [regexp -line {^np dp gp 0 0 pmos_slvt l=2e-08 nfin=1$} $deck] \
        [regexp -line {^dc vdp -0.300 -0.340 -0.020 vgp -0.300 -0.340 -0.020$} $deck] \
        [regexp -line {^dc vdp -0.300 -0.340 -0.020 vgp -0.295 -0.335 -0.020$} $deck] \
        [regexp -line {^dc vdp -0.300 -0.340 -0.020 vgp -0.305 -0.345 -0.020$} $deck] \
        [regexp -all -line {^dc vdp } $deck]
} -result {1 1 1 1 1 1 7}

test sweep-1.11 {each process's deck takes its own cards at the temperature of its device corner} -body {
    lmap process {tt ss ff} {
        set deck [::ervolt::sweep::deck R $process {small}]
        list [regexp -inline -line {7nm_[A-Z]+\.pm} $deck] [lindex [regexp -inline -line {^\.temp .*$} $deck] 0]
    }
} -result {{7nm_TT.pm {.temp 25}} {7nm_SS.pm {.temp 100}} {7nm_FF.pm {.temp 0}}}

test sweep-1.12 {a sweep of an unknown process fails before ngspice runs} -body {
    ::ervolt::sweep::run R sf [file join $::sweep_test::folder sf] {small}
} -returnCodes error -result {ervolt: unknown process 'sf' (known: tt, ss, ff)}

test sweep-1.8 {segments must rise without overlap, each a first, last and step in mV} -body {
    set saved $::ervolt::sweep::grids
    set results {}
    foreach vds {{{20 40 20} {40 60 20}} {{20 40 20} {10 12 2}} {{20 40}} {{20 40 0}} {{20 4x 20}} {}} {
        dict set ::ervolt::sweep::grids bad [list vgs {{0 20 20}} vds $vds]
        lappend results [catch {::ervolt::sweep::axis bad vds} message]
    }
    set ::ervolt::sweep::grids $saved
    list $results $message
} -result {{1 1 1 1 1 1} {ervolt: the vds axis of the bad grid has no segment}}

test sweep-1.9 {an axis lists its segments in turn, and a gate axis of two segments fails} -body {
    list [::ervolt::sweep::axis split vds] [::ervolt::sweep::describe split] [::ervolt::sweep::point_count split] \
        [catch {::ervolt::sweep::deck R tt {bad_gate}} message] $message
} -setup {
    dict set ::ervolt::sweep::grids bad_gate {vgs {{0 20 20} {100 120 20}} vds {{20 40 20}}}
} -cleanup {
    dict unset ::ervolt::sweep::grids bad_gate
} -result {{0.003 0.005 0.300 0.320} {Vgs from 300 to 340 mV in 20 mV steps, and Vds from 3 to 5 mV in 2 mV steps and from 300 to 320 mV in 20 mV steps} 12 1 {ervolt: the vgs axis of the bad_gate grid holds 2 segments; a gate axis is one}}

# One small run of ngspice

test sweep-2.1 {every analysis of the run is read back from its log at 25 C} -body {
    set run [::sweep_test::small_run]
    set log [::ervolt::util::read_file [file join $run ngspice.log]]
    list [::ervolt::sweep::check_temperature $log 25 log] [regexp -all {Doing analysis at TEMP = 25.000000 } $log]
} -result {32 32}

test sweep-2.2 {a sweep point equals a separate .op run at the same bias} -body {
    set sweep [::ervolt::sweep::read_sweep [::ervolt::sweep::path [::sweep_test::small_run] nmos small]]
    set swept [::sweep_test::value_at $sweep id 0.32 0.34]
    set single [::sweep_test::op_current nmos_rvt 0.32 0.34]
    expr {abs($swept / $single - 1.0) < 1e-5 ? "equal" : "$swept against $single"}
} -result equal

test sweep-2.3 {the AC transconductance equals a +-5 mV difference of two .op runs} -body {
    set sweep [::ervolt::sweep::read_sweep [::ervolt::sweep::path [::sweep_test::small_run] nmos small]]
    set ac [::sweep_test::value_at $sweep gm_ac 0.32 0.32]
    set difference [expr {([::sweep_test::op_current nmos_rvt 0.325 0.32] \
        - [::sweep_test::op_current nmos_rvt 0.315 0.32]) / 0.01}]
    expr {abs($ac / $difference - 1.0) < 2e-3 ? "equal" : "$ac against $difference"}
} -result equal

test sweep-2.4 {the p device's drain current is negative and its gm in Vgs positive} -body {
    set sweep [::ervolt::sweep::read_sweep [::ervolt::sweep::path [::sweep_test::small_run] pmos small]]
    set id [::sweep_test::value_at $sweep id -0.32 -0.32]
    set single [::sweep_test::op_current pmos_rvt -0.32 -0.32]
    list [expr {$id < 0}] [expr {[::sweep_test::value_at $sweep gm_ac -0.32 -0.32] > 0}] \
        [expr {abs($id / $single - 1.0) < 1e-5}]
} -result {1 1 1}

test sweep-2.5 {the differences of the small run agree with the AC reference within 0.5 %} -body {
    set sweep [::ervolt::sweep::read_sweep [::ervolt::sweep::path [::sweep_test::small_run] nmos small]]
    set worst 0.0
    foreach ac [::ervolt::sweep::column $sweep gm_ac] d1 [::ervolt::sweep::column $sweep gm_d1] \
            d2 [::ervolt::sweep::column $sweep gm_d2] d5 [::ervolt::sweep::column $sweep gm_d5] {
        set worst [expr {max($worst, abs($d1 / $ac - 1), abs($d2 / $ac - 1), abs($d5 / $ac - 1))}]
    }
    expr {$worst < 5e-3}
} -result 1

test sweep-2.6 {a grid of two drain segments is swept segment by segment and read back whole} -body {
    set run [file join $::sweep_test::folder split]
    ::ervolt::sweep::run R tt $run {split}
    set sweep [::ervolt::sweep::read_sweep [::ervolt::sweep::path $run nmos split]]
    set swept [::sweep_test::value_at $sweep id 0.32 0.003]
    set single [::sweep_test::op_current nmos_rvt 0.32 0.003]
    list [llength [dict get $sweep rows]] [expr {abs($swept / $single - 1.0) < 1e-5 ? "equal" : "$swept against $single"}] \
        [lsort [glob -tails -directory $run nmos.split.*.dc]]
} -result {12 equal {nmos.split.1.dc nmos.split.2.dc}}

# Failures of a run

test sweep-3.1 {a log at 27 C fails} -body {
    ::ervolt::sweep::check_temperature "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" 25 log
} -returnCodes error -result {ervolt: log ran an analysis at 27.000000 C, not 25 C}

test sweep-3.1b {a log at 25 C fails a sweep of the SS corner at 100 C} -body {
    ::ervolt::sweep::check_temperature "Doing analysis at TEMP = 100.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000" 100 log
} -returnCodes error -result {ervolt: log ran an analysis at 25.000000 C, not 100 C}

test sweep-3.2 {a log with no analysis fails} -body {
    ::ervolt::sweep::check_temperature "ngspice-45 done" 25 log
} -returnCodes error -result {ervolt: log names no analysis temperature}

test sweep-3.3 {a sweep that ngspice stopped names the first bias it did not solve} -body {
    set rows {{0.300 0.300 -1e-7} {0.300 0.320 -1e-7}}
    ::ervolt::sweep::index_rows $rows [::ervolt::sweep::biases nmos {0.300 0.320} {0.300 0.320} vds] "nmos sweep"
} -returnCodes error -result {ervolt: nmos sweep stops after 2 of 4 points; the first missing bias is Vgs = 0.320 V, Vds = 0.300 V}

test sweep-3.4 {a sweep row at another bias than its place fails} -body {
    set rows {{0.300 0.300 -1e-7} {0.320 0.300 -1e-7}}
    ::ervolt::sweep::index_rows $rows [::ervolt::sweep::biases nmos {0.300} {0.300 0.320} vds] "nmos sweep"
} -returnCodes error -result {ervolt: nmos sweep holds Vgs = 0.320 V, Vds = 0.300 V where Vgs = 0.300 V, Vds = 0.320 V was expected}

test sweep-3.5 {an AC point with no transconductance names its bias} -body {
    ::ervolt::sweep::read_ac [join {
        "ERVOLT-BEGIN nmos.small.ac" "ERVOLT-AC 0.300 0.300" "gm = 1e-05"
        "ERVOLT-AC 0.320 0.300" "ERVOLT-AC 0.340 0.300" "gm = 3e-05" "ERVOLT-END nmos.small.ac"} \n] nmos.small.ac
} -returnCodes error -result {ervolt: nmos.small.ac: no transconductance at Vgs = 0.320 V, Vds = 0.300 V}

test sweep-3.6 {a garbled transconductance fails} -body {
    ::ervolt::sweep::read_ac [join {
        "ERVOLT-BEGIN nmos.small.ac" "ERVOLT-AC 0.300 0.300" "gm = nan" "ERVOLT-END nmos.small.ac"} \n] nmos.small.ac
} -returnCodes error -result {ervolt: nmos.small.ac: garbled line 'gm = nan'}

test sweep-3.7 {a wrdata file with other vectors fails} -body {
    set path [file join $::sweep_test::folder other.dc]
    ::ervolt::util::write_file $path " v-sweep v(gn) v(dn)\n 0.3 0.3 0.3\n"
    ::ervolt::sweep::read_table $path {v(gn) v(dn) i(vdn)}
} -returnCodes error -match glob -result {ervolt: *other.dc holds the vectors 'v(gn) v(dn)', not 'v(gn) v(dn) i(vdn)'}

# Reading sweep files

test sweep-4.1 {the small case reads back with its header and nine points} -body {
    set sweep [::ervolt::sweep::read_sweep [::sweep_test::case sweep_small.sweep]]
    list [dict get $sweep flavour] [dict get $sweep polarity] [dict get $sweep model] [dict get $sweep temp] \
        [llength [dict get $sweep rows]] [llength [::ervolt::sweep::column $sweep gm_ac]]
} -result {R nmos nmos_rvt 25 9 9}

test sweep-4.2 {a garbled value fails with its line} -body {
    ::ervolt::sweep::read_sweep [::sweep_test::variant garbled {4.836860512114072e-7 4.8368O6e-7}]
} -returnCodes error -match glob -result {ervolt: *garbled.sweep line 13: '4.8368O6e-7' is not a number}

test sweep-4.3 {a sweep with a missing bias fails and names it} -body {
    set text [::ervolt::util::read_file [::sweep_test::case sweep_small.sweep]]
    set lines [split [string trim $text] \n]
    set path [file join $::sweep_test::folder missing.sweep]
    ::ervolt::util::write_file $path [string map {"points 9" "points 8"} [join [lreplace $lines 16 16] \n]]
    ::ervolt::sweep::read_sweep $path
} -returnCodes error -match glob -result {ervolt: *missing.sweep misses the bias Vgs = 0.320 V, Vds = 0.320 V of its small grid}

test sweep-4.4 {a bias twice fails} -body {
    ::ervolt::sweep::read_sweep [::sweep_test::variant twice {"0.320 0.340 " "0.320 0.320 "}]
} -returnCodes error -match glob -result {ervolt: *twice.sweep holds Vgs = 0.320 V, Vds = 0.320 V twice}

test sweep-4.5 {a bias off the grid fails} -body {
    ::ervolt::sweep::read_sweep [::sweep_test::variant offgrid {"0.320 0.340 " "0.320 0.350 "}]
} -returnCodes error -match glob -result {ervolt: *offgrid.sweep holds Vgs = 0.320 V, Vds = 0.350 V, which is not on its small grid}

test sweep-4.6 {a point count that differs from the header fails} -body {
    ::ervolt::sweep::read_sweep [::sweep_test::variant count {"points 9" "points 10"}]
} -returnCodes error -match glob -result {ervolt: *count.sweep holds 9 points, not the 10 its header gives}

test sweep-4.7 {a short row fails} -body {
    ::ervolt::sweep::read_sweep [::sweep_test::variant short {" 3.554250363234384e-01" ""}]
} -returnCodes error -match glob -result {ervolt: *short.sweep line 13 has 13 values, not 14}

test sweep-4.8 {a sweep with no temperature line fails} -body {
    ::ervolt::sweep::read_sweep [::sweep_test::variant notemp {"temp 25\n" ""}]
} -returnCodes error -match glob -result {ervolt: *notemp.sweep has no 'temp' line before its data}

test sweep-4.9 {a missing sweep file fails} -body {
    ::ervolt::sweep::read_sweep [file join $::sweep_test::folder none.sweep]
} -returnCodes error -match glob -result {ervolt: cannot read *none.sweep}

test sweep-4.8b {a sweep with no process line fails} -body {
    ::ervolt::sweep::read_sweep [::sweep_test::variant noprocess {"process tt\n" ""}]
} -returnCodes error -match glob -result {ervolt: *noprocess.sweep has no 'process' line before its data}

test sweep-4.10 {a sweep of a device that is neither n nor p fails} -body {
    ::ervolt::sweep::read_sweep [::sweep_test::variant polarity {"polarity nmos" "polarity nokit"}]
} -returnCodes error -result {ervolt: unknown device 'nokit' (known: nmos, pmos)}

test sweep-4.11 {a row that does not fill the columns is not written} -body {
    ::ervolt::sweep::write_sweep [file join $::sweep_test::folder narrow.sweep] {flavour R} {{0.300 0.300 1e-7}}
} -returnCodes error -match glob -result {ervolt: a row of *narrow.sweep holds 3 values for the 14 columns}

cleanupTests
namespace delete ::sweep_test

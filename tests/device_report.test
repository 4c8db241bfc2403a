# Device report tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::device_report_test {
    variable pending [file join $::ervolt::root tests cases pending]

    # One pair {Vgs Vds Id gm/Id fitted fitted_gm/Id} off by the factors given.
    proc pair {vgs id idFactor gmFactor} {
        return [list $vgs 0.001 $id 10.0 [expr {$id * $idFactor}] [expr {10.0 * $gmFactor}]]
    }

    # A score of the probe with the on-current at 1 mA, so Id above 10 uA is relative.
    proc score {pairs} {
        return [::ervolt::gates::score_pairs 1e-3 nmos $pairs]
    }
}

test device-report-1.1 {each figure misses just past its bound and meets it just inside} -body {
    set results {}
    foreach factors {{1.0499 1.0 1.0499} {1.0501 1.0 1.0501}} {
        lassign $factors idFactor logFactor gmFactor
        set score [::device_report_test::score [list \
            [::device_report_test::pair 0.6 1e-4 $idFactor $gmFactor] \
            [::device_report_test::pair 0.1 1e-9 [expr {10 ** 0.0199}] 1.0]]]
        lappend results [::ervolt::gates::misses $score]
    }
    set score [::device_report_test::score [list [::device_report_test::pair 0.1 1e-9 [expr {10 ** 0.0201}] 1.0]]]
    lappend results [::ervolt::gates::misses $score]
} -result {{} {id gm} log}

test device-report-1.2 {points past a bound are counted, whichever comes first} -body {
    lmap order {{1.06 1.02 1.07} {1.07 1.02 1.06}} {
        set score [::device_report_test::score [lmap factor $order {::device_report_test::pair 0.6 1e-4 1.0 $factor}]]
        list [dict get $score gm past] [dict get $score gm count] [format %.2f [dict get $score gm worst]]
    }
} -result {{2 3 7.00} {2 3 7.00}}

test device-report-1.3 {a probe miss names its device, figure, bias and count} -body {
    set score [::device_report_test::score [list [::device_report_test::pair 0.693 1e-4 1.0 1.06] \
        [::device_report_test::pair 0.686 1e-4 1.0 1.01]]]
    ::ervolt::device_report::probe_misses [list [list ss L nmos $score]]
} -result {{ss L nmos gm_over_id_worst_pct 6 at Vgs 0.693 V, Vds 0.001 V (1 of 2 points past the bound)}}

test device-report-1.4 {a probe miss must stand on the pending list, and a probe that passes must leave it} -body {
    set listed [file join $::device_report_test::pending low_vds]
    set clean [file join $::device_report_test::pending clean]
    set miss {{ss L nmos gm_over_id_worst_pct 6 at Vgs 0.693 V, Vds 0.001 V (1 of 2 points past the bound)}}
    list [catch {::ervolt::device_report::check_probe $miss $clean} message] $message \
        [catch {::ervolt::device_report::check_probe {} $listed} message] $message \
        [catch {::ervolt::device_report::check_probe $miss $listed}] [catch {::ervolt::device_report::check_probe {} $clean}]
} -match glob -result {1 {ervolt: device report: the low-Vds probe misses its bounds (ss L nmos *), and */clean holds no build:devices:low-vds row} 1 {ervolt: device report: the low-Vds probe meets every bound, so build:devices:low-vds must leave */low_vds} 0 0}

test device-report-1.5 {a missing pending list fails the check} -body {
    ::ervolt::device_report::check_probe {} [file join $::device_report_test::pending none]
} -returnCodes error -match glob -result {*none*}

cleanupTests

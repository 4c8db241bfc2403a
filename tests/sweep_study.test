# Device sweep study tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::study_test {
    variable columns {vgs vds id gm_ac gm_d1 gm_d2 gm_d5 ids gm_ids igidl igisl igs igd vth}
    variable vds_values {0.10 0.20 0.30 0.40 0.50 0.60 0.70}

    # A sweep in which every reference has gm/Id = 30 + 5 Vds, exact for a
    # cubic, with {vgs vds column factor} overrides on one reference.
    proc sweep {vgs_values {overrides {}} {threshold 0.3}} {
        variable columns
        variable vds_values
        set rows {}
        foreach vgs $vgs_values {
            foreach vds $vds_values {
                set id [expr {1e-6 * exp(10.0 * $vgs)}]
                set gm [expr {$id * (30.0 + 5.0 * $vds)}]
                set row [dict create vgs $vgs vds $vds id $id gm_ac $gm gm_d1 $gm gm_d2 $gm gm_d5 $gm \
                    ids [expr {0.9 * $id}] gm_ids [expr {0.9 * $gm}] igidl [expr {0.08 * $id * $vds}] \
                    igisl 0.0 igs 0.0 igd [expr {-0.01 * $id}] vth $threshold]
                foreach override $overrides {
                    lassign $override gate drain column factor
                    if {abs($gate - $vgs) < 1e-9 && abs($drain - $vds) < 1e-9} {
                        dict set row $column [expr {[dict get $row $column] * $factor}]
                    }
                }
                lappend rows [lmap column $columns {dict get $row $column}]
            }
        }
        return [dict create polarity nmos grid test columns $columns rows $rows]
    }

    # A device study with only the figures that the choice reads.
    proc figures {noises agreements} {
        set study {}
        foreach reference {gm_ac gm_d1 gm_d2 gm_d5} noise $noises agreement $agreements {
            dict set study noise $reference rms $noise
            dict set study agreement $reference worst $agreement
        }
        return $study
    }

    proc brief {result} {
        list [format %.4f [dict get $result rms]] [format %.4f [dict get $result worst]] \
            [dict get $result vgs] [dict get $result vds]
    }
}

# Scatter about a local cubic

test study-1.1 {the cubic through four neighbours predicts a worked case: 3 from 1, 2, 4 and 5} -body {
    # weights -1/6, 2/3, 2/3 and -1/6 on equal steps
    format %.12g [::ervolt::sweep_study::cubic_middle {0.1 0.2 0.3 0.4 0.5} {1 2 10 4 5}]
} -result 3

test study-1.2 {a cubic is predicted exactly} -body {
    set xs {0.1 0.2 0.3 0.4 0.5}
    set ys [lmap x $xs {expr {2.0 - $x + 3.0 * $x ** 2 - 4.0 * $x ** 3}}]
    format %.12f [expr {[::ervolt::sweep_study::cubic_middle $xs $ys] - [lindex $ys 2]}]
} -result 0.000000000000

test study-1.3 {a smooth reference has no scatter} -body {
    lrange [::study_test::brief [::ervolt::sweep_study::noise [::study_test::sweep {0.5 0.6}] gm_ac]] 0 1
} -result {0.0000 0.0000}

test study-1.4 {a point 2 % off is the worst scatter, at its bias, and raises the RMS as worked by hand} -body {
    # Its neighbours at 0.3 and 0.5 V are predicted 2/3 of 0.64 /V high, by
    # 1.3364 % and 1.2958 %, so the RMS over six points is 1.1154 %.
    set sweep [::study_test::sweep {0.5 0.6} {{0.6 0.4 gm_d1 1.02}}]
    ::study_test::brief [::ervolt::sweep_study::noise $sweep gm_d1]
} -result {1.1154 2.0000 0.6 0.4}

test study-1.5 {of two points off, the larger is the worst, in either order} -body {
    set first [::study_test::sweep {0.5 0.6} {{0.5 0.3 gm_d2 1.03} {0.6 0.5 gm_d2 1.02}}]
    set second [::study_test::sweep {0.5 0.6} {{0.5 0.3 gm_d2 1.02} {0.6 0.5 gm_d2 1.03}}]
    list [lrange [::study_test::brief [::ervolt::sweep_study::noise $first gm_d2]] 1 end] \
        [lrange [::study_test::brief [::ervolt::sweep_study::noise $second gm_d2]] 1 end]
} -result {{3.0000 0.5 0.3} {3.0000 0.6 0.5}}

test study-1.6 {only points with two neighbours on either side along Vds are scored} -body {
    set sweep [::study_test::sweep {0.5} {{0.5 0.1 gm_ac 1.5} {0.5 0.7 gm_ac 1.5}}]
    dict get [::ervolt::sweep_study::noise $sweep gm_ac] points
} -result 3

test study-1.7 {a row too short to score fails} -body {
    set sweep [::study_test::sweep {0.5}]
    dict set sweep rows [lrange [dict get $sweep rows] 0 3]
    ::ervolt::sweep_study::noise $sweep gm_ac
} -returnCodes error -result {ervolt: no point of the sweep has two neighbours on either side along Vds}

# Agreement in strong inversion

test study-2.1 {only points at least 0.2 V past the threshold are compared} -body {
    # Vgs 0.5 is 0.2 V past a 0.3 V threshold, Vgs 0.49 just short of it
    set sweep [::study_test::sweep {0.49 0.5} {{0.49 0.3 gm_d1 1.01} {0.5 0.4 gm_d5 1.0005}}]
    set result [::ervolt::sweep_study::agreement $sweep gm_ac]
    list [format %.3f [dict get $result worst]] [dict get $result vgs] [dict get $result vds] \
        [dict get $result other] [dict get $result points]
} -result {0.050 0.5 0.4 gm_d5 7}

test study-2.2 {of two disagreements, the larger is reported, in either order} -body {
    set first [::study_test::sweep {0.6} {{0.6 0.2 gm_d1 1.0004} {0.6 0.6 gm_d2 1.0003}}]
    set second [::study_test::sweep {0.6} {{0.6 0.2 gm_d1 1.0003} {0.6 0.6 gm_d2 1.0004}}]
    lmap sweep [list $first $second] {
        set result [::ervolt::sweep_study::agreement $sweep gm_ac]
        list [format %.3f [dict get $result worst]] [dict get $result vds] [dict get $result other]
    }
} -result {{0.040 0.2 gm_d1} {0.040 0.6 gm_d2}}

test study-2.3 {a sweep with no point in strong inversion fails} -body {
    ::ervolt::sweep_study::agreement [::study_test::sweep {0.3 0.4}] gm_ac
} -returnCodes error -result {ervolt: no point of the sweep is 0.2 V past the threshold}

test study-2.4 {a sweep with no threshold column fails} -body {
    set sweep [::study_test::sweep {0.6}]
    dict set sweep columns [lreplace [dict get $sweep columns] end end vt]
    ::ervolt::sweep_study::agreement $sweep gm_ac
} -returnCodes error -result {ervolt: the sweep has no column vth}

# Choice of the reference

test study-3.1 {the least noisy reference within both limits is chosen, in either order} -body {
    list [::ervolt::sweep_study::choose [dict create R [::study_test::figures {0.3 0.2 0.5 0.9} {0.01 0.01 0.01 0.01}]]] \
        [::ervolt::sweep_study::choose [dict create R [::study_test::figures {0.2 0.3 0.5 0.9} {0.01 0.01 0.01 0.01}]]]
} -result {gm_d1 gm_ac}

test study-3.2 {noise just below 1 % is accepted and 1 % is not} -body {
    list [::ervolt::sweep_study::choose [dict create R [::study_test::figures {0.999 1.0 1.5 2.0} {0.01 0.01 0.01 0.01}]]] \
        [::ervolt::sweep_study::choose [dict create R [::study_test::figures {1.0 0.999 1.5 2.0} {0.01 0.01 0.01 0.01}]]]
} -result {gm_ac gm_d1}

test study-3.3 {a disagreement just below 0.1 % is accepted and 0.1 % is not} -body {
    ::ervolt::sweep_study::choose [dict create R [::study_test::figures {0.1 0.2 1.5 2.0} {0.1 0.0999 0.01 0.01}]]
} -result gm_d1

test study-3.4 {a reference must pass on every device, judged by its noisiest} -body {
    ::ervolt::sweep_study::choose [dict create \
        "R nmos" [::study_test::figures {0.1 0.2 1.5 2.0} {0.01 0.01 0.01 0.01}] \
        "L pmos" [::study_test::figures {1.2 0.3 1.5 2.0} {0.01 0.01 0.01 0.01}]]
} -result gm_d1

test study-3.5 {no reference within the limits fails} -body {
    ::ervolt::sweep_study::choose [dict create R [::study_test::figures {1.2 1.3 1.5 2.0} {0.01 0.01 0.01 0.01}]]
} -returnCodes error -match glob -result {ervolt: no gm reference has noise below 1.0 % *}

# Currents

test study-4.1 {the on-current is the drain current at Vgs = Vds = 0.70 V} -body {
    format %.6g [::ervolt::sweep_study::on_current [::study_test::sweep {0.6 0.7}]]
} -result 0.00109663

test study-4.2 {a sweep without the on bias fails} -body {
    ::ervolt::sweep_study::on_current [::study_test::sweep {0.5 0.6}]
} -returnCodes error -result {ervolt: the sweep has no point at Vgs = Vds = 0.700 V}

test study-4.3 {the leakage shares are the largest at the lowest Vgs, worked by hand} -body {
    # GIDL is 8 % of Id per volt of Vds, the gate current 1 % and the channel 90 %
    set shares [::ervolt::sweep_study::leakage_shares [::study_test::sweep {0.2 0.5}]]
    list [dict get $shares vgs] [lmap name {gidl gate other} {
        lassign [dict get $shares $name] share vds
        list [format %.4f $share] $vds
    }]
} -result {0.2 {{0.0560 0.7} {0.0100 0.1} {0.1000 0.1}}}

test study-4.4 {the largest disagreements come first} -body {
    set sweep [::study_test::sweep {0.5} {{0.5 0.3 gm_d1 1.02} {0.5 0.5 gm_d5 0.97}}]
    lmap entry [lrange [::ervolt::sweep_study::disagreements $sweep] 0 1] {
        list [format %.1f [lindex $entry 0]] [lindex $entry 2]
    }
} -result {{3.0 0.5} {2.0 0.3}}

test study-4.5 {a missing sweep file stops the study} -body {
    set root $::ervolt::root
    set ::ervolt::root [makeDirectory study_missing]
    file mkdir [file join $::ervolt::root signoff]
    file copy -force [file join $root signoff ervolt.devices.corners.toml] [file join $::ervolt::root signoff]
    set code [catch {::ervolt::sweep_study::study_all {ss} {R}} message]
    set ::ervolt::root $root
    list $code $message
} -match glob -result {1 {ervolt: cannot read *study_missing/build/devices/ss/R/nmos.training.sweep}}

cleanupTests
namespace delete ::study_test

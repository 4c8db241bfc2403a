# Flavour order tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::order_test {
    # A model of two terms, P = c0 + 3 L1(v'), the same for both devices.
    proc model {c0} {
        set device [dict create model x on_current 1e-3 range {-0.35 0.69 0.05 0.71} degrees {16 10} \
            terms {{0 0} {1 0}} coefficients [list $c0 3.0] points 0 curve {} fusion {}]
        return [dict create flavour R method test temp 25 reference gm_ac seconds 0 \
            devices [dict create nmos $device pmos $device]]
    }

    # An entry of a one-by-two cell_fall table of INVx1, A to Y.
    proc entry {flavour column kit own} {
        dict create cell INVx1 flavour $flavour full INVx1_ASAP7_75t_$flavour arc A-Y related A output Y \
            when {} timing_type combinational table cell_fall row 0 column $column own $own kit $kit
    }

    proc grids {} {
        set grids [dict create]
        foreach flavour {R L SL} {
            dict set grids INVx1_ASAP7_75t_$flavour Y A {index_1 {5.0} index_2 {0.72 1.44}}
        }
        return $grids
    }

    # Drive strengths with SL strongest and R weakest, on both devices.
    proc strengths {} {
        dict create R {nmos {1.0e-5 1.0e-5} pmos {1.0e-5 1.0e-5}} L {nmos {1.2e-5 1.2e-5} pmos {1.2e-5 1.2e-5}} \
            SL {nmos {1.4e-5 1.4e-5} pmos {1.4e-5 1.4e-5}}
    }
}

# Drive strengths

# At Vgs = Vds = 0.70 V: w = 0.701884, v = 0.675249, v' = 0.971633, and
# Id = exp(-12 + 3 v') = 1.133420e-4 A (tanh is 1). At Vds = 0.35 V: v =
# 0.676183, v' = 0.973430, Id = 1.139542e-4 A. I_eff is their mean, 1.136481e-4 A.
test order-1.1 {the drive strength of a two-term fit, worked by hand} -body {
    format %.6e [::ervolt::flavour_order::drive [::order_test::model -12.0] nmos 0.70]
} -result 1.136481e-04

test order-1.2 {a fit 0.1 higher in ln Id drives exp(0.1) times as strongly} -body {
    format %.6f [expr {[::ervolt::flavour_order::drive [::order_test::model -11.9] pmos 0.70] \
        / [::ervolt::flavour_order::drive [::order_test::model -12.0] pmos 0.70]}]
} -result 1.105171

# (20 uA + (10 + 11) / 2 uA) / 2 = 15.25 uA, for either sign of the p device.
test order-1.3 {the sweep's drive strength takes Id at V/2 between its neighbours} -body {
    set rows {{0.70 0.34 10e-6} {0.70 0.36 11e-6} {0.70 0.70 20e-6} {0.68 0.36 9e-6}}
    set n [dict create polarity nmos flavour R columns {vgs vds id} rows $rows]
    set p [dict create polarity pmos flavour R columns {vgs vds id} \
        rows [lmap row $rows {lmap value $row {expr {-$value}}}]]
    lmap sweep [list $n $p] {format %.4e [::ervolt::flavour_order::sweep_drive $sweep 0.70]}
} -result {1.5250e-05 1.5250e-05}

test order-1.4 {a sweep with no point at Vds = V fails} -body {
    ::ervolt::flavour_order::sweep_drive [dict create polarity nmos flavour L columns {vgs vds id} \
        rows {{0.70 0.34 10e-6} {0.70 0.36 11e-6}}] 0.70
} -returnCodes error -result {ervolt: flavour order: the nmos sweep of L has no points at Vgs 0.70 V enclosing Vds 0.35 V and at Vds 0.70 V}

test order-1.5 {the fit must agree with the sweep within 1 %, just inside passes and just past fails} -body {
    list [catch {::ervolt::flavour_order::check_agreement R nmos 1.0099e-5 1.0e-5}] \
        [catch {::ervolt::flavour_order::check_agreement R nmos 1.0101e-5 1.0e-5} message] $message
} -result {0 1 {ervolt: flavour order: the fitted drive strength of R nmos, 1.01e-05 A, is 1.01 % from its sweep's 1e-05 A (bound 1 %)}}

test order-1.6 {flavours are ranked by falling drive strength, in either order of listing} -body {
    set strengths [::order_test::strengths]
    set reversed [dict create SL [dict get $strengths SL] R [dict get $strengths R] L [dict get $strengths L]]
    list [::ervolt::flavour_order::ranking $strengths nmos] [::ervolt::flavour_order::ranking $reversed pmos]
} -result {{SL L R} {SL L R}}

# Comparison

test order-2.1 {equal shipped values are no finding, a stronger flavour just slower is one} -body {
    set entries {}
    foreach flavour {R L SL} kit {{10.0 20.0} {9.0 19.0} {9.0 19.000001}} own {{10.0 20.0} {9.0 19.0} {8.0 18.0}} {
        foreach column {0 1} {
            lappend entries [::order_test::entry $flavour $column [lindex $kit $column] [lindex $own $column]]
        }
    }
    set result [::ervolt::flavour_order::compare $entries [::order_test::grids] [::order_test::strengths] INVx1]
    set finding [lindex [dict get $result findings] 0]
    list [dict get $result compared] [llength [dict get $result findings]] [dict get $finding strong] \
        [dict get $finding weak] [dict get $finding load] [format %.4f [dict get $finding ratio]] \
        [dict get $finding own_against] [dict get $result own_contradictions]
} -result {6 1 SL L 1.44 1.1667 0 0}

test order-2.2 {Ervolt's own tables that share a contradiction mark it as physical} -body {
    set entries {}
    foreach flavour {R L SL} kit {10.0 11.0 9.0} own {10.0 10.5 9.0} {
        lappend entries [::order_test::entry $flavour 0 $kit $own]
        lappend entries [::order_test::entry $flavour 1 [expr {$kit + 10}] [expr {$own + 10}]]
    }
    set result [::ervolt::flavour_order::compare $entries [::order_test::grids] [::order_test::strengths] INVx1]
    list [llength [dict get $result findings]] [lsort -unique [lmap finding [dict get $result findings] {
        list [dict get $finding strong] [dict get $finding weak] [dict get $finding own_against]}]]
} -result {2 {{L R 1}}}

test order-2.3 {a cell missing from one flavour fails} -body {
    set entries [list [::order_test::entry R 0 10.0 10.0] [::order_test::entry L 0 9.0 9.0]]
    ::ervolt::flavour_order::compare $entries [::order_test::grids] [::order_test::strengths] INVx1
} -returnCodes error -result {ervolt: flavour order: INVx1 A-Y cell_fall at 5.0 ps and 0.72 fF has no SL entry}

test order-2.4 {the cells held in every flavour of the sample} -body {
    ::ervolt::flavour_order::common_cells sample
} -result {INVx1 NAND2xp5 NAND3xp33 XNOR2xp5}

cleanupTests
namespace delete ::order_test

# Fusion against least squares tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::transfer_test {
    variable folder [makeDirectory transfer_runs]

    proc score {id log gm} {
        dict create id [dict create worst $id] log [dict create worst $log] gm [dict create worst $gm]
    }

    proc row {count method meets} {
        dict create count $count method $method eta 1e-3 seconds 1.0 meets $meets id 1.0 log 0.01 gm 1.0
    }
}

test transfer-1.1 {a fit meets the bounds at each bound and misses just past it} -body {
    lmap figures {{5.0 0.02 5.0} {5.0001 0.01 1.0} {1.0 0.0201 1.0} {1.0 0.01 5.0001}} {
        ::ervolt::transfer_study::meets [::transfer_test::score {*}$figures]
    }
} -result {1 0 0 0}

test transfer-1.2 {the least count that meets every bound, in either order of the rows} -body {
    set rows [list [::transfer_test::row 1260 fusion 1] [::transfer_test::row 630 fusion 1] \
        [::transfer_test::row 315 fusion 0] [::transfer_test::row 630 least_squares 0] \
        [::transfer_test::row 1260 least_squares 1]]
    list [::ervolt::transfer_study::least_meeting $rows fusion] [::ervolt::transfer_study::least_meeting [lreverse $rows] fusion] \
        [::ervolt::transfer_study::least_meeting $rows least_squares] \
        [::ervolt::transfer_study::least_meeting [lrange $rows 2 3] least_squares]
} -result {630 630 1260 none}

test transfer-1.3 {the counts are halving shares of the points down to 40, with the fits' share and twice the term count} -body {
    list [::ervolt::transfer_study::study_counts 1404 175] [::ervolt::transfer_study::study_counts 500 146] \
        [lindex [::ervolt::transfer_study::study_counts 1280 175] end] [lindex [::ervolt::transfer_study::study_counts 1250 175] end]
} -result {{1404 1053 702 351 350 176 88 44} {500 375 292 250 125 63} 40 78}

test transfer-1.4 {a missing or garbled study fails} -body {
    set path [file join $::transfer_test::folder garbled.tcl]
    ::ervolt::util::write_file $path "# study\nflavour L polarity nmos terms 152 rows {{count 40 method fusion}}\n"
    list [catch {::ervolt::transfer_study::read [file join $::transfer_test::folder none.tcl]} message] \
        [regsub {^.*/} $message {}] [catch {::ervolt::transfer_study::read $path} message] [regsub {^ervolt: .*/} $message {}]
} -result {1 {none.tcl; make fusion-study writes it} 1 {garbled.tcl: a row has no eta}}

cleanupTests
namespace delete ::transfer_test

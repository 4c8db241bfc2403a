# Pending list tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::pending_test {
    variable cases [file join $::ervolt::root tests cases pending]
    proc accuracy {name} {
        variable cases
        lmap row [::ervolt::pending::accuracy_rows [file join $cases $name]] {lindex $row 0}
    }
}

test pending-1.1 {a list of unbuilt parts holds no accuracy check} {
    ::pending_test::accuracy clean
} {}

test pending-1.2 {an arcs row is an accuracy check} {
    ::pending_test::accuracy arcs
} {ervolt:arcs:INVx1_ASAP7_75t_R/tt0p70/delay/A-Y/rise}

test pending-1.3 {a reference row is an accuracy check} {
    ::pending_test::accuracy reference
} {ervolt:reference}

test pending-1.4 {a spec row is an accuracy check} {
    ::pending_test::accuracy spec
} {ervolt:spec:path_error}

test pending-1.5 {a wildcard check could cover an accuracy check} {
    ::pending_test::accuracy wildcard
} {ervolt:*}

test pending-1.6 {the project's own pending list holds no accuracy check} {
    ::ervolt::pending::accuracy_rows [file join $::ervolt::root signoff pending]
} {}

test pending-1.7 {a per-flavour kit median row is an accuracy check} {
    ::pending_test::accuracy kit_median
} {build:kit-median:SL}

test pending-2.1 {a row with no reason fails} -body {
    ::pending_test::accuracy no_reason
} -returnCodes error -match glob -result {*line 1: a row must hold a key and its reason}

test pending-2.2 {a key with no check fails} -body {
    ::pending_test::accuracy bad_key
} -returnCodes error -match glob -result {*key 'justakey' is not NAME:CHECK*}

test pending-2.3 {a missing list fails} -body {
    ::pending_test::accuracy none
} -returnCodes error -match glob -result {ervolt: cannot read *none}

# Corners with no library

test pending-3.1 {a locked corner with neither a library nor a build:corners row is found} -body {
    set cases $::pending_test::cases
    ::ervolt::pending::unlisted_corners [file join $cases corners_limits.toml] \
        [file join $cases corners_config.toml] [file join $cases corners_listed]
} -result tt0p60

test pending-3.2 {the project's own corners, TT and process, are each given a library or listed} -body {
    ::ervolt::pending::unlisted_corners [::ervolt::pending::signoff_files corner_limits] \
        [::ervolt::pending::signoff_files configurations] [file join $::ervolt::root signoff pending]
} -result {}

test pending-3.5 {a corner is found unlisted in either of two limits files, and a library in either configuration serves} -body {
    set cases $::pending_test::cases
    set limits [list [file join $cases corners_limits.toml] [file join $cases corners_more_limits.toml]]
    list [::ervolt::pending::unlisted_corners $limits [list [file join $cases corners_config.toml]] \
            [file join $cases corners_listed]] \
        [::ervolt::pending::unlisted_corners $limits [list [file join $cases corners_config.toml] \
            [file join $cases corners_more_config.toml]] [file join $cases corners_listed]]
} -result {{tt0p60 ss0p63} tt0p60}

test pending-3.3 {a corner table with no name fails} -body {
    ::ervolt::pending::corners [file join $::pending_test::cases corners_no_name.toml]
} -returnCodes error -match glob -result {*corners_no_name.toml: the \[\[corner\]\] table before line 5 has no name}

test pending-3.4 {corners are read with their library in order} -body {
    ::ervolt::pending::corners [file join $::pending_test::cases corners_config.toml]
} -result {{tt0p70 1}}

cleanupTests

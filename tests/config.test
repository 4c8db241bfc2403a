# Sign-off configuration tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::config_test {
    proc text {name} {
        ::ervolt::util::read_file [file join $::ervolt::root signoff $name]
    }
}

test config-1.2 {the kit table holds the corners of the locked limits, in order} -body {
    set text [::config_test::text ervolt.limits.toml]
    set corners {}
    foreach {whole name vdd temp} [regexp -all -inline \
            {name = "(\w+)"\s+process = "tt"\s+vdd = ([0-9.]+)\s+temp = ([0-9]+)} $text] {
        lappend corners [list $name $vdd $temp]
    }
    set kit [lmap name [::ervolt::kit::corner_names] {
        list $name [::ervolt::kit::corner $name vdd] [::ervolt::kit::corner $name temp]}]
    expr {[llength $corners] == 5 && [string map {.70 .7 .60 .6} $corners] eq [string map {.70 .7 .60 .6} $kit]}
} -result 1

test config-1.3 {the configuration includes the locked limits, the locked device and path limits and the chosen cell set} -body {
    regexp {include = \["signoff/ervolt.limits.toml", "signoff/ervolt.devices.limits.toml", "signoff/ervolt.paths.limits.toml", "signoff/cells-\$set.toml"\]} \
        [::config_test::text ervolt.toml]
} -result 1

cleanupTests

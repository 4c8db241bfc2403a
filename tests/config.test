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

test config-1.3 {the configuration includes the locked limits, the locked path limits and the chosen cell set} -body {
    regexp {include = \["signoff/ervolt.limits.toml", "signoff/ervolt.paths.limits.toml", "signoff/cells-\$set.toml"\]} \
        [::config_test::text ervolt.toml]
} -result 1

test config-1.3b {the device configuration includes the locked device corners and limits, and holds every device bench} -body {
    set text [::config_test::text ervolt-devices.toml]
    list [regexp {include = \["signoff/ervolt.devices.corners.toml", "signoff/ervolt.devices.limits.toml"\]} $text] \
        [regexp -all -line {^command = "bin/ervolt device-bench (R|L|SL)"$} $text] \
        [regexp {no_corners|\[\[corner\]\]|lib =} $text] [regexp {device-bench} [::config_test::text ervolt.toml]]
} -result {1 3 0 0}

# Rebuilt libraries

namespace eval ::config_test {
    # Read make's database for a goal that runs nothing, with the variables given.
    proc database {args} {
        catch {exec make -C $::ervolt::root -p -q {*}$args clean 2>@1} text
        return $text
    }

    proc rule {text target} {
        return [lindex [regexp -inline -line "^[string map {. \\.} $target]: (.*)\$" $text] 1]
    }
}

# Device rules

test config-3.1 {each fit follows its prior, and the scaling report and the device report wait for every fit} -body {
    set text [::config_test::database]
    set fits [lmap process {tt ss ff} {lmap flavour {R L SL} {string cat build/devices/$process/$flavour/fit.tcl}}]
    set fits [concat {*}$fits]
    list [lsearch -all -inline [::config_test::rule $text build/devices/ss/L/fit.tcl] build/devices/*/fit.tcl] \
        [lsearch -all -inline [::config_test::rule $text build/devices/tt/SL/fit.tcl] build/devices/*/fit.tcl] \
        [lsearch -all -inline [::config_test::rule $text build/devices/tt/R/fit.tcl] build/devices/*/fit.tcl] \
        [expr {[lsearch -all -inline [::config_test::rule $text build/reports/scaling-findings.md] build/devices/*/fit.tcl] eq $fits}] \
        [expr {[lsearch -all -inline [::config_test::rule $text build/reports/devices.md] build/devices/*/fit.tcl] eq $fits}]
} -result {build/devices/tt/L/fit.tcl build/devices/tt/R/fit.tcl {} 1 1}

test config-2.1 {the configuration's rebuilt library is the sample's R library at tt0p70} -body {
    ::ervolt::pending::rebuilt [file join $::ervolt::root signoff ervolt.toml]
} -result sample/tt0p70/R

test config-2.2 {a rebuilt library not named by set, corner and flavour fails} -body {
    ::ervolt::pending::rebuilt [file join $::ervolt::root tests cases rebuilt_garbled.toml]
} -returnCodes error -match glob \
    -result {ervolt: *rebuilt_garbled.toml line 9: built library 'build/lib/sample/tt0p70/ervolt_R_tt0p65.lib' is not build/lib/SET/CORNER/ervolt_FLAVOUR_CORNER.lib}

test config-2.3 {make SET=full assembles the sample's R library at tt0p70 from the sample's R fragments} -body {
    set text [::config_test::database SET=full]
    set target build/lib/sample/tt0p70/ervolt_R_tt0p70.lib
    list [::config_test::rule $text $target] [expr {$target in [::config_test::rule $text libs]}]
} -result {{build/cells/tt0p70/R/INVx1.lib build/cells/tt0p70/R/NAND2xp5.lib build/cells/tt0p70/R/NAND3xp33.lib build/cells/tt0p70/R/XNOR2xp5.lib build/cells/tt0p70/R/BUFx8.lib tcl/ervolt/cells/assemble.tcl signoff/pending} 1}

test config-2.4 {a set that lacks a cell of the rebuilt library stops make, naming the cells} -body {
    ::config_test::database SET=full {MEMBERS=R/INVx1 R/NAND2xp5 L/INVx1}
} -match glob -result {*set full lacks the R cells NAND3xp33 XNOR2xp5 BUFx8 of the rebuilt library build/lib/sample/tt0p70/ervolt_R_tt0p70.lib.  Stop.*}

test config-2.5 {a rebuilt library at an interpolated corner stops make} -body {
    ::config_test::database SET=full REBUILT=sample/tt0p675/R
} -match glob -result {*the rebuilt library build/lib/sample/tt0p675/ervolt_R_tt0p675.lib is not at a direct corner (tt0p70 tt0p65 tt0p60).  Stop.*}

cleanupTests

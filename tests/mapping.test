# Design mapping tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::mapping_test {
    variable cases [file join $::ervolt::root tests cases]
    variable design [file join $::ervolt::root designs add4.v]
    variable folder [makeDirectory mapping_runs]
}

test mapping-1.1 {the adder maps onto a small library and is proved equal} -body {
    set cells [::ervolt::mapping::map $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_cells.lib] [file join $::mapping_test::folder good]]
    lsort [dict keys $cells]
} -result {INVT NAND2T XNOR2T}

test mapping-1.2 {a library with no two-input gate cannot map the adder} -body {
    ::ervolt::mapping::map $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_inverter_only.lib] [file join $::mapping_test::folder inverter]
} -returnCodes error -match glob -result {ervolt: yosys failed on *map.ys*}

test mapping-1.3 {a garbled library fails} -body {
    ::ervolt::mapping::map $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_garbled.lib] [file join $::mapping_test::folder garbled]
} -returnCodes error -match glob -result {ervolt: yosys failed on *}

test mapping-1.4 {a missing design fails} -body {
    ::ervolt::mapping::map [file join $::mapping_test::cases no_such_design.v] add4 \
        [file join $::mapping_test::cases mapping_cells.lib] [file join $::mapping_test::folder missing]
} -returnCodes error -match glob -result {ervolt: cannot read *no_such_design.v}

test mapping-1.5 {a proved mapping leaves its stamp, and a failed run in the same folder removes it} -body {
    set folder [file join $::mapping_test::folder stamp]
    ::ervolt::mapping::map $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_cells.lib] $folder
    set before [file exists [file join $folder add4.proved]]
    catch {
        ::ervolt::mapping::map $::mapping_test::design add4 \
            [file join $::mapping_test::cases mapping_inverter_only.lib] $folder
    }
    list $before [file exists [file join $folder add4.proved]]
} -result {1 0}

# map the planted design, then prove its netlist against the true adder
test mapping-2.1 {the proof fails on a netlist that differs from the design in one input state} -body {
    set folder [file join $::mapping_test::folder wrong]
    ::ervolt::mapping::map [file join $::mapping_test::cases add4_wrong.v] add4 \
        [file join $::mapping_test::cases mapping_cells.lib] $folder
    ::ervolt::mapping::prove $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_cells.lib] [file join $folder add4.v] $folder
} -returnCodes error -match glob -result {*proof did fail*}

removeDirectory mapping_runs
cleanupTests

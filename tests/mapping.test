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

test mapping-3.1 {the adder maps onto a library with a full adder, which it holds, and is proved equal} -body {
    set folder [file join $::mapping_test::folder fa]
    set cells [::ervolt::mapping::map_fa $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_fa_cells.lib] $folder FAT]
    list [lsort [dict keys $cells]] [dict get $cells FAT] [file exists [file join $folder add4_fa.proved]]
} -result {{FAT INVT} 4 1}

test mapping-3.2 {a library without the full-adder cell fails the full-adder mapping} -body {
    ::ervolt::mapping::map_fa $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_cells.lib] [file join $::mapping_test::folder fa_none] FAT
} -returnCodes error -match glob -result {ervolt: *mapping_cells.lib has no cell FAT to map the full adders of add4 onto}

test mapping-3.3 {a design with no full adder fails the full-adder mapping} -body {
    ::ervolt::mapping::map_fa [file join $::mapping_test::cases mapping_vote3.v] vote3 \
        [file join $::mapping_test::cases mapping_fa_cells.lib] [file join $::mapping_test::folder fa_vote] FAT
} -returnCodes error -match glob -result {ervolt: Yosys found no full adder in vote3 to map onto FAT *}

test mapping-3.4 {a garbled library with a full-adder cell fails} -body {
    ::ervolt::mapping::map_fa $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_fa_garbled.lib] [file join $::mapping_test::folder fa_garbled] FAT
} -returnCodes error -match glob -result {ervolt: yosys failed on *map_fa.ys*}

test mapping-3.5 {a missing design fails the full-adder mapping} -body {
    ::ervolt::mapping::map_fa [file join $::mapping_test::cases no_such_design.v] add4 \
        [file join $::mapping_test::cases mapping_fa_cells.lib] [file join $::mapping_test::folder fa_missing] FAT
} -returnCodes error -match glob -result {ervolt: cannot read *no_such_design.v}

# plant a techmap that leaves the sum inverted, then expect the proof to catch it
test mapping-3.6 {the proof fails on a full-adder mapping whose sum is inverted} -setup {
    set kept $::ervolt::mapping::fa_map
    set ::ervolt::mapping::fa_map [file join $::mapping_test::cases fa_map_sum_inverted.v]
} -body {
    ::ervolt::mapping::map_fa $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_fa_cells.lib] [file join $::mapping_test::folder fa_wrong] FAT
} -cleanup {
    set ::ervolt::mapping::fa_map $kept
} -returnCodes error -match glob -result {*prove_fa.ys*proof did fail*}

test mapping-3.7 {a failed full-adder mapping removes its own stamp and leaves the ABC one} -body {
    set folder [file join $::mapping_test::folder fa_stamp]
    ::ervolt::mapping::map $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_fa_cells.lib] $folder
    ::ervolt::mapping::map_fa $::mapping_test::design add4 \
        [file join $::mapping_test::cases mapping_fa_cells.lib] $folder FAT
    set before [file exists [file join $folder add4_fa.proved]]
    catch {
        ::ervolt::mapping::map_fa $::mapping_test::design add4 \
            [file join $::mapping_test::cases mapping_cells.lib] $folder FAT
    }
    list $before [file exists [file join $folder add4_fa.proved]] [file exists [file join $folder add4.proved]]
} -result {1 0 1}

removeDirectory mapping_runs
cleanupTests

# Kit table tests

package require tcltest 2.5
namespace import ::tcltest::*

test kit-1.1 {SL cell name carries the SL suffix} {
    ::ervolt::kit::cell_name NAND3xp33 SL
} NAND3xp33_ASAP7_75t_SL

test kit-1.2 {unknown flavour fails} -body {
    ::ervolt::kit::flavour nokit
} -returnCodes error -match glob -result {*unknown flavour 'nokit'*}

test kit-1.3 {each flavour finds one shipped Liberty for INVx1} {
    lmap flavour {R L SL} {file tail [::ervolt::kit::liberty_file INVx1 $flavour]}
} {asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz}

# Processes and device corners

namespace eval ::kit_test {
    variable folder [makeDirectory kit_corners]

    # Write a device corners file of the locked file's form, changed by a string map.
    proc corners {name mapping} {
        variable folder
        set path [file join $folder $name.toml]
        set text [::ervolt::util::read_file [file join $::ervolt::root signoff ervolt.devices.corners.toml]]
        ::ervolt::util::write_file $path [string map $mapping $text]
        return $path
    }
}

test kit-2.1 {each process names its own cards} -body {
    lmap process {tt ss ff} {file tail [::ervolt::kit::model_file $process]}
} -result {7nm_TT.pm 7nm_SS.pm 7nm_FF.pm}

test kit-2.2 {an unknown process has no cards} -body {
    ::ervolt::kit::model_file sf
} -returnCodes error -result {ervolt: unknown process 'sf' (known: tt, ss, ff)}

test kit-2.3 {the locked device corners give each process its kit temperature} -body {
    list [::ervolt::kit::device_corners] [lmap process {tt ss ff} {::ervolt::kit::process_temp $process}]
} -result {{tt25 {process tt vdd 0.70 temp 25} ss100 {process ss vdd 0.70 temp 100} ff0 {process ff vdd 0.70 temp 0}} {25 100 0}}

test kit-2.4 {device corners of another kit, of an unknown process, of a process twice or with no temperature fail} -body {
    set results {}
    foreach {name mapping} {
        nokit {{kit = "asap7"} {kit = "nokit"}}
        unknown {{process = "ss"} {process = "sf"}}
        twice {{process = "ff"} {process = "ss"}}
        notemp {{temp = 100} {}}
        garbled {{temp = 0} {temp = cold}}
    } {
        catch {::ervolt::kit::device_corners [::kit_test::corners $name $mapping]} message
        lappend results [regsub {^ervolt: \S+/} $message {}]
    }
    join $results \n
} -result {nokit.toml holds the device corners of kit 'nokit', and the kit table is asap7's
unknown.toml, the corner at line 12: unknown process 'sf' (known: tt, ss, ff)
twice.toml gives process ss two device corners
notemp.toml, the corner at line 12 has no temp
garbled.toml, the corner at line 18: temp 'cold' is not a number}

test kit-2.5 {a process with no device corner has no temperature} -body {
    ::ervolt::kit::process_temp ff [::kit_test::corners noff {{process = "ff"} {process = "tt"}}]
} -returnCodes error -match glob -result {ervolt: *noff.toml gives process tt two device corners}

cleanupTests

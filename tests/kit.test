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

cleanupTests

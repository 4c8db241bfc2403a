# LEF cell area tests

package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join $::ervolt::root tests cases]

# Read a macro's SIZE line with a plain pattern match
proc size_line {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "\nMACRO $name\n.*?\n  SIZE (\\S+) BY (\\S+) ;" $text -> width height]} {
        error "no SIZE line for $name in $path"
    }
    return [list $width $height]
}

test lef-1.1 {INVx1 R area} -body {
    ::ervolt::lef::cell_area [::ervolt::kit::lef_file R] INVx1_ASAP7_75t_R
} -result 0.04374

test lef-1.2 {NAND3xp33 R area matches its SIZE line and the shipped Liberty} -body {
    set lef [::ervolt::kit::lef_file R]
    set area [::ervolt::lef::cell_area $lef NAND3xp33_ASAP7_75t_R]
    lassign [size_line $lef NAND3xp33_ASAP7_75t_R] width height
    set liberty [dict get [::ervolt::liberty::cell \
        [::ervolt::kit::liberty_file NAND3xp33 R] NAND3xp33_ASAP7_75t_R] area]
    puts "    SIZE $width BY $height, LEF area $area, Liberty area $liberty"
    list $area [expr {abs($area - $width * $height) < 1e-9}] [expr {abs($area - $liberty) < 1e-9}]
} -result {0.0729 1 1}

test lef-1.3 {a SIZE line followed by a comment is read} -body {
    ::ervolt::lef::cell_area [file join $cases lef_small.lef] CASEx1
} -result 0.05832

test lef-1.4 {a missing macro fails naming the macro and file} -body {
    ::ervolt::lef::cell_area [::ervolt::kit::lef_file R] NOCELLx1_ASAP7_75t_R
} -returnCodes error -match glob -result {ervolt: macro NOCELLx1_ASAP7_75t_R is not in LEF file */asap7sc7p5t_28_R_1x_220121a.lef}

test lef-1.5 {a macro without SIZE fails} -body {
    ::ervolt::lef::cell_area [file join $cases lef_small.lef] CASEnosize
} -returnCodes error -match glob -result {ervolt: */lef_small.lef: macro CASEnosize has no SIZE}

test lef-1.6 {a garbled SIZE line fails with its line number} -body {
    ::ervolt::lef::cell_area [file join $cases lef_garbled_size.lef] CASEx1
} -returnCodes error -match glob -result {ervolt: */lef_garbled_size.lef line 6: SIZE of CASEx1 is not 'SIZE width BY height ;': SIZE 0.216 BY ;}

test lef-1.7 {a macro without its END line fails} -body {
    ::ervolt::lef::cell_area [file join $cases lef_no_end.lef] CASEx1
} -returnCodes error -match glob -result {ervolt: */lef_no_end.lef line 8: macro CASEx1 opened at line 4 has no END before the next MACRO}

test lef-1.8 {an unreadable file fails naming the file} -body {
    ::ervolt::lef::cell_area [file join $cases lef_absent.lef] CASEx1
} -returnCodes error -match glob -result {ervolt: cannot read LEF file */lef_absent.lef: *}

test lef-1.9 {LEF and shipped Liberty areas agree for every cell and flavour} -body {
    set differences {}
    foreach cell [::ervolt::kit::cell_names] {
        foreach flavour {R L SL} {
            set name [::ervolt::kit::cell_name $cell $flavour]
            set area [::ervolt::lef::cell_area [::ervolt::kit::lef_file $flavour] $name]
            set liberty [dict get [::ervolt::liberty::cell \
                [::ervolt::kit::liberty_file $cell $flavour] $name] area]
            puts "    $name LEF $area Liberty $liberty"
            if {abs($area - $liberty) > 1e-9} {
                lappend differences "$name $area $liberty"
            }
        }
    }
    set differences
} -result {}

cleanupTests

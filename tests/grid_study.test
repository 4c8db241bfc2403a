# Grid and grid study tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::grid_test {
    variable cases [file join $::ervolt::root tests cases grid]
    # a 4 by 3 table whose entries all differ, in ps
    variable table {index_1 {5 10 20 40} index_2 {0.72 1.44 2.88}
        values {{10 12 17} {11 13.5 19} {13 16 22.5} {17 21 29}}}

    # a bilinear surface in ps, which bilinear interpolation reproduces exactly
    proc surface {slew load} {
        return [expr {10 + 0.5 * $slew + 3 * $load + 0.1 * $slew * $load}]
    }

    # Point results of one side state, in seconds, from the surface; each
    # pair in changes moves the delay of the rising output at one point.
    proc results {slews loads {changes {}}} {
        set results {}
        foreach slew $slews i [lsearch -all $slews *] {
            foreach load $loads j [lsearch -all $loads *] {
                set value [surface $slew $load]
                set delay $value
                if {[dict exists $changes p${i}_$j]} {
                    set delay [expr {$delay + [dict get $changes p${i}_$j]}]
                }
                foreach direction {rise fall} {
                    dict set results p${i}_$j $direction [dict create \
                        delay [expr {($direction eq "rise" ? $delay : $value) * 1e-12}] \
                        transition [expr {$value * 1e-12}] supply_energy 0.0]
                }
            }
        }
        return $results
    }

    # An INV plan of one arc with its grid and centre results written in a
    # scratch folder; the centre at p0_0 reads 1.5 ps low.
    proc plan {} {
        set folder [file join [::tcltest::temporaryDirectory] grid_inv]
        file mkdir $folder
        set slews {5 10 20}
        set loads {1 2 4}
        set plan [dict create cell INV_ASAP7_75t_R short INV flavour R corner tt0p70 folder $folder \
            arcs [list [dict create input A output Y states {{side {} sense negative_unate when {}}} \
                senses negative_unate slews $slews loads $loads round 0 specs {A_Y.s0 {}}]]]
        ::ervolt::util::write_file [file join $folder A_Y.s0.tcl] [dict create key A_Y.s0 \
            results [results $slews $loads] points 9 transients 18 round 0 started 100 seconds 4.0]
        set centre_slews [::ervolt::jobs::midpoints $slews]
        set centre_loads [::ervolt::jobs::midpoints $loads]
        ::ervolt::util::write_file [file join $folder A_Y.s0.centres.tcl] [dict create key A_Y.s0 \
            slews $centre_slews loads $centre_loads \
            results [results $centre_slews $centre_loads {p0_0 -1.5}] points 4 transients 8 \
            round 0 started 104 seconds 2.5]
        return $plan
    }

    proc report {name} {
        variable cases
        return [::ervolt::report::load [file join $cases $name]]
    }
}

# Interpolation, by OpenSTA's formula

test grid-1.1 {at the centre of a cell, interpolation is the mean of its four corners} -body {
    format %.4f [::ervolt::grid_study::interpolate $::grid_test::table 7.5 1.08]
} -result 11.6250

test grid-1.2 {off the grid in both axes, in the last interval of each, by hand} -body {
    # dx = (31 - 20) / 20 = 0.55, dy = (2.1 - 1.44) / 1.44 = 0.458333
    # 0.45 * 0.541667 * 16 + 0.55 * 0.541667 * 21 + 0.55 * 0.458333 * 29 + 0.45 * 0.458333 * 22.5
    format %.4f [::ervolt::grid_study::interpolate $::grid_test::table 31 2.1]
} -result 22.1073

test grid-1.3 {off the grid in the slew only, and in the load only, in inner intervals} -body {
    list [format %.4f [::ervolt::grid_study::interpolate $::grid_test::table 15 1.44]] \
        [format %.4f [::ervolt::grid_study::interpolate $::grid_test::table 10 2.16]]
} -result {14.7500 16.2500}

test grid-1.4 {on a grid point, the entry itself} -body {
    ::ervolt::grid_study::interpolate $::grid_test::table 40 2.88
} -result 29.0

test grid-1.5 {beyond the index, OpenSTA's extrapolation from the end interval} -body {
    # dx = (50 - 20) / 20 = 1.5 at the largest load: 22.5 + 1.5 * 6.5
    format %.4f [::ervolt::grid_study::interpolate $::grid_test::table 50 2.88]
} -result 32.2500

test grid-1.6 {a row shorter than the load index fails} -body {
    ::ervolt::grid_study::interpolate {index_1 {1 2} index_2 {1 2} values {{1 2} {3}}} 1.5 1.5
} -returnCodes error -result {ervolt: a table of 2 loads has a row of 1 values}

test grid-1.7 {OpenSTA's report_dcalc reads the same written tables, rise and fall, within 0.01 ps} -body {
    set folder [file join [temporaryDirectory] grid_lookup]
    file mkdir $folder
    set rise $::grid_test::table
    set fall [dict replace $::grid_test::table values {{8 9 14} {9.5 11 16} {12 14 20} {15 19 26}}]
    set tables [dict create cell_rise $rise rise_transition $rise cell_fall $fall fall_transition $fall]
    set header [::ervolt::util::read_file [file join $::grid_test::cases lookup_header.lib]]
    set text $header[::ervolt::writer::timing_group A negative_unate "" $tables \
        {delay_template delay_template_3x3 time 1}]\n
    append text "    \}\n  \}\n\}\n"
    ::ervolt::util::write_file [file join $folder lookup.lib] $text
    ::ervolt::util::write_file [file join $folder run.tcl] [join [list \
        "read_liberty [file join $folder lookup.lib]" \
        "read_verilog [file join $::grid_test::cases lookup_one.v]" \
        "link_design lookup_one" \
        "set_input_transition 31 \[get_ports a\]" \
        "set_load 2.1 \[get_ports y\]" \
        "report_dcalc -from u1/A -to u1/Y -digits 4"] \n]\n
    set output [exec sta -no_splash -no_init -exit [file join $folder run.tcl] 2>@1]
    if {[regexp -nocase {warning|error} $output]} {
        error "OpenSTA printed: $output"
    }
    # report_dcalc prints the rising input (falling output) first
    set delays [regexp -all -inline -line {^Delay = (\S+)$} $output]
    if {[llength $delays] != 4} {
        error "report_dcalc gave no two delays: $output"
    }
    lassign [list [lindex $delays 1] [lindex $delays 3]] sta_fall sta_rise
    set own_fall [::ervolt::grid_study::interpolate $fall 31 2.1]
    set own_rise [::ervolt::grid_study::interpolate $rise 31 2.1]
    list [expr {abs($sta_rise - $own_rise) < 0.01}] [expr {abs($sta_fall - $own_fall) < 0.01}] \
        [format %.2f $own_rise] [format %.2f $own_fall]
} -result {1 1 22.11 19.75}

# A centre's error and the trigger

test grid-2.1 {a centre just inside 80 % of the bound does not miss} -body {
    # direct 100 ps: bound 5 ps, trigger 4 ps; interpolation 3.99 ps high, no offset
    set error [::ervolt::grid_study::centre_error 103.99 100 0]
    list [format %.4f [dict get $error share]] [::ervolt::grid_study::misses [dict get $error share]]
} -result {0.7980 0}

test grid-2.2 {a centre just past 80 % of the bound misses} -body {
    set error [::ervolt::grid_study::centre_error 104.01 100 0]
    list [format %.4f [dict get $error share]] [::ervolt::grid_study::misses [dict get $error share]]
} -result {0.8020 1}

test grid-2.3 {below 40 ps the trigger is 1.6 ps: 1.59 ps passes and 1.61 ps misses} -body {
    lmap interpolated {11.59 11.61} {
        ::ervolt::grid_study::misses [dict get [::ervolt::grid_study::centre_error $interpolated 10 0] share]
    }
} -result {0 1}

test grid-2.4 {an offset adds to an interpolation error of the same sign} -body {
    # 2 ps low by interpolation and 2.5 % low on the grid: -4.5 ps at 100 ps
    dict get [::ervolt::grid_study::centre_error 98 100 -2.5] picoseconds
} -result -4.5

test grid-2.5 {an offset and an interpolation error of opposite signs, in both orders} -body {
    list [format %.2f [dict get [::ervolt::grid_study::centre_error 103 100 -2] picoseconds]] \
        [format %.2f [dict get [::ervolt::grid_study::centre_error 97 100 2] picoseconds]]
} -result {1.00 -1.00}

test grid-2.6 {the offset is taken on the magnitude of a negative delay} -body {
    format %.2f [dict get [::ervolt::grid_study::centre_error -10 -10 10] picoseconds]
} -result 1.00

test grid-2.7 {a garbled value fails} -body {
    ::ervolt::grid_study::centre_error 10 nan 0
} -returnCodes error -result {ervolt: centre direct 'nan' is not a finite number}

# On-grid offsets from the sign-off report

test grid-3.1 {each table's on-grid item gives its offset; items between points, at bends or at another corner are not read} -body {
    set offsets [::ervolt::grid_study::offsets [::grid_test::report report.json] INV_ASAP7_75t_R tt0p70]
    lmap {name offset} $offsets {list $name [format %.1f $offset]}
} -result {{INV_ASAP7_75t_R/tt0p70/delay/A-Y/rise 2.0} {INV_ASAP7_75t_R/tt0p70/delay/A-Y/fall -5.0}\
    {INV_ASAP7_75t_R/tt0p70/slew/A-Y/rise 0.0} {INV_ASAP7_75t_R/tt0p70/slew/A-Y/fall 0.0}}

test grid-3.2 {a missing report fails} -body {
    ::grid_test::report no_such_report.json
} -returnCodes error -match glob -result {ervolt: cannot read *no_such_report.json}

test grid-3.3 {a garbled report fails} -body {
    ::grid_test::report report_garbled.json
} -returnCodes error -match glob -result {ervolt: *report_garbled.json is not readable JSON*}

test grid-3.4 {an on-grid item with no table value fails} -body {
    ::ervolt::grid_study::offsets [::grid_test::report report_no_table.json] INV_ASAP7_75t_R tt0p70
} -returnCodes error -result {ervolt: arcs item INV_ASAP7_75t_R/tt0p70/delay/A-Y/rise has no table_ps or ngspice_ps}

test grid-3.5 {a table with no item in the report fails} -body {
    ::ervolt::grid_study::check_arc [::grid_test::plan] [lindex [dict get [::grid_test::plan] arcs] 0] \
        [dict remove [::ervolt::grid_study::offsets [::grid_test::report report.json] INV_ASAP7_75t_R tt0p70] \
            INV_ASAP7_75t_R/tt0p70/slew/A-Y/fall]
} -returnCodes error -match glob -result {ervolt: the sign-off report has no item INV_ASAP7_75t_R/tt0p70/slew/A-Y/fall,*}

test grid-3.6 {group names follow signoff's items: a when state, a default of each sense, a lone state} -body {
    set arc {input A output Y states {{} {}} senses {positive_unate negative_unate}}
    list [::ervolt::grid_study::group_name $arc {when {(B * !CI)} sense positive_unate}] \
        [::ervolt::grid_study::group_name $arc {when B sense positive_unate}] \
        [::ervolt::grid_study::group_name $arc {when {} sense positive_unate}] \
        [::ervolt::grid_study::group_name $arc {when {} sense negative_unate}] \
        [::ervolt::grid_study::group_name {input A output Y states {{}} senses negative_unate} \
            {when {} sense negative_unate}] \
        [::ervolt::grid_study::group_name {input A1 output Y states {{} {}} senses negative_unate} \
            {when {} sense negative_unate}]
} -result {A-Y@(B&!CI) A-Y@B A-Y~pos A-Y~neg A-Y A1-Y}

# The check of one arc

test grid-4.1 {a centre 1.5 ps low with a 2 % offset misses; a 5 % offset alone at the largest centre does not} -body {
    set plan [::grid_test::plan]
    set records [::ervolt::grid_study::check_arc $plan [lindex [dict get $plan arcs] 0] \
        [::ervolt::grid_study::offsets [::grid_test::report report.json] INV_ASAP7_75t_R tt0p70]]
    # the transition tables interpolate exactly, so their worst centre is rounding
    lmap record $records {
        set worst [dict get $record worst]
        set share [dict get $worst share]
        list [dict get $record table] [dict get $record centres] [format %.3f $share] \
            {*}[expr {$share > 0.01 ? [list [dict get $worst slew] [dict get $worst load]] : {}}] \
            [llength [dict get $record misses]]
    }
} -result {{cell_rise 4 0.929 7.5 1.5 1} {rise_transition 4 0.000 0}\
    {cell_fall 4 0.775 15.0 3.0 0} {fall_transition 4 0.000 0}}

test grid-4.2 {the worst centre of a check is the greatest share, in either order} -body {
    set low {table a worst {share 0.3}}
    set high {table b worst {share 0.6}}
    list [dict get [lindex [::ervolt::grid_study::worst_of [list records [list $low $high]]] 0] table] \
        [dict get [lindex [::ervolt::grid_study::worst_of [list records [list $high $low]]] 0] table]
} -result {b b}

test grid-4.3 {a centres file run on another index fails} -body {
    set plan [::grid_test::plan]
    set arc [lindex [dict get $plan arcs] 0]
    dict set arc loads {1 2 8}
    ::ervolt::grid_study::check_arc $plan $arc \
        [::ervolt::grid_study::offsets [::grid_test::report report.json] INV_ASAP7_75t_R tt0p70]
} -returnCodes error -match glob -result {ervolt: *A_Y.s0.centres.tcl was run at loads 1.5 3.0, not 1.5 5.0 (run the grid study again)}

# Refinement

namespace eval ::grid_test {
    variable grids {{A -> Y} {output Y input A slews {5 10 20} loads {1 2 4} round 0 added {}}}
    proc check {corner slew load} {
        return [dict create corner $corner records [list [dict create arc A_Y group A-Y table cell_rise \
            misses [list [dict create slew $slew load $load share 0.9]]]]]
    }
}

test grid-5.1 {a missed centre adds its slew and load midpoints; the union over the supplies, one round} -body {
    lassign [::ervolt::grid_study::refine $::grid_test::grids \
        [list [::grid_test::check tt0p70 7.5 1.5] [::grid_test::check tt0p60 15.0 1.5]]] grids unresolved
    list [dict get $grids {A -> Y}] $unresolved
} -result {{output Y input A slews {5 7.5 10 15.0 20} loads {1 1.5 2 4} round 1 added {{round 1 slews {7.5 15.0} loads 1.5}}} {}}

test grid-5.2 {no miss leaves the index as it is} -body {
    lindex [::ervolt::grid_study::refine $::grid_test::grids \
        [list [dict create corner tt0p70 records [list {arc A_Y misses {}}]]]] 0
} -result $::grid_test::grids

test grid-5.3 {a miss after the last round adds nothing and is unresolved} -body {
    set grids [dict set ::grid_test::grids {A -> Y} round 2]
    lassign [::ervolt::grid_study::refine $grids [list [::grid_test::check tt0p65 7.5 1.5]]] refined unresolved
    list [expr {$refined eq $grids}] $unresolved
} -result {1 {{{A -> Y} 7.5 1.5 tt0p65 A-Y cell_rise 0.9}}}

test grid-5.4 {an unresolved arc is listed under its own key} -body {
    ::ervolt::grid_study::pending_key FAx1_ASAP7_75t_R tt0p60 {CI -> SN}
} -result {build:grid:FAx1_ASAP7_75t_R/tt0p60/CI-SN}

test grid-5.5 {a check made on another index than the grids file holds fails} -body {
    set path [::ervolt::grid_study::check_file tt0p70 R GRIDTEST]
    ::ervolt::util::write_file $path [dict create cell GRIDTEST flavour R corner tt0p70 \
        arcs {A_Y {slews {5 10 20} loads {1 2 4} round 0}} records {} costs {}]
    ::ervolt::grid_study::read_check tt0p70 R GRIDTEST \
        [dict set ::grid_test::grids {A -> Y} slews {5 7.5 10 20}]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {ervolt: *GRIDTEST.tcl was made on another index of A -> Y than *GRIDTEST-R.tcl holds (run: make grid-study-tt0p70)}

# Grids files

test grid-6.1 {an index must rise} -body {
    ::ervolt::grids::check_index {5 10 10 20} slews
} -returnCodes error -result {ervolt: slews '5 10 10 20' does not rise (10 then 10)}

test grid-6.2 {an index must hold numbers} -body {
    ::ervolt::grids::check_index {5 ten} slews
} -returnCodes error -result {ervolt: slews '5 ten' holds 'ten', which is not a number}

test grid-6.3 {an index that lacks a shipped value fails} -body {
    ::ervolt::grids::index_of $::grid_test::grids INV R Y A {index_1 {5 10 20 40} index_2 {1 2 4}}
} -returnCodes error -match glob -result {ervolt: *INV-R.tcl: A -> Y slews lack the shipped value 40}

test grid-6.4 {an index outside the shipped range fails} -body {
    ::ervolt::grids::index_of $::grid_test::grids INV R Y A {index_1 {5 10 20} index_2 {2 4}}
} -returnCodes error -match glob -result {ervolt: *INV-R.tcl: A -> Y loads run outside the shipped range 2 to 4}

test grid-6.5 {every cell of the full set has a grids file that reads; the plan checks it against the shipped index} -body {
    lmap member [::ervolt::kit::set_members full] {
        lassign $member cell flavour
        expr {[dict size [::ervolt::grids::read $cell $flavour]] > 0}
    }
} -result [lrepeat 24 1]

test grid-6.6 {a grids file of another cell fails} -body {
    set path [::ervolt::grids::path INVx1 R]
    set text [::ervolt::util::read_file $path]
    set copy [file join [temporaryDirectory] grids_copy]
    file mkdir $copy
    ::ervolt::util::write_file [file join $copy INVx1-R.tcl] [string map {"cell INVx1" "cell NAND2xp5"} $text]
    ::ervolt::grids::read INVx1 R [file join $copy INVx1-R.tcl]
} -returnCodes error -match glob -result {ervolt: *INVx1-R.tcl holds NAND2xp5 R, not INVx1 R}

test grid-6.7 {a garbled grids file fails} -body {
    set path [file join [temporaryDirectory] garbled_grids.tcl]
    ::ervolt::util::write_file $path "# a comment\ncell INVx1 flavour R arcs \{\n"
    ::ervolt::grids::read INVx1 R $path
} -returnCodes error -match glob -result {ervolt: *garbled_grids.tcl is not a grids file}

foreach name {grid_inv garbled_grids.tcl grids_copy grid_lookup} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests

# Liberty writer and assembly tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::writer_test {
    variable folder [makeDirectory writer_runs]
    variable cases [file join $::ervolt::root tests cases]

    # A characterised inverter with tables whose entries all differ.
    proc inverter {} {
        set slews {5 10}
        set loads {1 2}
        set tables {}
        foreach {name base} {cell_rise 10 cell_fall 20 rise_transition 30 fall_transition 40} {
            dict set tables $name [dict create index_1 $slews index_2 $loads \
                values [list [list ${base}e-12 [expr {$base + 1}]e-12] [list [expr {$base + 2}]e-12 [expr {$base + 3}]e-12]]]
        }
        dict set tables rise_internal [dict create index_1 $slews index_2 $loads values {{1e-16 2e-16} {3e-16 4e-16}}]
        dict set tables fall_internal [dict create index_1 $slews index_2 $loads values {{5e-16 6e-16} {7e-16 8e-16}}]
        set state [dict create side {} sense negative_unate when "" power_when "" tables $tables]
        set timing [dict filter $tables key cell_* *_transition]
        return [dict create cell INVT_ASAP7_75t_R area 0.04374 \
            units {time 1e-12 capacitance 1e-15 leakage 1e-12 voltage 1 energy 1e-15
                   delay_template delay_template_2x2 power_template power_template_2x2} \
            pins {A {direction input rise_capacitance 6e-16 fall_capacitance 5e-16 max_transition 10}
                  Y {direction output function "!A" max_capacitance 2}} \
            leakage {{inputs {A 0} power 3e-11 when "!A"} {inputs {A 1} power 5e-11 when "A"}} \
            arcs [list [dict create output Y input A states [list $state] \
                groups [list [dict create sense negative_unate when "" tables $timing]]]]]
    }

    proc templates {} {
        return [list \
            lu_table_template delay_template_2x2 {variable_1 input_net_transition
                variable_2 total_output_net_capacitance index_1 {5 10} index_2 {1 2}} \
            power_lut_template power_template_2x2 {variable_1 input_transition_time
                variable_2 total_output_net_capacitance index_1 {5 10} index_2 {1 2}}]
    }

    proc library_text {} {
        set header [::ervolt::liberty::header [file join [::ervolt::kit::liberty_file INVx1 R]]]
        return "[::ervolt::assemble::header writer_test $header 0.65 25 [templates]]\n[::ervolt::writer::cell [inverter]]\n\}\n"
    }
}

test writer-1.1 {Liberty unit strings give their scale} {
    lmap unit {1ps 1pW {1 ff} 1kohm 1V 1mA 10ps} {::ervolt::writer::unit_scale $unit}
} {1e-12 1e-12 1e-15 1000.0 1 0.001 1e-11}

test writer-1.2 {a garbled unit fails} -body {
    ::ervolt::writer::unit_scale "1 parsec"
} -returnCodes error -result {ervolt: cannot read the Liberty unit '1 parsec'}

test writer-1.3 {a unit with no number fails} -body {
    ::ervolt::writer::unit_scale ps
} -returnCodes error -match glob -result {ervolt: cannot read the Liberty unit*}

test writer-1.4 {numbers print with six digits and no negative zero} {
    lmap value {1.23456789 -0.0 1e-7 320} {::ervolt::writer::number $value}
} {1.23457 0 1e-07 320}

test writer-2.1 {values are written in library units, rows by slew} -body {
    set text [::ervolt::writer::cell [::writer_test::inverter]]
    regexp {cell_rise \(delay_template_2x2\) \{[^\}]*values \( \\\s*"([^"]*)", \\\s*"([^"]*)"} $text -> first second
    list $first $second
} -result {{10, 11} {12, 13}}

test writer-2.2 {capacitance is the larger of rise and fall, in fF; leakage in pW} -body {
    set text [::ervolt::writer::cell [::writer_test::inverter]]
    list [regexp {capacitance : 0.6;} $text] [regexp {rise_capacitance : 0.6;} $text] \
        [regexp {fall_capacitance : 0.5;} $text] [regexp {cell_leakage_power : 40;} $text]
} -result {1 1 1 1}

test writer-2.3 {the written library loads in OpenSTA with every value in place} -body {
    set path [file join $::writer_test::folder writer_test.lib]
    set channel [open $path w]
    puts -nonewline $channel [::writer_test::library_text]
    close $channel
    read_liberty $path
    set cell [get_lib_cells writer_test/INVT_ASAP7_75t_R]
    list [get_property $cell area] [get_full_name $cell]
} -result {0.043740 writer_test/INVT_ASAP7_75t_R}

test writer-2.4 {the header changes only the supply} -body {
    set text [::writer_test::library_text]
    list [regexp {voltage_map \(VDD, 0.65\);} $text] [regexp {nom_voltage : 0.65;} $text] \
        [regexp {operating_conditions \(PVT_0P65V_25C\)} $text] [regexp {vih : 0.65;} $text] \
        [regexp {time_unit : "1ps";} $text] [regexp {slew_upper_threshold_pct_rise : 90;} $text] \
        [regexp {normalized_driver_waveform} $text]
} -result {1 1 1 1 1 1 0}

test writer-3.1 {the internal energy of a rising output is the supply energy less its load's energy and leakage} {
    # 1 fJ from the supply, 0.7 fC drawn into the load at 0.7 V is 0.49 fJ, 50 nW over 200 ps is 0.01 fJ
    format %.4g [::ervolt::characterise::internal_energy 1e-15 0.7e-15 0.7 50e-9 200e-12]
} 5e-16

test writer-3.2 {the internal energy of an edge that charges nothing keeps the load's energy} {
    format %.4g [::ervolt::characterise::internal_energy 1e-15 0 0.7 50e-9 200e-12]
} 9.9e-16

namespace eval ::writer_test {
    variable fax1 {
        CON {(!A * !B) + (!A * !CI) + (!B * !CI)}
        SN {(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)}
    }
}

test writer-3.6 {FAx1 B rising with A high and CI low drops CON and raises SN} {
    ::ervolt::fragment::rising_outputs $::writer_test::fax1 {A 1 CI 0} B 1
} SN

test writer-3.7 {FAx1 B falling with A high and CI low raises CON} {
    ::ervolt::fragment::rising_outputs $::writer_test::fax1 {A 1 CI 0} B 0
} CON

test writer-3.8 {FAx1 CI rising with A and B high drops SN and raises nothing} {
    ::ervolt::fragment::rising_outputs $::writer_test::fax1 {A 1 B 1} CI 1
} {}

test writer-3.9 {FAx1 A falling with B low and CI high raises CON and drops SN} {
    ::ervolt::fragment::rising_outputs $::writer_test::fax1 {B 0 CI 1} A 0
} CON

test writer-3.10 {an inverter's output rises only on the falling input} {
    list [::ervolt::fragment::rising_outputs {Y !A} {} A 1] \
        [::ervolt::fragment::rising_outputs {Y !A} {} A 0]
} {{} Y}

test writer-3.11 {two rising outputs take both their load charges from the supply energy} {
    # 2 fJ from the supply, 2 x 0.7 fC at 0.7 V is 0.98 fJ, no leakage
    set point {load_charges {con 0.7e-15 sn 0.7e-15}}
    set charge [::ervolt::fragment::rising_charge $point {CON SN} 1e-15 0.7 here]
    format %.4g [::ervolt::characterise::internal_energy 2e-15 $charge 0.7 0 200e-12]
} 1.02e-15

# The measured charge of a rising output must lie within 5 % of its load times the supply.
test writer-3.12 {a rising output's charge just inside 5 % of C V passes, in either direction} {
    lmap charge {0.7349e-15 0.6651e-15} {
        format %.5g [::ervolt::fragment::rising_charge [list load_charges [list y $charge]] Y 1e-15 0.7 here]
    }
} {7.349e-16 6.651e-16}

test writer-3.13 {a rising output's charge just past 5 % of C V fails, in either direction} -body {
    lmap charge {0.7351e-15 0.6649e-15} {
        catch {::ervolt::fragment::rising_charge [list load_charges [list y $charge]] Y 1e-15 0.7 here} message
        set message
    }
} -result {{ervolt: here: rising output Y drew 7.351e-16 C into its load, not 7e-16 C}\
    {ervolt: here: rising output Y drew 6.649e-16 C into its load, not 7e-16 C}}

test writer-3.14 {a falling output's charge is not taken, and a charge of the wrong sign fails} -body {
    set point {load_charges {y -0.7e-15 con 0.7e-15}}
    list [::ervolt::fragment::rising_charge $point {} 1e-15 0.7 here] \
        [catch {::ervolt::fragment::rising_charge $point Y 1e-15 0.7 here}]
} -result {0.0 1}

test writer-3.15 {a rising output with no measured charge fails, and so does a garbled charge} -body {
    list [catch {::ervolt::fragment::rising_charge {load_charges {con 0.7e-15}} Y 1e-15 0.7 here} one] $one \
        [catch {::ervolt::fragment::rising_charge {load_charges {y 0.7e-15x}} Y 1e-15 0.7 here}]
} -result {1 {ervolt: here: no load charge measured for rising output Y} 1}

# Assemble two cells in a scratch project root, each with its own shipped file.
proc ::writer_test::assemble {second_shipped {pending ""} {sizes ""}} {
    variable folder
    set saved_root $::ervolt::root
    set root [file join $folder root]
    file delete -force $root
    set cells [file join $root build cells tt0p65 R]
    file mkdir $cells
    foreach {cell shipped} [list INVx1 [::ervolt::kit::liberty_file INVx1 R] NAND3xp33 $second_shipped] {
        set data [dict merge [inverter] [dict create cell ${cell}_ASAP7_75t_R corner tt0p65 flavour R \
            shipped $shipped]]
        dict set data units delay_template delay_template_7x7_x1
        dict set data units power_template power_template_7x7_x1
        if {$sizes ne ""} {
            dict set data units delay_size $sizes
            dict set data units power_size $sizes
        }
        ::ervolt::util::write_file [file join $cells $cell.tcl] $data
        ::ervolt::util::write_file [file join $cells $cell.lib] [::ervolt::writer::cell $data]
    }
    ::ervolt::util::write_file [file join $root signoff cells-pair.toml] \
        "\[library\]\ncells = \[\"INVx1_ASAP7_75t_R\", \"NAND3xp33_ASAP7_75t_R\"\]\n"
    ::ervolt::util::write_file [file join $root signoff pending] $pending
    set ::ervolt::root $root
    try {
        ::ervolt::assemble::library R tt0p65 pair
        return [::ervolt::util::read_file [file join $root build lib pair tt0p65 ervolt_R_tt0p65.lib]]
    } finally {
        set ::ervolt::root $saved_root
    }
}

test writer-4.1 {cells from two shipped files that agree assemble into one library} -body {
    set text [::writer_test::assemble [::ervolt::kit::liberty_file NAND3xp33 R]]
    list [regexp -all {\n  cell \(} $text] [regexp {library \(ervolt_R_tt0p65\)} $text] \
        [regexp -all {lu_table_template \(delay_template_7x7_x1\)} $text]
} -result {2 1 1}

test writer-4.2 {a shipped file whose header disagrees stops the assembly} -body {
    ::writer_test::assemble [file join $::writer_test::cases liberty_small.lib]
} -returnCodes error -match glob -result {ervolt: nom_voltage differs between *liberty_small.lib and *}

test writer-4.3 {a cell that stands on the pending list at the corner is left out} -body {
    set text [::writer_test::assemble [::ervolt::kit::liberty_file NAND3xp33 R] \
        "ervolt:liberty:NAND3xp33_ASAP7_75t_R/tt0p65/present  delay +6.0 %\n"]
    list [regexp -all {\n  cell \(} $text] [regexp {cell \(NAND3xp33_ASAP7_75t_R\)} $text]
} -result {1 0}

test writer-4.5 {tables of another size than the shipped template name a template of their own size, which the library defines and ABC reads} -body {
    set text [::writer_test::assemble [::ervolt::kit::liberty_file NAND3xp33 R] "" {7 7}]
    set folder [file join $::writer_test::folder sized]
    file mkdir $folder

    # ABC takes one cell class as no library, so the second cell is made a buffer
    set at [string last {function : "!A";} $text]
    set text [string replace $text $at [expr {$at + 16}] {function : "A";}]
    set results {}
    foreach {name change} {sized {} shipped {{cell_rise (ervolt_delay_template_2x2)} {cell_rise (delay_template_7x7_x1)}}} {
        set library [file join $folder $name.lib]
        ::ervolt::util::write_file $library [string map $change $text]
        lappend results [catch {exec yosys-abc -c "read_lib -v $library" 2>@1} output] \
            [regexp {Assertion .*Vec_FltSize\(vIndex1\) == Vec_FltSize\(vInd1\)} $output]
    }
    list [regexp -all {lu_table_template \(ervolt_delay_template_2x2\)} $text] \
        [regexp -all {power_lut_template \(ervolt_power_template_2x2\)} $text] \
        [regexp -all {cell_rise \(ervolt_delay_template_2x2\)} $text] \
        [regexp {ervolt_delay_template_2x2\) \{\s+variable_1 : input_net_transition;\s+variable_2 : total_output_net_capacitance;\s+index_1 \("5, 10"\);\s+index_2 \("1, 2"\);} $text] \
        {*}$results
} -result {1 1 2 1 0 0 1 1}

test writer-4.5b {a table of the shipped template's size names the shipped template} -body {
    set units {delay_template delay_template_7x7_x1 delay_size {2 2}}
    list [::ervolt::writer::template_name $units delay {index_1 {5 10} index_2 {1 2}}] \
        [::ervolt::writer::template_name $units delay {index_1 {5 7.5 10} index_2 {1 2}}] \
        [::ervolt::writer::template_name {delay_template t} delay {index_1 {5 7.5 10} index_2 {1 2}}]
} -result {delay_template_7x7_x1 ervolt_delay_template_3x2 t}

test writer-4.4 {a cell that stands on the pending list at another corner stays in} -body {
    set text [::writer_test::assemble [::ervolt::kit::liberty_file NAND3xp33 R] \
        "ervolt:liberty:NAND3xp33_ASAP7_75t_R/tt0p60/present  delay +6.0 %\n"]
    regexp -all {\n  cell \(} $text
} -result 2

test writer-3.3 {pin capacitance takes the largest charge in either order} {
    # 0.42 fC and 0.35 fC over 0.7 V: the larger gives 0.6 fF
    lmap charges {{0.42e-15 0.35e-15} {0.35e-15 0.42e-15}} {
        format %.4g [::ervolt::characterise::capacitance $charges 0.7]
    }
} {6e-16 6e-16}

test writer-3.4 {pin capacitance with no charge fails} -body {
    ::ervolt::characterise::capacitance {} 0.7
} -returnCodes error -result {ervolt: no input charge to take a capacitance from}

test writer-3.5 {a garbled charge fails} -body {
    ::ervolt::characterise::capacitance {0.4e-15 nan} 0.7
} -returnCodes error -result {ervolt: input charge 'nan' is not a number}

removeDirectory writer_runs
cleanupTests

# Liberty reader tests

package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join $::ervolt::root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc shipped {cell flavour} {
    return [::ervolt::kit::liberty_file $cell $flavour]
}

# Build a delay table of a hand-made cell dict
proc grid_table {index_1 index_2 {variable_2 total_output_net_capacitance}} {
    return [dict create template t variable_1 input_net_transition variable_2 $variable_2 \
        index_1 $index_1 index_2 $index_2 values {}]
}

proc grid_cell {arcs} {
    set timing {}
    foreach {related tables} $arcs {
        lappend timing [dict create related_pin $related timing_sense negative_unate \
            timing_type combinational when "" tables $tables]
    }
    return [dict create name CASEx1 area 1 pg_pins {} \
        pins [dict create Y [dict create direction output timing $timing]]]
}

# Group syntax

test liberty-1.1 {groups, simple and complex attributes, comments and continuations} -body {
    set tree [::ervolt::liberty::parse {library (demo) {
  /* a comment
     over two lines */
  a : 1;
  b : "two words" ;
  c (1, ff);
  c (2, pf);
  g (x) {
    v ( \
      "1, 2", \
      "3, 4" \
    );
  }
  h () { s : 1 }
}
} inline]
    set g [lindex [dict get $tree groups] 0]
    set h [lindex [dict get $tree groups] 1]
    list [dict get $tree type] [dict get $tree args] [dict get $tree attrs] \
        [dict get $tree complex] [dict get $g args] [dict get $g line] [dict get $g complex] \
        [dict get $h args] [dict get $h attrs]
} -result {library demo {a 1 b {two words}} {c {{1 ff} {2 pf}}} x 8 {v {{{1, 2} {3, 4}}}} {} {s 1}}

test liberty-1.2 {repeated simple attributes keep their order} -body {
    dict get [::ervolt::liberty::parse "g () \{\n w : 1;\n w : 2;\n x : 3;\n\}\n" inline] attrs
} -result {w 1 w 2 x 3}

test liberty-1.3 {a semicolon missing at a line end is accepted} -body {
    set tree [::ervolt::liberty::parse "cell (X) \{\n area : 0.05\n c (1, 2)\n\}" inline]
    list [dict get $tree attrs] [dict get $tree complex]
} -result {{area 0.05} {c {{1 2}}}}

test liberty-1.4 {a group brace on the line after its name opens the group} -body {
    set tree [::ervolt::liberty::parse "library (L)\n\{\n c (1, 2)\n /* note */\n\n g (x)\n \{\n  a : 1;\n \}\n\}\n" inline]
    list [dict get $tree complex] [dict get [lindex [dict get $tree groups] 0] attrs]
} -result {{c {{1 2}}} {a 1}}

test liberty-1.5 {a semicolon missing inside a line fails with the label and line} -body {
    ::ervolt::liberty::parse "cell (X) \{\n area : 0.05\n a : 1 b : 2;\n\}" case.lib
} -returnCodes error -result {ervolt: case.lib line 3: missing ';' before 'b'}

test liberty-1.6 {a group left open fails with the line that opened it} -body {
    ::ervolt::liberty::parse "library (L) \{\n cell (X) \{\n  area : 1;\n\}\n" case.lib
} -returnCodes error -match glob -result {ervolt: case.lib line 5: group 'library (L)' opened at line 1 is not closed (unbalanced brace)}

test liberty-1.7 {an extra closing brace fails} -body {
    ::ervolt::liberty::parse "library (L) \{\n a : 1;\n\}\n\}\n" case.lib
} -returnCodes error -result "ervolt: case.lib line 4: '\}' closes no open group (unbalanced brace)"

test liberty-1.8 {an unterminated string fails} -body {
    ::ervolt::liberty::parse "library (L) \{\n a : \"open;\n\}\n" case.lib
} -returnCodes error -result {ervolt: case.lib line 2: unterminated string}

test liberty-1.9 {an unterminated comment fails} -body {
    ::ervolt::liberty::parse "library (L) \{\n /* open\n\}\n" case.lib
} -returnCodes error -result {ervolt: case.lib line 2: unterminated comment}

test liberty-1.10 {empty and comment-only texts fail} -body {
    list [catch {::ervolt::liberty::parse "" empty.lib} one] $one \
        [catch {::ervolt::liberty::parse "/* only */\n\n" comment.lib} two] $two
} -result {1 {ervolt: empty.lib: no Liberty group found (empty file?)} 1 {ervolt: comment.lib: no Liberty group found (empty file?)}}

test liberty-1.11 {a backslash inside a line fails} -body {
    ::ervolt::liberty::parse "library (L) \{\n c (1, \\ 2);\n\}\n" case.lib
} -returnCodes error -result {ervolt: case.lib line 2: backslash is not at the end of the line}

test liberty-1.12 {a second top-level group fails} -body {
    ::ervolt::liberty::parse "library (A) \{\n\}\nlibrary (B) \{\n\}\n" case.lib
} -returnCodes error -result {ervolt: case.lib line 3: 'library' follows the closed top-level group}

test liberty-1.13 {complex attribute values need commas between them} -body {
    ::ervolt::liberty::parse "library (A) \{\n c (1 ff);\n\}\n" case.lib
} -returnCodes error -result {ervolt: case.lib line 2: missing ',' before 'ff' in 'c'}

test liberty-1.14 {an attribute without a value fails} -body {
    ::ervolt::liberty::parse "library (A) \{\n a :\n\}\n" case.lib
} -returnCodes error -result {ervolt: case.lib line 2: attribute 'a' has no value}

test liberty-1.15 {an attribute before the top-level group fails} -body {
    ::ervolt::liberty::parse "a : 1;\nlibrary (A) \{\n\}\n" case.lib
} -returnCodes error -result {ervolt: case.lib: attribute 'a' stands outside any group}

# Files

test liberty-2.1 {shipped INVBUF and SIMPLE files of each flavour parse} -body {
    set result {}
    foreach cell {INVx1 NAND3xp33} {
        foreach flavour {R L SL} {
            set path [shipped $cell $flavour]
            set microseconds [lindex [time {set tree [::ervolt::liberty::read_file $path]}] 0]
            puts "    read_file [file tail $path] returned in [format %.2f [expr {$microseconds / 1e6}]] s"
            lappend result [dict get $tree type]
        }
    }
    set result
} -result {library library library library library library}

test liberty-2.2 {a second read of one path comes from the cache} -body {
    set path [shipped NAND3xp33 R]
    set first [::ervolt::liberty::read_file $path]
    set microseconds [lindex [time {set second [::ervolt::liberty::read_file $path]}] 0]
    list [expr {$first eq $second}] [expr {$microseconds < 50000}]
} -result {1 1}

test liberty-2.3 {a plain file is read} -body {
    dict get [::ervolt::liberty::header [case liberty_small.lib]] name
} -result ervolt_case_small

test liberty-2.4 {a truncated gzip file fails naming the file} -body {
    ::ervolt::liberty::read_file [case liberty_truncated.lib.gz]
} -returnCodes error -match glob -result {ervolt: Liberty file */liberty_truncated.lib.gz is not a readable gzip file: *}

test liberty-2.5 {a missing file fails naming the file} -body {
    ::ervolt::liberty::read_file [case liberty_absent.lib]
} -returnCodes error -match glob -result {ervolt: cannot read Liberty file */liberty_absent.lib: *}

test liberty-2.6 {an empty file fails} -body {
    ::ervolt::liberty::read_file [case liberty_empty.lib]
} -returnCodes error -match glob -result {ervolt: */liberty_empty.lib: no Liberty group found (empty file?)}

test liberty-2.7 {a file with an unbalanced brace fails} -body {
    ::ervolt::liberty::read_file [case liberty_unbalanced_brace.lib]
} -returnCodes error -match glob -result {ervolt: */liberty_unbalanced_brace.lib line 69: group 'library (ervolt_case_small)' opened at line 2 is not closed (unbalanced brace)}

test liberty-2.8 {a file with an unterminated string fails} -body {
    ::ervolt::liberty::read_file [case liberty_unterminated_string.lib]
} -returnCodes error -match glob -result {ervolt: */liberty_unterminated_string.lib line 40: unterminated string}

test liberty-2.9 {a file with two attributes on one line fails} -body {
    ::ervolt::liberty::read_file [case liberty_missing_semicolon.lib]
} -returnCodes error -match glob -result {ervolt: */liberty_missing_semicolon.lib line 9: missing ';' before 'nom_process'}

# Header

test liberty-3.1 {units of the shipped R headers} -body {
    lmap cell {INVx1 NAND3xp33} {
        set header [::ervolt::liberty::header [shipped $cell R]]
        dict filter $header key *_unit
    }
} -result [lrepeat 2 {time_unit 1ps voltage_unit 1V current_unit 1mA leakage_power_unit 1pW pulling_resistance_unit 1kohm capacitive_load_unit {1 ff}}]

test liberty-3.2 {supply of the shipped R headers is 0.7 V} -body {
    lmap cell {INVx1 NAND3xp33} {
        set header [::ervolt::liberty::header [shipped $cell R]]
        list [dict get $header nom_voltage] [dict get $header voltage_map] \
            [dict get $header default_operating_conditions] [dict get $header operating_conditions] \
            [dict get $header input_voltage] [dict get $header output_voltage]
    }
} -result [lrepeat 2 {0.7 {VDD 0.7 VSS 0 GND 0} PVT_0P7V_25C {PVT_0P7V_25C {process 1 temperature 25 voltage 0.7}} {default_VDD_VSS_input {vil 0 vih 0.7 vimin 0 vimax 0.7}} {default_VDD_VSS_output {vol 0 voh 0.7 vomin 0 vomax 0.7}}}]

test liberty-3.3 {delay model, process and temperature of the shipped R headers} -body {
    lmap cell {INVx1 NAND3xp33} {
        set header [::ervolt::liberty::header [shipped $cell R]]
        dict filter $header key delay_model nom_process nom_temperature
    }
} -result [lrepeat 2 {delay_model table_lookup nom_process 1 nom_temperature 25}]

test liberty-3.4 {thresholds and slew derate of the shipped R headers} -body {
    lmap cell {INVx1 NAND3xp33} {
        set header [::ervolt::liberty::header [shipped $cell R]]
        dict filter $header key *threshold* slew_derate_from_library
    }
} -result [lrepeat 2 {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10 slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90 slew_derate_from_library 1}]

test liberty-3.5 {delay template of the shipped R headers} -body {
    lmap cell {INVx1 NAND3xp33} {
        set header [::ervolt::liberty::header [shipped $cell R]]
        dict get $header lu_table_template delay_template_7x7_x1
    }
} -result [lrepeat 2 {variable_1 input_net_transition variable_2 total_output_net_capacitance index_1 {5 10 20 40 80 160 320} index_2 {0.72 1.44 2.88 5.76 11.52 23.04 46.08}}]

test liberty-3.6 {power templates of the shipped R headers} -body {
    lmap cell {INVx1 NAND3xp33} {
        set header [::ervolt::liberty::header [shipped $cell R]]
        list [dict keys [dict get $header power_lut_template]] \
            [dict get $header power_lut_template passive_power_template_7x1_x1]
    }
} -result [lrepeat 2 {{passive_power_template_7x1_x1 power_template_7x7_x1} {variable_1 input_transition_time index_1 {5 10 20 40 80 160 320}}}]

test liberty-3.7 {the shipped R headers carry a normalized driver waveform} -body {
    lmap cell {INVx1 NAND3xp33} {
        dict get [::ervolt::liberty::header [shipped $cell R]] normalized_driver_waveform
    }
} -result {waveform_template_name waveform_template_name}

test liberty-3.8 {L and SL headers agree with R on units, thresholds and templates} -body {
    set keys {*_unit *threshold* slew_derate_from_library nom_* voltage_map lu_table_template}
    set differences {}
    foreach cell {INVx1 NAND3xp33} {
        set reference [dict filter [::ervolt::liberty::header [shipped $cell R]] key {*}$keys]
        foreach flavour {L SL} {
            set header [dict filter [::ervolt::liberty::header [shipped $cell $flavour]] key {*}$keys]
            if {$header ne $reference} {
                lappend differences "$cell $flavour"
            }
        }
        lappend sizes [dict size $reference]
    }
    list $differences $sizes
} -result {{} {20 20}}

test liberty-3.9 {a header without time_unit fails naming the file and attribute} -body {
    ::ervolt::liberty::header [case liberty_no_time_unit.lib]
} -returnCodes error -match glob -result {ervolt: */liberty_no_time_unit.lib: library (ervolt_case_small) at line 2: attribute 'time_unit' is missing}

test liberty-3.10 {the case header reads its own supply and has no driver waveform} -body {
    set header [::ervolt::liberty::header [case liberty_small.lib]]
    dict filter $header key nom_voltage voltage_map operating_conditions normalized_driver_waveform input_voltage
} -result {nom_voltage 0.6 voltage_map {VDD 0.6 VSS 0} operating_conditions {PVT_0P6V_25C {process 1 temperature 25 voltage 0.6}} input_voltage {} normalized_driver_waveform {}}

# Cells

test liberty-4.1 {INVx1 R pins and supply pins} -body {
    set cell [::ervolt::liberty::cell [shipped INVx1 R] INVx1_ASAP7_75t_R]
    list [dict get $cell area] [dict get $cell pg_pins] \
        [dict remove [dict get $cell pins Y] timing] [dict remove [dict get $cell pins A] timing]
} -result {0.04374 {VDD {direction input pg_type primary_power voltage_name VDD} VSS {direction input pg_type primary_ground voltage_name VSS}} {direction output function !A max_capacitance 46.08} {direction input capacitance 0.619928 rise_capacitance 0.619928 fall_capacitance 0.619647 max_transition 320}}

test liberty-4.2 {INVx1 R has one negative unate arc with four 7x7 tables} -body {
    set cell [::ervolt::liberty::cell [shipped INVx1 R] INVx1_ASAP7_75t_R]
    set arcs [dict get $cell pins Y timing]
    set arc [lindex $arcs 0]
    set shapes [lmap {name table} [dict get $arc tables] {
        list $name [llength [dict get $table values]] \
            {*}[lsort -unique [lmap row [dict get $table values] {llength $row}]]
    }]
    list [llength $arcs] [dict remove $arc tables] $shapes [llength [dict get $cell pins A timing]]
} -result {1 {related_pin A timing_sense negative_unate timing_type combinational when {}} {{cell_rise 7 7} {cell_fall 7 7} {rise_transition 7 7} {fall_transition 7 7}} 0}

test liberty-4.3 {INVx1 R cell_rise rows run along the slew index} -body {
    set cell [::ervolt::liberty::cell [shipped INVx1 R] INVx1_ASAP7_75t_R]
    set table [dict get [lindex [dict get $cell pins Y timing] 0] tables cell_rise]
    set values [dict get $table values]
    list [dict get $table template] [lindex $values 0 0] [lindex $values 0 6] \
        [lindex $values 6 0] [lindex $values 6 6]
} -result {delay_template_7x7_x1 6.90715 185.841 38.8422 305.864}

test liberty-4.4 {NAND3xp33 R has arcs from three related pins} -body {
    set cell [::ervolt::liberty::cell [shipped NAND3xp33 R] NAND3xp33_ASAP7_75t_R]
    set arcs [dict get $cell pins Y timing]
    list [lsort [lmap arc $arcs {dict get $arc related_pin}]] \
        [lsort -unique [lmap arc $arcs {dict get $arc timing_sense}]] [dict get $cell area]
} -result {{A B C} negative_unate 0.0729}

test liberty-4.5 {BUFx8 R tables override the template load index} -body {
    set path [shipped BUFx8 R]
    set cell [::ervolt::liberty::cell $path BUFx8_ASAP7_75t_R]
    set table [dict get [lindex [dict get $cell pins Y timing] 0] tables cell_rise]
    set template [dict get [::ervolt::liberty::header $path] lu_table_template delay_template_7x7_x1]
    list [dict get $table template] [dict get $table index_1] [dict get $table index_2] \
        [expr {[dict get $table index_2] ne [dict get $template index_2]}]
} -result {delay_template_7x7_x1 {5 10 20 40 80 160 320} {5.76 11.52 23.04 46.08 92.16 184.32 368.64} 1}

test liberty-4.6 {a table takes its own index where it has one and the template's elsewhere} -body {
    set cell [::ervolt::liberty::cell [case liberty_small.lib] INVcase]
    set tables [dict get [lindex [dict get $cell pins Y timing] 0] tables]
    lmap name {cell_rise rise_transition} {
        dict filter [dict get $tables $name] key index_* values
    }
} -result {{index_1 {10 40} index_2 {1 2 4} values {{1 2 3} {4 5 6}}} {index_1 {10 40} index_2 {2 4 8} values {{7 8 9} {10 11 12}}}}

test liberty-4.7 {a missing cell fails naming the cell and file} -body {
    ::ervolt::liberty::cell [shipped INVx1 R] NOCELLx1_ASAP7_75t_R
} -returnCodes error -match glob -result {ervolt: cell 'NOCELLx1_ASAP7_75t_R' is not in Liberty file */asap7sc7p5t_INVBUF_RVT_TT_nldm_*.lib.gz}

test liberty-4.8 {a table row shorter than its index fails} -body {
    ::ervolt::liberty::cell [case liberty_short_row.lib] INVcase
} -returnCodes error -match glob -result {ervolt: */liberty_short_row.lib: cell_rise (delay_template_2x3) at line 46: a values row has 2 entries, the index needs 3}

# Grids

test liberty-5.1 {INVx1 R grid is the kit's 7 by 7 grid} -body {
    ::ervolt::liberty::cell_grid [::ervolt::liberty::cell [shipped INVx1 R] INVx1_ASAP7_75t_R]
} -result {Y {A {index_1 {5 10 20 40 80 160 320} index_2 {0.72 1.44 2.88 5.76 11.52 23.04 46.08}}}}

test liberty-5.2 {BUFx8 grid carries its own loads in every flavour} -body {
    lmap flavour {R L SL} {
        set name [::ervolt::kit::cell_name BUFx8 $flavour]
        dict get [::ervolt::liberty::cell_grid [::ervolt::liberty::cell [shipped BUFx8 $flavour] $name]] Y A index_2
    }
} -result [lrepeat 3 {5.76 11.52 23.04 46.08 92.16 184.32 368.64}]

test liberty-5.3 {NAND3xp33 R grid has one entry per related pin} -body {
    set grid [::ervolt::liberty::cell_grid [::ervolt::liberty::cell [shipped NAND3xp33 R] NAND3xp33_ASAP7_75t_R]]
    list [dict keys $grid] [lsort [dict keys [dict get $grid Y]]]
} -result {Y {A B C}}

test liberty-5.4 {arcs with different grids are each kept} -body {
    ::ervolt::liberty::cell_grid [grid_cell [list \
        A [dict create cell_rise [grid_table {1 2} {3 4}] rise_transition [grid_table {1 2} {3 4}]] \
        B [dict create cell_rise [grid_table {1 2} {30 40}] rise_transition [grid_table {1 2} {30 40}]]]]
} -result {Y {A {index_1 {1 2} index_2 {3 4}} B {index_1 {1 2} index_2 {30 40}}}}

test liberty-5.5 {equal numbers written differently are one grid} -body {
    ::ervolt::liberty::cell_grid [grid_cell [list \
        A [dict create cell_rise [grid_table {5 10} {0.72 1.44}] cell_fall [grid_table {5.0 10} {0.720 1.44}]]]]
} -result {Y {A {index_1 {5 10} index_2 {0.72 1.44}}}}

test liberty-5.6 {a transition index that differs from the delay index fails} -body {
    ::ervolt::liberty::cell_grid [grid_cell [list \
        A [dict create cell_rise [grid_table {1 2} {3 4}] fall_transition [grid_table {1 2} {3 5}]]]]
} -returnCodes error -result {ervolt: cell CASEx1 arc A -> Y table fall_transition: index differs from table cell_rise of the same arc (index_1 {1 2} index_2 {3 4} against index_1 {1 2} index_2 {3 5})}

test liberty-5.7 {a delay index that differs from the transition index fails} -body {
    ::ervolt::liberty::cell_grid [grid_cell [list \
        A [dict create rise_transition [grid_table {1 2} {3 5}] cell_fall [grid_table {1 2} {3 4}]]]]
} -returnCodes error -result {ervolt: cell CASEx1 arc A -> Y table cell_fall: index differs from table rise_transition of the same arc (index_1 {1 2} index_2 {3 5} against index_1 {1 2} index_2 {3 4})}

test liberty-5.8 {conditional arcs of one pin pair must share a grid} -body {
    ::ervolt::liberty::cell_grid [grid_cell [list \
        A [dict create cell_rise [grid_table {1 2} {3 4}]] \
        A [dict create cell_rise [grid_table {1 2 4} {3 4}]]]]
} -returnCodes error -match glob -result {ervolt: cell CASEx1 arc A -> Y table cell_rise: index differs from table cell_rise of the same arc *}

test liberty-5.9 {a template whose second variable is not the load fails} -body {
    ::ervolt::liberty::cell_grid [grid_cell [list \
        A [dict create cell_rise [grid_table {1 2} {3 4} input_net_transition]]]]
} -returnCodes error -result {ervolt: cell CASEx1 arc A -> Y table cell_rise: template 't' does not have variable_2 total_output_net_capacitance}

test liberty-5.10 {the case cell's own transition index breaks its grid} -body {
    ::ervolt::liberty::cell_grid [::ervolt::liberty::cell [case liberty_small.lib] INVcase]
} -returnCodes error -match glob -result {ervolt: cell INVcase arc A -> Y table rise_transition: index differs from table cell_rise of the same arc *}

test liberty-5.11 {every cell of the cell table has one grid per arc in every flavour} -body {
    set failures {}
    foreach cell [::ervolt::kit::cell_names] {
        foreach flavour {R L SL} {
            set name [::ervolt::kit::cell_name $cell $flavour]
            set path [shipped $cell $flavour]
            set microseconds [lindex [time {::ervolt::liberty::read_file $path}] 0]
            puts "    $name from [file tail $path], read_file returned in [format %.2f [expr {$microseconds / 1e6}]] s"
            if {[catch {::ervolt::liberty::cell_grid [::ervolt::liberty::cell $path $name]} message]} {
                lappend failures $message
            }
        }
    }
    set failures
} -result {}

cleanupTests

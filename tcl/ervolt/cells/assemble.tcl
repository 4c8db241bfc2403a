# Library assembly

namespace eval ::ervolt::assemble {
    # header values that every shipped file of one library must share
    variable shared_keys {
        delay_model time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
}

proc ::ervolt::assemble::quoted {value} {
    return "\"$value\""
}

proc ::ervolt::assemble::template_group {kind name template} {
    set lines [list "  $kind ($name) \{"]
    foreach variable {variable_1 variable_2} {
        if {[dict exists $template $variable]} {
            lappend lines "    $variable : [dict get $template $variable];"
        }
    }
    foreach index {index_1 index_2} {
        if {[dict exists $template $index] && [llength [dict get $template $index]]} {
            lappend lines "    $index (\"[::ervolt::writer::numbers [dict get $template $index]]\");"
        }
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Header from the shipped one, with only the supply changed.
proc ::ervolt::assemble::header {name shipped vdd temperature templates} {
    set number ::ervolt::writer::number
    set volts [$number $vdd]
    set conditions [format PVT_%sV_%sC [string map {. P} $volts] [$number $temperature]]
    set lines [list "library ($name) \{"]
    lappend lines "  delay_model : [dict get $shipped delay_model];"
    lappend lines "  capacitive_load_unit ([join [dict get $shipped capacitive_load_unit] ,]);"
    foreach key {current_unit leakage_power_unit pulling_resistance_unit time_unit voltage_unit} {
        lappend lines "  $key : [quoted [dict get $shipped $key]];"
    }
    lappend lines "  voltage_map (VDD, $volts);"
    lappend lines "  voltage_map (VSS, 0);"
    lappend lines "  voltage_map (GND, 0);"
    lappend lines "  default_fanout_load : 1;"
    lappend lines "  default_output_pin_cap : 0;"
    foreach key {
        input_threshold_pct_fall input_threshold_pct_rise nom_process
    } {
        lappend lines "  $key : [$number [dict get $shipped $key]];"
    }
    lappend lines "  nom_temperature : [$number $temperature];"
    lappend lines "  nom_voltage : $volts;"
    foreach key {
        output_threshold_pct_fall output_threshold_pct_rise slew_derate_from_library
        slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise
        slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise
    } {
        lappend lines "  $key : [$number [dict get $shipped $key]];"
    }
    lappend lines "  operating_conditions ($conditions) \{"
    lappend lines "    process : [$number [dict get $shipped nom_process]];"
    lappend lines "    temperature : [$number $temperature];"
    lappend lines "    voltage : $volts;"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $conditions;"
    foreach {kind name template} $templates {
        lappend lines [template_group $kind $name $template]
    }
    lappend lines "  input_voltage (default_VDD_VSS_input) \{"
    lappend lines "    vil : 0;\n    vih : $volts;\n    vimin : 0;\n    vimax : $volts;"
    lappend lines "  \}"
    lappend lines "  output_voltage (default_VDD_VSS_output) \{"
    lappend lines "    vol : 0;\n    voh : $volts;\n    vomin : 0;\n    vomax : $volts;"
    lappend lines "  \}"
    return [join $lines \n]
}

# Write one library of a flavour and corner from the fragments of a cell set.
proc ::ervolt::assemble::library {flavour corner set} {
    variable shared_keys
    set conditions [::ervolt::kit::corner $corner]

    # leave out the cells that miss a bound, as the pending list names them
    set missed [::ervolt::pending::left_out [file join $::ervolt::root signoff pending] $corner]
    set cells {}
    foreach cell [::ervolt::kit::set_cells $set $flavour] {
        if {[::ervolt::kit::cell_name $cell $flavour] in $missed} {
            ::ervolt::util::progress "left out [::ervolt::kit::cell_name $cell $flavour]:\
                it stands on signoff/pending"
        } else {
            lappend cells $cell
        }
    }
    if {[llength $cells] == 0} {
        error "ervolt: every cell of set $set in $flavour stands on signoff/pending at $corner"
    }
    set name ervolt_${flavour}_$corner
    set folder [::ervolt::util::build_dir cells $corner $flavour]

    set reference ""
    set templates {}
    set groups {}
    foreach cell $cells {
        set data [::ervolt::util::read_file [file join $folder $cell.tcl]]
        if {[catch {dict size $data}]} {
            error "ervolt: [file join $folder $cell.tcl] is not a characterised cell"
        }
        foreach key {cell corner flavour units arcs shipped} {
            if {![dict exists $data $key]} {
                error "ervolt: [file join $folder $cell.tcl] is not a characterised cell (no $key)"
            }
        }
        if {[dict get $data corner] ne $corner || [dict get $data flavour] ne $flavour} {
            error "ervolt: [file join $folder $cell.tcl] holds [dict get $data flavour]\
                at [dict get $data corner], not $flavour at $corner"
        }

        # require one header for every shipped file of the library
        set shipped [::ervolt::liberty::header [dict get $data shipped]]
        if {$reference eq ""} {
            set reference $shipped
            set reference_file [dict get $data shipped]
        }
        foreach key $shared_keys {
            if {[dict get $shipped $key] ne [dict get $reference $key]} {
                error "ervolt: $key differs between [dict get $data shipped] and $reference_file"
            }
        }
        foreach {kind key} {lu_table_template delay_template power_lut_template power_template} {
            set template_name [dict get $data units $key]
            set template [dict get $shipped $kind $template_name]
            if {[dict exists $templates $kind,$template_name]
                    && [dict get $templates $kind,$template_name] ne $template} {
                error "ervolt: template $template_name differs between shipped files"
            }
            dict set templates $kind,$template_name $template
        }
        lappend groups [::ervolt::util::read_file [file join $folder $cell.lib]]
    }

    set template_groups {}
    dict for {key template} $templates {
        lassign [split $key ,] kind template_name
        lappend template_groups $kind $template_name $template
    }
    set text "/* $name: generated by Ervolt (bin/ervolt assemble $flavour $corner $set) from its own\n"
    append text "   ngspice runs on the kit's cell netlists and 7nm_[string toupper [dict get $conditions process]].pm.\n"
    append text "   The header follows the kit's shipped TT Liberty with the supply changed. */\n"
    append text [header $name $reference [dict get $conditions vdd] [dict get $conditions temp] \
        $template_groups]\n
    append text [join [lmap group $groups {string trimright $group}] \n]\n
    append text "\}\n"

    set path [::ervolt::util::build_dir lib $set $corner $name.lib]
    ::ervolt::util::write_file $path $text
    ::ervolt::util::progress "wrote $path ([llength $cells] cells)"
}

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

# A characterised cell without the arcs given as {input output} pairs, each
# of which it must hold.
proc ::ervolt::assemble::drop_arcs {data pairs} {
    set arcs [dict get $data arcs]
    foreach pair $pairs {
        lassign $pair input output
        set kept [lmap arc $arcs {
            expr {[dict get $arc input] eq $input && [dict get $arc output] eq $output ? [continue] : $arc}
        }]
        if {[llength $kept] == [llength $arcs]} {
            error "ervolt: [dict get $data cell] has no arc $input -> $output to leave out"
        }
        set arcs $kept
        ::ervolt::util::progress "left out [dict get $data cell] $input -> $output at\
            [dict get $data corner]: it stands on signoff/pending"
    }
    return [dict replace $data arcs $arcs]
}

# The cells of a set in one flavour that stand on no pending row at any of
# the given corners.
proc ::ervolt::assemble::kept_cells {flavour corners set} {
    set pending [file join $::ervolt::root signoff pending]
    set missed [concat {*}[lmap corner $corners {::ervolt::pending::left_out $pending $corner}]]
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
        error "ervolt: every cell of set $set in $flavour stands on signoff/pending at [join $corners {, }]"
    }
    return $cells
}

# Read a characterised cell's data, failing on a file of another corner or flavour.
proc ::ervolt::assemble::cell_data {flavour corner cell} {
    set path [::ervolt::util::build_dir cells $corner $flavour $cell.tcl]
    set data [::ervolt::util::read_file $path]
    if {[catch {dict size $data}]} {
        error "ervolt: $path is not a characterised cell"
    }
    foreach key {cell corner flavour units arcs shipped} {
        if {![dict exists $data $key]} {
            error "ervolt: $path is not a characterised cell (no $key)"
        }
    }
    if {[dict get $data corner] ne $corner || [dict get $data flavour] ne $flavour} {
        error "ervolt: $path holds [dict get $data flavour] at [dict get $data corner], not $flavour at $corner"
    }
    return $data
}

# Write one library of a flavour and corner from the fragments of a cell set.
proc ::ervolt::assemble::library {flavour corner set} {
    set conditions [::ervolt::kit::corner $corner]
    set folder [::ervolt::util::build_dir cells $corner $flavour]
    set dropped [::ervolt::pending::left_out_arcs [file join $::ervolt::root signoff pending] $corner]
    set cells {}
    set groups {}
    foreach cell [kept_cells $flavour [list $corner] $set] {
        set data [cell_data $flavour $corner $cell]
        lappend cells $data
        set full [dict get $data cell]
        if {[dict exists $dropped $full]} {
            lappend groups [::ervolt::writer::cell [drop_arcs $data [dict get $dropped $full]]]
        } else {
            lappend groups [::ervolt::util::read_file [file join $folder $cell.lib]]
        }
    }
    set name ervolt_${flavour}_$corner
    set text [text $name $cells $groups [dict get $conditions vdd] [dict get $conditions temp] \
        "bin/ervolt assemble $flavour $corner $set" "from its own\n   ngspice runs on the kit's cell\
        netlists and 7nm_[string toupper [dict get $conditions process]].pm."]
    set path [::ervolt::util::build_dir lib $set $corner $name.lib]
    ::ervolt::util::write_file $path $text
    ::ervolt::util::progress "wrote $path ([llength $cells] cells)"
}

# Templates of the sizes that refined tables name, each with the variables of
# the shipped template it stands beside and the index of the first table of
# its size, as {kind name template} triples.
proc ::ervolt::assemble::sized_templates {cells templates} {
    set result {}
    set seen {}
    foreach data $cells {
        set units [dict get $data units]
        foreach arc [dict get $data arcs] {
            set tables {}
            foreach group [dict get $arc groups] {
                lappend tables delay [dict get $group tables cell_rise]
            }
            foreach state [dict get $arc states] {
                lappend tables power [dict get $state tables rise_internal]
            }
            foreach {kind table} $tables {
                set name [::ervolt::writer::template_name $units $kind $table]
                if {$name eq [dict get $units ${kind}_template] || [dict exists $seen $name]} {
                    continue
                }
                dict set seen $name 1
                set group [dict get {delay lu_table_template power power_lut_template} $kind]
                set shipped [dict get $templates $group,[dict get $units ${kind}_template]]
                lappend result $group $name [dict merge [dict filter $shipped key variable_*] \
                    [dict filter $table key index_1 index_2]]
            }
        }
    }
    return $result
}

# The text of a library: a comment that names its generator and source, the
# shipped header with the supply changed, and the cells' groups. Every shipped file behind the cells must share one header.
proc ::ervolt::assemble::text {name cells groups vdd temp generator source} {
    variable shared_keys
    set reference ""
    set templates {}
    foreach data $cells {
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
    }

    set template_groups {}
    dict for {key template} $templates {
        lassign [split $key ,] kind template_name
        lappend template_groups $kind $template_name $template
    }
    lappend template_groups {*}[sized_templates $cells $templates]
    set text "/* $name: generated by Ervolt ($generator) $source\n"
    append text "   The header follows the kit's shipped TT Liberty with the supply changed. */\n"
    append text [header $name $reference $vdd $temp $template_groups]\n
    append text [join [lmap group $groups {string trimright $group}] \n]\n
    append text "\}\n"
    return $text
}

# Liberty reader

namespace eval ::ervolt::liberty {
    variable cache [dict create]

    # One token per match: a string, a comment, a word, a punctuation mark or a
    # newline. A lone quote or comment opener only matches when the full string or
    # comment cannot, because Tcl picks the longest alternative at each position.
    variable token_pattern {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|(?:[^\s"(){}:;,\\/]|/(?!\*))+|[(){}:;,\\\n"]|/\*}

    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}

    variable header_units {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
    }
    variable header_numbers {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
    }
    variable pin_numbers {
        capacitance rise_capacitance fall_capacitance max_capacitance max_transition
    }
}

# Build the group tree of a Liberty text
proc ::ervolt::liberty::parse {text label} {
    variable token_pattern

    set tokens [regexp -all -inline $token_pattern $text]
    set line 1
    set state statement
    set continued 0
    set stack {}
    set top {}

    # start the top level as an unnamed group
    set type ""
    set arguments {}
    set opened 0
    set attrs {}
    set complex [dict create]
    set groups {}

    # Newlines, backslashes and braces are tested before the switch, because a
    # switch whose patterns carry backslash escapes is not compiled and runs
    # about ten times slower.
    foreach token $tokens {
        if {$continued && $token ne "\n"} {
            error "ervolt: $label line $line: backslash is not at the end of the line"
        }

        # end a complex attribute unless a group brace follows on a later line
        if {$state eq "complex_pending" && $token ne "\n" && $token ne "\{"
                && [string range $token 0 1] ne "/*"} {
            dict lappend complex $name $values
            set state statement
        }

        if {$token eq "\n"} {
            if {$continued} {
                set continued 0
            } elseif {$state eq "simple_end"} {
                lappend attrs $name $value
                set state statement
            } elseif {$state eq "complex_end"} {
                set state complex_pending
            } elseif {$state eq "colon"} {
                error "ervolt: $label line $line: '$name' is followed by neither ':' nor '('"
            } elseif {$state eq "value"} {
                error "ervolt: $label line $line: attribute '$name' has no value"
            }
            incr line
            continue
        }

        if {$token eq "\\"} {
            set continued 1
            continue
        }

        if {$token eq "\{"} {
            if {$state ne "complex_end" && $state ne "complex_pending"} {
                error "ervolt: $label line $line: unexpected '\{'"
            }

            # open a child group
            lappend stack [list $type $arguments $opened $attrs $complex $groups]
            set type $name
            set arguments $values
            set opened $line
            set attrs {}
            set complex [dict create]
            set groups {}
            set state statement
            continue
        }

        if {$token eq "\}"} {
            if {$state eq "simple_end"} {
                lappend attrs $name $value
            } elseif {$state eq "complex_end"} {
                dict lappend complex $name $values
            } elseif {$state ne "statement"} {
                error "ervolt: $label line $line: unexpected '\}'"
            }
            if {[llength $stack] == 0} {
                error "ervolt: $label line $line: '\}' closes no open group (unbalanced brace)"
            }

            # close the group and return to its parent
            set group [dict create type $type args $arguments line $opened \
                attrs $attrs complex $complex groups $groups]
            lassign [lindex $stack end] type arguments opened attrs complex groups
            set stack [lreplace $stack end end]
            if {[llength $stack] == 0} {
                lappend top $group
            } else {
                lappend groups $group
            }
            set state statement
            continue
        }

        switch -- $token {
            ";" {
                if {$state eq "simple_end"} {
                    lappend attrs $name $value
                } elseif {$state eq "complex_end"} {
                    dict lappend complex $name $values
                } else {
                    error "ervolt: $label line $line: unexpected ';'"
                }
                set state statement
            }
            ":" {
                if {$state ne "colon"} {
                    error "ervolt: $label line $line: unexpected ':'"
                }
                set state value
            }
            "(" {
                if {$state ne "colon"} {
                    error "ervolt: $label line $line: unexpected '('"
                }
                set values {}
                set state arguments
                set expect value_or_close
            }
            "," {
                if {$state ne "arguments" || $expect ne "comma_or_close"} {
                    error "ervolt: $label line $line: unexpected ','"
                }
                set expect value
            }
            ")" {
                if {$state ne "arguments" || $expect eq "value"} {
                    error "ervolt: $label line $line: unexpected ')'"
                }
                set state complex_end
            }
            {"} {
                error "ervolt: $label line $line: unterminated string"
            }
            "/*" {
                error "ervolt: $label line $line: unterminated comment"
            }
            default {
                set first [string index $token 0]

                # skip a comment, counting its lines
                if {$first eq "/" && [string index $token 1] eq "*"} {
                    incr line [regexp -all {\n} $token]
                    continue
                }

                if {$first eq "\""} {
                    set word [string range $token 1 end-1]
                    if {[string first "\\" $word] >= 0} {
                        incr line [regexp -all {\n} $word]
                        set word [string map [list "\\\n" ""] $word]
                    }
                } else {
                    set word $token
                }

                switch -- $state {
                    statement {
                        if {$first eq "\""} {
                            error "ervolt: $label line $line: unexpected string where a name is expected"
                        }
                        if {[llength $stack] == 0 && [llength $top] > 0} {
                            error "ervolt: $label line $line: '$word' follows the closed top-level group"
                        }
                        set name $word
                        set state colon
                    }
                    value {
                        set value $word
                        set state simple_end
                    }
                    arguments {
                        if {$expect eq "comma_or_close"} {
                            error "ervolt: $label line $line: missing ',' before '$word' in '$name'"
                        }
                        lappend values $word
                        set expect comma_or_close
                    }
                    colon {
                        error "ervolt: $label line $line: '$name' is followed by '$word', not ':' or '('"
                    }
                    default {
                        error "ervolt: $label line $line: missing ';' before '$word'"
                    }
                }
            }
        }
    }

    # check the end of the text
    if {$state eq "arguments"} {
        error "ervolt: $label line $line: text ends inside the arguments of '$name'"
    }
    if {$state in {colon value}} {
        error "ervolt: $label line $line: text ends inside the statement '$name'"
    }
    if {[llength $stack] > 0} {
        error "ervolt: $label line $line: group '$type ([join $arguments {, }])' opened at line $opened is not closed (unbalanced brace)"
    }
    if {$state ne "statement" || [llength $attrs] > 0 || [dict size $complex] > 0} {
        set stray [lindex [concat [dict keys $attrs] [dict keys $complex] [list $name]] 0]
        error "ervolt: $label: attribute '$stray' stands outside any group"
    }
    if {[llength $top] == 0} {
        error "ervolt: $label: no Liberty group found (empty file?)"
    }
    return [lindex $top 0]
}

# Read a Liberty file, plain or gzipped, once per process
proc ::ervolt::liberty::read_file {path} {
    variable cache
    set key [file normalize $path]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }

    if {[catch {open $path rb} channel]} {
        error "ervolt: cannot read Liberty file $path: $channel"
    }
    set data [read $channel]
    close $channel

    # unpack by content, not by name
    if {[string range $data 0 1] eq "\x1f\x8b"} {
        if {[catch {zlib gunzip $data} text]} {
            error "ervolt: Liberty file $path is not a readable gzip file: $text"
        }
    } else {
        set text $data
    }

    set tree [parse $text $path]
    if {[dict get $tree type] ne "library"} {
        error "ervolt: $path: top-level group is '[dict get $tree type]', not 'library'"
    }
    dict set cache $key $tree
    return $tree
}

# Group access helpers

proc ::ervolt::liberty::where {group label} {
    return "$label: [dict get $group type] ([join [dict get $group args] {, }]) at line [dict get $group line]"
}

proc ::ervolt::liberty::has {group name} {
    foreach {key value} [dict get $group attrs] {
        if {$key eq $name} {
            return 1
        }
    }
    return 0
}

# Return a simple attribute that must appear exactly once
proc ::ervolt::liberty::attribute {group name label} {
    set found {}
    foreach {key value} [dict get $group attrs] {
        if {$key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "ervolt: [where $group $label]: attribute '$name' is missing"
    }
    if {[llength $found] > 1} {
        error "ervolt: [where $group $label]: attribute '$name' appears [llength $found] times"
    }
    return [lindex $found 0]
}

proc ::ervolt::liberty::number {group name label} {
    set value [attribute $group $name $label]
    if {![string is double -strict $value]} {
        error "ervolt: [where $group $label]: attribute '$name' is '$value', not a number"
    }
    return $value
}

# Return the argument lists of a complex attribute, in file order
proc ::ervolt::liberty::complex {group name} {
    set complex [dict get $group complex]
    if {![dict exists $complex $name]} {
        return {}
    }
    return [dict get $complex $name]
}

proc ::ervolt::liberty::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

# Split a Liberty number list such as "5, 10, 20"
proc ::ervolt::liberty::numbers {text context} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "ervolt: $context: '$item' is not a number"
        }
        lappend result $item
    }
    return $result
}

# Return the single index_N of a group, or an empty list when it has none
proc ::ervolt::liberty::index {group name label} {
    set lists [complex $group $name]
    if {[llength $lists] == 0} {
        return {}
    }
    if {[llength $lists] > 1 || [llength [lindex $lists 0]] != 1} {
        error "ervolt: [where $group $label]: '$name' must be given once as one quoted list"
    }
    return [numbers [lindex $lists 0 0] "[where $group $label] $name"]
}

# Read the table templates of one kind
proc ::ervolt::liberty::templates {library kind label} {
    set result [dict create]
    foreach group [children $library $kind] {
        set name [lindex [dict get $group args] 0]
        if {[dict exists $result $name]} {
            error "ervolt: [where $group $label]: template '$name' is defined twice"
        }
        set template [dict create]
        foreach variable {variable_1 variable_2} {
            if {[has $group $variable]} {
                dict set template $variable [attribute $group $variable $label]
            }
        }
        foreach name_of_index {index_1 index_2} {
            set values [index $group $name_of_index $label]
            if {[llength $values] > 0} {
                dict set template $name_of_index $values
            }
        }
        dict set result $name $template
    }
    return $result
}

# Read the library header
proc ::ervolt::liberty::header {path} {
    variable header_units
    variable header_numbers
    set library [read_file $path]

    set header [dict create name [lindex [dict get $library args] 0]]
    dict set header delay_model [attribute $library delay_model $path]
    foreach name $header_units {
        dict set header $name [attribute $library $name $path]
    }

    # read the capacitive load unit, a complex attribute
    set load [complex $library capacitive_load_unit]
    if {[llength $load] == 0} {
        error "ervolt: [where $library $path]: attribute 'capacitive_load_unit' is missing"
    }
    if {[llength $load] > 1 || [llength [lindex $load 0]] != 2
            || ![string is double -strict [lindex $load 0 0]]} {
        error "ervolt: [where $library $path]: capacitive_load_unit must be given once as (number, unit)"
    }
    dict set header capacitive_load_unit [lindex $load 0]

    foreach name $header_numbers {
        dict set header $name [number $library $name $path]
    }

    # read the supply map and operating conditions
    set map [dict create]
    foreach pair [complex $library voltage_map] {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 1]]} {
            error "ervolt: [where $library $path]: voltage_map ([join $pair {, }]) is not (name, number)"
        }
        dict set map {*}$pair
    }
    dict set header voltage_map $map

    set conditions [dict create]
    foreach group [children $library operating_conditions] {
        dict set conditions [lindex [dict get $group args] 0] [dict create \
            process [number $group process $path] \
            temperature [number $group temperature $path] \
            voltage [number $group voltage $path]]
    }
    dict set header operating_conditions $conditions
    if {[has $library default_operating_conditions]} {
        set default [attribute $library default_operating_conditions $path]
        if {![dict exists $conditions $default]} {
            error "ervolt: [where $library $path]: default_operating_conditions '$default' names no operating_conditions group"
        }
        dict set header default_operating_conditions $default
    } else {
        dict set header default_operating_conditions ""
    }

    # read the signal levels
    foreach {kind levels} {input_voltage {vil vih vimin vimax} output_voltage {vol voh vomin vomax}} {
        set result [dict create]
        foreach group [children $library $kind] {
            set values [dict create]
            foreach level $levels {
                dict set values $level [number $group $level $path]
            }
            dict set result [lindex [dict get $group args] 0] $values
        }
        dict set header $kind $result
    }

    dict set header lu_table_template [templates $library lu_table_template $path]
    dict set header power_lut_template [templates $library power_lut_template $path]

    # report the driver waveform by name only
    set waveforms {}
    foreach group [children $library normalized_driver_waveform] {
        set name [lindex [dict get $group args] 0]
        if {$name ni $waveforms} {
            lappend waveforms $name
        }
    }
    dict set header normalized_driver_waveform $waveforms
    return $header
}

# Read one table of a timing group against its template
proc ::ervolt::liberty::table {group templates label} {
    set template_name [lindex [dict get $group args] 0]
    if {![dict exists $templates $template_name]} {
        error "ervolt: [where $group $label]: template '$template_name' is not defined in the library"
    }
    set template [dict get $templates $template_name]
    set table [dict create template $template_name]
    foreach variable {variable_1 variable_2} {
        if {[dict exists $template $variable]} {
            dict set table $variable [dict get $template $variable]
        }
    }

    # take a table's own index before its template's
    foreach name {index_1 index_2} {
        set values [index $group $name $label]
        if {[llength $values] == 0 && [dict exists $template $name]} {
            set values [dict get $template $name]
        }
        dict set table $name $values
    }
    set rows [llength [dict get $table index_1]]
    set columns [llength [dict get $table index_2]]
    if {$rows == 0} {
        error "ervolt: [where $group $label]: neither the table nor template '$template_name' gives index_1"
    }

    set lists [complex $group values]
    if {[llength $lists] != 1} {
        error "ervolt: [where $group $label]: 'values' must appear once, found [llength $lists]"
    }
    set strings [lindex $lists 0]
    set width [expr {$columns == 0 ? $rows : $columns}]
    set height [expr {$columns == 0 ? 1 : $rows}]
    if {[llength $strings] != $height} {
        error "ervolt: [where $group $label]: values has [llength $strings] rows, the index needs $height"
    }
    set values {}
    foreach text $strings {
        set row [numbers $text "[where $group $label] values"]
        if {[llength $row] != $width} {
            error "ervolt: [where $group $label]: a values row has [llength $row] entries, the index needs $width"
        }
        lappend values $row
    }
    dict set table values $values
    return $table
}

# Read the pins, supply pins and delay tables of one cell
proc ::ervolt::liberty::cell {path cellName} {
    variable delay_tables
    variable pin_numbers
    set library [read_file $path]

    set matches {}
    foreach group [children $library cell] {
        if {[dict get $group args] eq [list $cellName]} {
            lappend matches $group
        }
    }
    if {[llength $matches] == 0} {
        error "ervolt: cell '$cellName' is not in Liberty file $path"
    }
    if {[llength $matches] > 1} {
        error "ervolt: cell '$cellName' is defined [llength $matches] times in Liberty file $path"
    }
    set group [lindex $matches 0]
    set templates [templates $library lu_table_template $path]

    foreach kind {bus bundle} {
        if {[llength [children $group $kind]] > 0} {
            error "ervolt: [where $group $path]: $kind groups are not read"
        }
    }

    set result [dict create name $cellName area [number $group area $path]]

    set supplies [dict create]
    foreach pg [children $group pg_pin] {
        set supply [dict create]
        foreach name {direction pg_type voltage_name} {
            if {[has $pg $name]} {
                dict set supply $name [attribute $pg $name $path]
            }
        }
        dict set supplies [lindex [dict get $pg args] 0] $supply
    }
    dict set result pg_pins $supplies

    set pins [dict create]
    foreach pin [children $group pin] {
        set entry [dict create direction [attribute $pin direction $path]]
        if {[has $pin function]} {
            dict set entry function [attribute $pin function $path]
        }
        foreach name $pin_numbers {
            if {[has $pin $name]} {
                dict set entry $name [number $pin $name $path]
            }
        }

        # read the timing arcs ending at this pin
        set arcs {}
        foreach timing [children $pin timing] {
            set arc [dict create related_pin [attribute $timing related_pin $path]]
            foreach name {timing_sense timing_type when} {
                if {[has $timing $name]} {
                    dict set arc $name [attribute $timing $name $path]
                } else {
                    dict set arc $name ""
                }
            }
            set tables [dict create]
            foreach name $delay_tables {
                set found [children $timing $name]
                if {[llength $found] > 1} {
                    error "ervolt: [where $timing $path]: table '$name' appears [llength $found] times"
                }
                if {[llength $found] == 1} {
                    dict set tables $name [table [lindex $found 0] $templates $path]
                }
            }
            dict set arc tables $tables
            lappend arcs $arc
        }
        dict set entry timing $arcs

        foreach name [dict get $pin args] {
            if {[dict exists $pins $name]} {
                error "ervolt: [where $pin $path]: pin '$name' is defined twice"
            }
            dict set pins $name $entry
        }
    }
    dict set result pins $pins
    return $result
}

proc ::ervolt::liberty::same_axes {first second} {
    foreach name {index_1 index_2} {
        set one [dict get $first $name]
        set other [dict get $second $name]
        if {[llength $one] != [llength $other]} {
            return 0
        }
        foreach a $one b $other {
            if {$a != $b} {
                return 0
            }
        }
    }
    return 1
}

# Return the slew and load index of each arc of a cell
proc ::ervolt::liberty::cell_grid {cellDict} {
    set cellName [dict get $cellDict name]
    set grid [dict create]
    dict for {output pin} [dict get $cellDict pins] {
        foreach arc [dict get $pin timing] {
            set related [dict get $arc related_pin]
            dict for {name table} [dict get $arc tables] {
                set where "cell $cellName arc $related -> $output table $name"
                foreach {variable expected} {
                    variable_1 input_net_transition
                    variable_2 total_output_net_capacitance
                } {
                    if {![dict exists $table $variable] || [dict get $table $variable] ne $expected} {
                        error "ervolt: $where: template '[dict get $table template]' does not have $variable $expected"
                    }
                }
                set axes [dict create index_1 [dict get $table index_1] index_2 [dict get $table index_2]]

                # require one grid for every table of an arc
                if {![dict exists $grid $output $related]} {
                    dict set grid $output $related $axes
                    set first($output,$related) $name
                } elseif {![same_axes [dict get $grid $output $related] $axes]} {
                    error "ervolt: $where: index differs from table $first($output,$related) of the same arc ([dict get $grid $output $related] against $axes)"
                }
            }
        }
    }
    if {[dict size $grid] == 0} {
        error "ervolt: cell $cellName has no delay tables"
    }
    return $grid
}

# Liberty writer

namespace eval ::ervolt::writer {}

proc ::ervolt::writer::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

proc ::ervolt::writer::numbers {values} {
    return [join [lmap value $values {number $value}] ", "]
}

# Scale factor from a Liberty unit string such as 1ps, 1pW or {1 ff}.
proc ::ervolt::writer::unit_scale {unit} {
    set unit [string tolower [string map {, " " \" ""} $unit]]
    if {![regexp {^\s*([0-9.]+)\s*([a-z]+)\s*$} $unit -> multiple name]} {
        error "ervolt: cannot read the Liberty unit '$unit'"
    }
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    set base [string index $name end]
    if {$base in {s w v a f}} {
        set prefix [string range $name 0 end-1]
    } elseif {[string match *ohm $name]} {
        set prefix [string range $name 0 end-3]
    } else {
        error "ervolt: cannot read the Liberty unit '$unit'"
    }
    if {$name eq "ff"} {
        set prefix f
    }
    if {$prefix eq ""} {
        return $multiple
    }
    if {![dict exists $prefixes $prefix]} {
        error "ervolt: cannot read the Liberty unit '$unit'"
    }
    return [expr {$multiple * [dict get $prefixes $prefix]}]
}

proc ::ervolt::writer::table {indent kind template table scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{"]
    lappend lines "$pad  index_1 (\"[numbers [dict get $table index_1]]\");"
    lappend lines "$pad  index_2 (\"[numbers [dict get $table index_2]]\");"
    set rows [lmap row [dict get $table values] {
        format {%s    "%s"} $pad [numbers [lmap value $row {expr {$value / $scale}}]]
    }]
    lappend lines "$pad  values ( \\"
    lappend lines "[join $rows ", \\\n"] \\"
    lappend lines "$pad  );"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# The template a table names: the shipped one where the table has the shipped
# template's size, else one of its own size, which the library defines. ABC
# fails on a table whose index is longer than its template's.
proc ::ervolt::writer::template_name {units kind table} {
    set size [list [llength [dict get $table index_1]] [llength [dict get $table index_2]]]
    if {![dict exists $units ${kind}_size] || [dict get $units ${kind}_size] eq $size} {
        return [dict get $units ${kind}_template]
    }
    return ervolt_${kind}_template_[join $size x]
}

proc ::ervolt::writer::timing_group {related sense when tables units} {
    set lines [list "      timing () \{"]
    lappend lines "        related_pin : \"$related\";"
    lappend lines "        timing_sense : $sense;"
    lappend lines "        timing_type : combinational;"
    if {$when ne ""} {
        lappend lines "        when : \"$when\";"
    }
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        set table [dict get $tables $name]
        lappend lines [table 8 $name [template_name $units delay $table] $table [dict get $units time]]
    }
    lappend lines "      \}"
    return [join $lines \n]
}

proc ::ervolt::writer::power_group {related when tables units} {
    set lines [list "      internal_power () \{"]
    lappend lines "        related_pin : \"$related\";"
    lappend lines "        related_pg_pin : VDD;"
    if {$when ne ""} {
        lappend lines "        when : \"$when\";"
    }
    foreach {name source} {rise_power rise_internal fall_power fall_internal} {
        set table [dict get $tables $source]
        lappend lines [table 8 $name [template_name $units power $table] $table [dict get $units energy]]
    }
    lappend lines "      \}"
    return [join $lines \n]
}

# Cell group from a characterised cell.
proc ::ervolt::writer::cell {data} {
    set units [dict get $data units]
    set lines [list "  cell ([dict get $data cell]) \{"]
    lappend lines "    area : [number [dict get $data area]];"
    lappend lines "    pg_pin (VDD) \{\n      voltage_name : VDD;\n      pg_type : primary_power;\n    \}"
    lappend lines "    pg_pin (VSS) \{\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    \}"

    # leakage
    set leakage [dict get $data leakage]
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [dict get $state power]}]
    }
    lappend lines "    cell_leakage_power : [number [expr {$total / [llength $leakage] / [dict get $units leakage]}]];"
    foreach state $leakage {
        lappend lines "    leakage_power () \{"
        lappend lines "      when : \"[dict get $state when]\";"
        lappend lines "      value : [number [expr {[dict get $state power] / [dict get $units leakage]}]];"
        lappend lines "      related_pg_pin : VDD;"
        lappend lines "    \}"
    }

    # pins, outputs with their arcs
    dict for {pin info} [dict get $data pins] {
        lappend lines "    pin ($pin) \{"
        lappend lines "      direction : [dict get $info direction];"
        lappend lines "      related_power_pin : VDD;"
        lappend lines "      related_ground_pin : VSS;"
        if {[dict get $info direction] eq "input"} {
            set rise [expr {[dict get $info rise_capacitance] / [dict get $units capacitance]}]
            set fall [expr {[dict get $info fall_capacitance] / [dict get $units capacitance]}]
            lappend lines "      capacitance : [number [expr {max($rise, $fall)}]];"
            lappend lines "      rise_capacitance : [number $rise];"
            lappend lines "      fall_capacitance : [number $fall];"
            lappend lines "      max_transition : [number [dict get $info max_transition]];"
        } else {
            lappend lines "      function : \"[dict get $info function]\";"
            lappend lines "      max_capacitance : [number [dict get $info max_capacitance]];"
            foreach arc [dict get $data arcs] {
                if {[dict get $arc output] ne $pin} {
                    continue
                }
                foreach group [dict get $arc groups] {
                    lappend lines [timing_group [dict get $arc input] [dict get $group sense] \
                        [dict get $group when] [dict get $group tables] $units]
                }
                foreach state [dict get $arc states] {
                    lappend lines [power_group [dict get $arc input] [dict get $state power_when] \
                        [dict get $state tables] $units]
                }
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

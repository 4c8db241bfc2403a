# Shipped table audit

namespace eval ::ervolt::audit {
    # kind: its name in the report, a short column heading and what is counted
    variable kinds {
        load            {"Delay or transition falls as load grows" "Falls with load" rows}
        transition_slew {"Output transition falls as input slew grows" "Transition falls with slew" columns}
        delay_slew      {"Delay falls as input slew grows" "Delay falls with slew" columns}
        sense           {"timing_sense disagrees with the function" "Wrong sense" arcs}
        output_related  {"Arc is related to an output pin" "Related to an output" arcs}
    }
    variable own_words {
        falls             "Ervolt's table also falls there"
        rises             "Ervolt's table does not fall there"
        not_characterised "Ervolt does not characterise the arc"
        grid_differs      "Ervolt's grid lacks those index values"
    }
    variable delay_tables {cell_rise cell_fall}
    variable transition_tables {rise_transition fall_transition}
    variable axes {input_net_transition total_output_net_capacitance}
    variable combinational {{} combinational combinational_rise combinational_fall}
    variable columns {kind library cell output related when timing_type table own drop detail}

    # size bins of the largest fall of a row or column, in percent
    variable drop_edges {0.1 1}

    # the library under audit and what it has found so far
    variable current [dict create]
    variable findings {}
    variable checked [dict create]
    variable not_checked [dict create]
    variable own_indexes [dict create]
    variable trees
    variable values
    variable pin_lists
}

# Audit one shipped Liberty file
proc ::ervolt::audit::library {path ownPaths} {
    variable findings
    variable checked
    variable not_checked

    set own [own_index $ownPaths]
    set tree [::ervolt::liberty::read_file $path]

    # Uncache the tree at once: a parsed AO or OA file takes half a gigabyte.
    dict unset ::ervolt::liberty::cache [file normalize $path]

    reset $path [::ervolt::liberty::templates $tree lu_table_template $path] [units $tree $path] $own
    set cells 0
    foreach cell [::ervolt::liberty::children $tree cell] {
        audit_cell $cell
        incr cells
    }
    return [dict create findings $findings checked $checked not_checked $not_checked \
        cells [dict create [file tail $path] $cells]]
}

# Audit several files and merge their results
# Audit several files and merge their results. A visitor, when given, is
# called with each path before its audit, while the parsed file is still cached.
proc ::ervolt::audit::run {kitPaths ownPaths {visitor ""}} {
    if {[llength $kitPaths] == 0} {
        error "ervolt: no shipped Liberty file to audit"
    }
    set result [dict create findings {} checked {} not_checked {} cells {}]
    foreach path $kitPaths {
        if {$visitor ne ""} {
            {*}$visitor $path
        }
        set one [library $path $ownPaths]
        ::ervolt::util::progress "audited [file tail $path]: [dict get $one cells [file tail $path]]\
            cells, [llength [dict get $one findings]] findings"

        # merge the counts
        dict lappend result findings {*}[dict get $one findings]
        foreach part {checked not_checked cells} {
            set counts [dict get $result $part]
            dict for {key count} [dict get $one $part] {
                dict incr counts $key $count
            }
            dict set result $part $counts
        }
    }
    return $result
}

proc ::ervolt::audit::reset {path templates units own} {
    variable current
    variable findings
    variable checked
    variable not_checked
    variable kinds
    variable trees
    variable values
    variable pin_lists

    set current [dict create path $path library [file tail $path] templates $templates \
        units $units own $own]
    set findings {}
    set checked [dict create]
    foreach kind [dict keys $kinds] {
        dict set checked $kind 0
    }
    set not_checked [dict create]
    array unset trees
    array unset values
    array unset pin_lists
}

proc ::ervolt::audit::count {kind} {
    variable checked
    dict incr checked $kind
}

proc ::ervolt::audit::skip {reason {count 1}} {
    variable not_checked
    dict incr not_checked $reason $count
}

proc ::ervolt::audit::found {kind context table detail {own ""} {drop ""}} {
    variable findings
    set finding [dict create kind $kind]
    foreach key {library cell output related when timing_type} {
        dict set finding $key [dict get $context $key]
    }
    dict set finding table $table
    dict set finding detail $detail
    if {$own ne ""} {
        dict set finding own $own
    }
    if {$drop ne ""} {
        dict set finding drop $drop
    }
    lappend findings $finding
}

proc ::ervolt::audit::unchecked {reason} {
    throw {ERVOLT UNCHECKED} $reason
}

# Split a related_pin value, which may name several pins
proc ::ervolt::audit::names {text} {
    return [regexp -all -inline {\S+} $text]
}

proc ::ervolt::audit::optional {group name label} {
    if {![::ervolt::liberty::has $group $name]} {
        return ""
    }
    return [::ervolt::liberty::attribute $group $name $label]
}

# Units of the time and load axes, as suffixes for the findings
proc ::ervolt::audit::units {library label} {
    set time ""
    if {[::ervolt::liberty::has $library time_unit]} {
        set text [::ervolt::liberty::attribute $library time_unit $label]
        if {![regexp {^1([a-zA-Z]+)$} $text -> unit]} {
            set unit "x $text"
        }
        set time " $unit"
    }
    set load ""
    set pair [lindex [::ervolt::liberty::complex $library capacitive_load_unit] 0]
    if {[llength $pair] == 2} {
        lassign $pair scale unit
        set unit [string map {ff fF pf pF} [string tolower $unit]]
        set load [expr {$scale == 1 ? " $unit" : " x $scale $unit"}]
    }
    return [list $time $load]
}

# Cells and pins

proc ::ervolt::audit::audit_cell {cell} {
    variable current
    set name [lindex [dict get $cell args] 0]
    set label "[dict get $current path]: cell $name"
    dict set current cell $name
    dict set current pins [cell_pins $cell $label]
    count_bus_timing $cell

    dict for {pinName pin} [dict get $current pins] {
        foreach timing [::ervolt::liberty::children [dict get $pin group] timing] {
            audit_arc $pinName $pin $timing "$label pin $pinName"
        }
    }
}

# Collect the pins of a cell, with those of its bus and bundle groups
proc ::ervolt::audit::cell_pins {cell label} {
    set pins [dict create]
    foreach group [::ervolt::liberty::children $cell pin] {
        add_pin pins $group {} $label
    }
    foreach kind {bus bundle} {
        foreach parent [::ervolt::liberty::children $cell $kind] {
            set inherited [pin_attributes $parent {} $label]
            foreach group [::ervolt::liberty::children $parent pin] {
                add_pin pins $group $inherited $label
            }
        }
    }
    return $pins
}

proc ::ervolt::audit::pin_attributes {group inherited label} {
    set attributes $inherited
    foreach name {direction function} {
        if {[::ervolt::liberty::has $group $name]} {
            dict set attributes $name [::ervolt::liberty::attribute $group $name $label]
        }
    }
    return $attributes
}

proc ::ervolt::audit::add_pin {pinsVar group inherited label} {
    upvar 1 $pinsVar pins
    set attributes [pin_attributes $group $inherited $label]
    if {![dict exists $attributes direction]} {
        error "ervolt: [::ervolt::liberty::where $group $label]: pin has no direction"
    }
    dict set attributes group $group
    foreach name [dict get $group args] {
        if {[dict exists $pins $name]} {
            error "ervolt: [::ervolt::liberty::where $group $label]: pin '$name' is defined twice"
        }
        dict set pins $name $attributes
    }
}

# Count timing groups placed directly in a bus or bundle group as not read
proc ::ervolt::audit::count_bus_timing {cell} {
    foreach kind {bus bundle} {
        foreach parent [::ervolt::liberty::children $cell $kind] {
            set timings [llength [::ervolt::liberty::children $parent timing]]
            if {$timings > 0} {
                skip "timing group directly in $kind [lindex [dict get $parent args] 0] not read" $timings
            }
        }
    }
}

proc ::ervolt::audit::is_input {name} {
    variable current
    return [expr {[dict exists $current pins $name]
        && [dict get $current pins $name direction] eq "input"}]
}

# Arcs

proc ::ervolt::audit::audit_arc {pinName pin timing label} {
    variable current
    set related [::ervolt::liberty::attribute $timing related_pin $label]
    set context [dict create library [dict get $current library] cell [dict get $current cell] \
        output $pinName related $related when [optional $timing when $label] \
        timing_type [optional $timing timing_type $label]]

    foreach name [names $related] {
        set one [dict replace $context related $name]
        check_related $one
        check_sense $one $pin $timing $label
    }
    check_tables $context $timing $label
}

proc ::ervolt::audit::check_related {context} {
    variable current
    count output_related
    set name [dict get $context related]
    if {[dict exists $current pins $name] && [dict get $current pins $name direction] eq "output"} {
        found output_related $context "" \
            "related_pin $name is an output pin of the cell, so the arc starts at an output."
    }
}

proc ::ervolt::audit::check_sense {context pin timing label} {
    variable combinational
    set type [dict get $context timing_type]
    if {$type ni $combinational} {
        skip "sense not checked: timing_type $type"
        return
    }
    if {[dict get $pin direction] ne "output"} {
        skip "sense not checked: combinational arc ends at an [dict get $pin direction] pin"
        return
    }
    if {![::ervolt::liberty::has $timing timing_sense]} {
        skip "sense not checked: no timing_sense"
        return
    }
    set declared [::ervolt::liberty::attribute $timing timing_sense $label]
    try {
        set sense [derive_sense [dict get $context output] [dict get $context related] \
            [dict get $context when]]
    } trap {ERVOLT UNCHECKED} reason {
        skip "sense not checked: $reason"
        return
    }

    count sense
    if {$sense ne $declared} {
        found sense $context "" [sense_detail $context [dict get $pin function] $declared $sense]
    }
}

proc ::ervolt::audit::sense_detail {context function declared sense} {
    set output "[dict get $context output] = $function"
    if {[dict get $context when] ne ""} {
        append output " under when [dict get $context when]"
    }
    if {$sense eq "none"} {
        return "[dict get $context related] has no effect on $output, yet timing_sense is $declared."
    }
    return "timing_sense is $declared, but $output makes the arc $sense."
}

# Sense of the function

# Derive the sense of an arc from the function of its output and its when
proc ::ervolt::audit::derive_sense {output related when} {
    variable current
    if {![dict exists $current pins $related]} {
        unchecked "related pin is not a pin of the cell"
    }
    if {![is_input $related]} {
        unchecked "related pin is an [dict get $current pins $related direction] pin"
    }
    set tree [function_tree $output]
    set whenTree ""
    set derived [dict create]
    if {$when ne ""} {
        set whenTree [parsed $when when]
        foreach name [pins $whenTree] {
            if {[is_input $name]} {
                continue
            }
            if {![dict exists $current pins $name]
                    || [dict get $current pins $name direction] ne "output"} {
                unchecked "when reads $name, which is neither an input nor an output pin"
            }
            dict set derived $name [function_tree $name]
        }
    }
    return [sense_of [dict get $current pins $output function] $tree $related $whenTree $derived]
}

# Parse a function or when string once per library
proc ::ervolt::audit::parsed {expression what} {
    variable trees
    if {![info exists trees($expression)]} {
        set status [catch {::ervolt::arcs::parse $expression} tree]
        set trees($expression) [list $status $tree]
    }
    lassign $trees($expression) status tree
    if {$status} {
        unchecked "$what [regsub {^ervolt: } $tree {}]"
    }
    return $tree
}

proc ::ervolt::audit::pins {tree} {
    variable pin_lists
    if {![info exists pin_lists($tree)]} {
        set pin_lists($tree) [::ervolt::arcs::pins $tree]
    }
    return $pin_lists($tree)
}

proc ::ervolt::audit::function_tree {pinName} {
    variable current
    set pin [dict get $current pins $pinName]
    if {![dict exists $pin function]} {
        unchecked "output pin has no function"
    }
    set tree [parsed [dict get $pin function] function]
    foreach name [pins $tree] {
        if {![is_input $name]} {
            unchecked "function reads $name, which is not an input pin"
        }
    }
    return $tree
}

# Find how raising the related pin moves the output over every side state that when allows
proc ::ervolt::audit::sense_of {function tree related whenTree derived} {
    set functionPins [pins $tree]
    set rises 0
    set falls 0
    foreach side [when_sides $whenTree $derived $related] {
        set free {}
        foreach name $functionPins {
            if {$name ne $related && ![dict exists $side $name]} {
                lappend free $name
            }
        }
        foreach rest [assignments $free] {
            set low [dict merge $side $rest [list $related 0]]
            set high [dict replace $low $related 1]
            set step [expr {[output_value $function $tree $functionPins $high]
                - [output_value $function $tree $functionPins $low]}]
            if {$step > 0} {
                set rises 1
            } elseif {$step < 0} {
                set falls 1
            }
        }
    }
    return [lindex {none positive_unate negative_unate non_unate} [expr {$rises + 2 * $falls}]]
}

proc ::ervolt::audit::output_value {function tree functionPins assignment} {
    variable values
    set key [list $function {*}[lmap name $functionPins {dict get $assignment $name}]]
    if {![info exists values($key)]} {
        set values($key) [::ervolt::arcs::evaluate $tree $assignment]
    }
    return $values($key)
}

# List the side states, over the pins that when reads, in which when holds
proc ::ervolt::audit::when_sides {whenTree derived related} {
    if {$whenTree eq ""} {
        return [list {}]
    }

    # take a sum of products of input literals term by term, the kit form
    set cubes [cubes $whenTree]
    set reads [lmap cube $cubes {dict exists $cube $related}]
    if {[llength $cubes] > 0 && [dict size $derived] == 0 && 1 ni $reads} {
        return $cubes
    }

    # Keep a side state if the when holds at either end of the edge, because a
    # when that reads the output or the related pin changes along the edge.
    set names {}
    foreach name [concat [pins $whenTree] \
            {*}[lmap tree [dict values $derived] {pins $tree}]] {
        if {$name ne $related && ![dict exists $derived $name]} {
            lappend names $name
        }
    }
    set sides {}
    foreach side [assignments [lsort -unique $names]] {
        foreach value {0 1} {
            set state [dict replace $side $related $value]
            dict for {output tree} $derived {
                dict set state $output [::ervolt::arcs::evaluate $tree $state]
            }
            if {[::ervolt::arcs::evaluate $whenTree $state]} {
                lappend sides $side
                break
            }
        }
    }
    return $sides
}

# Return a sum of products of pin literals as a list of cubes, or an empty list
proc ::ervolt::audit::cubes {tree} {
    set terms [expr {[lindex $tree 0] eq "or" ? [lrange $tree 1 end] : [list $tree]}]
    set cubes {}
    foreach term $terms {
        set cube [cube $term]
        if {[dict size $cube] == 0} {
            return {}
        }
        lappend cubes $cube
    }
    return $cubes
}

# Return a product of pin literals as a dict of pin values, or an empty dict
proc ::ervolt::audit::cube {tree} {
    set literals [expr {[lindex $tree 0] eq "and" ? [lrange $tree 1 end] : [list $tree]}]
    set cube [dict create]
    foreach literal $literals {
        lassign $literal type operand
        if {$type eq "pin"} {
            set name $operand
            set value 1
        } elseif {$type eq "not" && [lindex $operand 0] eq "pin"} {
            set name [lindex $operand 1]
            set value 0
        } else {
            return {}
        }
        if {[dict exists $cube $name] && [dict get $cube $name] != $value} {
            return {}
        }
        dict set cube $name $value
    }
    return $cube
}

proc ::ervolt::audit::assignments {names} {
    set result {}
    set count [llength $names]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set assignment {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set assignment [lindex $names $bit] [expr {($code >> $bit) & 1}]
        }
        lappend result $assignment
    }
    return $result
}

# Tables

proc ::ervolt::audit::check_tables {context timing label} {
    variable current
    set templates [dict get $current templates]
    foreach group [dict get $timing groups] {
        set reason [unread_reason $group $templates $label]
        if {$reason ne ""} {
            skip $reason
            continue
        }
        set table [::ervolt::liberty::table $group $templates $label]
        if {[llength [dict get $table index_2]] == 0} {
            error "ervolt: [::ervolt::liberty::where $group $label]: neither the table nor\
                template '[dict get $table template]' gives index_2"
        }
        check_load $context [dict get $group type] $table
        check_slew $context [dict get $group type] $table
    }
}

# Say why a table of a timing group is not read, or return nothing
proc ::ervolt::audit::unread_reason {group templates label} {
    variable axes
    variable delay_tables
    variable transition_tables
    set type [dict get $group type]
    set template [lindex [dict get $group args] 0]
    if {$template eq "scalar"} {
        return "table not read: template scalar"
    }
    if {![dict exists $templates $template]} {
        error "ervolt: [::ervolt::liberty::where $group $label]: template '$template' is not\
            defined in the library"
    }
    set variables {}
    foreach name {variable_1 variable_2} {
        if {[dict exists $templates $template $name]} {
            lappend variables [dict get $templates $template $name]
        }
    }
    if {$variables ne $axes} {
        return "table not read: template $template ([join $variables { by }])"
    }
    if {$type ni [concat $delay_tables $transition_tables]} {
        return "table not read: $type on template $template"
    }
    return ""
}

# Count the falling steps of a series and return the largest, by its share
# of the value before it; the first of equal steps is kept
proc ::ervolt::audit::falls {index series} {
    set steps 0
    set largest {}
    set drop 0.0
    for {set i 1} {$i < [llength $series]} {incr i} {
        set before [lindex $series $i-1]
        set after [lindex $series $i]
        if {$after < $before} {
            incr steps
            set share [expr {100.0 * ($before - $after) / max(abs($before), 1e-12)}]
            if {$share > $drop} {
                set drop $share
                set largest [list [lindex $index $i-1] [lindex $index $i] $before $after]
            }
        }
    }
    return [list $steps {*}$largest $drop]
}

proc ::ervolt::audit::drop_text {drop} {
    return [format "by %.3g %%" $drop]
}

proc ::ervolt::audit::check_load {context type table} {
    variable current
    lassign [dict get $current units] time load
    foreach slew [dict get $table index_1] row [dict get $table values] {
        count load
        lassign [falls [dict get $table index_2] $row] steps from to before after drop
        if {$steps == 0} {
            continue
        }
        found load $context $type "At input slew $slew$time the value falls from $before to\
            $after$time as load grows from $from to $to$load, [drop_text $drop]; $steps of\
            [expr {[llength $row] - 1}] steps fall." "" $drop
    }
}

proc ::ervolt::audit::check_slew {context type table} {
    variable current
    variable transition_tables
    lassign [dict get $current units] time load
    set kind [expr {$type in $transition_tables ? "transition_slew" : "delay_slew"}]
    set slews [dict get $table index_1]
    set column 0
    foreach capacitance [dict get $table index_2] {
        count $kind
        set series [lmap row [dict get $table values] {lindex $row $column}]
        incr column
        lassign [falls $slews $series] steps from to before after drop
        if {$steps == 0} {
            continue
        }
        set detail "At load $capacitance$load the value falls from $before to $after$time as\
            input slew grows from $from to $to$time, [drop_text $drop]; $steps of\
            [expr {[llength $series] - 1}] steps fall."
        if {$kind eq "transition_slew"} {
            found $kind $context $type $detail "" $drop
            continue
        }
        lassign [own_outcome $context $type $from $to $capacitance] own sentence
        found $kind $context $type "$detail $sentence" $own $drop
    }
}

# Ervolt's own tables

# Compare Ervolt's default arcs at the same slews and load
proc ::ervolt::audit::own_outcome {context type from to load} {
    variable current
    variable own_words
    set key [list [dict get $context cell] [dict get $context output] [dict get $context related] $type]
    if {![dict exists [dict get $current own] $key]} {
        return [list not_characterised "[dict get $own_words not_characterised]."]
    }
    set outcome grid_differs
    foreach table [dict get $current own $key] {
        set values [dict get $table values]
        set first [lsearch -exact -real [dict get $table index_1] $from]
        set second [lsearch -exact -real [dict get $table index_1] $to]
        set column [lsearch -exact -real [dict get $table index_2] $load]
        if {$first < 0 || $second < 0 || $column < 0} {
            continue
        }
        set before [lindex $values $first $column]
        set after [lindex $values $second $column]
        if {$after < $before} {
            return [list falls "[dict get $own_words falls], from $before to $after."]
        }
        set outcome rises
        set sentence "[dict get $own_words rises]: $before to $after."
    }
    if {$outcome eq "grid_differs"} {
        set sentence "[dict get $own_words grid_differs] (slew $from and $to, load $load)."
    }
    return [list $outcome $sentence]
}

# Index Ervolt's default-arc tables by cell, output, related pin and table
proc ::ervolt::audit::own_index {paths} {
    variable own_indexes
    set key [lmap path $paths {file normalize $path}]
    if {[dict exists $own_indexes $key]} {
        return [dict get $own_indexes $key]
    }
    set index [dict create]
    set owners [dict create]
    foreach path $paths {
        set library [::ervolt::liberty::read_file $path]
        set templates [::ervolt::liberty::templates $library lu_table_template $path]
        foreach cell [::ervolt::liberty::children $library cell] {
            set name [lindex [dict get $cell args] 0]
            if {[dict exists $owners $name]} {
                error "ervolt: cell $name is in both [dict get $owners $name] and $path"
            }
            dict set owners $name $path
            own_cell index $cell $templates "$path: cell $name"
        }
    }
    dict set own_indexes $key $index
    return $index
}

proc ::ervolt::audit::own_cell {indexVar cell templates label} {
    upvar 1 $indexVar index
    set name [lindex [dict get $cell args] 0]
    dict for {pinName pin} [cell_pins $cell $label] {
        foreach timing [::ervolt::liberty::children [dict get $pin group] timing] {
            if {[::ervolt::liberty::has $timing when]} {
                continue
            }
            set related [::ervolt::liberty::attribute $timing related_pin $label]
            foreach group [dict get $timing groups] {
                if {[unread_reason $group $templates $label] ne ""} {
                    continue
                }
                set table [::ervolt::liberty::table $group $templates "$label pin $pinName"]
                foreach relatedName [names $related] {
                    dict lappend index [list $name $pinName $relatedName [dict get $group type]] $table
                }
            }
        }
    }
}

# Output

proc ::ervolt::audit::write_list {result path} {
    variable columns
    set lines [list [join $columns ,]]
    foreach finding [dict get $result findings] {
        set fields {}
        foreach column $columns {
            lappend fields [csv_field [expr {[dict exists $finding $column]
                ? [dict get $finding $column] : ""}]]
        }
        lappend lines [join $fields ,]
    }
    ::ervolt::util::write_file $path "[join $lines \n]\n"
}

proc ::ervolt::audit::csv_field {text} {
    if {[regexp {[",\n]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

proc ::ervolt::audit::summary {result limit} {
    variable kinds
    set lines [summary_counts $result]
    lappend lines "" {*}[summary_drops $result]
    lappend lines "" {*}[summary_libraries $result] "" {*}[summary_unchecked $result]
    foreach kind [dict keys $kinds] {
        lappend lines "" {*}[summary_findings $result $kind $limit]
    }
    return "[join $lines \n]\n"
}

proc ::ervolt::audit::of_kind {result kind} {
    return [lmap finding [dict get $result findings] {
        if {[dict get $finding kind] ne $kind} continue
        set finding
    }]
}

proc ::ervolt::audit::summary_counts {result} {
    variable kinds
    variable own_words
    set lines {"### Counts" "" "| Check | Examined | Findings |" "| --- | ---: | ---: |"}
    dict for {kind words} $kinds {
        lassign $words title heading unit
        set examined [expr {[dict exists $result checked $kind] ? [dict get $result checked $kind] : 0}]
        lappend lines "| $title | $examined $unit | [llength [of_kind $result $kind]] |"
    }

    # say how Ervolt's tables behave where the kit delay falls with slew
    set delays [of_kind $result delay_slew]
    if {[llength $delays] > 0} {
        set outcomes [lmap finding $delays {dict get $finding own}]
        lappend lines "" "| Where the kit delay falls as input slew grows | Findings |" "| --- | ---: |"
        dict for {own words} $own_words {
            lappend lines "| $words | [llength [lsearch -all -exact $outcomes $own]] |"
        }
    }
    return $lines
}

proc ::ervolt::audit::summary_libraries {result} {
    variable kinds
    set headings [lmap words [dict values $kinds] {lindex $words 1}]
    set lines [list "### Findings per library file" "" "| Library | Cells | [join $headings { | }] |" \
        "| --- | ---: | [join [lrepeat [llength $headings] ---:] { | }] |"]
    set counts [dict create]
    foreach finding [dict get $result findings] {
        dict incr counts [list [dict get $finding library] [dict get $finding kind]]
    }
    foreach library [lsort [dict keys [dict get $result cells]]] {
        set row [lmap kind [dict keys $kinds] {
            expr {[dict exists $counts [list $library $kind]] ? [dict get $counts [list $library $kind]] : 0}
        }]
        lappend lines "| $library | [dict get $result cells $library] | [join $row { | }] |"
    }
    return $lines
}

proc ::ervolt::audit::summary_unchecked {result} {
    set lines {"### Not checked" ""}
    if {[dict size [dict get $result not_checked]] == 0} {
        lappend lines "Every table and arc was read and checked."
        return $lines
    }
    lappend lines "| Reason | Count |" "| --- | ---: |"
    foreach reason [lsort [dict keys [dict get $result not_checked]]] {
        lappend lines "| [cell_text $reason] | [dict get $result not_checked $reason] |"
    }
    return $lines
}

proc ::ervolt::audit::summary_findings {result kind limit} {
    variable kinds
    set found [of_kind $result $kind]
    set lines [list "### [lindex [dict get $kinds $kind] 0]" ""]
    if {[llength $found] == 0} {
        lappend lines "No findings."
        return $lines
    }
    if {[dict exists [lindex $found 0] drop]} {
        set found [lsort -decreasing -command ::ervolt::audit::compare_drop $found]
        set order ", the largest falls first"
    } else {
        set order ""
    }
    set shown [lrange $found 0 [expr {$limit - 1}]]
    set noun [expr {[llength $found] == 1 ? "finding" : "findings"}]
    lappend lines "[llength $found] $noun, [llength $shown] listed$order; the full list is in the CSV file." \
        "" "| Cell | Arc | Table | Detail |" "| --- | --- | --- | --- |"
    foreach finding $shown {
        set table [expr {[dict get $finding table] eq "" ? "-" : [dict get $finding table]}]
        lappend lines "| [dict get $finding cell] | [cell_text [arc_text $finding]] | $table\
            | [cell_text [dict get $finding detail]] |"
    }
    return $lines
}

# lsort is a merge sort, so findings with equal falls keep their file order
proc ::ervolt::audit::compare_drop {first second} {
    set one [dict get $first drop]
    set other [dict get $second drop]
    return [expr {$one > $other ? 1 : ($one < $other ? -1 : 0)}]
}

# Count the falling findings of each kind by the size of their largest fall
proc ::ervolt::audit::summary_drops {result} {
    variable kinds
    variable drop_edges
    lassign $drop_edges small large
    set lines [list "| Check | Largest fall below $small % | $small to $large % | $large % and above |" \
        "| --- | ---: | ---: | ---: |"]
    dict for {kind words} $kinds {
        set found [of_kind $result $kind]
        if {[llength $found] == 0 || ![dict exists [lindex $found 0] drop]} {
            continue
        }
        set counts {0 0 0}
        foreach finding $found {
            set drop [dict get $finding drop]
            set bin [expr {$drop < $small ? 0 : ($drop < $large ? 1 : 2)}]
            lset counts $bin [expr {[lindex $counts $bin] + 1}]
        }
        lappend lines "| [lindex $words 0] | [join $counts { | }] |"
    }
    return $lines
}

proc ::ervolt::audit::arc_text {finding} {
    set text "[dict get $finding related] -> [dict get $finding output]"
    if {[dict get $finding when] ne ""} {
        append text " when [dict get $finding when]"
    }
    if {[dict get $finding timing_type] ni {"" combinational}} {
        append text " ([dict get $finding timing_type])"
    }
    return $text
}

# Escape the characters that break a Markdown table cell
proc ::ervolt::audit::cell_text {text} {
    return [string map {| \\| * \\*} $text]
}

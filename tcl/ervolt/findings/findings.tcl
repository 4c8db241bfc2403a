# Findings against the shipped tables

namespace eval ::ervolt::findings {
    variable header {cell arc timing_type table index own_ps kit_ps}

    # an entry is a finding past 5 % of Ervolt's value or 2 ps, whichever is larger
    variable bound_share 0.05
    variable bound_ps 2.0

    # the specification's acceptance, per flavour
    variable median_limit_pct 25.0

    # cause limits, in percent of Ervolt's value
    variable scaled_spread_pct 2.0
    variable axis_quiet_pct 5.0
    variable offset_pct 2.5
}

# Read signoff's entry-by-entry comparison with the kit's tables.
proc ::ervolt::findings::read_reference {path} {
    variable header
    if {![file exists $path]} {
        error "ervolt: no kit comparison at $path; run signoff first"
    }
    set lines [split [string trimright [::ervolt::util::read_file $path] \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        error "ervolt: $path: the first line is '[lindex $lines 0]', expected '[join $header ,]'"
    }
    if {[llength $lines] < 2} {
        error "ervolt: $path holds no entries"
    }

    # A default arc of a non-unate pair appears once per sense under one name,
    # in library order, so each repeat of a position starts a new instance.
    set entries {}
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set entry [parse_line $line "$path line $number"]
        set key [dict get $entry full],[dict get $entry arc],[dict get $entry table]
        set position "[dict get $entry row] [dict get $entry column]"
        dict incr seen [list $key $position]
        dict set entry instance [expr {[dict get $seen [list $key $position]] - 1}]
        lappend entries $entry
    }
    return $entries
}

# Name the instances of a repeated arc by the senses of Ervolt's own default
# arcs, checked entry by entry against the own library's values.
proc ::ervolt::findings::name_senses {entries own_paths} {
    set repeated [dict create]
    foreach entry $entries {
        if {[dict get $entry instance] > 0} {
            dict set repeated [dict get $entry full] 1
        }
    }
    set senses [dict create]
    foreach path $own_paths {
        set library [::ervolt::liberty::read_file $path]
        foreach group [::ervolt::liberty::children $library cell] {
            set full [lindex [dict get $group args] 0]
            if {[dict exists $repeated $full]} {
                dict set senses $full [default_arcs [::ervolt::liberty::cell $path $full]]
            }
        }
    }

    return [lmap entry $entries {
        dict with entry {
            if {![dict exists $repeated $full] || [string match *@* $arc]} {
                set entry
            } else {
                dict set entry arc [sense_arc $senses $entry]
            }
        }
    }]
}

# Default arcs of a cell as RELATED-OUTPUT to a list of {sense tables}, in file order.
proc ::ervolt::findings::default_arcs {cell} {
    set result [dict create]
    dict for {output pin} [dict get $cell pins] {
        foreach arc [dict get $pin timing] {
            if {[dict get $arc when] eq ""} {
                dict lappend result [dict get $arc related_pin]-$output \
                    [list [dict get $arc timing_sense] [dict get $arc tables]]
            }
        }
    }
    return $result
}

proc ::ervolt::findings::sense_arc {senses entry} {
    dict with entry {
        set where "$full $arc $table entry $row $column"
        if {![dict exists $senses $full $arc]} {
            error "ervolt: $where repeats, and no own library has a default arc $arc of $full"
        }
        set arcs [dict get $senses $full $arc]
        if {$instance >= [llength $arcs]} {
            error "ervolt: $where appears [expr {$instance + 1}] times, the own library has\
                [llength $arcs] default arcs $arc"
        }
        lassign [lindex $arcs $instance] sense tables
        set value [lindex [dict get $tables $table values] $row $column]
        if {$value != $own} {
            error "ervolt: $where: instance [expr {$instance + 1}] reads $own ps, the own\
                library's $sense arc $value ps"
        }
        return $arc~[dict get {positive_unate pos negative_unate neg non_unate non} $sense]
    }
}

proc ::ervolt::findings::parse_line {line where} {
    set fields [split $line ,]
    if {[llength $fields] != 7} {
        error "ervolt: $where: [llength $fields] fields, expected 7: '$line'"
    }
    lassign $fields full arc type table index own kit
    lassign [::ervolt::kit::split_name $full $where] cell flavour
    if {![regexp {^([A-Za-z0-9_]+)-([A-Za-z0-9_]+)(?:@(.+))?$} $arc -> related output when]} {
        error "ervolt: $where: arc '$arc' is not RELATED-OUTPUT or RELATED-OUTPUT@WHEN"
    }
    if {$table ni $::ervolt::liberty::delay_tables} {
        error "ervolt: $where: table '$table' is not a delay or transition table"
    }
    if {![regexp {^([0-9]+) ([0-9]+)$} $index -> row column]} {
        error "ervolt: $where: index '$index' is not two positions"
    }
    foreach value [list $own $kit] {
        if {![::ervolt::util::is_number $value]} {
            error "ervolt: $where: '$value' is not a finite number"
        }
    }
    if {$own == 0} {
        error "ervolt: $where: Ervolt's value is 0 ps, which gives no relative error"
    }
    return [dict create cell $cell flavour $flavour full $full arc $arc related $related \
        output $output when $when timing_type $type table $table row $row column $column \
        own $own kit $kit]
}

# Signed error of the shipped value against Ervolt's, in ps and in percent of Ervolt's value.
proc ::ervolt::findings::error_of {own kit} {
    set picoseconds [expr {double($kit) - $own}]
    return [list $picoseconds [expr {100.0 * $picoseconds / abs($own)}]]
}

# The bound of an entry: 5 % of the reference value or 2 ps, whichever is larger.
proc ::ervolt::findings::bound {reference} {
    variable bound_share
    variable bound_ps
    return [expr {max($bound_share * abs($reference), $bound_ps)}]
}

proc ::ervolt::findings::is_finding {own kit} {
    return [expr {abs(double($kit) - $own) > [bound $own]}]
}

# Group the entries by table, each a dict of "row column" to {own kit}.
proc ::ervolt::findings::tables {entries} {
    set result [dict create]
    foreach entry $entries {
        dict with entry {
            set key [list $full $arc $table]
            if {[dict exists $result $key values "$row $column"]} {
                error "ervolt: entry $row $column of $full $arc $table appears twice"
            }
            dict set result $key values "$row $column" [list $own $kit]
            dict set result $key arc $arc
        }
    }

    # require every table to be a full rectangle
    dict for {key table} $result {
        set positions [dict keys [dict get $table values]]
        set rows [expr {1 + [tcl::mathfunc::max {*}[lmap position $positions {lindex $position 0}]]}]
        set columns [expr {1 + [tcl::mathfunc::max {*}[lmap position $positions {lindex $position 1}]]}]
        if {[llength $positions] != $rows * $columns} {
            error "ervolt: [join $key { }] has [llength $positions] entries, not a full\
                $rows by $columns table"
        }
        dict set result $key rows $rows
        dict set result $key columns $columns
    }
    return $result
}

proc ::ervolt::findings::value {table row column which} {
    lassign [dict get $table values "$row $column"] own kit
    return [set $which]
}

proc ::ervolt::findings::percent_at {table row column} {
    lassign [dict get $table values "$row $column"] own kit
    return [lindex [error_of $own $kit] 1]
}

proc ::ervolt::findings::finding_positions {table} {
    set found {}
    dict for {position pair} [dict get $table values] {
        if {[is_finding {*}$pair]} {
            lappend found $position
        }
    }
    return $found
}

# Group full cell names by the shipped Liberty file that holds them.
proc ::ervolt::findings::kit_files {fulls} {
    set by_file [dict create]
    foreach full [lsort -unique $fulls] {
        lassign [::ervolt::kit::split_name $full "kit comparison"] cell flavour
        dict lappend by_file [file normalize [::ervolt::kit::liberty_file $cell $flavour]] $full
    }
    return $by_file
}

# Read the slew and load index of the arcs of some cells of one kit file.
proc ::ervolt::findings::file_grids {path names} {
    set header [::ervolt::liberty::header $path]
    if {[dict get $header time_unit] ne "1ps"
            || [string tolower [dict get $header capacitive_load_unit]] ne "1 ff"} {
        error "ervolt: $path: units are [dict get $header time_unit] and\
            [dict get $header capacitive_load_unit], the findings are written in 1ps and 1 ff"
    }
    set grids [dict create]
    foreach full $names {
        dict set grids $full [::ervolt::liberty::cell_grid [::ervolt::liberty::cell $path $full]]
    }
    return $grids
}

# Read the grids of cells from the kit's Liberty, one file at a time.
proc ::ervolt::findings::kit_grids {fulls} {
    set grids [dict create]
    dict for {path names} [kit_files $fulls] {
        set grids [dict merge $grids [file_grids $path $names]]

        # drop the parsed file, because the largest kit files take hundreds of MB each
        dict unset ::ervolt::liberty::cache $path
    }
    return $grids
}

# The slew and load index of one table, checked against signoff's positions.
proc ::ervolt::findings::table_grid {grids key table} {
    lassign $key full arc name
    lassign [split [lindex [split $arc @~] 0] -] related output
    if {![dict exists $grids $full $output $related]} {
        error "ervolt: the kit has no $related to $output arc in $full"
    }
    set grid [dict get $grids $full $output $related]
    set rows [llength [dict get $grid index_1]]
    set columns [llength [dict get $grid index_2]]
    if {$rows != [dict get $table rows] || $columns != [dict get $table columns]} {
        error "ervolt: $full $arc $name: the kit comparison holds [dict get $table rows] by\
            [dict get $table columns] entries, the kit's table $rows by $columns"
    }
    return $grid
}

# The index of every arc of the named cells in Ervolt's own libraries.
proc ::ervolt::findings::own_grids {paths fulls} {
    set grids [dict create]
    foreach path $paths {
        set library [::ervolt::liberty::read_file $path]
        foreach group [::ervolt::liberty::children $library cell] {
            set full [lindex [dict get $group args] 0]
            if {$full in $fulls} {
                dict set grids $full [::ervolt::liberty::cell_grid [::ervolt::liberty::cell $path $full]]
            }
        }
    }
    return $grids
}

# Move each entry from its place in Ervolt's index to its place in the kit's,
# by index value, never by position. signoff lists every entry of Ervolt's
# tables, with the kit's table interpolated where Ervolt's index has a value
# that the kit's lacks (a point the grid study added); those entries have no
# shipped counterpart and are returned apart, as not compared.
proc ::ervolt::findings::kit_positions {entries own kit} {
    set compared {}
    set added {}
    foreach entry $entries {
        set full [dict get $entry full]
        set arc [dict get $entry arc]
        set where "$full $arc [dict get $entry table] entry [dict get $entry row] [dict get $entry column]"
        lassign [split [lindex [split $arc @~] 0] -] related output
        foreach {name grids} [list "own library" $own kit $kit] {
            if {![dict exists $grids $full $output $related]} {
                error "ervolt: $where: the $name has no $related to $output arc in $full"
            }
        }
        set own_grid [dict get $own $full $output $related]
        set slew [lindex [dict get $own_grid index_1] [dict get $entry row]]
        set load [lindex [dict get $own_grid index_2] [dict get $entry column]]
        if {$slew eq "" || $load eq ""} {
            error "ervolt: $where lies outside the own library's\
                [llength [dict get $own_grid index_1]] by [llength [dict get $own_grid index_2]] index"
        }
        set kit_grid [dict get $kit $full $output $related]
        set row [lsearch -real [dict get $kit_grid index_1] $slew]
        set column [lsearch -real [dict get $kit_grid index_2] $load]
        dict set entry slew $slew
        dict set entry load $load
        if {$row < 0 || $column < 0} {
            lappend added $entry
        } else {
            lappend compared [dict replace $entry row $row column $column]
        }
    }
    return [list $compared $added]
}

# Find the findings and the cause of each table that holds them.
proc ::ervolt::findings::analyse {entries grids} {
    set tables [tables $entries]
    set findings {}
    set causes [dict create]
    dict for {key table} $tables {
        set found [finding_positions $table]
        if {[llength $found] == 0} {
            continue
        }
        set grid [table_grid $grids $key $table]
        set cause [cause $table [siblings $tables $key] $grid]
        dict set causes $key $cause
        foreach position [lsort -dictionary $found] {
            lassign $position row column
            lassign [dict get $table values $position] own kit
            lassign [error_of $own $kit] picoseconds percent
            lassign $key full arc name
            lappend findings [dict create full $full arc $arc table $name row $row column $column \
                slew [lindex [dict get $grid index_1] $row] load [lindex [dict get $grid index_2] $column] \
                own $own kit $kit picoseconds $picoseconds percent $percent cause [lindex $cause 0]]
        }
    }
    return [dict create findings $findings causes $causes tables [dict size $tables]]
}

# Other tables of the same cell, pin pair and table name, when arcs first.
proc ::ervolt::findings::siblings {tables key} {
    lassign $key full arc name
    set pins [lindex [split $arc @~] 0]
    set states {}
    set defaults {}
    dict for {other table} $tables {
        lassign $other other_full other_arc other_name
        if {$other eq $key || $other_full ne $full || $other_name ne $name
                || [lindex [split $other_arc @~] 0] ne $pins} {
            continue
        }
        if {[string match *@* $other_arc]} {
            lappend states [list $other_arc $table]
        } else {
            lappend defaults [list $other_arc $table]
        }
    }
    return [concat $states $defaults]
}

# Median absolute error per flavour, in percent of Ervolt's value.
proc ::ervolt::findings::flavour_errors {entries} {
    set result [dict create]
    foreach entry $entries {
        dict lappend result [dict get $entry flavour] \
            [lindex [error_of [dict get $entry own] [dict get $entry kit]] 1]
    }
    return $result
}

proc ::ervolt::findings::median_absolute {percents} {
    return [::ervolt::util::median [lmap percent $percents {expr {abs($percent)}}]]
}

# Flavours whose median misses the acceptance, as {flavour median} pairs.
proc ::ervolt::findings::median_misses {errors} {
    variable median_limit_pct
    set misses {}
    dict for {flavour percents} $errors {
        set median [median_absolute $percents]
        if {$median > $median_limit_pct} {
            lappend misses [list $flavour $median]
        }
    }
    return $misses
}

proc ::ervolt::findings::judge_medians {errors} {
    variable median_limit_pct
    set misses [median_misses $errors]
    if {[llength $misses]} {
        error "ervolt: median error against the shipped tables above the specification's\
            [format %g $median_limit_pct] %: [join [lmap miss $misses {format {flavour %s %.2f %%} {*}$miss}] {, }]"
    }
}

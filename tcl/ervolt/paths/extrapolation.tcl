# Table extrapolation report

namespace eval ::ervolt::extrapolation {
    # axis name, the arc's key and the grid's index
    variable axes {slew input_slew index_1 load load index_2}

    # OpenSTA holds slews and loads in single precision and report_dcalc
    # prints six decimals, so a set_load of 46.08 fF reads back as 46.080002.
    # Take a value within a millionth of an end, and within 1e-6 of an end
    # below 1, as on the end.
    variable tolerance 1e-6

    variable units {slew ps load fF}
    variable defaults {-liberty "" -verilog "" -top "" -sdc "" -output ""}
    variable required {-liberty -verilog -top}
    variable columns {
        instance cell input output input_edge output_edge when input_slew load
        slew_first slew_last load_first load_last
        slew_position slew_distance slew_share load_position load_distance load_share
    }
}

# Fail unless an index is a rising list of numbers.
proc ::ervolt::extrapolation::check_index {index what} {
    if {[llength $index] == 0} {
        error "ervolt: $what is empty"
    }
    set previous ""
    foreach value $index {
        if {![::ervolt::util::is_number $value]} {
            error "ervolt: $what {$index} holds '$value', not a number"
        }
        if {$previous ne "" && $value <= $previous} {
            error "ervolt: $what {$index} does not rise from $previous to $value"
        }
        set previous $value
    }
}

# Say where a value lies against an index: below, inside or above.
# A value equal to an end is inside, since OpenSTA reads it from the table.
proc ::ervolt::extrapolation::position {value index} {
    variable tolerance
    check_index $index index
    if {![::ervolt::util::is_number $value]} {
        error "ervolt: value '$value' is not a number"
    }
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$value < $first - $tolerance * max(abs($first), 1.0)} {
        return below
    }
    if {$value > $last + $tolerance * max(abs($last), 1.0)} {
        return above
    }
    return inside
}

# Judge one arc's slew and load against a grid {index_1 .. index_2 ..}.
# Returns the axes that lie outside, each with its position, the end it
# passes, the distance past that end and the distance as a share of the end.
proc ::ervolt::extrapolation::judge {arc grid} {
    variable axes
    set outside [dict create]
    foreach {axis key name} $axes {
        if {![dict exists $arc $key]} {
            error "ervolt: the arc gives no $key"
        }
        if {![dict exists $grid $name]} {
            error "ervolt: the grid gives no $name"
        }
        set value [dict get $arc $key]
        set index [dict get $grid $name]
        if {[catch {position $value $index} where]} {
            error "ervolt: $axis: [regsub {^ervolt: } $where {}]"
        }
        if {$where eq "inside"} {
            continue
        }

        # measure the distance past the nearer end
        set end [lindex $index [expr {$where eq "below" ? 0 : "end"}]]
        if {$end == 0} {
            error "ervolt: $axis $value lies $where an index that ends at 0, which gives no share"
        }
        set distance [expr {abs($value - $end)}]
        dict set outside $axis [dict create position $where end $end distance $distance \
            share [expr {double($distance) / abs($end)}]]
    }
    return $outside
}

# The Liberty cell of an instance, which must come from the library read.
proc ::ervolt::extrapolation::bound_cell {instance library} {
    set name [get_full_name $instance]
    set liberty_cell [$instance liberty_cell]
    if {$liberty_cell eq "NULL" || $liberty_cell eq ""} {
        error "ervolt: instance $name is not a Liberty cell"
    }
    set bound [[$liberty_cell liberty_library] name]
    if {$bound ne $library} {
        error "ervolt: instance $name is bound to library $bound, not $library"
    }
    return [get_property $instance ref_name]
}

# The input and output pins of an instance's timing edges, each pair once.
proc ::ervolt::extrapolation::pin_pairs {instance} {
    set pairs {}

    # get_timing_edges gives a cell with several edges as one nested list, so flatten it
    foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
        set pair [list [get_full_name [$edge from_pin]] [get_full_name [$edge to_pin]]]
        if {[$edge role] ne "combinational"} {
            error "ervolt: [join $pair { -> }] is a [$edge role] arc, and only combinational arcs are judged"
        }
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    return $pairs
}

# Judge every arc of every instance of the loaded design against the index
# of its tables in a Liberty file. Returns the count of arcs and the entries
# of those that lie outside.
proc ::ervolt::extrapolation::arcs {liberty} {
    set library [lindex [dict get [::ervolt::liberty::read_file $liberty] args] 0]
    set grids [dict create]
    set count 0
    set entries {}
    foreach instance [get_cells *] {
        set name [get_full_name $instance]
        set cell [bound_cell $instance $library]

        # read each cell's grid once
        if {![dict exists $grids $cell]} {
            dict set grids $cell [::ervolt::liberty::cell_grid [::ervolt::liberty::cell $liberty $cell]]
        }
        set grid [dict get $grids $cell]

        foreach pair [pin_pairs $instance] {
            foreach arc [::ervolt::timing::pin_arcs {*}$pair] {
                incr count
                set input [dict get $arc from]
                set output [dict get $arc to]
                if {![dict exists $grid $output $input]} {
                    error "ervolt: $liberty gives cell $cell no table from $input to $output"
                }
                set axes [dict get $grid $output $input]
                if {[catch {judge $arc $axes} outside]} {
                    error "ervolt: $name $input -> $output: [regsub {^ervolt: } $outside {}]"
                }
                if {[dict size $outside] == 0} {
                    continue
                }
                lappend entries [dict create instance $name cell $cell input $input output $output \
                    input_edge [dict get $arc from_edge] output_edge [dict get $arc to_edge] \
                    when [dict get $arc when] sense [dict get $arc sense] \
                    input_slew [dict get $arc input_slew] load [dict get $arc load] \
                    slew_index [lmap k {0 end} {lindex [dict get $axes index_1] $k}] \
                    load_index [lmap k {0 end} {lindex [dict get $axes index_2] $k}] \
                    outside $outside]
            }
        }
    }
    if {$count == 0} {
        error "ervolt: the design has no timing arc to judge"
    }
    return [dict create arcs $count entries $entries]
}

# One line a listed arc, for the terminal.
proc ::ervolt::extrapolation::table_text {entries} {
    variable units
    set rows [list {instance cell arc when {slew ps} {load fF} outside}]
    foreach entry $entries {
        set notes {}
        dict for {axis past} [dict get $entry outside] {
            lappend notes [format "%s %s %g by %.4g %s (%.1f %%)" $axis [dict get $past position] \
                [dict get $past end] [dict get $past distance] [dict get $units $axis] \
                [expr {100.0 * [dict get $past share]}]]
        }
        set when [dict get $entry when]
        lappend rows [list [dict get $entry instance] [dict get $entry cell] \
            "[dict get $entry input] [dict get $entry input_edge] -> [dict get $entry output]\
                [dict get $entry output_edge]" \
            [expr {$when eq "" ? "-" : $when}] \
            [format %.3f [dict get $entry input_slew]] [format %.4f [dict get $entry load]] \
            [join $notes ", "]]
    }

    # size each column to its widest cell
    set widths {}
    foreach row $rows {
        set k 0
        foreach text $row {
            if {[llength $widths] <= $k} {
                lappend widths 0
            }
            lset widths $k [expr {max([lindex $widths $k], [string length $text])}]
            incr k
        }
    }
    set lines {}
    foreach row $rows {
        set cells {}
        foreach text $row width $widths {
            lappend cells [format %-*s $width $text]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

# Flatten an entry into the columns of the CSV.
proc ::ervolt::extrapolation::csv_row {entry} {
    variable columns
    set row [dict filter $entry key instance cell input output input_edge output_edge when input_slew load]
    foreach axis {slew load} {
        lassign [dict get $entry ${axis}_index] first last
        dict set row ${axis}_first $first
        dict set row ${axis}_last $last
        set outside [dict get $entry outside]
        foreach key {position distance share} {
            dict set row ${axis}_$key [expr {[dict exists $outside $axis]
                ? [dict get $outside $axis $key] : ($key eq "position" ? "inside" : "")}]
        }
    }
    return [join [lmap column $columns {
        set text [dict get $row $column]
        expr {[regexp {[,"]} $text] ? "\"[string map {\" \"\"} $text]\"" : $text}
    }] ,]
}

# Write the report as a Tcl dict file or a CSV, by the name's extension.
proc ::ervolt::extrapolation::write {path options report} {
    variable columns
    set entries [dict get $report entries]
    switch -- [file extension $path] {
        .tcl {
            set lines [list "# Extrapolated arcs of [dict get $options -top]"]
            foreach key {-liberty -verilog -top -sdc} {
                lappend lines [list [string range $key 1 end] [dict get $options $key]]
            }
            lappend lines [list arcs [dict get $report arcs]] [list extrapolated [llength $entries]]
            if {[llength $entries]} {
                lappend lines "entries \{"
                foreach entry $entries {
                    lappend lines "    [list $entry]"
                }
                lappend lines "\}"
            } else {
                lappend lines "entries {}"
            }
        }
        .csv {
            set lines [list [join $columns ,]]
            foreach entry $entries {
                lappend lines [csv_row $entry]
            }
        }
        default {
            error "ervolt: extrapolation: -output $path names neither a .tcl nor a .csv file"
        }
    }
    ::ervolt::util::write_file $path [join $lines \n]\n
}

# Read the keyword arguments against the allowed keys.
proc ::ervolt::extrapolation::options {arguments} {
    variable defaults
    variable required
    set options $defaults
    set given {}
    if {[llength $arguments] % 2} {
        error "ervolt: extrapolation: option [lindex $arguments end] has no value"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "ervolt: extrapolation: unknown option $key (known: [join [dict keys $defaults] {, }])"
        }
        if {$key in $given} {
            error "ervolt: extrapolation: option $key is given twice"
        }
        if {$value eq ""} {
            error "ervolt: extrapolation: option $key is empty"
        }
        lappend given $key
        dict set options $key $value
    }
    foreach key $required {
        if {$key ni $given} {
            error "ervolt: extrapolation needs $key"
        }
    }

    # check the output's extension before the run rather than after it
    set output [dict get $options -output]
    if {$output ne "" && [file extension $output] ni {.tcl .csv}} {
        error "ervolt: extrapolation: -output $output names neither a .tcl nor a .csv file"
    }
    return $options
}

proc ::ervolt::extrapolation::command {args} {
    set options [options $args]
    set liberty [dict get $options -liberty]

    # load the design
    ::ervolt::util::progress "loading [dict get $options -top] of [dict get $options -verilog] with $liberty"
    ::ervolt::timing::load $liberty [dict get $options -verilog] [dict get $options -top] \
        [dict get $options -sdc]
    if {[dict get $options -sdc] eq ""} {
        dict set options -sdc $::ervolt::timing::constraints
    }

    # judge and report
    set report [arcs $liberty]
    set entries [dict get $report entries]
    if {[llength $entries]} {
        puts [table_text $entries]
    }
    set output [dict get $options -output]
    if {$output ne ""} {
        write $output $options $report
        ::ervolt::util::progress "wrote $output"
    }
    puts "[llength $entries] of [dict get $report arcs] arcs extrapolated"
}

# Device sweeps

namespace eval ::ervolt::sweep {
    # Bias grids in mV, each axis a list of evenly stepped segments {first
    # last step} of the voltage magnitudes. The rows below 10 mV hold the
    # drain voltages at which every switching edge ends. The probe is the
    # low-Vds case of the review, scored but never fitted.
    variable grids {
        training {vgs {{0 700 20}} vds {{2 8 2} {20 700 20}}}
        heldout  {vgs {{10 690 20}} vds {{1 7 2} {10 690 20}}}
        probe    {vgs {{7 693 7}} vds {{1 5 1}}}
    }

    # half-steps of the central differences of the drain current in Vgs, in mV
    variable offsets {1 2 5}

    # columns of a sweep file, in order
    variable columns {vgs vds id gm_ac gm_d1 gm_d2 gm_d5 ids gm_ids igidl igisl igs igd vth}

    # operating-point values that the model reports, as OSDI names them
    variable reported {ids gm igidl igisl igs igd vth}

    # circuit names of each device, as the deck template places them
    variable devices {
        nmos {sign 1  gate vgn drain vdn instance nn}
        pmos {sign -1 gate vgp drain vdp instance np}
    }
}

# List the voltages of each segment of one axis of a grid in V, formatted
# to the mV. The segments must rise and must not overlap.
proc ::ervolt::sweep::segments {grid name} {
    variable grids
    if {![dict exists $grids $grid]} {
        error "ervolt: unknown sweep grid '$grid' (known: [join [dict keys $grids] {, }])"
    }
    set result {}
    set previous -1
    foreach segment [dict get $grids $grid $name] {
        lassign $segment first last step
        if {[llength $segment] != 3 || ![string is integer -strict $first] || ![string is integer -strict $last]
                || ![string is integer -strict $step] || $step <= 0 || $first <= $previous || $last < $first} {
            error "ervolt: the $name axis of the $grid grid holds segment '$segment', which is not\
                {first last step} in mV rising above the segment before it"
        }
        set values {}
        for {set millivolts $first} {$millivolts <= $last} {incr millivolts $step} {
            lappend values [format %.3f [expr {$millivolts / 1000.0}]]
            set previous $millivolts
        }
        lappend result $values
    }
    if {![llength $result]} {
        error "ervolt: the $name axis of the $grid grid has no segment"
    }
    return $result
}

# List the voltages of one axis of a grid in V, every segment in turn.
proc ::ervolt::sweep::axis {grid name} {
    return [concat {*}[segments $grid $name]]
}

# Describe the axes of a grid, as "Vgs from 10 to 690 mV in 20 mV steps, and Vds from ...".
proc ::ervolt::sweep::describe {grid} {
    variable grids
    segments $grid vgs
    segments $grid vds
    set parts {}
    foreach name {vgs vds} label {Vgs Vds} {
        set texts [lmap segment [dict get $grids $grid $name] {
            lassign $segment first last step
            string cat "from $first to $last mV in $step mV steps"
        }]
        lappend parts "$label [join $texts { and }]"
    }
    return [join $parts {, and }]
}

# The count of points of a grid.
proc ::ervolt::sweep::point_count {grid} {
    return [expr {[llength [axis $grid vgs]] * [llength [axis $grid vds]]}]
}

# The one segment of a gate axis, which a dc line sweeps in a single run.
proc ::ervolt::sweep::gate_axis {grid} {
    set segments [segments $grid vgs]
    if {[llength $segments] != 1} {
        error "ervolt: the vgs axis of the $grid grid holds [llength $segments] segments; a gate axis is one"
    }
    return [lindex $segments 0]
}

proc ::ervolt::sweep::device {polarity {key ""}} {
    variable devices
    return [::ervolt::kit::lookup $devices device $polarity $key]
}

# Read the channel length drawn in the kit's cells of one flavour, which must be one value.
proc ::ervolt::sweep::drawn_length {flavour {kitPath ""} {names ""}} {
    if {$kitPath eq ""} {
        set kitPath [::ervolt::kit::netlist_file $flavour]
    }
    if {$names eq ""} {
        set names [lmap cell [::ervolt::kit::cell_names] {::ervolt::kit::cell_name $cell $flavour}]
    }
    set kit [::ervolt::netlist::load $kitPath]
    set lengths {}
    foreach name $names {
        foreach statement [lrange [::ervolt::netlist::block $kit $name] 1 end] {
            set tokens [lindex $statement 1]
            if {[string tolower [string index [lindex $tokens 0] 0]] ne "m"} {
                continue
            }
            set found ""
            foreach parameter [lrange $tokens 6 end] {
                if {[regexp -nocase {^l=(.+)$} $parameter -> value]} {
                    set found [::ervolt::netlist::number $value]
                }
            }
            if {$found eq ""} {
                error "ervolt: device [lindex $tokens 0] of $name in $kitPath has no drawn length"
            }
            dict set lengths [format %.4g $found] $name
        }
    }
    if {[dict size $lengths] != 1} {
        error "ervolt: the cells of flavour $flavour in $kitPath draw [dict size $lengths]\
            channel lengths ([join [dict keys $lengths] {, }]), not one"
    }
    return [lindex [dict keys $lengths] 0]
}

# Format a bias magnitude as the signed voltage of a device, to the mV.
proc ::ervolt::sweep::signed {polarity magnitude} {
    set value [format %.3f [expr {[device $polarity sign] * $magnitude}]]
    if {$value eq "-0.000"} {
        return 0.000
    }
    return $value
}

# Key a bias pair by whole mV, so that ngspice's summed sweep steps still match.
proc ::ervolt::sweep::key {vgs vds} {
    return [format "%d %d" [expr {round($vgs * 1000.0)}] [expr {round($vds * 1000.0)}]]
}

proc ::ervolt::sweep::vectors {polarity names} {
    set instance [device $polarity instance]
    set gate [string range [device $polarity gate] 1 end]
    set drain [string range [device $polarity drain] 1 end]
    set result [list v($gate) v($drain) i([device $polarity drain])]
    foreach name $names {
        lappend result @$instance\[$name\]
    }
    return $result
}

# Give the start, stop and step of an evenly stepped segment, signed.
proc ::ervolt::sweep::steps {polarity values} {
    set step [expr {[llength $values] > 1 ? [lindex $values 1] - [lindex $values 0] : 0.001}]
    return [join [list [signed $polarity [lindex $values 0]] [signed $polarity [lindex $values end]] \
        [signed $polarity $step]]]
}

# The file of one drain segment of a dc or shifted sweep.
proc ::ervolt::sweep::segment_file {label number kind} {
    return $label.$number.$kind
}

# The gate shifts of the differences in mV, below and above each grid voltage.
proc ::ervolt::sweep::shifts {} {
    variable offsets
    set result {}
    foreach offset [lsort -integer $offsets] {
        lappend result -$offset $offset
    }
    return $result
}

# The kind of the sweep of the grid shifted in Vgs by millivolts.
proc ::ervolt::sweep::shift_kind {millivolts} {
    return [expr {$millivolts < 0 ? "shift[expr {-$millivolts}]down" : "shift${millivolts}up"}]
}

# The gate voltages of a grid shifted by millivolts.
proc ::ervolt::sweep::shifted {vgs millivolts} {
    return [lmap value $vgs {format %.3f [expr {$value + $millivolts / 1000.0}]}]
}

# One dc sweep of a drain segment and the gate voltages, written to its file.
proc ::ervolt::sweep::dc_lines {polarity file drainSteps gateSteps names} {
    return [list "echo ERVOLT-BEGIN $file" \
        "dc [device $polarity drain] $drainSteps [device $polarity gate] $gateSteps" \
        "wrdata $file [join [vectors $polarity $names]]" \
        "destroy all" \
        "echo ERVOLT-END $file"]
}

# Write the control lines of one device on one grid: per drain segment the
# sweep, and the same sweep with the gate shifted by each offset for the
# differences, then one AC analysis per point.
proc ::ervolt::sweep::device_lines {polarity grid} {
    variable reported
    set gate [device $polarity gate]
    set drain [device $polarity drain]
    set vgs [gate_axis $grid]
    set vds [axis $grid vds]
    set label $polarity.$grid

    lappend lines "* $polarity, $grid grid"
    set number 0
    foreach segment [segments $grid vds] {
        incr number
        set drainSteps [steps $polarity $segment]
        lappend lines {*}[dc_lines $polarity [segment_file $label $number dc] $drainSteps \
            [steps $polarity $vgs] $reported]
        foreach millivolts [shifts] {
            lappend lines {*}[dc_lines $polarity [segment_file $label $number [shift_kind $millivolts]] \
                $drainSteps [steps $polarity [shifted $vgs $millivolts]] {}]
        }
    }
    lappend lines "echo ERVOLT-BEGIN $label.ac" \
        "foreach vds [lmap value $vds {signed $polarity $value}]" \
        "  alter $drain dc = \$vds" \
        "  foreach vgs [lmap value $vgs {signed $polarity $value}]" \
        "    alter $gate dc = \$vgs" \
        "    ac lin 1 1 1" \
        "    let gm = -real(i($drain))" \
        "    echo ERVOLT-AC \$vgs \$vds" \
        "    print gm" \
        "    destroy" \
        "  end" \
        "end" \
        "alter $gate dc = 0" \
        "alter $drain dc = 0" \
        "echo ERVOLT-END $label.ac"
    return [join $lines \n]
}

proc ::ervolt::sweep::deck {flavour process gridNames} {
    variable reported
    set save {}
    set sweeps {}
    foreach polarity {nmos pmos} {
        lappend save {*}[vectors $polarity $reported]
        foreach grid $gridNames {
            lappend sweeps [device_lines $polarity $grid]
        }
    }
    return [::ervolt::deck::render device_sweep [dict create \
        FLAVOUR "$flavour, process $process" \
        MODELS [::ervolt::kit::model_file $process] \
        TEMP [::ervolt::kit::process_temp $process] \
        NMOS [::ervolt::kit::device_model $flavour nmos] \
        PMOS [::ervolt::kit::device_model $flavour pmos] \
        LENGTH [drawn_length $flavour] \
        SAVE "save [join $save]" \
        SWEEPS [join $sweeps \n]]]
}

# Read one wrdata file, checking its vector names, as rows of numbers.
proc ::ervolt::sweep::read_table {path names} {
    set lines [split [string trim [::ervolt::util::read_file $path]] \n]
    set header [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    if {$header ne $names} {
        error "ervolt: $path holds the vectors '[join $header]', not '[join $names]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lappend rows [numbers $path $number [lrange [regexp -all -inline {\S+} $line] 1 end] [llength $names]]
    }
    return $rows
}

# Check the fields of one line: width numbers.
proc ::ervolt::sweep::numbers {path number fields width} {
    if {[llength $fields] != $width} {
        error "ervolt: $path line $number has [llength $fields] values, not $width"
    }
    foreach field $fields {
        if {![::ervolt::util::is_number $field]} {
            error "ervolt: $path line $number: '$field' is not a number"
        }
    }
    return $fields
}

# Index the rows of a sweep by bias, checking them against the expected
# order, so that a point ngspice could not solve is named.
proc ::ervolt::sweep::index_rows {rows expected what} {
    set index {}
    set count [llength $expected]
    foreach bias $expected row [lrange $rows 0 [expr {$count - 1}]] {
        lassign $bias vgs vds
        if {$row eq ""} {
            error "ervolt: $what stops after [dict size $index] of $count points;\
                the first missing bias is Vgs = $vgs V, Vds = $vds V"
        }
        lassign $row gate drain
        if {abs($gate - $vgs) > 1e-6 || abs($drain - $vds) > 1e-6} {
            error "ervolt: $what holds Vgs = $gate V, Vds = $drain V where\
                Vgs = $vgs V, Vds = $vds V was expected"
        }
        dict set index [key $vgs $vds] [lrange $row 2 end]
    }
    if {[llength $rows] > $count} {
        error "ervolt: $what holds [llength $rows] points, more than the $count of its grid"
    }
    return $index
}

# List the signed biases of a sweep in ngspice's order, in which the first
# source of a dc line steps fastest.
proc ::ervolt::sweep::biases {polarity vgsValues vdsValues inner} {
    set result {}
    if {$inner eq "vds"} {
        foreach vgs $vgsValues {
            foreach vds $vdsValues {
                lappend result [list [signed $polarity $vgs] [signed $polarity $vds]]
            }
        }
    } else {
        foreach vds $vdsValues {
            foreach vgs $vgsValues {
                lappend result [list [signed $polarity $vgs] [signed $polarity $vds]]
            }
        }
    }
    return $result
}

# Read the AC transconductance of each point of one block of the log.
proc ::ervolt::sweep::read_ac {text label} {
    set result {}
    set inside 0
    set bias ""
    foreach line [split $text \n] {
        if {$line eq "ERVOLT-BEGIN $label"} {
            set inside 1
        } elseif {$line eq "ERVOLT-END $label"} {
            break
        } elseif {!$inside} {
            continue
        } elseif {[regexp {^ERVOLT-AC (\S+) (\S+)$} $line -> vgs vds]} {
            if {$bias ne ""} {
                error "ervolt: $label: no transconductance at Vgs = [lindex $bias 0] V, Vds = [lindex $bias 1] V"
            }
            set bias [list $vgs $vds]
        } elseif {[regexp {^gm = (\S+)$} $line -> value]} {
            if {$bias eq "" || ![::ervolt::util::is_number $value]} {
                error "ervolt: $label: garbled line '$line'"
            }
            dict set result [key {*}$bias] $value
            set bias ""
        }
    }
    if {!$inside} {
        error "ervolt: the log holds no block $label"
    }
    if {$bias ne ""} {
        error "ervolt: $label: no transconductance at Vgs = [lindex $bias 0] V, Vds = [lindex $bias 1] V"
    }
    return $result
}

# Check that every analysis of the log ran at the corner's temperature.
proc ::ervolt::sweep::check_temperature {text temp what} {
    set found [regexp -all -inline -line {^Doing analysis at TEMP = (\S+) and} $text]
    if {[llength $found] == 0} {
        error "ervolt: $what names no analysis temperature"
    }
    foreach {line value} $found {
        if {![string is double -strict $value] || abs($value - $temp) > 1e-9} {
            error "ervolt: $what ran an analysis at $value C, not $temp C"
        }
    }
    return [expr {[llength $found] / 2}]
}

# Index the rows of every drain segment of a dc or fine sweep by bias.
proc ::ervolt::sweep::read_segments {folder label kind names polarity grid vgs inner} {
    set index [dict create]
    set number 0
    foreach segment [segments $grid vds] {
        incr number
        set file [segment_file $label $number $kind]
        set index [dict merge $index [index_rows [read_table [file join $folder $file] $names] \
            [biases $polarity $vgs $segment $inner] "$file of the $kind sweep"]]
    }
    return $index
}

# Build the rows of one device on one grid from its sweep, shifted sweeps and AC results.
proc ::ervolt::sweep::assemble {folder text polarity grid} {
    variable offsets
    variable reported
    set label $polarity.$grid
    set vgs [axis $grid vgs]
    set vds [axis $grid vds]

    set names [vectors $polarity $reported]
    set sweep [read_segments $folder $label dc $names $polarity $grid $vgs vds]
    set fine [dict create]
    foreach millivolts [shifts] {
        set fine [dict merge $fine [read_segments $folder $label [shift_kind $millivolts] [lrange $names 0 2] \
            $polarity $grid [shifted $vgs $millivolts] vds]]
    }
    set ac [read_ac $text $label.ac]

    set sign [device $polarity sign]
    set rows {}
    foreach bias [biases $polarity $vgs $vds vds] {
        lassign $bias gate drain
        set key [key $gate $drain]
        if {![dict exists $ac $key]} {
            error "ervolt: $label.ac has no transconductance at Vgs = $gate V, Vds = $drain V"
        }
        set values [dict get $sweep $key]
        set row [list $gate $drain [expr {-[lindex $values 0]}] [dict get $ac $key]]
        foreach offset [lsort -integer $offsets] {
            lappend row [difference $fine $gate $drain [expr {$sign * $offset}]]
        }
        lappend rows [concat $row [lrange $values 1 end]]
    }
    return $rows
}

# Central difference of the drain current in Vgs over +-offset mV.
proc ::ervolt::sweep::difference {fine vgs vds offset} {
    set gate [expr {round($vgs * 1000.0)}]
    set drain [expr {round($vds * 1000.0)}]
    set above [lindex [dict get $fine "[expr {$gate + $offset}] $drain"] 0]
    set below [lindex [dict get $fine "[expr {$gate - $offset}] $drain"] 0]
    return [expr {-($above - $below) / (2e-3 * $offset)}]
}

proc ::ervolt::sweep::write_sweep {path header rows} {
    variable columns
    set lines [list "# Ervolt device sweep, written by bin/ervolt sweep from its ngspice run"]
    dict for {name value} $header {
        lappend lines "$name $value"
    }
    lappend lines "columns [join $columns]" "points [llength $rows]" data
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "ervolt: a row of $path holds [llength $row] values for the [llength $columns] columns"
        }
        lappend lines [join $row]
    }
    ::ervolt::util::write_file $path [join $lines \n]\n
}

# Read a sweep file. With complete set, its biases must be exactly those of its grid.
proc ::ervolt::sweep::read_sweep {path {complete 1}} {
    set lines [split [::ervolt::util::read_file $path] \n]
    set sweep {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {$line eq "data"} {
            break
        }
        if {![regexp {^([a-z]+) (.+)$} $line -> name value]} {
            error "ervolt: $path line $number: '$line' is not a header line of a sweep"
        }
        dict set sweep $name $value
    }
    foreach name {flavour process polarity model length temp grid columns points} {
        if {![dict exists $sweep $name]} {
            error "ervolt: $path has no '$name' line before its data"
        }
    }
    device [dict get $sweep polarity]
    set names [dict get $sweep columns]
    foreach name {vgs vds id} {
        if {$name ni $names} {
            error "ervolt: $path has no column $name"
        }
    }
    dict set sweep rows [read_rows $path [lrange $lines $number end] $number [llength $names]]
    if {[llength [dict get $sweep rows]] != [dict get $sweep points]} {
        error "ervolt: $path holds [llength [dict get $sweep rows]] points, not the\
            [dict get $sweep points] its header gives"
    }
    if {$complete} {
        check_grid $sweep $path
    }
    return $sweep
}

proc ::ervolt::sweep::read_rows {path lines offset width} {
    set rows {}
    set number $offset
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        lappend rows [numbers $path $number [regexp -all -inline {\S+} $line] $width]
    }
    return $rows
}

# Check that a sweep holds each bias of its grid exactly once.
proc ::ervolt::sweep::check_grid {sweep path} {
    set polarity [dict get $sweep polarity]
    set grid [dict get $sweep grid]
    set names [dict get $sweep columns]
    set gate [lsearch -exact $names vgs]
    set drain [lsearch -exact $names vds]
    set expected {}
    foreach bias [biases $polarity [axis $grid vgs] [axis $grid vds] vds] {
        dict set expected [key {*}$bias] $bias
    }
    set seen {}
    foreach row [dict get $sweep rows] {
        set vgs [lindex $row $gate]
        set vds [lindex $row $drain]
        set key [key $vgs $vds]
        if {![dict exists $expected $key]} {
            error "ervolt: $path holds Vgs = $vgs V, Vds = $vds V, which is not on its $grid grid"
        }
        if {[dict exists $seen $key]} {
            error "ervolt: $path holds Vgs = $vgs V, Vds = $vds V twice"
        }
        dict set seen $key 1
    }
    dict for {key bias} $expected {
        if {![dict exists $seen $key]} {
            error "ervolt: $path misses the bias Vgs = [lindex $bias 0] V, Vds = [lindex $bias 1] V\
                of its $grid grid"
        }
    }
}

# Return one column of a sweep as a list.
proc ::ervolt::sweep::column {sweep name} {
    set index [lsearch -exact [dict get $sweep columns] $name]
    if {$index < 0} {
        error "ervolt: the sweep has no column $name"
    }
    return [lmap row [dict get $sweep rows] {lindex $row $index}]
}

proc ::ervolt::sweep::path {folder polarity grid} {
    return [file join $folder $polarity.$grid.sweep]
}

# Run one flavour's sweeps in one process in one ngspice session and write a
# sweep file per device and grid.
proc ::ervolt::sweep::run {flavour process folder {gridNames {training heldout probe}}} {
    set temp [::ervolt::kit::process_temp $process]
    set length [drawn_length $flavour]
    ::ervolt::util::progress "sweeping the $flavour devices (L = $length m) in process $process at $temp C\
        on the [join $gridNames {, }] grids in $folder"
    set started [clock milliseconds]
    set text [::ervolt::ngspice::run $folder [deck $flavour $process $gridNames] "device sweep $flavour $process" 1]
    set analyses [check_temperature $text $temp [file join $folder ngspice.log]]

    foreach polarity {nmos pmos} {
        foreach grid $gridNames {
            set header [dict create flavour $flavour process $process polarity $polarity \
                model [::ervolt::kit::device_model $flavour $polarity] length $length nfin 1 temp $temp grid $grid]
            set rows [assemble $folder $text $polarity $grid]
            write_sweep [path $folder $polarity $grid] $header $rows
            ::ervolt::util::progress "wrote [path $folder $polarity $grid] ([llength $rows] points)"
        }
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    ::ervolt::util::progress "swept $flavour in process $process in $seconds s, $analyses analyses at $temp C"
}

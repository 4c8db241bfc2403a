# Path timing in OpenSTA

namespace eval ::ervolt::timing {
    # the adder's port conditions, in the library's units (ps, fF)
    variable constraints [file join $::ervolt::root designs add4.sdc]
    variable edge_names {^ rise v fall}
    # a path stage's delay must equal one of its arcs' to this, in ps
    variable delay_tolerance 1e-3
}

# Read a library and a netlist, link the design and apply its constraints.
proc ::ervolt::timing::load {liberty verilog top {sdc ""}} {
    variable constraints
    if {$sdc eq ""} {
        set sdc $constraints
    }
    foreach path [list $liberty $verilog $sdc] {
        if {![file readable $path]} {
            error "ervolt: cannot read $path"
        }
    }
    read_liberty $liberty
    read_verilog $verilog
    if {![link_design $top]} {
        error "ervolt: OpenSTA could not link $top of $verilog with $liberty"
    }
    read_sdc $sdc
}

proc ::ervolt::timing::edge_name {symbol where} {
    variable edge_names
    if {![dict exists $edge_names $symbol]} {
        error "ervolt: $where: transition '$symbol' is neither ^ nor v"
    }
    return [dict get $edge_names $symbol]
}

# The worst path to each of the count worst endpoints, each as the start and
# end pins and edges, the arrival in ps and its points. More arguments of
# find_timing_paths narrow the search (-fall_from a, for example).
proc ::ervolt::timing::worst_paths {count args} {
    set ends [find_timing_paths -path_delay max -group_path_count $count -endpoint_path_count 1 \
        -sort_by_slack {*}$args]
    if {[llength $ends] == 0} {
        error "ervolt: OpenSTA found no timed path"
    }
    set paths {}
    foreach end [lrange $ends 0 [expr {$count - 1}]] {
        set points {}
        foreach point [get_property $end points] {
            set pin [get_full_name [$point pin]]
            lappend points [dict create pin $pin edge [edge_name [$point edge] $pin] \
                arrival [expr {[$point arrival] * 1e12}]]
        }
        set first [lindex $points 0]
        set last [lindex $points end]
        lappend paths [dict create start [dict get $first pin] start_edge [dict get $first edge] \
            end [dict get $last pin] end_edge [dict get $last edge] \
            arrival [dict get $last arrival] points $points]
    }
    return $paths
}

# Split report_dcalc text into arc sets, each with its sense and its arcs:
# the edges, the input slew and load that OpenSTA looked up at, and the delay
# and slew it found.
proc ::ervolt::timing::parse_dcalc {text where} {
    set sets {}
    set arcs {}
    set sense ""
    set arc {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^Arc sense: (\S+)$} $line -> next]} {
            if {$sense ne ""} {
                lappend sets [close_set $sense $arcs $arc $where]
            }
            set sense $next
            set arcs {}
            set arc {}
        } elseif {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from from_edge to to_edge]} {
            if {$sense eq ""} {
                error "ervolt: $where: report_dcalc names arc '$line' before any arc sense"
            }
            if {[dict size $arc]} {
                lappend arcs [close_arc $arc $where]
            }
            set arc [dict create from $from to $to from_edge [edge_name $from_edge $where] \
                to_edge [edge_name $to_edge $where]]
        } elseif {[regexp {^(?:-+|\|)?\s*(input_net_transition|total_output_net_capacitance) = (\S+)$} \
                $line -> name value] || [regexp {^(Delay|Slew) = (\S+)$} $line -> name value]} {
            if {![dict size $arc]} {
                error "ervolt: $where: report_dcalc gives '$line' outside an arc"
            }
            if {![::ervolt::util::is_number $value]} {
                error "ervolt: $where: report_dcalc line '$line' holds no number"
            }
            set key [dict get {input_net_transition input_slew total_output_net_capacitance load
                Delay delay Slew slew} $name]
            if {$key in {input_slew load} && [dict exists $arc $key] && [dict get $arc $key] != $value} {
                error "ervolt: $where: the delay and slew tables of arc\
                    [dict get $arc from] -> [dict get $arc to] are looked up at different points"
            }
            dict set arc $key $value
        }
    }
    if {$sense eq ""} {
        error "ervolt: $where: report_dcalc reports no arc"
    }
    lappend sets [close_set $sense $arcs $arc $where]
    return $sets
}

proc ::ervolt::timing::close_arc {arc where} {
    foreach key {input_slew load delay slew} {
        if {![dict exists $arc $key]} {
            error "ervolt: $where: report_dcalc gives arc [dict get $arc from] ->\
                [dict get $arc to] no [string map {_ { }} $key]"
        }
    }
    return $arc
}

proc ::ervolt::timing::close_set {sense arcs arc where} {
    if {[dict size $arc]} {
        lappend arcs [close_arc $arc $where]
    }
    if {[llength $arcs] == 0} {
        error "ervolt: $where: report_dcalc gives an arc set of sense $sense with no arc"
    }
    return [dict create sense $sense arcs $arcs]
}

# Every arc from one pin to another, from OpenSTA's timing edges and
# report_dcalc, which list the arc sets in the same order: its when, sense,
# edges, input slew, load, delay and slew (ps and fF).
proc ::ervolt::timing::pin_arcs {from to} {
    variable delay_tolerance
    set where "report_dcalc -from $from -to $to"
    sta::with_output_to_variable text [list report_dcalc -from $from -to $to -digits 6]
    set sets [parse_dcalc $text $where]
    set edges [get_timing_edges -from $from -to $to]
    if {[llength $edges] != [llength $sets]} {
        error "ervolt: $where: [llength $sets] arc sets against [llength $edges] timing edges"
    }

    set scene [sta::cmd_scene]
    set result {}
    foreach edge $edges set $sets {
        if {[$edge sense] ne [dict get $set sense]} {
            error "ervolt: $where: timing edge of sense [$edge sense] meets an arc set of sense\
                [dict get $set sense]"
        }
        set reported [dict get $set arcs]
        set timing_arcs [$edge timing_arcs]
        if {[llength $timing_arcs] != [llength $reported]} {
            error "ervolt: $where: an edge of [llength $timing_arcs] arcs meets an arc set of [llength $reported]"
        }
        foreach arc $timing_arcs entry $reported {
            set delay [expr {[$edge arc_delay $arc $scene max] * 1e12}]
            if {[$arc from_edge_name] ne [dict get $entry from_edge]
                    || [$arc to_edge_name] ne [dict get $entry to_edge]
                    || abs($delay - [dict get $entry delay]) > $delay_tolerance} {
                error "ervolt: $where: arc [$arc from_edge_name] -> [$arc to_edge_name] of\
                    [format %.6f $delay] ps meets report_dcalc's [dict get $entry from_edge] ->\
                    [dict get $entry to_edge] of [dict get $entry delay] ps"
            }
            lappend result [dict merge $entry [dict create when [$edge cond] \
                sense [dict get $set sense]]]
        }
    }
    return $result
}

# The gate stages of a path: each cell's input and output pins and edges,
# the path's delay through it, and its arcs of those edges. The arc that
# STA used is the slowest of them, which must equal the path's delay.
proc ::ervolt::timing::stages {path} {
    variable delay_tolerance
    set stages {}
    set points [dict get $path points]
    for {set k 1} {$k < [llength $points]} {incr k} {
        set input [lindex $points [expr {$k - 1}]]
        set output [lindex $points $k]
        set input_pin [dict get $input pin]
        set output_pin [dict get $output pin]
        set instance [file dirname $input_pin]
        if {$instance eq "." || $instance ne [file dirname $output_pin]} {
            continue
        }
        set where "stage $input_pin -> $output_pin of the path to [dict get $path end]"
        set delay [expr {[dict get $output arrival] - [dict get $input arrival]}]

        set arcs {}
        foreach arc [pin_arcs $input_pin $output_pin] {
            if {[dict get $arc from_edge] eq [dict get $input edge]
                    && [dict get $arc to_edge] eq [dict get $output edge]} {
                lappend arcs $arc
            }
        }
        if {[llength $arcs] == 0} {
            error "ervolt: $where: no arc gives [dict get $input edge] -> [dict get $output edge]"
        }
        set used [slowest $arcs]
        if {abs([dict get $used delay] - $delay) > $delay_tolerance} {
            error "ervolt: $where: the path's delay [format %.4f $delay] ps is not its slowest\
                arc's [dict get $used delay] ps"
        }
        lappend stages [dict create instance $instance \
            cell [get_property [get_cells $instance] ref_name] \
            input [file tail $input_pin] output [file tail $output_pin] \
            input_pin $input_pin output_pin $output_pin \
            input_edge [dict get $input edge] output_edge [dict get $output edge] \
            input_slew [dict get $used input_slew] load [dict get $used load] \
            delay [dict get $used delay] slew [dict get $used slew] \
            used [dict get $used when] sense [dict get $used sense] arcs $arcs]
    }
    if {[llength $stages] == 0} {
        error "ervolt: the path to [dict get $path end] passes no gate"
    }
    return $stages
}

# The arc of the largest delay; on a tie a when arc wins, since it names its state.
proc ::ervolt::timing::slowest {arcs} {
    set best [lindex $arcs 0]
    foreach arc [lrange $arcs 1 end] {
        set delay [dict get $arc delay]
        set best_delay [dict get $best delay]
        if {$delay > $best_delay
                || ($delay == $best_delay && [dict get $best when] eq "" && [dict get $arc when] ne "")} {
            set best $arc
        }
    }
    return $best
}

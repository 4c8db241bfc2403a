# Path deck corrections

namespace eval ::ervolt::path_deck {
    # the run is this many times the stop time that write_path_spice writes,
    # which allows two rail-to-rail slews after the last arrival
    variable stop_factor 1.25
    # every path node ends within this share of the supply from its rail
    variable settle_share 0.01
    # Largest time step of the run. write_path_spice asks for 0.1 ps, which
    # took 16.3 s on the 11-gate path from a[0] to s[3] of R at tt0p70; 1 ps
    # took 2.4 s and moved its delay by 0.17 ps (0.12 %).
    variable largest_step 1e-12
}

# Read the parts of a write_path_spice deck that the corrections touch: the
# path's ends, the transient, the stage calls with their nodes, and each
# stage subcircuit's lines with its gate.
proc ::ervolt::path_deck::parse {text where} {
    set lines [split $text \n]
    if {![regexp {^\* Path from (\S+) ([\^v]) to (\S+) ([\^v])$} [lindex $lines 0] -> start start_edge end end_edge]} {
        error "ervolt: $where: the first line is not '* Path from PIN EDGE to PIN EDGE'"
    }
    set deck [dict create start $start start_edge [::ervolt::timing::edge_name $start_edge $where] \
        end $end end_edge [::ervolt::timing::edge_name $end_edge $where] calls {} subckts {}]
    set current ""
    foreach line $lines {
        if {$current ne ""} {
            if {[regexp {^\.ends} $line]} {
                dict set deck subckts $current lines $body
                set current ""
            } else {
                if {[regexp {^\* Gate (\S+) (\S+) -> (\S+)$} $line -> instance input output]} {
                    dict set deck subckts $current gate [list $instance $input $output]
                }
                lappend body $line
            }
            continue
        }
        if {[regexp {^\.subckt (stage\d+)\s} $line -> current]} {
            set body {}
            dict set deck subckts $current gate {}
        } elseif {[regexp {^\.tran\s+(\S+)\s+(\S+)\s*$} $line -> step stop]} {
            dict set deck step $step
            dict set deck stop $stop
        } elseif {[regexp {^x(stage\d+)\s+(.*)\s+(stage\d+)$} $line -> name nodes called]} {
            if {$name ne $called} {
                error "ervolt: $where: call x$name places subcircuit $called"
            }
            dict set deck calls $name $nodes
        }
    }
    if {$current ne ""} {
        error "ervolt: $where: subcircuit $current has no .ends"
    }
    foreach key {step stop} {
        if {![dict exists $deck $key] || ![::ervolt::util::is_number [dict get $deck $key]]} {
            error "ervolt: $where: no '.tran STEP STOP' line"
        }
    }
    if {![regexp {\n\.end\s*$} $text]} {
        error "ervolt: $where: the deck does not close with .end"
    }
    dict for {name nodes} [dict get $deck calls] {
        if {![dict exists $deck subckts $name]} {
            error "ervolt: $where: x$name calls a subcircuit that the deck does not define"
        }
    }
    return $deck
}

# The deck's gate stages in path order, each as its name, gate instance and
# its input, output and load nodes. They must be the stages that STA timed.
proc ::ervolt::path_deck::gate_stages {deck stages where} {
    set found {}
    foreach name [lsort -dictionary [dict keys [dict get $deck calls]]] {
        set gate [dict get $deck subckts $name gate]
        if {$gate eq ""} {
            continue
        }
        set nodes [dict get $deck calls $name]
        if {[llength $nodes] != 3} {
            error "ervolt: $where: gate stage $name has [llength $nodes] nodes, not input, output and load"
        }
        lassign $gate instance input output
        lassign $nodes input_node output_node load_node
        lappend found [dict create name $name instance $instance input $input output $output \
            input_node $input_node output_node $output_node load_node $load_node]
    }
    set timed [lmap stage $stages {list [dict get $stage instance] [dict get $stage input] [dict get $stage output]}]
    set written [lmap stage $found {list [dict get $stage instance] [dict get $stage input] [dict get $stage output]}]
    if {$timed ne $written} {
        error "ervolt: $where: the deck's gates {$written} are not the stages that STA timed {$timed}"
    }

    # keep STA's edges on each gate
    return [lmap gate $found stage $stages {
        dict merge $gate [dict filter $stage key input_edge output_edge]
    }]
}

# Set the side inputs of one gate to the levels given, in place of the ones
# that write_path_spice chose. Every side input must have its source.
proc ::ervolt::path_deck::set_sides {lines instance side vdd where} {
    dict for {pin level} $side {
        set node $instance/$pin
        set index [lsearch -regexp $lines "^v\\d+ [regsub -all {[][\\.*+?(){}^$|]} $node {\\&}] 0 \\S+$"]
        if {$index < 0} {
            error "ervolt: $where: gate $instance has no source on side input $pin"
        }
        set name [lindex [lindex $lines $index] 0]
        lset lines $index "$name $node 0 [expr {$level ? [format %.6g $vdd] : 0}]"
    }
    return $lines
}

# Correct a deck: the side states of the arcs STA used, the load of every
# output port, the real loads of side outputs, the corner's temperature and
# the deck options of the characterisation, and the measures of the path and
# of every stage. The sides, side outputs and ports are dicts keyed by
# instance (a side as {pin level}, side outputs as {node fF}) and by port (fF).
# Returns the corrected text with the path's ends and its gates.
proc ::ervolt::path_deck::correct {text stages corner sides side_loads port_loads where} {
    variable stop_factor
    set conditions [::ervolt::kit::corner $corner]
    set vdd [dict get $conditions vdd]
    set deck [parse $text $where]
    set gates [gate_stages $deck $stages $where]

    # edit each stage subcircuit
    set edited {}
    dict for {name subckt} [dict get $deck subckts] {
        set lines [dict get $subckt lines]
        set instance [lindex [dict get $subckt gate] 0]
        if {$instance ne "" && [dict exists $sides $instance]} {
            set lines [set_sides $lines $instance [dict get $sides $instance] $vdd $where]
        }
        set count 0
        if {$instance ne "" && [dict exists $side_loads $instance]} {
            dict for {node load} [dict get $side_loads $instance] {
                lappend lines "cervolt[incr count] $node 0 [format %.6g $load]f"
            }
        }
        foreach line $lines {
            if {[regexp {^R\d+\s+\S+\s+(\S+)\s+\S+$} $line -> node] && [dict exists $port_loads $node]} {
                lappend lines "cervolt[incr count] $node 0 [format %.6g [dict get $port_loads $node]]f"
            }
        }
        dict set edited $name $lines
    }

    # rebuild the text: the subcircuits edited, no waveform print, the transient in .control
    set out {}
    set current ""
    foreach line [split [string trimright $text] \n] {
        if {$current ne ""} {
            if {[regexp {^\.ends} $line]} {
                lappend out {*}[dict get $edited $current] $line
                set current ""
            }
            continue
        }
        if {[regexp {^\.subckt (stage\d+)\s} $line -> current]} {
            lappend out $line
        } elseif {[regexp {^\.(print|tran)\s} $line]} {
            continue
        } elseif {$line eq ".end"} {
            break
        } else {
            lappend out $line
        }
    }
    lappend out "* Ervolt: corner, deck options and measures" ".temp [dict get $conditions temp]" \
        ".option klu method=gear noinit chgtol=1e-17" \
        [control $deck $gates $vdd [expr {[dict get $deck stop] * $stop_factor}]] ".end"
    return [dict create text [join $out \n]\n deck [dict remove $deck subckts calls] gates $gates]
}

# The transient and the measures: the path's delay, and each gate's delay,
# slew and output levels at the start and end of the run.
proc ::ervolt::path_deck::control {deck gates vdd stop} {
    set half [format %.6g [expr {$vdd / 2.0}]]
    set low [format %.6g [expr {$vdd * 0.1}]]
    set high [format %.6g [expr {$vdd * 0.9}]]
    set end [format %.6g [expr {$stop * 0.999}]]
    variable largest_step
    set step [format %.6g $largest_step]
    set lines [list .control "tran $step [format %.6g $stop] 0 $step" "echo ERVOLT-BEGIN path"]
    lappend lines "meas tran path_delay trig v([dict get $deck start]) val=$half\
        [dict get $deck start_edge]=1 targ v([dict get $deck end]) val=$half [dict get $deck end_edge]=last"
    lappend lines "meas tran path_end0 find v([dict get $deck end]) at=0"
    lappend lines "meas tran path_end1 find v([dict get $deck end]) at=$end"
    foreach gate $gates {
        set name [dict get $gate name]
        set input [dict get $gate input_node]
        set output [dict get $gate output_node]
        set edge [dict get $gate output_edge]
        lappend lines "meas tran path_${name}_delay trig v($input) val=$half [dict get $gate input_edge]=last\
            targ v($output) val=$half $edge=last"
        lassign [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}] first second
        lappend lines "meas tran path_${name}_slew trig v($output) val=$first $edge=last\
            targ v($output) val=$second $edge=last"
        lappend lines "meas tran path_${name}_v0 find v($output) at=0"
        lappend lines "meas tran path_${name}_v1 find v($output) at=$end"
    }
    lappend lines "echo ERVOLT-END path" .endc
    return [join $lines \n]
}

# Run a corrected deck in the folder that write_path_spice wrote it to, which
# holds the subcircuit file that it includes, and read the path's delay and
# each gate's delay and slew in ps. Every gate's output must start at one
# rail and settle at the other, in the direction that STA timed.
proc ::ervolt::path_deck::run {folder corrected corner where} {
    variable settle_share
    set vdd [::ervolt::kit::corner $corner vdd]
    set deck [dict get $corrected deck]
    set gates [dict get $corrected gates]
    set log [::ervolt::ngspice::run $folder [dict get $corrected text] $where]
    set points [::ervolt::ngspice::points $log]
    if {![dict exists $points path done]} {
        error "ervolt: $where: no measures in the ngspice log of $folder"
    }
    set values [dict get $points path values]
    set problems [dict get $points path problems]

    # every gate output moves from rail to rail in STA's direction
    set tolerance [expr {$settle_share * $vdd}]
    set checks [list [list end [dict get $deck end] [dict get $deck end_edge]]]
    foreach gate $gates {
        lappend checks [list [dict get $gate name] "[dict get $gate instance] [dict get $gate output]" \
            [dict get $gate output_edge]]
    }
    foreach check $checks {
        lassign $check name label edge
        foreach suffix {0 1} {
            set key [expr {$name eq "end" ? "end$suffix" : "${name}_v$suffix"}]
            if {![dict exists $values $key]} {
                error "ervolt: $where: no level of $label ([join $problems {; }])"
            }
        }
        set start [expr {$edge eq "rise" ? 0.0 : $vdd}]
        set final [expr {$edge eq "rise" ? $vdd : 0.0}]
        set first [dict get $values [expr {$name eq "end" ? "end0" : "${name}_v0"}]]
        set last [dict get $values [expr {$name eq "end" ? "end1" : "${name}_v1"}]]
        if {abs($first - $start) > $tolerance || abs($last - $final) > $tolerance} {
            error "ervolt: $where: $label goes from [format %.3f $first] V to [format %.3f $last] V,\
                which is not the $edge edge that STA timed"
        }
    }

    # the measures
    if {![dict exists $values delay]} {
        error "ervolt: $where: the path delay was not measured ([join $problems {; }])"
    }
    set result [dict create delay [expr {[dict get $values delay] * 1e12}] stages {}]
    foreach gate $gates {
        set name [dict get $gate name]
        foreach quantity {delay slew} {
            if {![dict exists $values ${name}_$quantity]} {
                error "ervolt: $where: the $quantity of [dict get $gate instance] was not measured\
                    ([join $problems {; }])"
            }
        }
        dict lappend result stages [dict create instance [dict get $gate instance] \
            delay [expr {[dict get $values ${name}_delay] * 1e12}] \
            slew [expr {[dict get $values ${name}_slew] * 1e12}]]
    }
    return $result
}

# Path correlation report

namespace eval ::ervolt::path_report {
    variable mapping_names {abc ABC fa FAx1}
}

# Read every path result of a set, in corner, flavour and mapping order.
proc ::ervolt::path_report::results {set corners} {
    set found {}
    foreach corner $corners {
        foreach flavour [::ervolt::kit::flavour_names] {
            if {[llength [::ervolt::kit::set_cells $set $flavour]] == 0} {
                continue
            }
            foreach mapping [::ervolt::correlation::mappings $set $flavour] {
                set path [file join [::ervolt::correlation::folder $set $corner $flavour $mapping] paths.tcl]
                set data [::ervolt::util::read_dict $path {set corner flavour mapping arcs paths worst_path_pct} \
                    "a path correlation result"]
                if {[dict get $data set] ne $set || [dict get $data corner] ne $corner
                        || [dict get $data flavour] ne $flavour || [dict get $data mapping] ne $mapping} {
                    error "ervolt: $path holds [dict get $data flavour] [dict get $data corner]\
                        [dict get $data mapping] of set [dict get $data set], not $flavour $corner $mapping of $set"
                }
                if {![dict get $data arcs]} {
                    error "ervolt: $path was run without its stages alone (-arcs 0)"
                }
                set extrapolation [file join [file dirname $path] extrapolation.tcl]
                dict set data adder [::ervolt::util::read_dict $extrapolation {arcs extrapolated} \
                    "an extrapolation report"]
                lappend found $data
            }
        }
    }
    return $found
}

proc ::ervolt::path_report::signed {value {digits 2}} {
    return [format %+.${digits}f $value]
}

proc ::ervolt::path_report::extrapolated {stage} {
    set axes {}
    foreach {key axis index} {slew_position slew index_1 load_position load index_2} {
        set position [dict get $stage $key]
        if {$position ne "inside"} {
            set range [dict get $stage $index]
            lappend axes "$axis $position [::ervolt::writer::number [lindex $range 0]] to\
                [::ervolt::writer::number [lindex $range end]]"
        }
    }
    return [join $axes ", "]
}

# The worst of a list of {value where} pairs by magnitude.
proc ::ervolt::path_report::worst {pairs} {
    set best ""
    foreach pair $pairs {
        if {$best eq "" || abs([lindex $pair 0]) > abs([lindex $best 0])} {
            set best $pair
        }
    }
    return $best
}

# The summary table: the worst whole-path error of each corner, flavour and
# mapping, the worst arc alone, and the extrapolated stages of the paths.
proc ::ervolt::path_report::summary {results} {
    variable mapping_names
    set lines [list "| Corner | Flavour | Mapping | Worst path error | Worst arc delay error | Worst arc slew error | Path stages extrapolated | Adder arcs extrapolated |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach data $results {
        set delays {}
        set slews {}
        set stages 0
        set outside 0
        foreach path [dict get $data paths] {
            foreach stage [dict get $path stages] {
                set where "[dict get $stage instance] [dict get $stage input] to [dict get $stage output]"
                lappend delays [list [dict get $stage delay_error_pct] $where]
                lappend slews [list [dict get $stage slew_error_pct] $where]
                incr stages
                if {[extrapolated $stage] ne ""} {
                    incr outside
                }
            }
        }
        lassign [worst $delays] delay delay_where
        lassign [worst $slews] slew slew_where
        lappend lines "| [dict get $data corner] | [dict get $data flavour] |\
            [dict get $mapping_names [dict get $data mapping]] |\
            [format %.2f [dict get $data worst_path_pct]] % |\
            [signed $delay] % ($delay_where) | [signed $slew] % ($slew_where) | $outside of $stages |\
            [dict get $data adder extrapolated] of [dict get $data adder arcs] |"
    }
    return [join $lines \n]
}

# One path: its stages with STA, the path deck and the stage run alone.
proc ::ervolt::path_report::path_table {path} {
    set lines [list "**[dict get $path name]**: [dict get $path start] [dict get $path start_edge] to\
        [dict get $path end] [dict get $path end_edge], STA [format %.2f [dict get $path sta_delay]] ps,\
        ngspice [format %.2f [dict get $path spice_delay]] ps, error [signed [dict get $path error_pct]] %." ""]
    lappend lines "| Stage | Edges | Side state | Slew (ps) | Load (fF) | STA delay | Path deck | Alone | Arc delay error | Arc slew error | Extrapolated |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach stage [dict get $path stages] {
        set when [dict get $stage when]
        lappend lines "| [dict get $stage instance] [dict get $stage short] [dict get $stage input] to\
            [dict get $stage output] | [dict get $stage input_edge] to [dict get $stage output_edge] |\
            [expr {$when eq "" ? "none" : $when}] | [format %.2f [dict get $stage input_slew]] |\
            [format %.3f [dict get $stage load]] | [format %.2f [dict get $stage delay]] |\
            [format %.2f [dict get $stage deck_delay]] | [format %.2f [dict get $stage direct_delay]] |\
            [signed [dict get $stage delay_error_pct]] % | [signed [dict get $stage slew_error_pct]] % |\
            [expr {[extrapolated $stage] eq "" ? "no" : [extrapolated $stage]}] |"
    }
    return [join $lines \n]
}

proc ::ervolt::path_report::text {set corners results} {
    variable mapping_names
    set commit [::ervolt::report::commit]
    set commit [expr {$commit eq "" ? "commit unknown" : "at commit $commit"}]
    set lines [list "# Path correlation" "" \
        "Written by `bin/ervolt paths-report` from the path runs of `make` on the $set set\
        ($commit), at [join $corners {, }]." "" \
        "OpenSTA times the mapped adder with each library, with a 20 ps input transition and 2 fF on each\
        output (designs/add4.sdc). Each of the three worst paths is written by write_path_spice, corrected\
        (the side state of the arc that STA used at each gate, the set_load capacitor on each output port,\
        the real load on each side output, the corner's temperature) and simulated. The path error is STA's\
        arrival less ngspice's path delay, as a share of ngspice's. Each gate is also run alone in ngspice\
        at the slew, load and side state that STA looked up, as its table's decks run, and the arc error is\
        report_dcalc's delay or slew less that run's, as a share of the run's. A stage is extrapolated where\
        its slew or load lies outside its table's index, and the last column counts the arcs of the whole adder\
        that `bin/ervolt extrapolation` lists." "" "## Summary" "" [summary $results] ""]
    foreach data $results {
        lappend lines "## [dict get $data corner], [dict get $data flavour],\
            [dict get $mapping_names [dict get $data mapping]] mapping" ""
        foreach path [dict get $data paths] {
            lappend lines [path_table $path] ""
        }
    }
    return [join $lines \n]
}

# bin/ervolt paths-report: the report of a set over the given corners.
proc ::ervolt::path_report::command {output set args} {
    set corners [expr {[llength $args] ? $args : [::ervolt::kit::corner_names]}]
    foreach corner $corners {
        ::ervolt::kit::corner $corner
    }
    set results [results $set $corners]
    ::ervolt::util::write_file $output [text $set $corners $results]\n
    ::ervolt::util::progress "wrote $output ([llength $results] flavour, corner and mapping runs)"
}

# Path correlation tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::correlation_test {
    variable cases [file join $::ervolt::root tests cases paths]
    variable aoi22 {!((A1 * A2) + (B1 * B2))}
}

proc ::correlation_test::progress {message} {
    puts "correlation: $message"
    flush stdout
}

# The A1 to Y arc of AOI22xp5's function, whose three side states are
# (A2 B1 !B2), (A2 !B1 B2) and (A2 !B1 !B2) in that order.
proc ::correlation_test::aoi22_arc {} {
    variable aoi22
    foreach arc [::ervolt::arcs::enumerate {A1 A2 B1 B2} {Y} [dict create Y $aoi22]] {
        if {[dict get $arc input] eq "A1"} {
            return $arc
        }
    }
}

# A stage of A1 rising and Y falling with the arcs given as {when delay} pairs.
proc ::correlation_test::stage {pairs {input_edge rise} {output_edge fall}} {
    set arcs [lmap {when delay} $pairs {dict create when $when delay $delay}]
    return [dict create instance u2 cell AOI22xp5_ASAP7_75t_R input A1 output Y \
        input_edge $input_edge output_edge $output_edge arcs $arcs]
}

# A deck in write_path_spice's form: a port, an INVx1 gate and an AOI22xp5
# gate whose side inputs are tied to the first cube.
proc ::correlation_test::deck {} {
    return [join {
        {* Path from a ^ to y ^}
        {.include "/kit/7nm_TT.pm"}
        {.include "path.sp_1.subckt"}
        {.tran 1e-13 1.5e-10}
        {}
        {.print tran v(a) v(u1/A) v(u1/Y) v(u2/A1) v(u2/Y) v(y)}
        {}
        {v1 a 0 pwl(}
        {+0.000e+00 0.000e+00}
        {+2.500e-11 7.000e-01}
        {+1.500e-10 7.000e-01}
        {+)}
        {}
        {xstage1 a u1/A stage1}
        {xstage2 u1/A u1/Y u2/A1 stage2}
        {xstage3 u2/A1 u2/Y y stage3}
        {}
        {.subckt stage1 a u1/A}
        {R1 a u1/A 1.000e-04}
        {.ends}
        {}
        {.subckt stage2 u1/A u1/Y u2/A1}
        {* Gate u1 A -> Y}
        {xu1 u1/VSS u1/VDD u1/A u1/Y INVx1_ASAP7_75t_R}
        {v1 u1/VSS 0 0.000}
        {v2 u1/VDD 0 0.700}
        {R1 u1/Y u2/A1 1.000e-04}
        {.ends}
        {}
        {.subckt stage3 u2/A1 u2/Y y}
        {* Gate u2 A1 -> Y}
        {xu2 u2/VSS u2/VDD u2/A1 u2/A2 u2/B1 u2/B2 u2/Y AOI22xp5_ASAP7_75t_R}
        {v1 u2/VSS 0 0.000}
        {v2 u2/VDD 0 0.700}
        {v3 u2/A2 0 0.700}
        {v4 u2/B1 0 0.000}
        {v5 u2/B2 0 0.000}
        {R1 u2/Y y 1.000e-04}
        {.ends}
        {}
        {.end}
    } \n]\n
}

proc ::correlation_test::deck_stages {} {
    return [list \
        [dict create instance u1 input A output Y input_edge rise output_edge fall] \
        [dict create instance u2 input A1 output Y input_edge fall output_edge rise]]
}

# report_dcalc

test correlation-1.1 {report_dcalc of XNOR2xp5 gives four arc sets of two arcs, each with its lookup point} -body {
    set sets [::ervolt::timing::parse_dcalc [::ervolt::util::read_file \
        [file join $::correlation_test::cases report_dcalc_xnor.txt]] report_dcalc_xnor.txt]
    set first [lindex [dict get [lindex $sets 0] arcs] 0]
    list sets [llength $sets] senses [lmap set $sets {dict get $set sense}] \
        arcs [lmap set $sets {llength [dict get $set arcs]}] \
        first [dict filter $first key from_edge to_edge] \
        numbers [expr {[dict get $first input_slew] > 0 && [dict get $first load] > 0
            && [dict get $first delay] > 0 && [dict get $first slew] > 0}]
} -result {sets 4 senses {negative_unate positive_unate negative_unate positive_unate} arcs {2 2 2 2} first {from_edge rise to_edge fall} numbers 1}

test correlation-1.2 {an arc named before any arc sense fails} -body {
    ::ervolt::timing::parse_dcalc "A ^ -> Y v\nDelay = 1.0\n" garbled
} -returnCodes error -match glob -result {*report_dcalc names arc 'A ^ -> Y v' before any arc sense}

test correlation-1.3 {an arc with no slew fails} -body {
    ::ervolt::timing::parse_dcalc [join {
        {Arc sense: negative_unate}
        {A ^ -> Y v}
        {------- input_net_transition = 20.0}
        {|       total_output_net_capacitance = 2.0}
        {Delay = 11.2}
    } \n] truncated
} -returnCodes error -match glob -result {*gives arc A -> Y no slew}

test correlation-1.4 {a value that is not a number fails} -body {
    ::ervolt::timing::parse_dcalc "Arc sense: negative_unate\nA ^ -> Y v\nDelay = 1.2.3\n" garbled
} -returnCodes error -match glob -result {*holds no number}

test correlation-1.5 {a text with no arc fails} -body {
    ::ervolt::timing::parse_dcalc "Library: x\n" empty
} -returnCodes error -match glob -result {*report_dcalc reports no arc}

test correlation-1.6 {delay and slew looked up at different points fail} -body {
    ::ervolt::timing::parse_dcalc [join {
        {Arc sense: negative_unate}
        {A ^ -> Y v}
        {------- input_net_transition = 20.0}
        {|       total_output_net_capacitance = 2.0}
        {Delay = 11.2}
        {------- input_net_transition = 21.0}
    } \n] shifted
} -returnCodes error -match glob -result {*looked up at different points}

# the slowest arc

test correlation-2.1 {the slowest arc is the one of the largest delay, in both orders} -body {
    set arcs [list [dict create when B delay 30.0] [dict create when !B delay 25.0]]
    list [dict get [::ervolt::timing::slowest $arcs] when] \
        [dict get [::ervolt::timing::slowest [lreverse $arcs]] when]
} -result {B B}

test correlation-2.2 {on a tie with the default arc the when arc names the state} -body {
    set arcs [list [dict create when "" delay 30.0] [dict create when B delay 30.0]]
    list [dict get [::ervolt::timing::slowest $arcs] when] \
        [dict get [::ervolt::timing::slowest [lreverse $arcs]] when]
} -result {B B}

# side states

test correlation-3.1 {the side state is that of the slowest when arc, in both orders} -body {
    set arc [::correlation_test::aoi22_arc]
    set slow [::correlation_test::stage {{} 30.0 {(A2 * B1 * !B2)} 25.0 {(A2 * !B1 * B2)} 28.0 {(A2 * !B1 * !B2)} 20.0}]
    set other [::correlation_test::stage {{} 30.0 {(A2 * B1 * !B2)} 28.0 {(A2 * !B1 * B2)} 25.0 {(A2 * !B1 * !B2)} 20.0}]
    list [::ervolt::stage::side $arc [::ervolt::stage::choose $arc $slow]] \
        [::ervolt::stage::side $arc [::ervolt::stage::choose $arc $other]]
} -result {{A2 1 B1 0 B2 1} {A2 1 B1 1 B2 0}}

test correlation-3.2 {a when string that OpenSTA writes without spaces is read} -body {
    set arc [::correlation_test::aoi22_arc]
    set stage [::correlation_test::stage {{A2*!B1*!B2} 31.0 {A2*B1*!B2} 25.0}]
    ::ervolt::stage::side $arc [::ervolt::stage::choose $arc $stage]
} -result {A2 1 B1 0 B2 0}

test correlation-3.3 {several states and no when arc fail} -body {
    ::ervolt::stage::choose [::correlation_test::aoi22_arc] [::correlation_test::stage {{} 30.0}]
} -returnCodes error -match glob -result {*3 side states give these edges, and the library holds no when arc*}

test correlation-3.4 {an arc with one state of the path's sense needs no when arc} -body {
    set arc [lindex [::ervolt::arcs::enumerate {A B} {Y} {Y {!(A ^ B)}}] 0]
    set stage [dict create instance u2 cell XNOR2xp5_ASAP7_75t_R input A output Y \
        input_edge rise output_edge fall arcs [list [dict create when "" delay 21.0]]]
    ::ervolt::stage::side $arc [::ervolt::stage::choose $arc $stage]
} -result {B 0}

test correlation-3.5 {a when that holds in no state of the path's edges fails} -body {
    ::ervolt::stage::choose [::correlation_test::aoi22_arc] \
        [::correlation_test::stage {{(A2 * B1 * B2)} 30.0}]
} -returnCodes error -match glob -result {*holds in 0 side states of these edges*}

test correlation-3.6 {an edge pair that no state gives fails} -body {
    ::ervolt::stage::choose [::correlation_test::aoi22_arc] [::correlation_test::stage {{} 30.0} rise rise]
} -returnCodes error -match glob -result {*no side state gives rise -> rise}

# the worst path

test correlation-4.1 {the worst path error is the largest magnitude, in both orders} -body {
    list [::ervolt::correlation::worst_path {3.5 -7.25 1.0}] [::ervolt::correlation::worst_path {1.0 -7.25 3.5}] \
        [::ervolt::correlation::worst_path {-2.0 9.5}] [::ervolt::correlation::worst_path {9.5 -2.0}]
} -result {7.25 7.25 9.5 9.5}

test correlation-4.2 {no path error fails} -body {
    ::ervolt::correlation::worst_path {}
} -returnCodes error -match glob -result {*no path error*}

test correlation-4.3 {a garbled path error fails} -body {
    ::ervolt::correlation::worst_path {1.0 nan}
} -returnCodes error -match glob -result {*path error 'nan' is not a number}

# the report

test correlation-4.4 {the report's worst arc is the largest magnitude, in both orders} -body {
    list [::ervolt::path_report::worst {{1.5 a} {-3.25 b} {2.0 c}}] \
        [::ervolt::path_report::worst {{2.0 c} {-3.25 b} {1.5 a}}]
} -result {{-3.25 b} {-3.25 b}}

test correlation-4.5 {a stage names each axis outside its index, and none inside} -body {
    set stage {slew_position inside load_position below index_1 {5 10 20} index_2 {0.72 1.44 2.88}}
    list [::ervolt::path_report::extrapolated $stage] \
        [::ervolt::path_report::extrapolated [dict replace $stage load_position inside]]
} -result {{load below 0.72 to 2.88} {}}

# deck corrections

test correlation-5.1 {the corrections set the side state, load the port and side outputs, and measure every gate} -body {
    set text [dict get [::ervolt::path_deck::correct [::correlation_test::deck] [::correlation_test::deck_stages] \
        tt0p70 {u2 {A2 1 B1 1 B2 0}} {u2 {u2/CON 1.25}} {y 2.0} test] text]
    list sides [regexp -all -inline -line {^v[345] \S+ 0 \S+$} $text] \
        loads [regexp -all -inline -line {^cervolt\d+ .*$} $text] \
        temp [lindex [regexp -inline -line {^\.temp .*$} $text] 0] \
        print [regexp -all -line {^\.print} $text] tran [regexp -all -line {^\.tran} $text] \
        measures [lmap {whole name} [regexp -all -inline -line {^meas tran (\S+)} $text] {set name}]
} -result {sides {{v3 u2/A2 0 0.7} {v4 u2/B1 0 0.7} {v5 u2/B2 0 0}} loads {{cervolt1 u2/CON 0 1.25f} {cervolt2 y 0 2f}} temp {.temp 25} print 0 tran 0 measures {path_delay path_end0 path_end1 path_stage2_delay path_stage2_slew path_stage2_v0 path_stage2_v1 path_stage3_delay path_stage3_slew path_stage3_v0 path_stage3_v1}}

test correlation-5.2 {each gate's delay runs from its input's edge to its output's} -body {
    set text [dict get [::ervolt::path_deck::correct [::correlation_test::deck] [::correlation_test::deck_stages] \
        tt0p70 {} {} {y 2.0} test] text]
    regexp -inline -line {^meas tran path_stage3_delay .*$} $text
} -result {{meas tran path_stage3_delay trig v(u2/A1) val=0.35 fall=last targ v(u2/Y) val=0.35 rise=last}}

test correlation-5.3 {a side input with no source in the deck fails} -body {
    ::ervolt::path_deck::correct [::correlation_test::deck] [::correlation_test::deck_stages] \
        tt0p70 {u2 {A2 1 C 0}} {} {y 2.0} test
} -returnCodes error -match glob -result {*gate u2 has no source on side input C}

test correlation-5.4 {a deck whose gates are not the stages that STA timed fails} -body {
    ::ervolt::path_deck::correct [::correlation_test::deck] [lrange [::correlation_test::deck_stages] 1 1] \
        tt0p70 {} {} {y 2.0} test
} -returnCodes error -match glob -result {*the deck's gates {{u1 A Y} {u2 A1 Y}} are not the stages that STA timed {{u2 A1 Y}}}

test correlation-5.5 {a deck without its title fails} -body {
    ::ervolt::path_deck::parse [join [lrange [split [::correlation_test::deck] \n] 1 end] \n] test
} -returnCodes error -match glob -result {*the first line is not '\* Path from PIN EDGE to PIN EDGE'}

test correlation-5.6 {a deck without a transient fails} -body {
    ::ervolt::path_deck::parse [regsub -line {^\.tran .*$} [::correlation_test::deck] ""] test
} -returnCodes error -match glob -result {*no '.tran STEP STOP' line}

test correlation-5.7 {a deck cut off inside a subcircuit fails} -body {
    set text [::correlation_test::deck]
    ::ervolt::path_deck::parse [string range $text 0 [string first "R1 u2/Y y" $text]] test
} -returnCodes error -match glob -result {*subcircuit stage3 has no .ends}

# Hand-worked paths

namespace eval ::correlation_test {
    variable library [file join $cases paths_R_tt0p70.lib]
    variable scratch [makeDirectory correlation_paths]
    variable loaded 0
    variable netlists {}
}

# Prepare the flat netlists of the hand-worked cells once, and read the library.
proc ::correlation_test::setup {} {
    variable loaded
    variable library
    variable scratch
    variable netlists
    if {$loaded} {
        return
    }
    foreach cell {INVx1 NAND3xp33 XNOR2xp5 AOI22xp5} {
        dict set netlists $cell [::ervolt::netlist::prepare R $cell [file join $scratch netlists $cell.sp]]
    }
    read_liberty $library
    set loaded 1
}

proc ::correlation_test::cells_file {} {
    variable scratch
    variable netlists
    set path [file join $scratch cells.sp]
    ::ervolt::util::write_file $path [join [lmap cell [dict keys $netlists] {
        ::ervolt::util::read_file [dict get $netlists $cell]}] \n]
    return $path
}

# Time one two-stage design, and return its path, its stages with their
# side states, and the path's delay from the corrected deck.
proc ::correlation_test::timed_path {name top arguments} {
    variable cases
    variable library
    variable scratch
    variable netlists
    setup
    read_verilog [file join $cases $name.v]
    link_design $top
    read_sdc [file join $::ervolt::root designs add4.sdc]
    set path [lindex [::ervolt::timing::worst_paths 1 {*}$arguments] 0]
    set timed [::ervolt::timing::stages $path]
    set grids [::ervolt::correlation::grids $library [lmap stage $timed {dict get $stage cell}]]
    set stages [::ervolt::correlation::stage_states $timed R $grids $netlists]
    set folder [file join $scratch $name]
    set corrected [::ervolt::correlation::simulate $path $stages tt0p70 [cells_file] [file join $folder corrected]]
    progress "$name: [dict get $path start] [dict get $path start_edge] to [dict get $path end]\
        [dict get $path end_edge], side state [dict get [lindex $stages end] side],\
        STA [format %.3f [dict get $path arrival]] ps, corrected deck [format %.3f [dict get $corrected delay]] ps"
    return [dict create path $path stages $stages corrected [dict get $corrected delay] folder $folder]
}

# Run the deck that write_path_spice wrote for a timed path with only some
# corrections: the side states, the port loads, or both.
proc ::correlation_test::partial {timed sides ports label} {
    set path [dict get $timed path]
    set stages [dict get $timed stages]
    set folder [file join [dict get $timed folder] $label]
    set deck [::ervolt::correlation::write_deck $path tt0p70 [cells_file] $folder]
    set side_states {}
    if {$sides} {
        foreach stage $stages {
            dict set side_states [dict get $stage instance] [dict get $stage side]
        }
    }
    set port_loads [expr {$ports ? [::ervolt::correlation::port_loads] : {}}]
    set corrected [::ervolt::path_deck::correct [::ervolt::util::read_file $deck] $stages tt0p70 \
        $side_states {} $port_loads $label]
    return [dict get [::ervolt::path_deck::run $folder $corrected tt0p70 $label] delay]
}

# The level that write_path_spice's own deck gives a side input of the gate.
proc ::correlation_test::written_level {timed pin} {
    set path [dict get $timed path]
    set folder [file join [dict get $timed folder] written]
    set text [::ervolt::util::read_file [::ervolt::correlation::write_deck $path tt0p70 [cells_file] $folder]]
    if {![regexp -line "^v\\d+ u2/$pin 0 (\\S+)$" $text -> level]} {
        error "the written deck has no source on u2/$pin"
    }
    return [expr {$level > 0.35}]
}

# A deck written from scratch: the input ramp of 20 ps from 10 to 90 %, the
# INVx1 driving the gate's input pin, the gate's side inputs at the levels
# given, and 2 fF on its output. Returns the delay from a to y in ps.
proc ::correlation_test::scratch_delay {name gate pin sides input_edge output_edge} {
    variable netlists
    variable scratch
    set vdd 0.7
    set ports {}
    foreach cell [list INVx1 $gate] {
        if {![regexp -line {^\.subckt (\S+) (.*)$} [::ervolt::util::read_file [dict get $netlists $cell]] -> full names]} {
            error "no .subckt line in the netlist of $cell"
        }
        dict set ports $cell [list $full $names]
    }
    set levels [expr {$input_edge eq "rise" ? {0 0.7} : {0.7 0}}]
    set lines [list "* Hand-worked path $name" \
        ".include \"[::ervolt::kit::model_file tt]\"" \
        ".include \"[dict get $netlists INVx1]\"" ".include \"[dict get $netlists $gate]\"" \
        ".temp 25" "vdd vdd 0 $vdd" "vss vss 0 0" \
        "vin a 0 pwl(0 [lindex $levels 0] 25p [lindex $levels 1])"]
    set nodes [dict create VDD vdd VSS vss A a Y n1]
    lassign [dict get $ports INVx1] full names
    lappend lines "xinv [lmap port $names {dict get $nodes $port}] $full"
    set nodes [dict create VDD vdd VSS vss $pin n1 Y y]
    dict for {side level} $sides {
        lappend lines "vside_[string tolower $side] side_[string tolower $side] 0 [expr {$level ? $vdd : 0}]"
        dict set nodes $side side_[string tolower $side]
    }
    lassign [dict get $ports $gate] full names
    lappend lines "xgate [lmap port $names {dict get $nodes $port}] $full" "cload y 0 2f" \
        ".tran 0.05p 400p" \
        ".meas tran delay trig v(a) val=0.35 $input_edge=1 targ v(y) val=0.35 $output_edge=1" ".end"
    set log [::ervolt::ngspice::run [file join $scratch scratch $name[join [dict values $sides] ""]] \
        [join $lines \n]\n "scratch deck $name"]
    if {![regexp -line {^delay\s*=\s*(\S+)} $log -> delay] || ![::ervolt::util::is_number $delay]} {
        error "scratch deck $name: no delay in its log"
    }
    return [expr {$delay * 1e12}]
}

# The edges of a timed path at its input port and its output.
proc ::correlation_test::edges {timed} {
    return [list [dict get $timed path start_edge] [dict get $timed path end_edge]]
}

proc ::correlation_test::close {first second} {
    return [expr {abs($first - $second) <= max(0.2, 0.005 * abs($second))}]
}

test correlation-6.1 {INVx1 to NAND3xp33 C: the corrected deck agrees with a deck written from scratch, and the port load matters} -body {
    set timed [::correlation_test::timed_path nand3_path nand3_path {-from c -to y}]
    set side [dict get [lindex [dict get $timed stages] end] side]
    set scratch [::correlation_test::scratch_delay nand3 NAND3xp33 C $side {*}[::correlation_test::edges $timed]]
    set unloaded [::correlation_test::partial $timed 1 0 unloaded]
    ::correlation_test::progress [format "nand3: scratch %.3f ps, without the port load %.3f ps" $scratch $unloaded]
    list side $side agrees [::correlation_test::close [dict get $timed corrected] $scratch] \
        unloaded_faster [expr {$unloaded < 0.9 * $scratch}]
} -result {side {A 1 B 1} agrees 1 unloaded_faster 1}

test correlation-6.2 {INVx1 to XNOR2xp5 A with B low, A rising and Y falling, agrees with a deck written from scratch} -body {
    set timed [::correlation_test::timed_path xnor_path xnor_path {-fall_from a -fall_to y}]
    set side [dict get [lindex [dict get $timed stages] end] side]
    set scratch [::correlation_test::scratch_delay xnor_low XNOR2xp5 A $side {*}[::correlation_test::edges $timed]]
    ::correlation_test::progress [format "xnor, B low: scratch %.3f ps" $scratch]
    list side $side agrees [::correlation_test::close [dict get $timed corrected] $scratch]
} -result {side {B 0} agrees 1}

# write_path_spice ties a side input that the first cube leaves free to
# ground, and XNOR2xp5's cube for A leaves B free, so B is low here and this
# deck makes the path's edge with no correction. Cases 6.4 and 6.5 are the
# ones that the side-state correction must mend.
test correlation-6.3 {write_path_spice ties B low for A rising and Y falling, which is this path's own state} -body {
    set timed [::correlation_test::timed_path xnor_path xnor_path {-fall_from a -fall_to y}]
    list written [::correlation_test::written_level $timed B] \
        agrees [::correlation_test::close [::correlation_test::partial $timed 0 1 first_cube] [dict get $timed corrected]]
} -result {written 0 agrees 1}

test correlation-6.4 {INVx1 to XNOR2xp5 A with B high: the deck of the first cube makes the other edge, the corrected one agrees with a deck from scratch} -body {
    set timed [::correlation_test::timed_path xnor_path xnor_path {-rise_from a -fall_to y}]
    set side [dict get [lindex [dict get $timed stages] end] side]
    set scratch [::correlation_test::scratch_delay xnor_high XNOR2xp5 A $side {*}[::correlation_test::edges $timed]]
    set written [::correlation_test::written_level $timed B]
    set code [catch {::correlation_test::partial $timed 0 1 first_cube} message]
    ::correlation_test::progress [format "xnor, B high: scratch %.3f ps; first cube: %s" $scratch $message]
    list side $side agrees [::correlation_test::close [dict get $timed corrected] $scratch] written $written \
        first_cube [expr {$code && [string match "*which is not the fall edge that STA timed*" $message]}]
} -result {side {B 1} agrees 1 written 0 first_cube 1}

test correlation-6.5 {INVx1 to AOI22xp5 A1: the state chosen is the slowest of a deck from scratch, and the first cube is faster} -body {
    set timed [::correlation_test::timed_path aoi22_path aoi22_path {-from a -to y}]
    set stage [lindex [dict get $timed stages] end]
    set edges [::correlation_test::edges $timed]
    set delays {}
    foreach side {{A2 1 B1 1 B2 0} {A2 1 B1 0 B2 1} {A2 1 B1 0 B2 0}} {
        dict set delays $side [::correlation_test::scratch_delay aoi22 AOI22xp5 A1 $side {*}$edges]
    }
    set slowest [lindex [lsort -real -decreasing -stride 2 -index 1 $delays] 0]
    set first_cube [::correlation_test::partial $timed 0 1 first_cube]
    ::correlation_test::progress "aoi22: scratch [dict map {side delay} $delays {format %.3f $delay}],\
        first cube [format %.3f $first_cube] ps"
    list chosen_is_slowest [expr {[lsort -stride 2 [dict get $stage side]] eq [lsort -stride 2 $slowest]}] \
        agrees [::correlation_test::close [dict get $timed corrected] [dict get $delays $slowest]] \
        first_cube_faster [expr {$first_cube < [dict get $timed corrected] - 0.2}]
} -result {chosen_is_slowest 1 agrees 1 first_cube_faster 1}

# A gate alone at a grid point must give its table's entry, since the lone
# run and the characterisation share one deck; the committed library holds
# INVx1 R at 0.70 V.
test correlation-7.1 {INVx1 R alone at 20 ps and 2.88 fF gives the committed table's entries} -body {
    ::correlation_test::setup
    set plan [::ervolt::stage::plan INVx1 R [dict get $::correlation_test::netlists INVx1]]
    set arc [::ervolt::stage::plan_arc $plan A Y]
    set tables [dict get [lindex [dict get [::ervolt::liberty::cell \
        [file join $::ervolt::root lib ervolt_R_tt0p70.lib] INVx1_ASAP7_75t_R] pins Y timing] 0] tables]
    set result {}
    foreach {input output delay transition} {rise fall cell_fall fall_transition fall rise cell_rise rise_transition} {
        set stage [dict create input_edge $input output_edge $output input_slew 20 load 2.88]
        set folder [file join $::correlation_test::scratch alone $input]
        set run [::ervolt::stage::run [::ervolt::stage::spec $plan $arc 0 tt0p70 $folder] $stage $folder]
        set table_delay [lindex [dict get $tables $delay values] 2 2]
        set table_transition [lindex [dict get $tables $transition values] 2 2]
        ::correlation_test::progress [format "INVx1 alone, input %s: %.3f ps and %.3f ps, table %.3f ps and %.3f ps" \
            $input [dict get $run delay] [dict get $run transition] $table_delay $table_transition]
        lappend result [expr {abs([dict get $run delay] - $table_delay) < 0.01}] \
            [expr {abs([dict get $run transition] - $table_transition) < 0.01}]
    }
    set result
} -result {1 1 1 1}

removeDirectory correlation_paths
cleanupTests

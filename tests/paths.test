# Path deck tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::paths_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable corner tt0p70
    variable scratch
    variable loaded 0
    variable flat {}
    variable nested {}
}

# make a scratch folder outside the checkout
set channel [file tempfile ::paths_test::scratch ervolt_paths]
close $channel
file delete $::paths_test::scratch
file mkdir $::paths_test::scratch
unset channel

proc ::paths_test::progress {message} {
    puts "paths: $message"
    flush stdout
}

proc ::paths_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::paths_test::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::paths_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# Load the chain with the shipped Liberty once per run.
proc ::paths_test::load_design {} {
    variable loaded
    if {$loaded} {
        return
    }
    progress "reading [file tail [::ervolt::kit::liberty_file NAND3xp33 R]]"

    # Silence the kit's output-pin timing groups, which belong to other cells of the group.
    suppress_msg 1212
    read_liberty [::ervolt::kit::liberty_file NAND3xp33 R]
    unsuppress_msg 1212

    read_verilog [case nand3_path.v]
    link_design nand3_path
    read_sdc [case nand3_path.sdc]
    set loaded 1
}

# Return the start, end and arrival of the worst path.
proc ::paths_test::worst_path {} {
    load_design
    set ends [find_timing_paths -sort_by_slack]
    if {[llength $ends] == 0} {
        error "STA found no path in nand3_path"
    }
    set worst [lindex $ends 0]
    set last [lindex [get_property $worst points] end]
    return [dict create start [get_full_name [get_property $worst startpoint]] \
        end [get_full_name [get_property $worst endpoint]] \
        arrival [get_property $last arrival]]
}

proc ::paths_test::path_arguments {libSubckt spiceFile} {
    set path [worst_path]
    return [list -path_args [list -from [dict get $path start] -to [dict get $path end]] \
        -spice_file $spiceFile -lib_subckt_file $libSubckt \
        -model_file [::ervolt::kit::model_file tt] -power VDD -ground VSS -simulator ngspice]
}

# Write the worst path's deck in a folder and return the decks written.
proc ::paths_test::write_deck {libSubckt folder} {
    file delete -force $folder
    file mkdir $folder
    write_path_spice {*}[path_arguments $libSubckt [file join $folder path.sp]]
    return [lsort [glob -nocomplain -directory $folder *.sp]]
}

# Read the path a deck's title names, e.g. "* Path from b ^ to y v".
proc ::paths_test::deck_path {text} {
    if {![regexp {^\* Path from (\S+) ([\^v]) to (\S+) ([\^v])\n} $text -> start startEdge end endEdge]} {
        error "deck title is not '* Path from PIN EDGE to PIN EDGE': [lindex [split $text \n] 0]"
    }
    set edges {^ rise v fall}
    return [dict create start $start startEdge [dict get $edges $startEdge] \
        end $end endEdge [dict get $edges $endEdge]]
}

# Add the corner temperature and the path measures before the deck's .end.
proc ::paths_test::corrected_deck {text vdd temperature} {
    set path [deck_path $text]
    if {![regexp -line {^\.tran\s+\S+\s+(\S+)$} $text -> stop]} {
        error "deck has no '.tran STEP STOP' line"
    }
    set half [expr {$vdd / 2.0}]
    set start [dict get $path start]
    set end [dict get $path end]
    set lines [list "* Ervolt corrections" ".temp $temperature" \
        ".meas tran path_delay trig v($start) val=$half [dict get $path startEdge]=1\
            targ v($end) val=$half [dict get $path endEdge]=1" \
        ".meas tran output_start find v($end) at=0" \
        ".meas tran output_end find v($end) at=$stop"]
    set count [regsub {\n\.end\n*$} $text "\n[join $lines \n]\n.end\n" corrected]
    if {$count != 1} {
        error "deck does not close with .end"
    }
    return $corrected
}

# Read "name = value" measures from an ngspice log.
proc ::paths_test::measures {log names} {
    set values {}
    foreach name $names {
        if {![regexp -line -nocase "^$name\\s*=\\s*(\\S+)" $log -> value]
                || ![string is double -strict $value]} {
            error "ngspice log has no value for measure $name"
        }
        dict set values $name $value
    }
    return $values
}

# Prepare NAND3xp33 R and write its path deck once, returning the deck and subcircuit files.
proc ::paths_test::flat_deck {} {
    variable scratch
    variable flat
    if {[dict size $flat] > 0} {
        return $flat
    }
    set folder [file join $scratch flat]
    set netlist [::ervolt::netlist::prepare R NAND3xp33 [file join $folder NAND3xp33.sp]]
    set spice [file join $folder spice]
    set decks [write_deck $netlist $spice]
    set flat [dict create folder $spice decks $decks \
        subckts [lsort [glob -nocomplain -directory $spice *.subckt]]]
    return $flat
}

# Cut the kit's own NAND3xp33 R cell with its PM_ subcircuits, from its Design comment to its .ends.
proc ::paths_test::nested_cell {} {
    set name [::ervolt::kit::cell_name NAND3xp33 R]
    set kitPath [::ervolt::kit::netlist_file R]
    set text [read_text $kitPath]
    if {![regexp -indices "\n\\* Design:\\s+$name\n" $text design]} {
        error "no Design comment for $name in $kitPath"
    }
    set first [expr {[lindex $design 0] + 1}]
    set cell [string first "\n.subckt $name " $text $first]
    if {$cell < 0} {
        error "no .subckt $name after its Design comment in $kitPath"
    }
    set ends [string first "\n.ends" $text $cell]
    return [string range $text $first [expr {$ends + 5}]]\n
}

# Run write_path_spice on the nested cell in a child sta, since OpenSTA may abort instead of failing.
proc ::paths_test::nested_outcome {} {
    variable scratch
    variable nested
    if {[dict size $nested] > 0} {
        return $nested
    }
    set folder [file join $scratch nested]
    file mkdir [file join $folder spice]
    set libSubckt [file join $folder NAND3xp33_nested.sp]
    write_text $libSubckt [nested_cell]

    set arguments [path_arguments $libSubckt [file join $folder spice path.sp]]
    set script [join [list \
        "suppress_msg 1212" \
        [list read_liberty [::ervolt::kit::liberty_file NAND3xp33 R]] \
        [list read_verilog [case nand3_path.v]] \
        "link_design nand3_path" \
        [list read_sdc [case nand3_path.sdc]] \
        "if {\[catch {write_path_spice $arguments} message\]} {" \
        "    puts \"write_path_spice failed: \$message\"" \
        "    exit 1" \
        "}" \
        "puts {write_path_spice wrote a deck}"] \n]\n
    write_text [file join $folder run.tcl] $script

    progress "running write_path_spice on the nested cell in a child sta"
    set code [catch {
        exec [info nameofexecutable] -no_splash -no_init -exit [file join $folder run.tcl] 2>@1
    } output options]
    set status exited
    if {$code} {
        set status [lrange [dict get $options -errorcode] 0 end]
    }
    set decks {}
    foreach deck [glob -nocomplain -directory [file join $folder spice] *.sp] {
        if {[file size $deck] > 0} {
            lappend decks $deck
        }
    }
    set wrote [string match "*write_path_spice wrote a deck*" $output]
    set nested [dict create status $status output [string trim $output] wrote $wrote decks $decks]
    progress "child sta: $status"
    return $nested
}

test paths-1.1 {write_path_spice writes one deck for the worst path from the prepared flat netlist} -body {
    set decks [dict get [::paths_test::flat_deck] decks]
    set path [::paths_test::worst_path]
    set deckPath [::paths_test::deck_path [::paths_test::read_text [lindex $decks 0]]]
    ::paths_test::progress "deck [file tail [lindex $decks 0]]: [dict get $deckPath start]\
        [dict get $deckPath startEdge] to [dict get $deckPath end] [dict get $deckPath endEdge]"
    list decks [llength $decks] \
        sta [list [dict get $path start] [dict get $path end]] \
        deck [list [dict get $deckPath start] [dict get $deckPath end]]
} -result {decks 1 sta {b y} deck {b y}}

test paths-1.2 {the deck's subcircuit file holds the flat cell and no subcircuit call} -body {
    set subckts [dict get [::paths_test::flat_deck] subckts]
    set text [::paths_test::read_text [lindex $subckts 0]]
    list files [llength $subckts] \
        cells [lmap line [regexp -all -inline -line {^\.subckt\s+\S+} $text] {lindex $line 1}] \
        calls [llength [regexp -all -inline -line -nocase {^x\S*} $text]] \
        devices [llength [regexp -all -inline -line {^N\d+\s} $text]]
} -result {files 1 cells NAND3xp33_ASAP7_75t_R calls 0 devices 6}

test paths-1.3 {the written deck sets no temperature and drives the corner supply} -body {
    set text [::paths_test::read_text [lindex [dict get [::paths_test::flat_deck] decks] 0]]
    set supplies [lsort -unique [lmap {whole voltage} \
        [regexp -all -inline -line {^v\d+\s+\S+/VDD\s+0\s+(\S+)$} $text] {format %.3f $voltage}]]
    list temp [llength [regexp -all -inline -line -nocase {^\.temp} $text]] \
        supplies $supplies corner [format %.3f [::ervolt::kit::corner $::paths_test::corner vdd]]
} -result {temp 0 supplies 0.700 corner 0.700}

test paths-1.4 {ngspice runs the deck with .temp added and the path output switches} -body {
    set corner $::paths_test::corner
    set vdd [::ervolt::kit::corner $corner vdd]
    set flat [::paths_test::flat_deck]
    set deck [lindex [dict get $flat decks] 0]
    set text [::paths_test::corrected_deck [::paths_test::read_text $deck] $vdd \
        [::ervolt::kit::corner $corner temp]]

    # run beside the written deck, which includes its subcircuit file by a relative name
    set log [::ervolt::ngspice::run [dict get $flat folder] $text "path deck [file tail $deck]"]
    set values [::paths_test::measures $log {path_delay output_start output_end}]
    if {![regexp {Doing analysis at TEMP = ([0-9.]+)} $log -> temperature]} {
        error "ngspice log of [file tail $deck] names no analysis temperature"
    }

    set path [::paths_test::deck_path $text]
    set high [expr {[dict get $values output_start] > 0.9 * $vdd}]
    set low [expr {[dict get $values output_end] < 0.1 * $vdd}]
    if {[dict get $path endEdge] eq "rise"} {
        set high [expr {[dict get $values output_end] > 0.9 * $vdd}]
        set low [expr {[dict get $values output_start] < 0.1 * $vdd}]
    }
    set delay [expr {[dict get $values path_delay] * 1e12}]
    ::paths_test::progress [format "ngspice %s %s: %.1f ps, STA %.1f ps" [dict get $path end] \
        [dict get $path endEdge] $delay [dict get [::paths_test::worst_path] arrival]]
    list temperature [format %.0f $temperature] high $high low $low positive [expr {$delay > 0}]
} -result {temperature 25 high 1 low 1 positive 1}

test paths-1.5 {a subcircuit file without the path's cell fails with error 1605 naming the cell} -body {
    set folder [file join $::paths_test::scratch missing]
    set netlist [::ervolt::netlist::prepare R INVx1 [file join $folder INVx1.sp]]
    ::paths_test::write_deck $netlist [file join $folder spice]
} -returnCodes error -match glob \
    -result {*1605*INVx1.sp is missing definitions for*NAND3xp33_ASAP7_75t_R*}

test paths-2.1 {write_path_spice writes no deck from the kit's nested NAND3xp33 R cell} -body {
    set outcome [::paths_test::nested_outcome]
    list wrote [dict get $outcome wrote] decks [llength [dict get $outcome decks]]
} -result {wrote 0 decks 0}

# sta 3.1.0 reads the called name from the line after each x call, so a cell
# whose last PM_ call is followed by a blank line aborts sta rather than
# giving error 1605
test paths-2.2 {the nested cell stops write_path_spice, by error 1605 or an abort} -body {
    dict get [::paths_test::nested_outcome] output
} -match regexp -result {1605|Assertion .* failed|SIGABRT}

# Clean up
file delete -force $::paths_test::scratch
cleanupTests

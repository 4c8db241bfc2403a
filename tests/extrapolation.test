# Extrapolation report tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::extrapolation_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable ervolt [file join $::ervolt::root bin ervolt]
    variable liberty [file join $::ervolt::root lib ervolt_R_tt0p70.lib]
    variable scratch
}

# make a scratch folder outside the checkout
set channel [file tempfile ::extrapolation_test::scratch ervolt_extrapolation]
close $channel
file delete $::extrapolation_test::scratch
file mkdir $::extrapolation_test::scratch
unset channel

proc ::extrapolation_test::progress {message} {
    puts "extrapolation: $message"
    flush stdout
}

proc ::extrapolation_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# Run the command in a child sta, since each run loads its own design.
# Returns its output, or fails with its message.
proc ::extrapolation_test::run {args} {
    variable ervolt
    progress "bin/ervolt extrapolation [join $args]"
    if {[catch {exec $ervolt extrapolation {*}$args 2>@1} output]} {
        set lines [split [string trim $output] \n]
        error [join [lsearch -all -inline -not $lines "child process exited abnormally"] \n]
    }
    set summary [lindex [split [string trim $output] \n] end]
    progress "  $summary"
    return $output
}

# Run a design of the committed library and read the written dict file.
proc ::extrapolation_test::report {verilog top args} {
    variable liberty
    variable scratch
    set path [file join $scratch $top.tcl]
    file delete $path
    set output [run -liberty $liberty -verilog [case $verilog] -top $top -output $path {*}$args]
    set report [::ervolt::util::read_dict $path {arcs extrapolated entries} "an extrapolation report"]
    dict set report summary [lindex [split [string trim $output] \n] end]
    return $report
}

proc ::extrapolation_test::rounded {outside} {
    set result {}
    dict for {axis past} $outside {
        dict with past {
            lappend result $axis $position $end [format %.4f $distance] [format %.4f $share]
        }
    }
    return $result
}

# Position against an index

test extrapolation-1.1 {a value equal to an end is inside, and one just past it is outside} -body {
    lmap value {4.999 5 5.001 39.999 40 40.001} {
        ::ervolt::extrapolation::position $value {5 10 20 40}
    }
} -result {below inside inside inside inside above}

test extrapolation-1.2 {a value within a millionth of an end, as OpenSTA reads it back, is on the end} -body {
    # 40 ps gives a band of 4e-5 ps, 5 ps one of 5e-6 ps
    list [lmap value {4.999994 4.999996 40.00003 40.00005} {
        ::ervolt::extrapolation::position $value {5 10 20 40}
    }] [::ervolt::extrapolation::position 46.080002 {0.72 5.76 46.08}]
} -result {{below inside inside above} inside}

test extrapolation-1.3 {an index of one value holds only that value} -body {
    lmap value {0.99 1 1.01} {::ervolt::extrapolation::position $value {1}}
} -result {below inside above}

test extrapolation-1.4 {a value that is not a number fails} -body {
    ::ervolt::extrapolation::position 2O {5 10 20 40}
} -returnCodes error -result {ervolt: value '2O' is not a number}

test extrapolation-1.5 {an empty index fails} -body {
    ::ervolt::extrapolation::position 20 {}
} -returnCodes error -result {ervolt: index is empty}

test extrapolation-1.6 {an index that holds a word fails} -body {
    ::ervolt::extrapolation::position 20 {5 ten 20}
} -returnCodes error -result {ervolt: index {5 ten 20} holds 'ten', not a number}

test extrapolation-1.7 {an index that falls or repeats a value fails} -body {
    list [catch {::ervolt::extrapolation::position 20 {40 5}} falling] $falling \
        [catch {::ervolt::extrapolation::position 20 {5 10 10 40}} repeated] $repeated
} -result {1 {ervolt: index {40 5} does not rise from 40 to 5} 1 {ervolt: index {5 10 10 40} does not rise from 10 to 10}}

# Judging one arc

test extrapolation-2.1 {a light load lies below the load axis by its distance and share} -body {
    ::extrapolation_test::rounded [::ervolt::extrapolation::judge {input_slew 20 load 0.5} \
        {index_1 {5 10 320} index_2 {0.72 1.44 46.08}}]
} -result {load below 0.72 0.2200 0.3056}

test extrapolation-2.2 {a slow and heavy arc lies above both axes} -body {
    ::extrapolation_test::rounded [::ervolt::extrapolation::judge {input_slew 330 load 50} \
        {index_1 {5 10 320} index_2 {0.72 1.44 46.08}}]
} -result {slew above 320 10.0000 0.0312 load above 46.08 3.9200 0.0851}

test extrapolation-2.3 {a fast arc lies below the slew axis only} -body {
    ::extrapolation_test::rounded [::ervolt::extrapolation::judge {input_slew 4 load 46.08} \
        {index_1 {5 10 320} index_2 {0.72 1.44 46.08}}]
} -result {slew below 5 1.0000 0.2000}

test extrapolation-2.4 {an arc on both first values lies inside} -body {
    ::ervolt::extrapolation::judge {input_slew 5 load 0.72} {index_1 {5 10 320} index_2 {0.72 1.44 46.08}}
} -result {}

test extrapolation-2.5 {an arc without a load fails} -body {
    ::ervolt::extrapolation::judge {input_slew 20} {index_1 {5 320} index_2 {0.72 46.08}}
} -returnCodes error -result {ervolt: the arc gives no load}

test extrapolation-2.6 {a grid without a load index fails} -body {
    ::ervolt::extrapolation::judge {input_slew 20 load 2} {index_1 {5 320}}
} -returnCodes error -result {ervolt: the grid gives no index_2}

test extrapolation-2.7 {a garbled slew fails naming its axis} -body {
    ::ervolt::extrapolation::judge {input_slew nan load 2} {index_1 {5 320} index_2 {0.72 46.08}}
} -returnCodes error -result {ervolt: slew: value 'nan' is not a number}

test extrapolation-2.8 {a value past an index end of zero fails, since it has no share} -body {
    ::ervolt::extrapolation::judge {input_slew 20 load -0.5} {index_1 {5 320} index_2 {0 46.08}}
} -returnCodes error -result {ervolt: load -0.5 lies below an index that ends at 0, which gives no share}

# Designs in OpenSTA

test extrapolation-3.1 {an INVx1 driving one NAND3xp33 input lies below its load index, at the pin's capacitance} -body {
    set report [::extrapolation_test::report extrapolation_below.v extrapolation_below]

    # pin A of NAND3xp33_ASAP7_75t_R in lib/ervolt_R_tt0p70.lib, read by hand;
    # OpenSTA loads a rising output with the rise capacitance
    set capacitance {rise 0.389894 fall 0.430155}
    set result [list [dict get $report summary]]
    foreach entry [dict get $report entries] {
        dict with entry {
            set expected [dict get $capacitance $output_edge]
            lappend result $instance $cell $input $output $output_edge [dict keys $outside] \
                [dict get $outside load position] [expr {abs($load - $expected) < 1e-4}] \
                $slew_index $load_index
        }
    }
    set result
} -result {{2 of 8 arcs extrapolated}\
    u1 INVx1_ASAP7_75t_R A Y fall load below 1 {5 320} {0.72 46.08}\
    u1 INVx1_ASAP7_75t_R A Y rise load below 1 {5 320} {0.72 46.08}}

test extrapolation-3.2 {an INVx1 driving a 2 fF port at a 20 ps input transition lists no arc} -body {
    # the INVx1 index runs from 5 to 320 ps and from 0.72 to 46.08 fF
    set grid [dict get [::ervolt::liberty::cell_grid [::ervolt::liberty::cell \
        $::extrapolation_test::liberty INVx1_ASAP7_75t_R]] Y A]
    set report [::extrapolation_test::report extrapolation_inside.v extrapolation_inside]
    list [::ervolt::extrapolation::position 20 [dict get $grid index_1]] \
        [::ervolt::extrapolation::position 2 [dict get $grid index_2]] \
        [dict get $report entries] [dict get $report summary]
} -result {inside inside {} {0 of 2 arcs extrapolated}}

test extrapolation-3.3 {a port set on the last index values lists no arc} -body {
    set report [::extrapolation_test::report extrapolation_inside.v extrapolation_inside \
        -sdc [::extrapolation_test::case extrapolation_ends.sdc]]
    list [dict get $report entries] [dict get $report summary]
} -result {{} {0 of 2 arcs extrapolated}}

test extrapolation-3.4 {a port just past the last index values lies above both axes, printed and in the CSV} -body {
    set path [file join $::extrapolation_test::scratch past.csv]
    set output [::extrapolation_test::run -liberty $::extrapolation_test::liberty \
        -verilog [::extrapolation_test::case extrapolation_inside.v] -top extrapolation_inside \
        -sdc [::extrapolation_test::case extrapolation_past.sdc] -output $path]
    set lines [split [string trim [::ervolt::util::read_file $path]] \n]
    set header [split [lindex $lines 0] ,]
    set printed [regexp -all -line {^u1 .* slew above 320 by 10 ps \(3\.1 %\), load above 46\.08 by 3\.92 fF \(8\.5 %\)$} \
        $output]
    set result [list [lindex [split [string trim $output] \n] end] $printed [llength $lines]]
    foreach line [lrange $lines 1 end] {
        set row [dict create {*}[concat {*}[lmap name $header value [split $line ,] {list $name $value}]]]
        lappend result [dict get $row output_edge] \
            [dict get $row slew_position] [format %.4f [dict get $row slew_distance]] \
            [dict get $row load_position] [format %.4f [dict get $row load_distance]]
    }
    set result
} -result {{2 of 2 arcs extrapolated} 2 3 fall above 10.0000 above 3.9200 rise above 10.0000 above 3.9200}

test extrapolation-3.5 {a missing Liberty file fails naming it} -body {
    ::extrapolation_test::run -liberty [::extrapolation_test::case extrapolation_missing.lib] \
        -verilog [::extrapolation_test::case extrapolation_inside.v] -top extrapolation_inside
} -returnCodes error -match glob -result {*cannot read */extrapolation_missing.lib}

test extrapolation-3.6 {a missing netlist fails naming it} -body {
    ::extrapolation_test::run -liberty $::extrapolation_test::liberty \
        -verilog [::extrapolation_test::case extrapolation_missing.v] -top extrapolation_inside
} -returnCodes error -match glob -result {*cannot read */extrapolation_missing.v}

test extrapolation-3.7 {a top that the netlist lacks fails naming it} -body {
    ::extrapolation_test::run -liberty $::extrapolation_test::liberty \
        -verilog [::extrapolation_test::case extrapolation_inside.v] -top extrapolation_absent
} -returnCodes error -match glob -result {*extrapolation_absent is not a verilog module*}

test extrapolation-3.8 {an unknown option fails naming it} -body {
    ::extrapolation_test::run -lib $::extrapolation_test::liberty \
        -verilog [::extrapolation_test::case extrapolation_inside.v] -top extrapolation_inside
} -returnCodes error -match glob -result {ervolt: extrapolation: unknown option -lib (known: *}

test extrapolation-3.9 {a missing option fails naming it} -body {
    ::extrapolation_test::run -liberty $::extrapolation_test::liberty \
        -verilog [::extrapolation_test::case extrapolation_inside.v]
} -returnCodes error -result {ervolt: extrapolation needs -top}

test extrapolation-3.10 {an option without a value fails naming it} -body {
    ::extrapolation_test::run -liberty $::extrapolation_test::liberty \
        -verilog [::extrapolation_test::case extrapolation_inside.v] -top
} -returnCodes error -result {ervolt: extrapolation: option -top has no value}

test extrapolation-3.11 {an output that is neither .tcl nor .csv fails before the run} -body {
    ::extrapolation_test::run -liberty $::extrapolation_test::liberty \
        -verilog [::extrapolation_test::case extrapolation_inside.v] -top extrapolation_inside \
        -output [file join $::extrapolation_test::scratch report.txt]
} -returnCodes error -match glob -result {ervolt: extrapolation: -output */report.txt names neither a .tcl nor a .csv file}

test extrapolation-3.12 {an option given twice fails naming it} -body {
    ::extrapolation_test::run -liberty $::extrapolation_test::liberty -top extrapolation_inside \
        -verilog [::extrapolation_test::case extrapolation_inside.v] -top extrapolation_inside
} -returnCodes error -result {ervolt: extrapolation: option -top is given twice}

test extrapolation-3.13 {an instance of a cell that the library lacks fails naming it} -body {
    ::extrapolation_test::run -liberty $::extrapolation_test::liberty \
        -verilog [::extrapolation_test::case extrapolation_unknown.v] -top extrapolation_unknown
} -returnCodes error -match glob -result {*ervolt: instance u1 is not a Liberty cell}

test extrapolation-3.14 {an instance bound to another library than the one judged against fails} -body {
    set folder [file join $::extrapolation_test::scratch other]
    file mkdir $folder

    # rename the library in a copy, so that its cells are the same but its name is not
    set text [::ervolt::util::read_file $::extrapolation_test::liberty]
    if {![regsub {library \(ervolt_R_tt0p70\)} $text {library (extrapolation_other)} text]} {
        error "$::extrapolation_test::liberty names no library ervolt_R_tt0p70"
    }
    set other [file join $folder other.lib]
    ::ervolt::util::write_file $other $text
    ::ervolt::util::write_file [file join $folder run.tcl] [join [list \
        [list source [file join $::ervolt::root tcl ervolt ervolt.tcl]] \
        [list ::ervolt::timing::load $::extrapolation_test::liberty \
            [::extrapolation_test::case extrapolation_inside.v] extrapolation_inside] \
        [list ::ervolt::extrapolation::arcs $other]] \n]\n
    ::extrapolation_test::progress "judging against a renamed copy of the library in a child sta"
    exec sta -no_splash -no_init -exit [file join $folder run.tcl] 2>@1
} -returnCodes error -match glob \
    -result {*instance u1 is bound to library ervolt_R_tt0p70, not extrapolation_other*}

# Clean up
file delete -force $::extrapolation_test::scratch
cleanupTests

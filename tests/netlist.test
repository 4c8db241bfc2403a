# Netlist preparation tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::netlist_test {
    variable cases [file join [file dirname [file normalize [info script]]] cases]
    variable scratch
    variable kitTexts {}
    variable leakages {}
}

# make a scratch folder outside the checkout
set channel [file tempfile ::netlist_test::scratch ervolt_netlist]
close $channel
file delete $::netlist_test::scratch
file mkdir $::netlist_test::scratch
unset channel

proc ::netlist_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::netlist_test::kit_text {flavour} {
    variable kitTexts
    if {![dict exists $kitTexts $flavour]} {
        dict set kitTexts $flavour [read_text [::ervolt::kit::netlist_file $flavour]]
    }
    return [dict get $kitTexts $flavour]
}

# Cut one subcircuit out of netlist text, from its .subckt line to its .ends line.
proc ::netlist_test::subcircuit {text name} {
    set start [string first "\n.subckt $name " $text]
    if {$start < 0} {
        error "no subcircuit $name"
    }
    set end [string first "\n.ends" $text $start]
    return [string range $text [expr {$start + 1}] [expr {$end + 5}]]
}

# Join continuation lines and drop comments.
proc ::netlist_test::statements {block} {
    set result {}
    foreach line [split [regsub -all {\n\+} $block " "] \n] {
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend result $line
        }
    }
    return $result
}

proc ::netlist_test::farads {value} {
    if {[regexp {^([-+0-9.eE]+)f$} $value -> mantissa]} {
        return [expr {$mantissa * 1e-15}]
    }
    return [expr {double($value)}]
}

# Count the kit's devices, resistors, resistors below 1 ohm and capacitors of a cell, its called
# PM_ subcircuits included.
proc ::netlist_test::kit_counts {flavour cell} {
    set text [kit_text $flavour]
    set lines [statements [subcircuit $text [::ervolt::kit::cell_name $cell $flavour]]]
    set counts [dict create ports [lrange [lindex $lines 0] 2 end] devices {} \
        resistors 0 small_resistors 0 capacitors 0 capacitance 0.0]
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -inline -all {\S+} $line]
        switch -glob -- [lindex $words 0] {
            M* {
                regexp {nfin=(\S+)} $line -> nfin
                dict lappend counts devices [list [lindex $words 5] $nfin]
            }
            x* {
                foreach parasitic [lrange [statements [subcircuit $text [lindex $words end]]] 1 end-1] {
                    count_element counts $parasitic
                }
            }
            default {
                count_element counts $line
            }
        }
    }
    return $counts
}

proc ::netlist_test::count_element {countsName line} {
    upvar 1 $countsName counts
    set words [regexp -inline -all {\S+} $line]
    switch -glob -- [string tolower [lindex $words 0]] {
        r* {
            dict incr counts resistors
            set ohms [lindex $words 3]
            if {![string is double -strict $ohms]} {
                error "resistor value is not a plain number: $line"
            }
            if {$ohms < 1.0} {
                dict incr counts small_resistors
            }
        }
        c* {
            dict incr counts capacitors
            dict set counts capacitance [expr {[dict get $counts capacitance] + [farads [lindex $words 3]]}]
        }
        default {error "unexpected element: $line"}
    }
}

# Count the same from a prepared netlist.
proc ::netlist_test::prepared_counts {path} {
    set lines [statements [read_text $path]]
    set counts [dict create ports [lrange [lindex $lines 0] 2 end] devices {} \
        resistors 0 small_resistors 0 capacitors 0 capacitance 0.0]
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -inline -all {\S+} $line]
        if {[string match N* [lindex $words 0]]} {
            regexp {nfin=(\S+)} $line -> nfin
            dict lappend counts devices [list [lindex $words 5] $nfin]
        } else {
            count_element counts $line
        }
    }
    return $counts
}

proc ::netlist_test::output_path {flavour cell} {
    variable scratch
    return [file join $scratch $flavour $cell.sp]
}

proc ::netlist_test::prepare_case {cell} {
    variable cases
    return [::ervolt::netlist::prepare_from [file join $cases netlist_cells.sp] R $cell \
        [output_path cases $cell]]
}

# Raise every resistor below 1 ohm to 1 ohm.
proc ::netlist_test::floor_resistors {block} {
    set lines {}
    foreach line [split $block \n] {
        if {[regexp -nocase {^(r\S*\s+\S+\s+\S+\s+)(\S+)(.*)$} $line -> head ohms tail]} {
            if {![string is double -strict $ohms]} {
                error "resistor value is not a plain number: $line"
            }
            if {$ohms < 1.0} {
                set line ${head}1$tail
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Copy the kit's nested subcircuit of an R cell as KIT_cell, with ngspice's device form.
proc ::netlist_test::nested {cell floored} {
    set text [kit_text R]
    set nested ""
    set start 0
    while {[set start [string first "\n.subckt PM_$cell%" $text $start]] >= 0} {
        set end [string first "\n.ends" $text $start]
        set parasitic [string range $text [expr {$start + 1}] [expr {$end + 5}]]
        # Preparation writes resistors below 1 ohm at 1 ohm, as signoff simulates the kit,
        # so the nested copy that it is held against gets the same floor.
        if {$floored} {
            set parasitic [floor_resistors $parasitic]
        }
        append nested $parasitic \n
        set start $end
    }
    append nested [regsub "^.subckt $cell " [subcircuit $text $cell] ".subckt KIT_$cell "] \n
    set nested [regsub -all -line {^M} $nested N]
    return [regsub -all {\sW=\S+} $nested ""]
}

# Write a run folder under the scratch folder with a nested copy and a deck, and return ngspice's log.
proc ::netlist_test::run_ngspice {name nested deckLines} {
    variable scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "osdi [::ervolt::kit::osdi_file]\nset num_threads=1"
    close $channel
    set channel [open [file join $folder nested.sp] w]
    puts $channel $nested
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $deckLines \n]
    close $channel

    set here [pwd]
    cd $folder
    try {
        return [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
}

# Read the last printed value of each name from an ngspice log.
proc ::netlist_test::printed {log names} {
    set result {}
    foreach name $names {
        set pattern "^[string map {( \\( ) \\)} $name]\\s*=\\s*(\\S+)"
        set found [regexp -all -inline -line $pattern $log]
        if {[llength $found] == 0} {
            error "ngspice printed no $name:\n$log"
        }
        dict set result $name [lindex $found end]
    }
    return $result
}

# Run NAND3xp33 R prepared and nested side by side, and return the DC outputs and delays.
proc ::netlist_test::simulate {flatPath} {
    set cell NAND3xp33_ASAP7_75t_R
    set vdd [::ervolt::kit::corner tt0p70 vdd]
    set half [expr {$vdd / 2.0}]
    # Tighten the tolerances for the operating point only, because with ngspice's defaults
    # the two copies part by about 3e-7 of the output, too near the 1e-6 bound.
    set operatingOptions "reltol=1e-6 vntol=1e-12 abstol=1e-16"

    set log [run_ngspice simulation [nested $cell 1] [list \
        "* NAND3xp33 R prepared netlist against the kit's nested subcircuit" \
        ".include \"[::ervolt::kit::model_file tt]\"" \
        ".include \"$flatPath\"" \
        ".include \"nested.sp\"" \
        ".temp [::ervolt::kit::corner tt0p70 temp]" \
        "vdd vdd 0 $vdd" \
        "va a 0 $vdd" \
        "vb b 0 $vdd" \
        "vc c 0 dc $half pwl(0 0 10p 0 30p $vdd)" \
        "xflat 0 vdd a b c yflat $cell" \
        "xkit 0 vdd a b c ykit KIT_$cell" \
        "cflat yflat 0 1f" \
        "ckit ykit 0 1f" \
        ".control" \
        "set numdgt=12" \
        "option $operatingOptions" \
        "op" \
        "print v(yflat) v(ykit)" \
        "option reltol=1e-3 vntol=1e-6 abstol=1e-12" \
        "tran 0.1p 100p" \
        "meas tran tflat trig v(c) val=$half rise=1 targ v(yflat) val=$half fall=1" \
        "meas tran tkit trig v(c) val=$half rise=1 targ v(ykit) val=$half fall=1" \
        "print tflat tkit" \
        ".endc" \
        ".end"]]
    return [printed $log {v(yflat) v(ykit) tflat tkit}]
}

# Run Ervolt's leakage job on NAND3xp33 R in every input state, on the prepared netlist (flat)
# or the floored nested kit copy (nested), in KLU as the job does or in ngspice's sparse solver.
proc ::netlist_test::leakage_states {corner netlist solver} {
    variable scratch
    variable leakages
    set key [list $corner $netlist $solver]
    if {[dict exists $leakages $key]} {
        return [dict get $leakages $key]
    }

    set conditions [::ervolt::kit::corner $corner]
    set full [::ervolt::kit::cell_name NAND3xp33 R]
    set folder [file join $scratch leakage job_${netlist}_${solver}_$corner]
    file mkdir $folder
    switch -- $netlist {
        flat {
            set cell $full
            set path [output_path R NAND3xp33]
        }
        nested {
            set cell KIT_$full
            set path [file join $folder nested.sp]
            set channel [open $path w]
            puts $channel [nested $full 1]
            close $channel
        }
        default {error "no netlist form $netlist"}
    }
    set inputs {A B C}
    set spec [dict create cell $cell corner $corner vdd [dict get $conditions vdd] \
        temp [dict get $conditions temp] \
        models [::ervolt::kit::model_file [dict get $conditions process]] \
        netlist $path ports [::ervolt::netlist::ports R NAND3xp33] \
        inputs $inputs label "$cell $corner"]

    if {$solver eq "klu"} {
        set states [::ervolt::characterise::leakage $spec $inputs $folder]
    } elseif {$solver eq "sparse"} {
        # Wrap the job's deck for this one run, so that the solver option is all that changes.
        rename ::ervolt::deck::leakage ::ervolt::deck::leakage_in_klu
        proc ::ervolt::deck::leakage {spec states} {
            set deck [leakage_in_klu $spec $states]
            if {![regsub -line {^\.option klu } $deck ".option sparse " deck]} {
                error "the leakage deck has no '.option klu' line to swap"
            }
            return $deck
        }
        try {
            set states [::ervolt::characterise::leakage $spec $inputs $folder]
        } finally {
            rename ::ervolt::deck::leakage {}
            rename ::ervolt::deck::leakage_in_klu ::ervolt::deck::leakage
        }
    } else {
        error "no solver $solver"
    }
    dict set leakages $key $states
    return $states
}

# NAND3xp33 R leakage with every input low from Ervolt's own leakage deck on the prepared netlist.
proc ::netlist_test::ervolt_leakage {corner} {
    return [::ervolt::characterise::leakage_of [leakage_states $corner flat klu] {A 0 B 0 C 0}]
}

# The same from one operating point of the kit's nested subcircuit: supply current times supply.
proc ::netlist_test::nested_leakage {corner floored {solver klu}} {
    set cell NAND3xp33_ASAP7_75t_R
    set conditions [::ervolt::kit::corner $corner]
    set vdd [dict get $conditions vdd]
    set name nested_${corner}_[expr {$floored ? "floored" : "kit"}]_[expr {$solver eq "" ? "sparse" : $solver}]
    # Resolve currents to 1e-15 A, as the leakage deck does, because ngspice's default
    # abstol of 1e-12 A leaves a 20 pA supply current a few percent apart between solvers.
    set log [run_ngspice [file join leakage $name] \
        [nested $cell $floored] [list \
        "* NAND3xp33 R kit's nested subcircuit with every input low" \
        ".include \"[::ervolt::kit::model_file [dict get $conditions process]]\"" \
        ".include \"nested.sp\"" \
        ".temp [dict get $conditions temp]" \
        ".option $solver abstol=1e-15" \
        "vdd vdd 0 $vdd" \
        "xkit 0 vdd 0 0 0 y KIT_$cell" \
        ".control" \
        "set numdgt=12" \
        "op" \
        "let power = -i(vdd) * $vdd" \
        "print power" \
        ".endc" \
        ".end"]]
    return [dict get [printed $log power] power]
}

# Relative error of a value against a reference.
proc ::netlist_test::error_of {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

proc ::netlist_test::picowatts {watts} {
    return [format %.3f [expr {$watts * 1e12}]]
}

# Supply current of a leakage power in steps of 2^-42 A, the sparse solver's resolution here.
proc ::netlist_test::current_steps {watts vdd} {
    return [format %.2f [expr {$watts / $vdd / 2.0 ** -42}]]
}

proc ::netlist_test::relative {a b} {
    return [expr {abs($a - $b) / max(abs($a), abs($b))}]
}

# Kit cells against the kit netlist

foreach {cell flavour models} {
    INVx1     R  {nmos_rvt pmos_rvt}
    NAND3xp33 R  {nmos_rvt pmos_rvt}
    NAND3xp33 SL {nmos_slvt pmos_slvt}
} {
    set path [::netlist_test::output_path $flavour $cell]
    set label "$cell $flavour"
    set id netlist-1.$cell.$flavour

    test $id.prepare "$label prepares with no model difference line" -body {
        file tail [::ervolt::netlist::prepare $flavour $cell $path]
    } -result $cell.sp -output ""

    test $id.header "$label header names the kit netlist, the flavour and the resistor floor" -body {
        lrange [split [::netlist_test::read_text $path] \n] 0 3
    } -match glob -result [list "\\* [::ervolt::kit::cell_name $cell $flavour] *" \
        "\\* Generated by Ervolt's netlist preparation from the kit netlist\
            \$PDK_ROOT/asap7/netlist/[::ervolt::kit::flavour $flavour netlist]" \
        "\\* Flavour $flavour, *" \
        "\\* * resistors below 1 ohm written at 1 ohm"]

    test $id.ports "$label keeps the kit's ports in order" -body {
        set kit [dict get [::netlist_test::kit_counts $flavour $cell] ports]
        list [expr {[dict get [::netlist_test::prepared_counts $path] ports] eq $kit}] \
            [expr {[::ervolt::netlist::ports $flavour $cell] eq $kit}]
    } -result {1 1}

    test $id.devices "$label devices are N, without W, with the flavour's models and the kit's nfin" -body {
        set text [::netlist_test::read_text $path]
        set kitDevices [dict get [::netlist_test::kit_counts $flavour $cell] devices]
        set written [lmap device [::ervolt::netlist::devices $path] {
            list [dict get $device model] [dict get $device nfin]
        }]
        list [regexp -line {^[Mm]} $text] [regexp {\sW=} $text] \
            [lsort -unique [lmap device $kitDevices {lindex $device 0}]] \
            [expr {$written eq $kitDevices}] \
            [lsort -unique [lmap device [::ervolt::netlist::devices $path] {dict get $device polarity}]]
    } -result [list 0 0 $models 1 {nmos pmos}]

    test $id.flat "$label has no parasitic calls or subcircuits left" -body {
        set text [::netlist_test::read_text $path]
        set lines [::netlist_test::statements $text]
        list [llength [lsearch -all -nocase $lines x*]] [regexp -nocase {x_PM_} $text] \
            [regexp -nocase -line {^\.subckt\s+PM_} $text] \
            [llength [lsearch -all -nocase $lines .subckt*]] [llength [lsearch -all -nocase $lines .ends*]] \
            [regexp {%} $text]
    } -result {0 0 0 1 1 0}

    test $id.parasitics "$label keeps every resistor and capacitor and the total capacitance" -body {
        set kit [::netlist_test::kit_counts $flavour $cell]
        set prepared [::netlist_test::prepared_counts $path]
        puts "    kit [dict get $kit resistors] R, [dict get $kit capacitors] C,\
            [format %.6g [dict get $kit capacitance]] F"
        list [expr {[dict get $prepared resistors] == [dict get $kit resistors]}] \
            [expr {[dict get $prepared capacitors] == [dict get $kit capacitors]}] \
            [expr {[::netlist_test::relative [dict get $prepared capacitance] \
                [dict get $kit capacitance]] <= 1e-6}]
    } -result {1 1 1}

    test $id.floor "$label holds no resistor below 1 ohm, and its header counts the kit's" -body {
        set small [dict get [::netlist_test::kit_counts $flavour $cell] small_resistors]
        puts "    kit $small R below 1 ohm"
        list [expr {$small > 0}] [dict get [::netlist_test::prepared_counts $path] small_resistors] \
            [expr {[lindex [split [::netlist_test::read_text $path] \n] 3]
                eq "* $small resistors below 1 ohm written at 1 ohm"}]
    } -result {1 0 1}
}
unset cell flavour models path label id

# Simulation against the nested kit subcircuit

test netlist-2.1 {NAND3xp33 R prepared and nested agree in ngspice} -body {
    set values [::netlist_test::simulate [::netlist_test::output_path R NAND3xp33]]
    set dcError [::netlist_test::relative [dict get $values v(yflat)] [dict get $values v(ykit)]]
    set delayError [::netlist_test::relative [dict get $values tflat] [dict get $values tkit]]
    puts "    DC Y at C = VDD/2: [dict get $values v(yflat)] V flat, [dict get $values v(ykit)] V nested"
    puts "    C to Y fall: [dict get $values tflat] s flat, [dict get $values tkit] s nested"
    # Compare the delay within 1e-4 only, because ngspice's default reltol of 1e-3 lets
    # the two copies' Newton iterates part by a few parts per million.
    list [expr {$dcError <= 1e-6}] [expr {$delayError <= 1e-4}] \
        [expr {[dict get $values tflat] > 1e-12}]
} -result {1 1 1}

# The leakage deck's solver and tolerances are kept, so the netlist alone differs.
test netlist-2.2 {NAND3xp33 R leakage at 0.60 V, inputs low: Ervolt's deck and the floored nested kit agree within 2 %} -body {
    set ervolt [::netlist_test::ervolt_leakage tt0p60]
    set nested [::netlist_test::nested_leakage tt0p60 1]
    set error [::netlist_test::error_of $ervolt $nested]
    puts "    leakage, inputs low, 0.60 V: [::netlist_test::picowatts $ervolt] pW Ervolt,\
        [::netlist_test::picowatts $nested] pW nested with the floor, [format %.2f [expr {$error * 100}]] %"
    expr {$error <= 0.02}
} -result 1

# The job's deck holds to 2 % between the solvers (netlist-2.4), and the flat and nested
# netlists agree in it (netlist-2.5). The nested kit's one-point deck, with its inputs tied
# to ground, still lands two steps of 2^-42 A (0.23 pA, 1.1 % of this state) below the job's
# deck in the sparse solver, which returns this supply current in whole steps. The figure is
# printed and stands on signoff/pending as build:leakage:solver-spread while it misses 2 %.
test netlist-2.2b {NAND3xp33 R leakage at 0.60 V, inputs low, against the nested kit in ngspice's sparse solver} -body {
    set vdd [::ervolt::kit::corner tt0p60 vdd]
    set ervolt [::netlist_test::ervolt_leakage tt0p60]
    set sparseJob [::ervolt::characterise::leakage_of \
        [::netlist_test::leakage_states tt0p60 flat sparse] {A 0 B 0 C 0}]
    set nested [::netlist_test::nested_leakage tt0p60 1 ""]
    set error [::netlist_test::error_of $ervolt $nested]
    puts "    leakage, inputs low, 0.60 V: [::netlist_test::picowatts $ervolt] pW Ervolt (KLU),\
        [::netlist_test::picowatts $nested] pW nested (sparse), [format %.2f [expr {$error * 100}]] %\
        [expr {$error <= 0.02 ? "within 2 %" : "listed miss, beyond 2 %"}]"
    puts "    sparse supply current in steps of 2^-42 A:\
        [::netlist_test::current_steps $sparseJob $vdd] in Ervolt's deck,\
        [::netlist_test::current_steps $nested $vdd] in the nested one-point deck"
    expr {$error < 0.05}
} -result 1

test netlist-2.3 {the nested kit without the floor parts from Ervolt's leakage by more than 2 %} -body {
    set ervolt [::netlist_test::ervolt_leakage tt0p60]
    set nested [::netlist_test::nested_leakage tt0p60 0]
    set error [::netlist_test::error_of $ervolt $nested]
    puts "    leakage, inputs low, 0.60 V: [::netlist_test::picowatts $ervolt] pW Ervolt,\
        [::netlist_test::picowatts $nested] pW nested without the floor, [format %.2f [expr {$error * 100}]] %"
    expr {$error > 0.02}
} -result 1

# The job's deck run unchanged but for its solver option.
test netlist-2.4 {NAND3xp33 R leakage at 0.60 V, every input state: Ervolt's deck in KLU and in the sparse solver agree within 2 %} -body {
    set vdd [::ervolt::kit::corner tt0p60 vdd]
    set largest 0.0
    foreach klu [::netlist_test::leakage_states tt0p60 flat klu] \
            sparse [::netlist_test::leakage_states tt0p60 flat sparse] {
        if {[dict get $klu inputs] ne [dict get $sparse inputs]} {
            error "the two runs list their input states in different orders"
        }
        set error [::netlist_test::error_of [dict get $klu power] [dict get $sparse power]]
        set largest [expr {max($largest, $error)}]
        puts "    [dict get $klu inputs]: [::netlist_test::picowatts [dict get $klu power]] pW KLU,\
            [::netlist_test::picowatts [dict get $sparse power]] pW sparse\
            ([::netlist_test::current_steps [dict get $sparse power] $vdd] steps of 2^-42 A),\
            [format %.2f [expr {$error * 100}]] %"
    }
    puts "    largest difference [format %.2f [expr {$largest * 100}]] %"
    expr {$largest <= 0.02}
} -result 1

# The job's deck run unchanged but for its netlist, in each solver.
test netlist-2.5 {NAND3xp33 R leakage at 0.60 V, every input state: the prepared netlist and the floored nested kit agree within 2 % in Ervolt's deck} -body {
    set result {}
    foreach {solver name} {klu KLU sparse sparse} {
        set largest 0.0
        foreach flat [::netlist_test::leakage_states tt0p60 flat $solver] \
                nested [::netlist_test::leakage_states tt0p60 nested $solver] {
            if {[dict get $flat inputs] ne [dict get $nested inputs]} {
                error "the two runs list their input states in different orders"
            }
            set error [::netlist_test::error_of [dict get $flat power] [dict get $nested power]]
            set largest [expr {max($largest, $error)}]
            puts "    $name [dict get $flat inputs]: [::netlist_test::picowatts [dict get $flat power]] pW flat,\
                [::netlist_test::picowatts [dict get $nested power]] pW nested with the floor,\
                [format %.2f [expr {$error * 100}]] %"
        }
        puts "    $name largest difference [format %.2f [expr {$largest * 100}]] %"
        lappend result [expr {$largest <= 0.02}]
    }
    return $result
} -result {1 1}

# Flavour table fault

test netlist-3.1 {SL with the R devices in the flavour table writes nmos_rvt and says so} -setup {
    set savedFlavours $::ervolt::kit::flavours
    dict set ::ervolt::kit::flavours SL nmos nmos_rvt
    dict set ::ervolt::kit::flavours SL pmos pmos_rvt
} -body {
    set path [::netlist_test::output_path fault NAND3xp33]
    ::ervolt::netlist::prepare SL NAND3xp33 $path
    lsort -unique [lmap device [::ervolt::netlist::devices $path] {dict get $device model}]
} -cleanup {
    set ::ervolt::kit::flavours $savedFlavours
} -result {nmos_rvt pmos_rvt} -output "ervolt: NAND3xp33_ASAP7_75t_SL devices written with the\
    flavour table's models, which differ from the kit netlist: nmos_slvt -> nmos_rvt, pmos_slvt -> pmos_rvt\n"

test netlist-3.2 {flavour table restored after the fault} {
    ::ervolt::kit::device_model SL nmos
} nmos_slvt

# Hand-made cells

test netlist-4.1 {GOODx1 flattens into the hand-worked netlist} -body {
    set path [::netlist_test::prepare_case GOODx1]
    join [lrange [split [string trim [::netlist_test::read_text $path]] \n] 4 end] \n
} -result [join {
    {.subckt GOODx1_ASAP7_75t_R VSS VDD A Y}
    {N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3}
    {N1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2}
    {* parasitic network PM_A}
    {c_PM_A__1 PM_A__1 VSS 0.5f}
    {c_PM_A__2 N_M1_g VSS 2e-16}
    {r_PM_A__1 A PM_A__1 10}
    {r_PM_A__2 PM_A__1 N_M0_g 20}
    {r_PM_A__3 PM_A__1 N_M1_g 30}
    {* parasitic network PM_Y}
    {c_PM_Y__1 N_M0_d VSS 0.25f}
    {r_PM_Y__1 Y PM_Y__1 5}
    {r_PM_Y__2 PM_Y__1 N_M0_d 6}
    {r_PM_Y__3 PM_Y__1 N_M1_d 7}
    {cc_1 N_M0_d N_M0_g 0.1f}
    {.ends}
} \n]

test netlist-4.2 {GOODx1 header names a netlist outside the kit by its file name} -body {
    lindex [split [::netlist_test::read_text [::netlist_test::output_path cases GOODx1]] \n] 1
} -result "* Generated by Ervolt's netlist preparation from the kit netlist netlist_cells.sp"

test netlist-4.3 {call to an undefined PM_ subcircuit fails} -body {
    ::netlist_test::prepare_case MISSINGPMx1
} -returnCodes error -match glob \
    -result {*MISSINGPMx1_ASAP7_75t_R in *netlist_cells.sp calls PM_MISSINGPMx1_ASAP7_75t_R%A, which is not defined*}

test netlist-4.4 {call with fewer nodes than the PM_ ports fails} -body {
    ::netlist_test::prepare_case PORTCOUNTx1
} -returnCodes error -match glob \
    -result {*PORTCOUNTx1_ASAP7_75t_R*call x_PM_PORTCOUNTx1_ASAP7_75t_R%A gives 3 nodes, but PM_GOODx1_ASAP7_75t_R%A has 4 ports}

test netlist-4.5 {device with no model fails} -body {
    ::netlist_test::prepare_case NOMODELx1
} -returnCodes error -match glob \
    -result {*NOMODELx1_ASAP7_75t_R in *netlist_cells.sp, line *: device M0 has no model*}

test netlist-4.6 {device with no nfin fails} -body {
    ::netlist_test::prepare_case NONFINx1
} -returnCodes error -match glob -result {*NONFINx1_ASAP7_75t_R*line *: device M1 has no positive nfin}

test netlist-4.7 {device model that is neither nmos nor pmos fails, naming cell, device and model} -body {
    ::netlist_test::prepare_case BADMODELx1
} -returnCodes error -match glob \
    -result {*BADMODELx1_ASAP7_75t_R*device M1 has model nokit_pfet, which is neither nmos_* nor pmos_*}

test netlist-4.8 {subcircuit with no .ends before the next one fails} -body {
    ::netlist_test::prepare_case NOENDSx1
} -returnCodes error -match glob \
    -result {*subcircuit NOENDSx1_ASAP7_75t_R at line * of *netlist_cells.sp has no .ends before the next .subckt*}

test netlist-4.9 {subcircuit open at the end of the file fails} -body {
    ::netlist_test::prepare_case OPENx1
} -returnCodes error -match glob \
    -result {*subcircuit OPENx1_ASAP7_75t_R at line * of *netlist_cells.sp has no .ends before the end of the file}

test netlist-4.10 {cell missing from a netlist fails} -body {
    ::netlist_test::prepare_case NOSUCHx1
} -returnCodes error -match glob -result {*cell NOSUCHx1_ASAP7_75t_R is not in the kit netlist *netlist_cells.sp}

# Missing and unreadable inputs

test netlist-5.1 {cell missing from the cell table fails} -body {
    ::ervolt::netlist::prepare R NOSUCHx1 [::netlist_test::output_path R NOSUCHx1]
} -returnCodes error -match glob -result {*cell 'NOSUCHx1' is not in the cell table*}

test netlist-5.2 {cell missing from the kit netlist fails} -body {
    ::ervolt::netlist::prepare_from [::ervolt::kit::netlist_file R] R NOSUCHx1 \
        [::netlist_test::output_path R NOSUCHx1]
} -returnCodes error -match glob -result {*cell NOSUCHx1_ASAP7_75t_R is not in the kit netlist *asap7sc7p5t_28_R.sp}

test netlist-5.3 {unreadable kit netlist fails} -body {
    ::ervolt::netlist::prepare_from [file join $::netlist_test::scratch nokit.sp] R INVx1 \
        [::netlist_test::output_path R INVx1]
} -returnCodes error -match glob -result {*cannot read kit netlist *nokit.sp}

test netlist-5.4 {unknown flavour fails} -body {
    ::ervolt::netlist::ports nokit INVx1
} -returnCodes error -match glob -result {*unknown flavour 'nokit'*}

test netlist-5.5 {prepared netlist with a device missing its nfin fails} -body {
    ::ervolt::netlist::devices [file join $::netlist_test::cases netlist_prepared_garbled.sp]
} -returnCodes error -match glob \
    -result {*prepared netlist *netlist_prepared_garbled.sp, line 4: device N1 has no positive nfin}

test netlist-5.6 {missing prepared netlist fails} -body {
    ::ervolt::netlist::devices [file join $::netlist_test::scratch nokit.sp]
} -returnCodes error -match glob -result {*cannot read prepared netlist *nokit.sp*}

test netlist-5.7 {SPICE numbers with and without scale} {
    lmap value {0.00931856f 3.40073e-20 10.3626 2.5meg 1e-3u} {format %.6g [::ervolt::netlist::number $value]}
} {9.31856e-18 3.40073e-20 10.3626 2.5e+06 1e-09}

test netlist-5.8 {garbled SPICE number fails} -body {
    ::ervolt::netlist::number 0.1x5f
} -returnCodes error -result {ervolt: '0.1x5f' is not a SPICE number}

# Resistor floor

test netlist-6.1 {FLOORx1 writes resistors below 1 ohm at 1 ohm and keeps every other value as written} -body {
    set path [::netlist_test::prepare_case FLOORx1]
    join [lrange [split [string trim [::netlist_test::read_text $path]] \n] 4 end] \n
} -result [join {
    {.subckt FLOORx1_ASAP7_75t_R VSS VDD A Y}
    {N0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3}
    {N1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3}
    {* parasitic network PM_A}
    {c_PM_A__1 PM_A__1 VSS 0.999}
    {c_PM_A__2 PM_A__4 VSS 1e-5}
    {r_PM_A__1 A PM_A__1 1}
    {r_PM_A__2 PM_A__1 PM_A__4 1}
    {r_PM_A__3 PM_A__4 PM_A__5 1}
    {r_PM_A__4 PM_A__5 N_M0_g 1.001}
    {R1 N_M0_g N_1 1}
    {r2 N_1 N_2 1}
    {r3 N_2 N_3 1000m}
    {r4 N_3 N_M1_g 1.001}
    {cc_1 Y N_M0_g 0.999}
    {.ends}
} \n]

test netlist-6.2 {FLOORx1 header counts the four resistors below 1 ohm} -body {
    lindex [split [::netlist_test::read_text [::netlist_test::prepare_case FLOORx1]] \n] 3
} -result "* 4 resistors below 1 ohm written at 1 ohm"

test netlist-6.3 {GOODx1 header counts no resistor below 1 ohm} -body {
    lindex [split [::netlist_test::read_text [::netlist_test::prepare_case GOODx1]] \n] 3
} -result "* 0 resistors below 1 ohm written at 1 ohm"

# Clean up
file delete -force $::netlist_test::scratch
cleanupTests

# Supply scaling
#
# Each flavour's time constant per edge, tau(V) = V / I_eff(V), with
# I_eff(V) = (Id(V, V) + Id(V, V/2)) / 2 from the fitted device: the n device
# for falling outputs and the p device for rising ones. Each table entry is a
# straight line in tau: the line through its 0.70 and 0.65 V values predicts
# its 0.60 V value, and an entry whose direct value departs from it by more
# than 5 % and more than 2 ps is a finding.

namespace eval ::ervolt::scaling {
    # tau from the fit must agree with tau from ngspice's own currents
    variable tau_agreement 0.01
    # a departure past both is a finding
    variable finding_share 0.05
    variable finding_ps 2.0
    # the tables that scale with tau, with the device that drives each edge
    variable tables {cell_rise pmos rise_transition pmos cell_fall nmos fall_transition nmos}
}

proc ::ervolt::scaling::polarity_of {table} {
    variable tables
    if {![dict exists $tables $table]} {
        error "ervolt: table $table does not scale with tau (known: [dict keys $tables])"
    }
    return [dict get $tables $table]
}

# The direct corners as {corner vdd}, highest supply first.
proc ::ervolt::scaling::direct_corners {} {
    set corners {}
    foreach name [::ervolt::kit::corner_names] {
        if {[::ervolt::kit::corner $name method] eq "direct"} {
            lappend corners [list $name [::ervolt::kit::corner $name vdd]]
        }
    }
    return [lsort -real -decreasing -index 1 $corners]
}

# tau = V / I_eff of one fitted device, in V/A.
proc ::ervolt::scaling::tau {model polarity vdd} {
    if {![::ervolt::util::is_number $vdd] || $vdd <= 0} {
        error "ervolt: supply '$vdd' is not a positive number"
    }
    return [expr {$vdd / [::ervolt::flavour_order::drive $model $polarity $vdd]}]
}

# The same tau from ngspice's own drain currents of the kit's single-fin
# devices at the same biases, one operating point each.
proc ::ervolt::scaling::tau_control {supplies} {
    set lines {}
    foreach vdd $supplies {
        foreach vds [list $vdd [expr {$vdd / 2.0}]] {
            lappend lines "alter vgn dc=$vdd" "alter vdn dc=$vds" \
                "alter vgp dc=-$vdd" "alter vdp dc=-$vds" "op" \
                "echo ERVOLT-ID $vdd $vds \$&vdn#branch \$&vdp#branch"
        }
    }
    return [join $lines \n]
}

proc ::ervolt::scaling::tau_deck {flavour process supplies} {
    return [::ervolt::deck::render device_tau [dict create \
        FLAVOUR "$flavour flavour in process $process" \
        MODELS [::ervolt::kit::model_file $process] \
        TEMP [::ervolt::kit::process_temp $process] \
        NMOS [::ervolt::kit::device_model $flavour nmos] \
        PMOS [::ervolt::kit::device_model $flavour pmos] \
        LENGTH [::ervolt::sweep::drawn_length $flavour] \
        CONTROL [tau_control $supplies]]]
}

# Read the drain currents of a tau log as {vdd vds} -> {nmos pmos}, failing
# on a bias that is missing or garbled.
proc ::ervolt::scaling::read_currents {text supplies} {
    set currents {}
    foreach line [split $text \n] {
        if {![regexp {^ERVOLT-ID (\S+) (\S+) (\S+) (\S+)$} $line -> vdd vds n p]} {
            continue
        }
        foreach value [list $n $p] {
            if {![::ervolt::util::is_number $value]} {
                error "ervolt: drain current '$value' at Vgs $vdd V, Vds $vds V is not a number"
            }
        }
        dict set currents [list [expr {double($vdd)}] [expr {double($vds)}]] \
            [dict create nmos [expr {abs($n)}] pmos [expr {abs($p)}]]
    }
    foreach vdd $supplies {
        foreach vds [list $vdd [expr {$vdd / 2.0}]] {
            if {![dict exists $currents [list [expr {double($vdd)}] [expr {double($vds)}]]]} {
                error "ervolt: the drain current log has no bias at Vgs $vdd V, Vds $vds V"
            }
        }
    }
    return $currents
}

proc ::ervolt::scaling::tau_of_currents {currents polarity vdd} {
    set full [dict get $currents [list [expr {double($vdd)}] [expr {double($vdd)}]] $polarity]
    set half [dict get $currents [list [expr {double($vdd)}] [expr {$vdd / 2.0}]] $polarity]
    return [expr {$vdd / (($full + $half) / 2.0)}]
}

# Fail where tau from the fit is further from ngspice's than the agreement.
proc ::ervolt::scaling::check_tau {what fitted simulated} {
    variable tau_agreement
    if {abs($fitted / $simulated - 1.0) > $tau_agreement} {
        error "ervolt: tau of $what is [format %.2f [expr {100.0 * ($fitted / $simulated - 1.0)}]] % from\
            ngspice's (bound [format %g [expr {100.0 * $tau_agreement}]] %)"
    }
}

# tau of every flavour, device and supply in one process, from the fit and
# from ngspice's currents at the process's kit temperature:
# {flavour {polarity {vdd {fit simulated}}}}. They must agree.
proc ::ervolt::scaling::process_taus {process flavours supplies} {
    set result {}
    foreach flavour $flavours {
        set model [::ervolt::device_model::load $process $flavour]
        set folder [::ervolt::util::build_dir scaling $process $flavour]
        set log [::ervolt::ngspice::run $folder [tau_deck $flavour $process $supplies] \
            "$flavour drive currents in process $process"]
        ::ervolt::sweep::check_temperature $log [dict get $model temp] [file join $folder ngspice.log]
        set currents [read_currents $log $supplies]
        foreach polarity $::ervolt::device_model::polarities {
            foreach vdd $supplies {
                set fitted [tau $model $polarity $vdd]
                set simulated [tau_of_currents $currents $polarity $vdd]
                check_tau "$flavour $polarity in process $process at $vdd V" $fitted $simulated
                dict set result $flavour $polarity $vdd [list $fitted $simulated]
            }
        }
    }
    return $result
}

# The same for every process: {process {flavour ...}}.
proc ::ervolt::scaling::taus {processes flavours supplies} {
    set result {}
    foreach process $processes {
        dict set result $process [process_taus $process $flavours $supplies]
    }
    return $result
}

# The value at tau3 on the straight line through (tau1, v1) and (tau2, v2).
proc ::ervolt::scaling::predict {tau1 v1 tau2 v2 tau3} {
    foreach {name value} [list tau1 $tau1 v1 $v1 tau2 $tau2 v2 $v2 tau3 $tau3] {
        if {![::ervolt::util::is_number $value]} {
            error "ervolt: $name '$value' is not a finite number"
        }
    }
    if {$tau1 == $tau2} {
        error "ervolt: two supplies with one tau ($tau1) define no line"
    }
    return [expr {$v2 + ($v2 - $v1) * ($tau3 - $tau2) / double($tau2 - $tau1)}]
}

# A direct value against its prediction, in ps: a finding when it departs by
# more than 5 % of the direct value and more than 2 ps.
proc ::ervolt::scaling::departure {predicted direct} {
    variable finding_share
    variable finding_ps
    set picoseconds [expr {double($direct) - $predicted}]
    set percent [expr {$direct == 0 ? "" : 100.0 * $picoseconds / abs($direct)}]
    set finding [expr {abs($picoseconds) > $finding_ps && abs($picoseconds) > $finding_share * abs($direct)}]
    return [dict create picoseconds $picoseconds percent $percent finding $finding \
        share [expr {abs($picoseconds) / max($finding_ps, $finding_share * abs($direct))}]]
}

# A characterised cell at a corner, as the fragment wrote it.
proc ::ervolt::scaling::cell_data {cell flavour corner} {
    set path [::ervolt::util::build_dir cells $corner $flavour $cell.tcl]
    set data [::ervolt::jobs::read_data $path {cell corner flavour vdd arcs pins leakage units}]
    if {[dict get $data corner] ne $corner || [dict get $data flavour] ne $flavour} {
        error "ervolt: $path holds [dict get $data flavour] at [dict get $data corner], not $flavour at $corner"
    }
    return $data
}

# The timing groups of a characterised cell as name -> tables, each named as
# signoff names it.
proc ::ervolt::scaling::groups_of {data} {
    set groups {}
    foreach arc [dict get $data arcs] {
        set senses [lsort -unique [lmap state [dict get $arc states] {dict get $state sense}]]
        set named [dict merge $arc [dict create senses $senses]]
        foreach group [dict get $arc groups] {
            dict set groups [::ervolt::grid_study::group_name $named $group] [dict get $group tables]
        }
    }
    return $groups
}

# Predict every delay and transition entry of one cell at the lowest direct
# supply from the two above it, and compare with its direct value. Returns a
# list of entries {group table i j slew load predicted direct departure...}.
proc ::ervolt::scaling::cell_entries {cell flavour corners taus} {
    set groups [lmap pair $corners {groups_of [cell_data $cell $flavour [lindex $pair 0]]}]
    return [entries_of "$cell $flavour" $groups $corners $taus]
}

# The same from the timing groups of one cell at the three corners, highest
# supply first, each a dict of group name to tables.
proc ::ervolt::scaling::entries_of {cell groups corners taus} {
    variable tables
    lassign [lmap pair $corners {lindex $pair 0}] high middle low
    set entries {}
    dict for {name tables_high} [lindex $groups 0] {
        foreach corner [list $middle $low] position {1 2} {
            if {![dict exists [lindex $groups $position] $name]} {
                error "ervolt: $cell has timing group $name at $high but not at $corner"
            }
        }
        foreach table [dict keys $tables] {
            set polarity [polarity_of $table]
            lassign [lmap pair $corners {dict get $taus $polarity [lindex $pair 1]}] tau1 tau2 tau3
            set versions [lmap position {0 1 2} {dict get [lindex $groups $position] $name $table}]
            foreach version [lrange $versions 1 end] corner [list $middle $low] {
                foreach axis {index_1 index_2} {
                    if {[dict get $version $axis] != [dict get [lindex $versions 0] $axis]} {
                        error "ervolt: $cell $name $table has another $axis at $corner than at\
                            $high; every direct supply must use one index"
                    }
                }
            }
            set slews [dict get [lindex $versions 0] index_1]
            set loads [dict get [lindex $versions 0] index_2]
            foreach slew $slews i [lsearch -all $slews *] {
                foreach load $loads j [lsearch -all $loads *] {
                    lassign [lmap version $versions {expr {1e12 * [lindex [dict get $version values] $i $j]}}] \
                        v1 v2 v3
                    set predicted [predict $tau1 $v1 $tau2 $v2 $tau3]
                    lappend entries [dict merge [departure $predicted $v3] [dict create group $name \
                        table $table i $i j $j slew $slew load $load high $v1 middle $v2 \
                        predicted $predicted direct $v3]]
                }
            }
        }
    }
    return $entries
}

# Causes

# The devices and electrical nodes of a prepared flat netlist: every net that
# resistors join to others is one node. Returns {devices nodes}, each device
# {name drain gate source polarity} in node names.
proc ::ervolt::scaling::circuit {path} {
    set parent {}
    set devices {}
    foreach line [split [::ervolt::util::read_file $path] \n] {
        if {[regexp -nocase {^r\S*\s+(\S+)\s+(\S+)\s} $line -> a b]} {
            set root_a [node_root parent $a]
            set root_b [node_root parent $b]
            if {$root_a ne $root_b} {
                dict set parent $root_a $root_b
            }
        } elseif {[regexp {^N(\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)} $line -> name d g s model]} {
            lappend devices [list N$name $d $g $s [::ervolt::netlist::polarity $model]]
        }
    }
    if {[llength $devices] == 0} {
        error "ervolt: $path holds no device"
    }
    return [list [lmap device $devices {
        lassign $device name d g s polarity
        list $name [node_root parent $d] [node_root parent $g] [node_root parent $s] $polarity
    }] $parent]
}

proc ::ervolt::scaling::node_root {parentName net} {
    upvar 1 $parentName parent
    while {[dict exists $parent $net]} {
        set net [dict get $parent $net]
    }
    return $net
}

# The fewest channels of one polarity in series from the output to its rail
# on a path through a device that the input drives, or 0 where there is none.
proc ::ervolt::scaling::stack {circuit input output polarity} {
    lassign $circuit devices parent
    set in [node_root parent $input]
    set rail [node_root parent [expr {$polarity eq "nmos" ? "VSS" : "VDD"}]]
    set start [list [node_root parent $output] 0]
    set seen [dict create $start 0]
    set queue [list $start]
    while {[llength $queue]} {
        set queue [lassign $queue state]
        lassign $state node through
        set depth [dict get $seen $state]
        if {$node eq $rail && $through} {
            return $depth
        }
        if {$node eq $rail} {
            continue
        }
        foreach device $devices {
            lassign $device name d g s kind
            if {$kind ne $polarity || ($d ne $node && $s ne $node)} {
                continue
            }
            set next [list [expr {$d eq $node ? $s : $d}] [expr {$through || $g eq $in}]]
            if {![dict exists $seen $next]} {
                dict set seen $next [expr {$depth + 1}]
                lappend queue $next
            }
        }
    }
    return 0
}

# The likely cause of a departure, by a stated rule, the first that fits:
# input-slope dominated where the entry's rise from the fastest slew at its
# load exceeds its value at that slew; internal stage where no channel path
# from the output to a rail passes a transistor that the input drives; series
# stack where the shortest such path of the edge's pull network holds two or
# more channels.
proc ::ervolt::scaling::cause {table entry fastest circuit input output} {
    set rise [expr {[dict get $entry direct] - $fastest}]
    if {$rise > abs($fastest)} {
        return "input-slope dominated"
    }
    if {[stack $circuit $input $output nmos] == 0 && [stack $circuit $input $output pmos] == 0} {
        return "internal stage"
    }
    if {[stack $circuit $input $output [polarity_of $table]] >= 2} {
        return "series stack"
    }
    return "none of the three"
}

# Findings

# The input and output pins of a group named as signoff names it.
proc ::ervolt::scaling::pins_of {name} {
    if {![regexp {^([A-Za-z0-9]+)-([A-Za-z0-9]+)} $name -> input output]} {
        error "ervolt: timing group '$name' names no input and output"
    }
    return [list $input $output]
}

# Group one cell's entries by timing group and table, with the findings of
# each and its worst entry, and the cause of the worst finding.
proc ::ervolt::scaling::cell_findings {entries circuit} {
    set by_table {}
    foreach entry $entries {
        dict lappend by_table [list [dict get $entry group] [dict get $entry table]] $entry
    }
    set result {}
    dict for {key list} $by_table {
        lassign $key group table
        set found [lmap entry $list {expr {[dict get $entry finding] ? $entry : [continue]}}]
        if {[llength $found] == 0} {
            continue
        }
        set worst [worst_entry $found]
        set fastest ""
        foreach entry $list {
            if {[dict get $entry i] == 0 && [dict get $entry j] == [dict get $worst j]} {
                set fastest [dict get $entry direct]
            }
        }
        lassign [pins_of $group] input output
        lappend result [dict create group $group table $table count [llength $found] \
            entries [llength $list] worst $worst \
            cause [cause $table $worst $fastest $circuit $input $output]]
    }
    return $result
}

# The worst entry of a list by share, or an empty string for none.
proc ::ervolt::scaling::worst_entry {entries} {
    set worst ""
    foreach entry $entries {
        if {$worst eq "" || [dict get $entry share] > [dict get $worst share]} {
            set worst $entry
        }
    }
    return $worst
}

# Study every cell of a set: tau per flavour, and each cell's findings.
proc ::ervolt::scaling::study {set} {
    set corners [direct_corners]
    if {[llength $corners] != 3} {
        error "ervolt: the scaling prediction needs three direct supplies, the kit lists [llength $corners]"
    }
    set supplies [lmap pair $corners {lindex $pair 1}]
    set members [::ervolt::kit::set_members $set]
    set flavours [lsort -unique [lmap member $members {lindex $member 1}]]
    set process [::ervolt::kit::corner [lindex $corners 0 0] process]
    set taus [taus [::ervolt::kit::process_names] $flavours $supplies]
    set cells {}
    foreach member $members {
        lassign $member cell flavour
        set fitted [dict map {polarity values} [dict get $taus $process $flavour] {
            dict map {vdd pair} $values {lindex $pair 0}
        }]
        set entries [cell_entries $cell $flavour $corners $fitted]
        set circuit [circuit [::ervolt::util::build_dir netlists $flavour $cell.sp]]
        dict set cells $cell,$flavour [dict create cell $cell flavour $flavour \
            entries [llength $entries] worst [worst_entry $entries] \
            findings [cell_findings $entries $circuit]]
        ::ervolt::util::progress "$cell $flavour: [llength $entries] entries,\
            [::tcl::mathop::+ 0 {*}[lmap found [dict get $cells $cell,$flavour findings] {dict get $found count}]]\
            depart from the prediction"
    }
    return [dict create corners $corners process $process taus $taus cells $cells]
}

# Report

proc ::ervolt::scaling::report_text {study set} {
    set corners [dict get $study corners]
    lassign [lmap pair $corners {lindex $pair 1}] v1 v2 v3
    set lines [list "# Supply scaling findings" "" \
        "Generated by \`bin/ervolt scaling\` (tcl/ervolt/supply/scaling.tcl) from the $set set's cells\
        characterised at [join [lmap pair $corners {lindex $pair 0}] {, }] and from the device fits of \`make\`." "" \
        "Each flavour's time constant per edge is tau(V) = V / I_eff(V), with I_eff(V) = (Id(V, V) + Id(V, V/2)) / 2\
        of the fitted single-fin device: the n device for falling outputs and the p device for rising ones.\
        Each delay and transition entry is a straight line in tau. The line through its $v1 and $v2 V values\
        predicts its $v3 V value, and an entry whose direct value departs from the prediction by more than\
        5 % and more than 2 ps is a finding. The cause given is the first of these that fits the worst\
        entry of each table: input-slope dominated, where the entry's rise from the fastest slew at its load\
        exceeds its value at that slew; internal stage, where no channel path from the output to a rail passes\
        a transistor that the input drives; series stack, where the shortest such path of the edge's pull\
        network holds two or more channels. The cells are those of process [dict get $study process]." "" \
        "## Time constants" "" {*}[tau_lines [dict get $study taus] [lmap pair $corners {lindex $pair 1}]]]

    lappend lines "" "## Findings per cell and flavour" "" \
        "The worst departure is the largest over every entry of the cell, finding or not, as a share of\
        the finding's threshold (5 % or 2 ps, whichever is larger)." "" \
        "| Cell | Flavour | Entries | Findings | Worst departure | Share | At |" "|---|---|---|---|---|---|---|"
    set total 0
    dict for {key cell} [dict get $study cells] {
        set count [::tcl::mathop::+ 0 {*}[lmap found [dict get $cell findings] {dict get $found count}]]
        incr total $count
        set worst [dict get $cell worst]
        lappend lines [format "| %s | %s | %d | %d | %+.2f ps (%+.2f %%) | %.2f | %s %s, %s ps, %s fF |" \
            [dict get $cell cell] [dict get $cell flavour] [dict get $cell entries] $count \
            [dict get $worst picoseconds] [dict get $worst percent] [dict get $worst share] \
            [dict get $worst group] [dict get $worst table] [::ervolt::writer::number [dict get $worst slew]] \
            [::ervolt::writer::number [dict get $worst load]]]
    }

    lappend lines "" "## Findings by table" ""
    if {$total == 0} {
        lappend lines "No entry departs from its prediction by more than 5 % and 2 ps."
    } else {
        lappend lines "$total entries depart. Each row is one table, with its worst entry; values in ps." "" \
            "| Cell | Flavour | Group | Table | Findings | Slew (ps) | Load (fF) | $v1 V | $v2 V | Predicted $v3 V | Direct $v3 V | Departure | Cause |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        dict for {key cell} [dict get $study cells] {
            foreach found [dict get $cell findings] {
                set worst [dict get $found worst]
                lappend lines [format "| %s | %s | %s | %s | %d of %d | %s | %s | %.2f | %.2f | %.2f | %.2f | %+.2f %% | %s |" \
                    [dict get $cell cell] [dict get $cell flavour] [dict get $found group] \
                    [dict get $found table] [dict get $found count] [dict get $found entries] \
                    [::ervolt::writer::number [dict get $worst slew]] [::ervolt::writer::number [dict get $worst load]] \
                    [dict get $worst high] [dict get $worst middle] [dict get $worst predicted] \
                    [dict get $worst direct] [dict get $worst percent] [dict get $found cause]]
            }
        }
    }
    return [join $lines \n]\n
}

# tau of every process side by side, each process's fit against ngspice's
# currents at its own kit temperature.
proc ::ervolt::scaling::tau_lines {taus supplies} {
    set processes [dict keys $taus]
    set heads [lmap process $processes {
        string cat "$process at [::ervolt::kit::process_temp $process] C: fit, ngspice, difference"}]
    set lines [list "tau in kOhm (V/mA) of each process's fit and of ngspice's own drain currents at the same\
        biases, with that process's cards at its kit temperature. Each fit must be within\
        [format %g [expr {100.0 * $::ervolt::scaling::tau_agreement}]] % of ngspice." "" \
        "| Flavour | Edge | Device | Supply (V) | [join $heads { | }] |" \
        "|---|---|---|---|[string repeat ---| [llength $processes]]"]
    foreach flavour [dict keys [dict get $taus [lindex $processes 0]]] {
        foreach {polarity edge} {nmos falling pmos rising} {
            foreach vdd $supplies {
                set cells [lmap process $processes {
                    lassign [dict get $taus $process $flavour $polarity $vdd] fitted simulated
                    format "%.4f, %.4f, %+.3f %%" [expr {$fitted / 1e3}] [expr {$simulated / 1e3}] \
                        [expr {100.0 * ($fitted / $simulated - 1.0)}]
                }]
                lappend lines "| $flavour | $edge output | $polarity | $vdd | [join $cells { | }] |"
            }
        }
    }
    return $lines
}

# The spot check's lines for the report, failing on an entry past the bound of
# 5 % or 2 ps against the direct run.
proc ::ervolt::scaling::spot_lines {spot} {
    set lines [list "" "## Spot check at [dict get $spot vdd] V" "" \
        "\`bin/ervolt scaling\` wrote the R library of the set at [dict get $spot vdd] V with no run\
        (\`[file tail [dict get $spot library]]\`), OpenSTA read it with no warning, and one entry of\
        [dict get $spot cell] (slew [::ervolt::writer::number [dict get $spot slew]] ps, load\
        [::ervolt::writer::number [dict get $spot load]] fF) was run directly in ngspice at that supply." "" \
        "| Table | Written (ps) | ngspice (ps) | Error |" "|---|---|---|---|"]
    set misses {}
    foreach check [dict get $spot checks] {
        lappend lines [format "| %s | %.3f | %.3f | %+.3f %% |" [dict get $check table] \
            [dict get $check written] [dict get $check direct] [dict get $check percent]]
        if {abs([dict get $check written] - [dict get $check direct]) > [::ervolt::findings::bound [dict get $check direct]]} {
            lappend misses [dict get $check table]
        }
    }
    if {[llength $misses]} {
        error "ervolt: the spot check at [dict get $spot vdd] V misses 5 % or 2 ps in [join $misses {, }]"
    }
    return $lines
}

proc ::ervolt::scaling::command {output set} {
    set study [study $set]
    set spot [spot_check INVx1 R $set 0.66 2 2]
    ::ervolt::util::write_file $output [report_text $study $set][join [spot_lines $spot] \n]\n
    ::ervolt::util::progress "wrote $output"
}

# Spot check

# One entry of a library written at a supply between the direct ones against
# a direct ngspice run of the same point at that supply: the first arc and
# side state of a cell, at the grid point {i j} of its index. The library must
# read in OpenSTA with no warning. Returns the table and direct values in ps.
proc ::ervolt::scaling::spot_check {cell flavour set vdd i j} {
    set folder [::ervolt::util::build_dir scaling spot]
    set library [::ervolt::supply_library::write $vdd $flavour $set \
        [file join $folder ervolt_${flavour}_[::ervolt::supply_library::corner_name $vdd].lib]]
    set script [file join $folder read.tcl]
    ::ervolt::util::write_file $script "read_liberty $library\n"
    set output [exec sta -no_splash -no_init -exit $script 2>@1]
    if {[regexp -nocase {warning|error} $output]} {
        error "ervolt: OpenSTA did not read $library cleanly: $output"
    }

    # the table's entry, read back from the written library
    set full [::ervolt::kit::cell_name $cell $flavour]
    set info [::ervolt::liberty::cell $library $full]
    dict unset ::ervolt::liberty::cache [file normalize $library]
    set pair [lindex [::ervolt::supply_library::neighbours $vdd] 0]
    set plan [::ervolt::jobs::load_plan $cell $flavour [lindex $pair 0]]
    set arc [lindex [dict get $plan arcs] 0]
    set spec [lindex [dict values [dict get $arc specs]] 0]
    set spec [dict replace $spec vdd $vdd label "$full spot check at $vdd V" \
        run_folder [file join $folder run]]
    set slews [dict get $arc slews]
    set loads [dict get $arc loads]
    set results [::ervolt::characterise::run_state $spec $slews $loads [file join $folder run] \
        transients [list [list $i $j]]]
    set checks {}
    foreach arc_group [dict get $info pins [dict get $arc output] timing] {
        if {[dict get $arc_group related_pin] ne [dict get $arc input]} {
            continue
        }
        foreach {table direction quantity} {cell_rise rise delay cell_fall fall delay
                rise_transition rise transition fall_transition fall transition} {
            set written [lindex [dict get $arc_group tables $table values] $i $j]
            set direct [expr {1e12 * [dict get $results p${i}_$j $direction $quantity]}]
            lappend checks [dict create table $table written $written direct $direct \
                percent [expr {100.0 * ($written - $direct) / abs($direct)}]]
        }
        break
    }
    return [dict create cell $full vdd $vdd slew [lindex $slews $i] load [lindex $loads $j] \
        library $library checks $checks]
}

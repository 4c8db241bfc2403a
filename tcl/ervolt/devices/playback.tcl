# Playback of the fitted devices in ngspice

namespace eval ::ervolt::playback {
    # sources of each device, as the playback template places them; the
    # kit's are the sweep's
    variable fitted {
        nmos {gate vgnf drain vdnf gm gmnf}
        pmos {gate vgpf drain vdpf gm gmpf}
    }
    variable kit_gm {nmos gmn pmos gmp}

    # ngspice's current and gm/Id of a fitted device must equal the Tcl
    # evaluation of the same fit within this share, at every point
    variable agreement 1e-5

    # biases {Vg Vds} of the swap run, in magnitudes
    variable swaps {{0.50 0.30} {0.30 0.10} {0.66 0.62} {0.10 0.46}}
}

proc ::ervolt::playback::sources {polarity kind} {
    variable fitted
    if {$kind eq "fit"} {
        return [list [dict get $fitted $polarity gate] [dict get $fitted $polarity drain]]
    }
    return [list [::ervolt::sweep::device $polarity gate] [::ervolt::sweep::device $polarity drain]]
}

proc ::ervolt::playback::gm_name {polarity kind} {
    variable fitted
    variable kit_gm
    return [expr {$kind eq "fit" ? [dict get $fitted $polarity gm] : [dict get $kit_gm $polarity]}]
}

proc ::ervolt::playback::vectors {polarity kind} {
    lassign [sources $polarity $kind] gate drain
    return [list v([string range $gate 1 end]) v([string range $drain 1 end]) i($drain)]
}

# Control lines of one kind of device: a dc sweep of each over the held-out
# grid, and one AC analysis per point and device.
proc ::ervolt::playback::control {kind} {
    set vgs [::ervolt::sweep::gate_axis heldout]
    set vds [::ervolt::sweep::axis heldout vds]
    set lines {}
    foreach polarity $::ervolt::device_model::polarities {
        lassign [sources $polarity $kind] gate drain
        set number 0
        foreach segment [::ervolt::sweep::segments heldout vds] {
            set file [::ervolt::sweep::segment_file $polarity.$kind [incr number] dc]
            lappend lines "echo ERVOLT-BEGIN $file" \
                "dc $drain [::ervolt::sweep::steps $polarity $segment] $gate [::ervolt::sweep::steps $polarity $vgs]" \
                "wrdata $file [join [vectors $polarity $kind]]" "destroy all" "echo ERVOLT-END $file"
        }
    }

    # Run the AC points of each device in a loop of its own, the other's
    # sources at 0 V, as the sweeps do. With all four biased at once, the
    # operating point at Vds = 1 mV failed gmin and source stepping and fell
    # back to a transient, which took minutes a point.
    lappend lines "echo ERVOLT-BEGIN playback.ac"
    foreach polarity $::ervolt::device_model::polarities {
        set sign [expr {[::ervolt::sweep::device $polarity sign] > 0 ? "" : "-"}]
        lassign [sources $polarity $kind] gate drain
        lappend lines "foreach vds $vds" "  alter $drain dc = $sign\$vds" "  foreach vgs $vgs" \
            "    alter $gate dc = $sign\$vgs" "    ac lin 1 1 1" "    echo ERVOLT-AC \$vgs \$vds" \
            "    let [gm_name $polarity $kind] = -real(i($drain))" "    print [gm_name $polarity $kind]" \
            "    destroy" "  end" "end" "alter $gate dc = 0" "alter $drain dc = 0"
    }
    lappend lines "echo ERVOLT-END playback.ac"
    return [join $lines \n]
}

# The header of a process's decks as signoff writes it: the device cards and
# the kit temperature of the process.
proc ::ervolt::playback::header_text {process} {
    return "* process $process, the header of bin/ervolt playback\n.include\
        [::ervolt::kit::model_file $process]\n.temp [::ervolt::kit::process_temp $process]\n"
}

# The single-fin devices of one kind, source and bulk grounded.
proc ::ervolt::playback::devices {flavour kind} {
    set lines {}
    foreach polarity $::ervolt::device_model::polarities {
        lassign [sources $polarity $kind] gate drain
        set gateNode [string range $gate 1 end]
        set drainNode [string range $drain 1 end]
        lappend lines "$drain $drainNode 0 0" "$gate $gateNode 0 0 ac 1"
        if {$kind eq "kit"} {
            lappend lines "[::ervolt::sweep::device $polarity instance] $drainNode $gateNode 0 0\
                [::ervolt::kit::device_model $flavour $polarity] l=[::ervolt::sweep::drawn_length $flavour] nfin=1"
        } else {
            lappend lines "x$drainNode $drainNode $gateNode 0 0 [::ervolt::device_spice::name $flavour $polarity]"
        }
    }
    return [join $lines \n]
}

# The deck of one kind of device. The kit's transistors and the fitted
# subcircuits run in sessions of their own, because every operating point
# evaluates each subcircuit's polynomial, which made the transistors' AC
# loops ten times slower beside them.
proc ::ervolt::playback::deck {flavour process header kind} {
    return [::ervolt::deck::render device_playback [dict create \
        FLAVOUR "$flavour, process $process, [expr {$kind eq "kit" ? "the kit's transistors" : "the fitted subcircuits"}]" \
        HEADER $header \
        FITS [::ervolt::device_spice::path $process $flavour] \
        DEVICES [devices $flavour $kind] \
        CONTROL [control $kind]]]
}

# The AC transconductances of the log, {Vgs Vds} key to name and value.
proc ::ervolt::playback::read_ac {text} {
    set result [dict create]
    set inside 0
    set key ""
    foreach line [split $text \n] {
        if {$line eq "ERVOLT-BEGIN playback.ac"} {
            set inside 1
        } elseif {$line eq "ERVOLT-END playback.ac"} {
            set inside 2
            break
        } elseif {!$inside} {
            continue
        } elseif {[regexp {^ERVOLT-AC (\S+) (\S+)$} $line -> vgs vds]} {
            set key [::ervolt::sweep::key $vgs $vds]
        } elseif {[regexp {^(gm[a-z]+) = (\S+)$} $line -> name value]} {
            if {$key eq "" || ![::ervolt::util::is_number $value]} {
                error "ervolt: playback: garbled line '$line' in the AC block"
            }
            dict set result $key $name $value
        }
    }
    if {$inside != 2} {
        error "ervolt: playback: the log holds no complete AC block; the run stopped early"
    }
    return $result
}

# The held-out points of one device pair: {Vgs Vds Id gm/Id fitted fitted_gm/Id}
# in magnitudes, the kit's transistor against the fitted subcircuit.
proc ::ervolt::playback::pairs {folder polarity ac} {
    set vgs [::ervolt::sweep::axis heldout vgs]
    set vds [::ervolt::sweep::axis heldout vds]
    set expected [::ervolt::sweep::biases $polarity $vgs $vds vds]
    set sign [::ervolt::sweep::device $polarity sign]
    foreach kind {kit fit} {
        set rows($kind) [::ervolt::sweep::read_segments [file join $folder $kind] $polarity.$kind dc [vectors $polarity $kind] \
            $polarity heldout $vgs vds]
    }
    set result {}
    foreach bias $expected {
        lassign $bias gate drain
        set magnitudes [list [expr {$sign * $gate}] [expr {$sign * $drain}]]
        set key [::ervolt::sweep::key {*}$magnitudes]
        set pair $magnitudes
        foreach kind {kit fit} {
            set name [gm_name $polarity $kind]
            if {![dict exists $ac $key $name]} {
                error "ervolt: playback: no $name at Vgs $gate V, Vds $drain V"
            }
            set id [expr {-[lindex [dict get $rows($kind) [::ervolt::sweep::key $gate $drain]] 0]}]
            if {$sign * $id <= 0.0} {
                error "ervolt: playback: the $polarity $kind device carries $id A at Vgs $gate V, Vds $drain V"
            }
            lappend pair [expr {$sign * $id}] [expr {$sign * [dict get $ac $key $name] / $id}]
        }
        lappend result $pair
    }
    return $result
}

# The largest relative difference between ngspice's and the Tcl evaluation
# of the fit, over currents and gm/Id: {share Vgs Vds quantity}.
proc ::ervolt::playback::disagreement {model polarity pairs} {
    set worst {0.0 {} {} {}}
    foreach pair $pairs {
        lassign $pair vgs vds - - fitted fitted_ratio
        lassign [::ervolt::fit::sample_current $model $polarity $vgs $vds] id ratio
        foreach quantity {Id gm/Id} played [list $fitted $fitted_ratio] evaluated [list $id $ratio] {
            set share [expr {abs($played / $evaluated - 1.0)}]
            if {$share > [lindex $worst 0]} {
                set worst [list $share $vgs $vds $quantity]
            }
        }
    }
    return $worst
}

proc ::ervolt::playback::check_agreement {flavour polarity worst} {
    variable agreement
    lassign $worst share vgs vds quantity
    if {$share > $agreement} {
        error "ervolt: playback: ngspice's $quantity of the fitted $flavour $polarity differs from the Tcl evaluation\
            by [format %.3g $share] at Vgs $vgs V, Vds $vds V (bound $agreement)"
    }
}

# Run the playback of a flavour's fit in a process at a temperature, in a
# folder, with the header of the process's cards and that temperature: the
# gate figures from ngspice's currents of the fitted subcircuits, and their
# agreement with the Tcl fit.
proc ::ervolt::playback::run {flavour process temp folder header} {
    set model [::ervolt::device_model::read [::ervolt::device_model::path $process $flavour] $flavour $process $temp]
    set fits [::ervolt::device_spice::path $process $flavour]
    if {![file exists $fits]} {
        error "ervolt: playback: no fitted subcircuits at $fits; make writes them"
    }
    if {![file readable $header]} {
        error "ervolt: playback: no deck header at $header"
    }
    ::ervolt::util::progress "playing back the fitted $flavour devices of process $process at $temp C beside the kit's in $folder"
    set ac [dict create]
    foreach kind {kit fit} {
        set session [file join $folder $kind]
        set text [::ervolt::ngspice::run $session [deck $flavour $process $header $kind] \
            "device playback $flavour $process $kind" 1]
        ::ervolt::sweep::check_temperature $text $temp [file join $session ngspice.log]
        dict for {key values} [read_ac $text] {
            dict for {name value} $values {
                dict set ac $key $name $value
            }
        }
    }
    set result [dict create]
    foreach polarity $::ervolt::device_model::polarities {
        set pairs [pairs $folder $polarity $ac]
        set worst [disagreement $model $polarity $pairs]
        check_agreement $flavour $polarity $worst
        dict set result $polarity [dict create score [::ervolt::gates::score_pairs \
            [dict get $model devices $polarity on_current] $polarity $pairs] disagreement $worst]
    }
    return $result
}

# Swap

# Each device forward and swapped at each swap bias, one gate source and
# one high-node source per instance.
proc ::ervolt::playback::swap_deck {flavour process header} {
    variable swaps
    set length [::ervolt::sweep::drawn_length $flavour]
    set devices {}
    set prints {}
    set number 0
    foreach polarity $::ervolt::device_model::polarities {
        foreach bias $swaps {
            lassign $bias vg vds
            incr number
            set gate [::ervolt::sweep::signed $polarity $vg]
            set high [::ervolt::sweep::signed $polarity $vds]
            lappend devices "vg$number g$number 0 $gate"
            foreach kind {kit fit} {
                foreach orientation {forward swapped} {
                    set node h${number}[string index $kind 0][string index $orientation 0]
                    lappend devices "v$node $node 0 $high"
                    set terminals [expr {$orientation eq "forward" ? "$node g$number 0 0" : "0 g$number $node 0"}]
                    if {$kind eq "kit"} {
                        lappend devices "n$node $terminals [::ervolt::kit::device_model $flavour $polarity] l=$length nfin=1"
                    } else {
                        lappend devices "x$node $terminals [::ervolt::device_spice::name $flavour $polarity]"
                    }
                    lappend prints "echo ERVOLT-SWAP $polarity $vg $vds $kind $orientation" "print -i(v$node)"
                }
            }
        }
    }
    return [::ervolt::deck::render device_swap [dict create \
        FLAVOUR "$flavour, process $process" \
        HEADER $header \
        FITS [::ervolt::device_spice::path $process $flavour] \
        DEVICES [join $devices \n] \
        PRINTS [join $prints \n]]]
}

# The currents into the node held high: {polarity vg vds kind orientation} to value.
proc ::ervolt::playback::read_swaps {text} {
    set result [dict create]
    set label ""
    foreach line [split $text \n] {
        if {[regexp {^ERVOLT-SWAP (.+)$} $line -> label]} {
            continue
        }
        if {$label ne "" && [regexp {^-i\(\S+\) = (\S+)$} $line -> value]} {
            if {![::ervolt::util::is_number $value]} {
                error "ervolt: swap run: garbled current '$value' for $label"
            }
            dict set result $label $value
            set label ""
        }
    }
    return $result
}

# Run the swap session and return, per polarity and bias, the forward and
# swapped currents into the high node of the kit's and the fitted device,
# failing where the fitted device's magnitude changes or its sign does not.
proc ::ervolt::playback::swap {flavour process temp folder header} {
    variable swaps
    variable agreement
    set text [::ervolt::ngspice::run $folder [swap_deck $flavour $process $header] "device swap $flavour $process" 1]
    ::ervolt::sweep::check_temperature $text $temp [file join $folder ngspice.log]
    set currents [read_swaps $text]
    set rows {}
    foreach polarity $::ervolt::device_model::polarities {
        foreach bias $swaps {
            lassign $bias vg vds
            set row [list $polarity $vg $vds]
            foreach kind {kit fit} {
                foreach orientation {forward swapped} {
                    set key [list $polarity $vg $vds $kind $orientation]
                    if {![dict exists $currents $key]} {
                        error "ervolt: swap run of $flavour: no current for [join $key]; the run stopped early"
                    }
                    lappend row [dict get $currents $key]
                }
            }
            lassign $row - - - - - forward swapped
            if {$forward == 0.0 || abs($swapped / $forward - 1.0) > $agreement} {
                error "ervolt: swap run of $flavour: the fitted $polarity at Vg $vg V, Vds $vds V draws $forward A\
                    into the high node forward and $swapped A swapped"
            }
            lappend rows $row
        }
    }
    return $rows
}

# Command

proc ::ervolt::playback::result_path {process flavour} {
    return [file join [::ervolt::device_model::folder $process $flavour] playback.tcl]
}

# Play one flavour's fit in a process back in its build folder, with a header
# of the process's own, and write the figures for the report.
proc ::ervolt::playback::command {flavour process} {
    set folder [::ervolt::device_model::folder $process $flavour]
    set temp [::ervolt::kit::process_temp $process]
    set header [file join $folder header.spice]
    ::ervolt::util::write_file $header [header_text $process]
    set result [run $flavour $process $temp [file join $folder playback] $header]
    dict set result swaps [swap $flavour $process $temp [file join $folder swap] $header]
    set path [result_path $process $flavour]
    ::ervolt::util::write_file $path "# Ervolt playback of the $flavour fits in process $process,\
        written by bin/ervolt playback\n[list {*}$result]\n"
    ::ervolt::util::progress "wrote $path"
}

proc ::ervolt::playback::read_result {process flavour} {
    set path [result_path $process $flavour]
    if {![file exists $path]} {
        error "ervolt: no playback result at $path; make writes it"
    }
    set text [::ervolt::util::read_dict $path swaps "a playback result"]
    foreach polarity $::ervolt::device_model::polarities {
        if {![dict exists $text $polarity score] || ![dict exists $text $polarity disagreement]} {
            error "ervolt: $path holds no playback of the $polarity device"
        }
    }
    return $text
}

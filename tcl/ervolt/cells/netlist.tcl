# Cell netlist preparation

namespace eval ::ervolt::netlist {
    # parsed kit netlists, keyed by normalized path
    variable cache {}

    # The kit's parasitic networks hold resistors down to 1e-5 ohm, whose
    # conductance leaves the operating point inaccurate at pA currents and
    # stalls the first time steps of FAx1. Such resistors are written at this
    # floor, as in the netlist that signoff simulates.
    variable min_resistance 1.0
}

proc ::ervolt::netlist::prepare {flavour cell outPath} {
    ::ervolt::kit::cell_name $cell $flavour
    return [prepare_from [::ervolt::kit::netlist_file $flavour] $flavour $cell $outPath]
}

proc ::ervolt::netlist::ports {flavour cell} {
    set kit [load [::ervolt::kit::netlist_file $flavour]]
    set statements [block $kit [::ervolt::kit::cell_name $cell $flavour]]
    return [lrange [lindex $statements 0 1] 2 end]
}

# Cut a cell and its parasitic subcircuits out of a kit netlist and write it flat.
proc ::ervolt::netlist::prepare_from {kitPath flavour cell outPath} {
    set kit [load $kitPath]
    set fullName $cell[::ervolt::kit::flavour $flavour suffix]
    set statements [block $kit $fullName]
    set where "cell $fullName in [dict get $kit path]"

    # read the ports
    set ports [lrange [lindex $statements 0 1] 2 end]
    if {[llength $ports] == 0} {
        error "ervolt: $where has no ports"
    }
    set portSpelling {}
    foreach port $ports {
        if {[string first = $port] >= 0} {
            error "ervolt: $where has a parameter '$port' on its .subckt line, which preparation does not handle"
        }
        if {[dict exists $portSpelling [string tolower $port]]} {
            error "ervolt: $where lists port $port twice"
        }
        dict set portSpelling [string tolower $port] $port
    }

    # sort the body into devices, calls and cell-level elements
    set body {}
    set calls {}
    foreach statement [lrange $statements 1 end] {
        lassign $statement lineNumber tokens
        set at "$where, line $lineNumber"
        switch -- [string tolower [string index [lindex $tokens 0] 0]] {
            m {
                lappend body [list device [parse_device $tokens $at] $lineNumber]
            }
            x {
                set call [parse_call $tokens $at]
                lappend calls $call
                lappend body [list call $call $lineNumber]
            }
            r - c {
                lappend body [list element [parse_element $tokens $at] $lineNumber]
            }
            default {
                error "ervolt: $at: element [lindex $tokens 0] is not a device, parasitic call, resistor or capacitor"
            }
        }
    }

    # record the names the cell already uses
    set netOwner {}
    set elementOwner {}
    foreach port $ports {
        dict set netOwner [string tolower $port] cell
    }
    foreach item $body {
        lassign $item kind record lineNumber
        foreach node [dict get $record nodes] {
            dict set netOwner [string tolower $node] cell
        }
        if {$kind ne "device"} {
            claim elementOwner [dict get $record name] "$kind [dict get $record name] at line $lineNumber" $where
        }
    }

    # choose one tag per call for its internal nodes and elements
    set tags {}
    set used {}
    foreach call $calls {
        set instance [dict get $call name]
        set tag [regsub -all {[^A-Za-z0-9_]} [lindex [split $instance %] end] _]
        if {[string first % $instance] < 0} {
            set tag [regsub -all {[^A-Za-z0-9_]} [regsub {^[xX]_?} $instance ""] _]
        }
        set base $tag
        set suffix 1
        while {[dict exists $used [string tolower $tag]]} {
            set tag ${base}_[incr suffix]
        }
        dict set used [string tolower $tag] 1
        dict set tags $instance $tag
    }

    # flatten each call into resistors and capacitors
    set lines {}
    set modelChanges {}
    set raised 0
    foreach item $body {
        lassign $item kind record lineNumber
        switch -- $kind {
            device {
                set kitModel [dict get $record model]
                set polarity [polarity $kitModel]
                if {$polarity eq ""} {
                    error "ervolt: $where, line $lineNumber: device [dict get $record name] has model $kitModel, which is neither nmos_* nor pmos_*"
                }
                set model [::ervolt::kit::device_model $flavour $polarity]
                if {$model ne $kitModel} {
                    dict set modelChanges $kitModel $model
                }
                set nodes [lmap node [dict get $record nodes] {canonical $node $portSpelling}]
                set name N[string range [dict get $record name] 1 end]
                claim elementOwner $name "device [dict get $record name] at line $lineNumber" $where
                lappend lines [join [list $name {*}$nodes $model {*}[dict get $record parameters]]]
            }
            element {
                set nodes [lmap node [dict get $record nodes] {canonical $node $portSpelling}]
                set value [floored [dict get $record name] [dict get $record value] raised]
                lappend lines [join [list [dict get $record name] {*}$nodes $value]]
            }
            call {
                set instance [dict get $record name]
                set tag [dict get $tags $instance]
                set parasitic [parasitic $kit [dict get $record subcircuit] $where]
                set pmPorts [dict get $parasitic ports]
                set callNodes [dict get $record nodes]
                if {[llength $callNodes] != [llength $pmPorts]} {
                    error "ervolt: $where: call $instance gives [llength $callNodes] nodes, but [dict get $record subcircuit] has [llength $pmPorts] ports"
                }
                set map {}
                foreach pmPort $pmPorts callNode $callNodes {
                    dict set map [string tolower $pmPort] [canonical $callNode $portSpelling]
                }
                lappend lines "* parasitic network PM_$tag"
                foreach element [dict get $parasitic elements] {
                    set nodes {}
                    foreach node [dict get $element nodes] {
                        set key [string tolower $node]
                        if {[dict exists $map $key]} {
                            lappend nodes [dict get $map $key]
                        } elseif {$node eq "0"} {
                            lappend nodes 0
                        } else {
                            set net PM_${tag}__$node
                            claim netOwner $net "$instance node $node" $where
                            lappend nodes $net
                        }
                    }
                    set oldName [dict get $element name]
                    set name [string index $oldName 0]_PM_${tag}__[string range $oldName 1 end]
                    claim elementOwner $name "$instance element $oldName" $where
                    set value [floored $oldName [dict get $element value] raised]
                    lappend lines [join [list $name {*}$nodes $value]]
                }
            }
        }
    }

    # write the flat subcircuit
    variable min_resistance
    set models [lmap polarity {nmos pmos} {::ervolt::kit::device_model $flavour $polarity}]
    set text "* $fullName flat cell netlist\n"
    append text "* Generated by Ervolt's netlist preparation from the kit netlist [source_name [dict get $kit path]]\n"
    append text "* Flavour $flavour, devices [join $models {, }]\n"
    append text "* $raised resistors below [format %g $min_resistance] ohm written at [format %g $min_resistance] ohm\n"
    append text ".subckt $fullName [join $ports]\n"
    append text [join $lines \n] \n
    append text ".ends\n"
    write_atomic $outPath $text

    # report models that differ from the kit's own names
    if {[dict size $modelChanges] > 0} {
        set pairs [lmap {kitModel model} $modelChanges {string cat "$kitModel -> $model"}]
        puts "ervolt: $fullName devices written with the flavour table's models, which differ from the kit netlist: [join $pairs {, }]"
    }
    return $outPath
}

# Raise a resistor below the floor to the floor, counting it.
proc ::ervolt::netlist::floored {name value countName} {
    variable min_resistance
    upvar 1 $countName count
    if {[string tolower [string index $name 0]] ne "r" || [number $value] >= $min_resistance} {
        return $value
    }
    incr count
    return [format %.6g $min_resistance]
}

# Read the devices of a prepared netlist as dicts of name, model, polarity and nfin.
proc ::ervolt::netlist::devices {path} {
    if {[catch {open $path r} channel]} {
        error "ervolt: cannot read prepared netlist $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set devices {}
    foreach statement [statements $lines 0 [llength $lines] "" $path] {
        lassign $statement lineNumber tokens
        if {[string tolower [string index [lindex $tokens 0] 0]] ne "n"} {
            continue
        }
        set record [parse_device $tokens "prepared netlist $path, line $lineNumber"]
        set polarity [polarity [dict get $record model]]
        if {$polarity eq ""} {
            error "ervolt: prepared netlist $path, line $lineNumber: device [dict get $record name] has model [dict get $record model], which is neither nmos_* nor pmos_*"
        }
        lappend devices [dict create name [dict get $record name] model [dict get $record model] \
            polarity $polarity nfin [dict get $record nfin]]
    }
    if {[llength $devices] == 0} {
        error "ervolt: prepared netlist $path holds no devices"
    }
    return $devices
}

# Parse a SPICE number with its scale suffix.
proc ::ervolt::netlist::number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$} \
            $text -> mantissa scale]} {
        error "ervolt: '$text' is not a SPICE number"
    }
    set factor [dict get {
        "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15
    } [string tolower $scale]]
    return [expr {double($mantissa) * $factor}]
}

# Read a kit netlist once and index its subcircuits by lower-case name.
proc ::ervolt::netlist::load {path} {
    variable cache
    set path [file normalize $path]
    if {[catch {file stat $path status} message] || ![file readable $path]} {
        error "ervolt: cannot read kit netlist $path"
    }
    set stamp [list $status(mtime) $status(size)]
    if {[dict exists $cache $path] && [dict get $cache $path stamp] eq $stamp} {
        return [dict get $cache $path]
    }

    if {[catch {open $path r} channel]} {
        error "ervolt: cannot read kit netlist $path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set index {}
    foreach lineNumber [lsearch -all -nocase -regexp $lines {^\.subckt\s}] {
        set name [string tolower [lindex [regexp -inline -all {\S+} [lindex $lines $lineNumber]] 1]]
        if {[dict exists $index $name]} {
            error "ervolt: subcircuit $name is defined twice in $path (lines [expr {[dict get $index $name] + 1}] and [expr {$lineNumber + 1}])"
        }
        dict set index $name $lineNumber
    }
    set kit [dict create path $path stamp $stamp lines $lines index $index]
    dict set cache $path $kit
    return $kit
}

# Return the statements of one subcircuit, its .subckt line first.
proc ::ervolt::netlist::block {kit name} {
    set key [string tolower $name]
    if {![dict exists $kit index $key]} {
        error "ervolt: cell $name is not in the kit netlist [dict get $kit path]"
    }
    set lines [dict get $kit lines]
    set first [dict get $kit index $key]
    return [statements $lines $first [llength $lines] $name [dict get $kit path]]
}

# Join continuation lines and drop comments, up to the .ends of the subcircuit that starts at first.
proc ::ervolt::netlist::statements {lines first last {name ""} {path ""}} {
    set result {}
    set current ""
    set currentLine 0
    for {set index $first} {$index < $last} {incr index} {
        set line [lindex $lines $index]
        if {[string index $line 0] eq "+"} {
            if {$current eq ""} {
                error "ervolt: $path line [expr {$index + 1}] continues no statement"
            }
            append current " " [string range $line 1 end]
            continue
        }
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {$current ne ""} {
            lappend result [list $currentLine [tokens $current]]
        }
        set current $trimmed
        set currentLine [expr {$index + 1}]

        if {$name ne ""} {
            set word [string tolower [lindex [regexp -inline {\S+} $trimmed] 0]]
            if {$word eq ".ends"} {
                return $result
            }
            if {$word eq ".subckt" && $index != $first} {
                error "ervolt: subcircuit $name at line [expr {$first + 1}] of $path has no .ends before the next .subckt at line [expr {$index + 1}]"
            }
        }
    }
    if {$name ne ""} {
        error "ervolt: subcircuit $name at line [expr {$first + 1}] of $path has no .ends before the end of the file"
    }
    if {$current ne ""} {
        lappend result [list $currentLine [tokens $current]]
    }
    return $result
}

# Split a statement into words, dropping the $ comment and spaces around '='.
proc ::ervolt::netlist::tokens {text} {
    set text [regsub {(^|\s)\$.*$} $text ""]
    set text [regsub -all {\s*=\s*} $text =]
    return [regexp -inline -all {\S+} $text]
}

proc ::ervolt::netlist::parse_device {tokens at} {
    set name [lindex $tokens 0]
    if {[llength $tokens] < 6} {
        error "ervolt: $at: device $name has [llength $tokens] fields, fewer than its name, four nodes and a model"
    }
    foreach node [lrange $tokens 1 4] {
        if {[string first = $node] >= 0} {
            error "ervolt: $at: device $name has a parameter '$node' among its four nodes"
        }
    }
    set model [lindex $tokens 5]
    if {[string first = $model] >= 0} {
        error "ervolt: $at: device $name has no model (found '$model' where the model should be)"
    }
    set parameters {}
    set nfin ""
    foreach parameter [lrange $tokens 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $parameter -> key value]} {
            error "ervolt: $at: device $name has a field '$parameter' that is not key=value"
        }
        switch -- [string tolower $key] {
            w {continue}
            nfin {set nfin $value}
        }
        lappend parameters $parameter
    }
    if {$nfin eq "" || ![string is double -strict $nfin] || $nfin <= 0} {
        error "ervolt: $at: device $name has no positive nfin"
    }
    return [dict create name $name nodes [lrange $tokens 1 4] model $model \
        parameters $parameters nfin $nfin]
}

proc ::ervolt::netlist::parse_call {tokens at} {
    set name [lindex $tokens 0]
    if {[llength $tokens] < 3} {
        error "ervolt: $at: call $name names no nodes and subcircuit"
    }
    set subcircuit [lindex $tokens end]
    if {![string match -nocase PM_* $subcircuit]} {
        error "ervolt: $at: call $name is to $subcircuit, which is not a PM_ parasitic subcircuit"
    }
    set nodes [lrange $tokens 1 end-1]
    foreach node $nodes {
        if {[string first = $node] >= 0} {
            error "ervolt: $at: call $name passes a parameter '$node'"
        }
    }
    return [dict create name $name nodes $nodes subcircuit $subcircuit]
}

proc ::ervolt::netlist::parse_element {tokens at} {
    set name [lindex $tokens 0]
    if {[llength $tokens] != 4} {
        error "ervolt: $at: element $name has [llength $tokens] fields, not a name, two nodes and a value"
    }
    set value [lindex $tokens 3]
    if {[catch {number $value}]} {
        error "ervolt: $at: element $name has value '$value', which is not a SPICE number"
    }
    return [dict create name $name nodes [lrange $tokens 1 2] value $value]
}

# Read one PM_ subcircuit as its ports and its resistors and capacitors.
proc ::ervolt::netlist::parasitic {kit name where} {
    if {![dict exists $kit index [string tolower $name]]} {
        error "ervolt: $where calls $name, which is not defined in the kit netlist"
    }
    set statements [block $kit $name]
    set ports [lrange [lindex $statements 0 1] 2 end]
    set seen {}
    foreach port $ports {
        if {[dict exists $seen [string tolower $port]]} {
            error "ervolt: parasitic subcircuit $name lists port $port twice"
        }
        dict set seen [string tolower $port] 1
    }
    set elements {}
    foreach statement [lrange $statements 1 end] {
        lassign $statement lineNumber tokens
        set at "parasitic subcircuit $name in [dict get $kit path], line $lineNumber"
        if {[string tolower [string index [lindex $tokens 0] 0]] ni {r c}} {
            error "ervolt: $at: element [lindex $tokens 0] is not a resistor or capacitor"
        }
        lappend elements [parse_element $tokens $at]
    }
    return [dict create ports $ports elements $elements]
}

proc ::ervolt::netlist::polarity {model} {
    switch -glob -- [string tolower $model] {
        nmos_* {return nmos}
        pmos_* {return pmos}
    }
    return ""
}

# Spell a node that names a cell port as the port is spelled, since SPICE ignores case.
proc ::ervolt::netlist::canonical {node portSpelling} {
    set key [string tolower $node]
    if {[dict exists $portSpelling $key]} {
        return [dict get $portSpelling $key]
    }
    return $node
}

# Reserve a name for one owner and fail when another already holds it.
proc ::ervolt::netlist::claim {ownersName name owner where} {
    upvar 1 $ownersName owners
    set key [string tolower $name]
    if {[dict exists $owners $key] && [dict get $owners $key] ne $owner} {
        error "ervolt: $where: name $name for $owner clashes with [dict get $owners $key]"
    }
    dict set owners $key $owner
}

proc ::ervolt::netlist::source_name {path} {
    set root [file normalize [::ervolt::kit::env_path PDK_ROOT]]
    if {[string first $root/ $path] == 0} {
        return "\$PDK_ROOT[string range $path [string length $root] end]"
    }
    return [file tail $path]
}

proc ::ervolt::netlist::write_atomic {path text} {
    file mkdir [file dirname $path]
    set partial $path.[pid].partial
    if {[catch {
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $path
    } message]} {
        file delete -force $partial
        error "ervolt: cannot write prepared netlist $path: $message"
    }
}

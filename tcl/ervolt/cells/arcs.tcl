# Timing arcs from function strings

namespace eval ::ervolt::arcs {
    # Liberty operator precedence, tightest first: NOT (! and '), AND (*, & and
    # juxtaposition), XOR (^), OR (+ and |).
    variable binaryTokens {* and & and + or | or ^ xor}

    variable delayTables {cell_rise cell_fall}
    variable transitionOf {cell_rise rise_transition cell_fall fall_transition}
    variable tableNames {cell_rise cell_fall rise_transition fall_transition}
}

proc ::ervolt::arcs::function_error {expression problem} {
    return -code error -errorcode {ERVOLT FUNCTION} \
        "ervolt: bad Liberty function \"$expression\": $problem"
}

# Split a function string into {type text offset} tokens.
proc ::ervolt::arcs::tokenise {expression} {
    variable binaryTokens
    set tokens {}
    set length [string length $expression]
    set at 0
    while {$at < $length} {
        set char [string index $expression $at]
        if {[string is space $char]} {
            incr at
            continue
        }

        # read a pin name or constant
        if {[regexp -start $at {\A[A-Za-z0-9_]+} $expression word]} {
            if {$word in {0 1}} {
                lappend tokens [list const $word $at]
            } elseif {[string is digit [string index $word 0]]} {
                function_error $expression \
                    "'$word' at character [expr {$at + 1}] is neither 0, 1 nor a pin name"
            } else {
                lappend tokens [list pin $word $at]
            }
            incr at [string length $word]
            continue
        }

        # read an operator or parenthesis
        if {[dict exists $binaryTokens $char]} {
            lappend tokens [list [dict get $binaryTokens $char] $char $at]
        } else {
            switch -- $char {
                ! {lappend tokens [list not $char $at]}
                ' {lappend tokens [list postnot $char $at]}
                ( {lappend tokens [list open $char $at]}
                ) {lappend tokens [list close $char $at]}
                default {
                    function_error $expression \
                        "unexpected character '$char' at character [expr {$at + 1}]"
                }
            }
        }
        incr at
    }
    return $tokens
}

# Parse a function string into a tree of {const V}, {pin NAME}, {not T},
# {and T T ...}, {xor T T ...} and {or T T ...} nodes.
proc ::ervolt::arcs::parse {expression} {
    if {[string trim $expression] eq ""} {
        function_error $expression "empty expression"
    }
    set state [dict create expression $expression \
        tokens [tokenise $expression] next 0]
    set tree [parse_binary state or]

    # reject anything left over
    set token [peek state]
    if {$token ne ""} {
        lassign $token type text offset
        if {$type eq "close"} {
            function_error $expression "unmatched ')' at character [expr {$offset + 1}]"
        }
        function_error $expression "unexpected '$text' at character [expr {$offset + 1}]"
    }
    return $tree
}

proc ::ervolt::arcs::peek {stateVar} {
    upvar 1 $stateVar state
    return [lindex [dict get $state tokens] [dict get $state next]]
}

proc ::ervolt::arcs::advance {stateVar} {
    upvar 1 $stateVar state
    set token [lindex [dict get $state tokens] [dict get $state next]]
    dict incr state next
    return $token
}

# Parse one precedence level of OR, XOR or AND.
proc ::ervolt::arcs::parse_binary {stateVar operator} {
    upvar 1 $stateVar state
    set lower [dict get {or xor xor and and unary} $operator]
    set operands [list [parse_level state $lower]]
    while 1 {
        set type [lindex [peek state] 0]
        if {$type eq $operator} {
            advance state
        } elseif {!($operator eq "and" && $type in {pin const open not})} {
            # juxtaposed operands are an implicit AND
            break
        }
        lappend operands [parse_level state $lower]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    return [list $operator {*}$operands]
}

proc ::ervolt::arcs::parse_level {stateVar level} {
    upvar 1 $stateVar state
    if {$level eq "unary"} {
        return [parse_unary state]
    }
    return [parse_binary state $level]
}

proc ::ervolt::arcs::parse_unary {stateVar} {
    upvar 1 $stateVar state
    if {[lindex [peek state] 0] eq "not"} {
        advance state
        return [list not [parse_unary state]]
    }
    set tree [parse_primary state]
    while {[lindex [peek state] 0] eq "postnot"} {
        advance state
        set tree [list not $tree]
    }
    return $tree
}

proc ::ervolt::arcs::parse_primary {stateVar} {
    upvar 1 $stateVar state
    set expression [dict get $state expression]
    set token [advance state]
    if {$token eq ""} {
        set last [lindex [dict get $state tokens] end]
        function_error $expression "ends after '[lindex $last 1]' at character\
            [expr {[lindex $last 2] + 1}], where a pin, constant or '(' must follow"
    }
    lassign $token type text offset
    switch -- $type {
        pin {return [list pin $text]}
        const {return [list const $text]}
        open {
            set tree [parse_binary state or]
            set closing [advance state]
            if {[lindex $closing 0] ne "close"} {
                function_error $expression \
                    "'(' at character [expr {$offset + 1}] is not closed"
            }
            return $tree
        }
    }
    function_error $expression \
        "expected a pin, constant or '(' at character [expr {$offset + 1}], found '$text'"
}

proc ::ervolt::arcs::evaluate {tree assignment} {
    set operands [lassign $tree type]
    switch -- $type {
        const {
            return [lindex $operands 0]
        }
        pin {
            set name [lindex $operands 0]
            if {![dict exists $assignment $name]} {
                error "ervolt: pin '$name' has no value in the assignment {$assignment}"
            }
            set value [dict get $assignment $name]
            if {$value ni {0 1}} {
                error "ervolt: pin '$name' has value '$value' in the assignment, expected 0 or 1"
            }
            return $value
        }
        not {
            return [expr {1 - [evaluate [lindex $operands 0] $assignment]}]
        }
        and - or - xor {
            # evaluate every operand, so that a missing pin always fails
            set values [lmap operand $operands {evaluate $operand $assignment}]
            switch -- $type {
                and {return [expr {0 ni $values}]}
                or {return [expr {1 in $values}]}
                xor {return [expr {[llength [lsearch -all $values 1]] % 2}]}
            }
        }
    }
    error "ervolt: malformed function tree node '$type' in {$tree}"
}

proc ::ervolt::arcs::pins {tree} {
    set operands [lassign $tree type]
    switch -- $type {
        const {return {}}
        pin {return $operands}
        not - and - or - xor {
            set names {}
            foreach operand $operands {
                lappend names {*}[pins $operand]
            }
            return [lsort -unique $names]
        }
    }
    error "ervolt: malformed function tree node '$type' in {$tree}"
}

# Build the when string in the form of the shipped ASAP7 libraries: one literal
# bare, several as (A * !B) in input order.
proc ::ervolt::arcs::when_string {side} {
    set literals {}
    dict for {pin value} $side {
        switch -- $value {
            1 {lappend literals $pin}
            0 {lappend literals !$pin}
            default {
                error "ervolt: side input '$pin' has value '$value', expected 0 or 1"
            }
        }
    }
    if {[llength $literals] < 2} {
        return [join $literals]
    }
    return ([join $literals { * }])
}

proc ::ervolt::arcs::enumerate {inputs outputs functions} {
    # check the pin lists
    if {[llength $inputs] == 0} {
        error "ervolt: cell has no input pins"
    }
    if {[llength $outputs] == 0} {
        error "ervolt: cell has no output pins"
    }
    foreach {kind names} [list input $inputs output $outputs] {
        if {[llength [lsort -unique $names]] != [llength $names]} {
            error "ervolt: $kind pins {$names} name a pin twice"
        }
    }
    foreach name $outputs {
        if {$name in $inputs} {
            error "ervolt: pin '$name' is listed as both input and output"
        }
    }
    foreach name [dict keys $functions] {
        if {$name ni $outputs} {
            error "ervolt: function given for '$name', which is not an output pin {$outputs}"
        }
    }

    # parse every function and check the pins it reads
    set trees {}
    foreach output $outputs {
        if {![dict exists $functions $output]} {
            error "ervolt: output pin '$output' has no function"
        }
        set function [dict get $functions $output]
        set tree [parse $function]
        foreach name [pins $tree] {
            if {$name in $outputs} {
                error "ervolt: function \"$function\" of output '$output' reads output\
                    pin '$name', and no arc may have an output as its related pin"
            }
            if {$name ni $inputs} {
                error "ervolt: function \"$function\" of output '$output' reads pin\
                    '$name', which is not an input {$inputs}"
            }
        }
        dict set trees $output $tree
    }

    # walk the side states, all ones first as in the shipped libraries
    set arcs {}
    foreach output $outputs {
        set tree [dict get $trees $output]
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            set count [llength $others]
            set states {}
            set senses {}
            for {set code [expr {(1 << $count) - 1}]} {$code >= 0} {incr code -1} {
                set side {}
                for {set bit 0} {$bit < $count} {incr bit} {
                    dict set side [lindex $others $bit] \
                        [expr {($code >> ($count - 1 - $bit)) & 1}]
                }
                set low [evaluate $tree [dict replace $side $input 0]]
                set high [evaluate $tree [dict replace $side $input 1]]
                if {$low == $high} {
                    continue
                }
                set sense [expr {$high ? "positive_unate" : "negative_unate"}]
                lappend states [dict create side $side sense $sense when [when_string $side]]
                if {$sense ni $senses} {
                    lappend senses $sense
                }
            }
            if {[llength $states] > 0} {
                lappend arcs [dict create output $output input $input \
                    states $states senses $senses]
            }
        }
    }
    return $arcs
}

# Check one table of one state and return it as {index_1 index_2 values}.
proc ::ervolt::arcs::check_table {label name table} {
    foreach key {index_1 index_2 values} {
        if {![dict exists $table $key]} {
            error "ervolt: $name table of $label has no $key"
        }
    }
    foreach key {index_1 index_2} {
        set index [dict get $table $key]
        if {[llength $index] == 0} {
            error "ervolt: $key of the $name table of $label is empty"
        }
        foreach value $index {
            if {![string is double -strict $value]} {
                error "ervolt: $key of the $name table of $label holds '$value', not a number"
            }
        }
    }
    set rows [llength [dict get $table index_1]]
    set columns [llength [dict get $table index_2]]
    set values [dict get $table values]
    if {[llength $values] != $rows} {
        error "ervolt: $name table of $label has [llength $values] rows, index_1 has $rows"
    }
    foreach row $values {
        if {[llength $row] != $columns} {
            error "ervolt: $name table of $label has a row of [llength $row] values,\
                index_2 has $columns"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "ervolt: $name table of $label holds '$value', not a number"
            }
        }
    }
    return [dict create index_1 [dict get $table index_1] \
        index_2 [dict get $table index_2] values $values]
}

proc ::ervolt::arcs::same_index {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

proc ::ervolt::arcs::default_arcs {arc tablesByState} {
    variable delayTables
    variable transitionOf
    variable tableNames

    foreach key {output input states senses} {
        if {![dict exists $arc $key]} {
            error "ervolt: arc {$arc} has no $key"
        }
    }
    set name "arc [dict get $arc input] -> [dict get $arc output]"
    set states [dict get $arc states]
    if {[llength $states] == 0} {
        error "ervolt: $name has no side states"
    }

    # match the states given to the states of the arc
    dict for {index tables} $tablesByState {
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $states]} {
            error "ervolt: tables given for state '$index', but $name has states\
                0 to [expr {[llength $states] - 1}]"
        }
    }
    set checked {}
    for {set index 0} {$index < [llength $states]} {incr index} {
        set when [dict get [lindex $states $index] when]
        set label "state $index (when \"$when\") of $name"
        if {![dict exists $tablesByState $index]} {
            error "ervolt: no tables for $label"
        }
        set tables [dict get $tablesByState $index]
        foreach table [dict keys $tables] {
            if {$table ni $tableNames} {
                error "ervolt: unexpected table '$table' in $label (expected $tableNames)"
            }
        }
        foreach table $tableNames {
            if {![dict exists $tables $table]} {
                error "ervolt: $label has no $table table"
            }
            dict set checked $index $table [check_table $label $table [dict get $tables $table]]
        }
    }

    # require one grid over every table and state
    set reference [dict get $checked 0 cell_rise]
    dict for {index tables} $checked {
        foreach table $tableNames {
            foreach key {index_1 index_2} {
                if {![same_index [dict get $reference $key] [dict get $tables $table $key]]} {
                    error "ervolt: $key of the $table table of state $index of $name\
                        {[dict get $tables $table $key]} differs from the cell_rise\
                        table of state 0 {[dict get $reference $key]}"
                }
            }
        }
    }
    set index1 [dict get $reference index_1]
    set index2 [dict get $reference index_2]

    # take the slowest state of each sense, entry by entry
    set defaults {}
    foreach sense [dict get $arc senses] {
        set members {}
        for {set index 0} {$index < [llength $states]} {incr index} {
            if {[dict get [lindex $states $index] sense] eq $sense} {
                lappend members $index
            }
        }
        if {[llength $members] == 0} {
            error "ervolt: $name lists sense $sense, but no state has it"
        }
        set tables {}
        set from {}
        foreach delay $delayTables {
            set transition [dict get $transitionOf $delay]
            set delayRows {}
            set transitionRows {}
            set fromRows {}
            set transitionFromRows {}
            for {set row 0} {$row < [llength $index1]} {incr row} {
                set delayRow {}
                set transitionRow {}
                set fromRow {}
                set transitionFromRow {}
                for {set column 0} {$column < [llength $index2]} {incr column} {
                    # keep the first state on a tie, so the lower index wins
                    set best [lindex $members 0]
                    set bestValue [lindex [dict get $checked $best $delay values] $row $column]
                    foreach member [lrange $members 1 end] {
                        set value [lindex [dict get $checked $member $delay values] $row $column]
                        if {$value > $bestValue} {
                            set best $member
                            set bestValue $value
                        }
                    }
                    lappend delayRow $bestValue
                    lappend fromRow $best

                    # The transition is the slowest state's transition, not that of the
                    # state with the slowest delay: where the slowest delay passes from
                    # one state to another, their transitions differ (AOI22xp5 SL B2 to
                    # Y at 0.65 V, 140 ps and 1.08 fF: 46.8 against 43.6 ps), so that
                    # state's transition jumps between grid points and no index can
                    # interpolate it.
                    set slowest [lindex $members 0]
                    set slowestValue [lindex [dict get $checked $slowest $transition values] $row $column]
                    foreach member [lrange $members 1 end] {
                        set value [lindex [dict get $checked $member $transition values] $row $column]
                        if {$value > $slowestValue} {
                            set slowest $member
                            set slowestValue $value
                        }
                    }
                    lappend transitionRow $slowestValue
                    lappend transitionFromRow $slowest
                }
                lappend delayRows $delayRow
                lappend transitionRows $transitionRow
                lappend fromRows $fromRow
                lappend transitionFromRows $transitionFromRow
            }
            dict set tables $delay [dict create index_1 $index1 index_2 $index2 values $delayRows]
            dict set tables $transition \
                [dict create index_1 $index1 index_2 $index2 values $transitionRows]
            dict set from $delay $fromRows
            dict set from $transition $transitionFromRows
        }

        # order the tables as the table names are listed
        set ordered {}
        set orderedFrom {}
        foreach table $tableNames {
            dict set ordered $table [dict get $tables $table]
            dict set orderedFrom $table [dict get $from $table]
        }
        lappend defaults [dict create sense $sense tables $ordered from $orderedFrom]
    }
    return $defaults
}

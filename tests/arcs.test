# Timing arc tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::arcs_test {
    # Function strings as they stand in the output pin groups of the shipped
    # ASAP7 R Liberty at TT (groups INVBUF, SIMPLE, AO and OA). Inputs are in
    # the order of the cell's when strings.
    variable cells {
        INVx1     {inputs {A}           functions {Y "!A"}}
        BUFx8     {inputs {A}           functions {Y "A"}}
        NAND2xp5  {inputs {A B}         functions {Y "(!A) + (!B)"}}
        NAND3xp33 {inputs {A B C}       functions {Y "(!A) + (!B) + (!C)"}}
        XNOR2xp5  {inputs {A B}         functions {Y "(A * B) + (!A * !B)"}}
        FAx1      {inputs {A B CI}      functions {
            CON "(!A * !B) + (!A * !CI) + (!B * !CI)"
            SN  "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)"}}
        AOI22xp5  {inputs {A1 A2 B1 B2} functions {
            Y "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)"}}
        OAI21xp5  {inputs {A1 A2 B}     functions {Y "(!A1 * !A2) + (!B)"}}
    }

    # Truth functions of the same cells, from their logic
    variable truths {
        INVx1     {Y   {{a} {expr {!$a}}}}
        BUFx8     {Y   {{a} {expr {$a}}}}
        NAND2xp5  {Y   {{a b} {expr {!($a && $b)}}}}
        NAND3xp33 {Y   {{a b c} {expr {!($a && $b && $c)}}}}
        XNOR2xp5  {Y   {{a b} {expr {$a == $b}}}}
        FAx1      {CON {{a b ci} {expr {$a + $b + $ci < 2}}}
                   SN  {{a b ci} {expr {($a + $b + $ci) % 2 == 0}}}}
        AOI22xp5  {Y   {{a1 a2 b1 b2} {expr {!(($a1 && $a2) || ($b1 && $b2))}}}}
        OAI21xp5  {Y   {{a1 a2 b} {expr {!(($a1 || $a2) && $b)}}}}
    }

    proc cell {name key} {
        variable cells
        return [dict get $cells $name $key]
    }

    proc cell_arcs {name} {
        set functions [cell $name functions]
        return [::ervolt::arcs::enumerate [cell $name inputs] [dict keys $functions] $functions]
    }

    proc find_arc {arcs output input} {
        foreach arc $arcs {
            if {[dict get $arc output] eq $output && [dict get $arc input] eq $input} {
                return $arc
            }
        }
        error "no arc $input -> $output"
    }

    # Return the rows where the tree and the truth function disagree.
    proc truth_mismatches {name output} {
        variable truths
        set inputs [cell $name inputs]
        set tree [::ervolt::arcs::parse [dict get [cell $name functions] $output]]
        set count [llength $inputs]
        set mismatches {}
        for {set code 0} {$code < (1 << $count)} {incr code} {
            set values {}
            for {set bit 0} {$bit < $count} {incr bit} {
                lappend values [expr {($code >> ($count - 1 - $bit)) & 1}]
            }
            set assignment {}
            foreach pin $inputs value $values {
                dict set assignment $pin $value
            }
            set expected [expr {[apply [dict get $truths $name $output] {*}$values] ? 1 : 0}]
            set got [::ervolt::arcs::evaluate $tree $assignment]
            if {$got != $expected} {
                lappend mismatches [list $assignment $got $expected]
            }
        }
        return $mismatches
    }

    proc state_summary {arc} {
        return [lmap state [dict get $arc states] {
            list [dict get $state when] [dict get $state sense]
        }]
    }

    # Read a cell's function strings and timing groups from the shipped R Liberty.
    proc shipped_cell {name} {
        set path [::ervolt::kit::liberty_file $name R]
        set channel [open $path rb]
        set data [read $channel]
        close $channel
        if {[string match *.gz $path]} {
            set data [zlib gunzip $data]
        }
        set start [string first "cell ([::ervolt::kit::cell_name $name R])" $data]
        if {$start < 0} {
            error "$path holds no cell $name"
        }
        set end [string first "\n  cell (" $data $start]
        if {$end < 0} {
            set end [string length $data]
        }

        set functions {}
        set groups {}
        set pin ""
        set group ""
        foreach line [split [string range $data $start $end] \n] {
            if {[regexp {^\s*pin \((\w+)\)} $line -> pin]} {
                set group ""
            } elseif {[regexp {^\s*timing \(\)} $line]} {
                if {$group ne ""} {
                    lappend groups $group
                }
                set group [dict create pin $pin when ""]
            } elseif {[regexp {^\s*internal_power \(\)} $line]} {
                if {$group ne ""} {
                    lappend groups $group
                }
                set group ""
            } elseif {[regexp {^\s*function : "([^"]*)"} $line -> function]} {
                dict set functions $pin $function
            } elseif {$group ne "" && [regexp {^\s*(related_pin|when) : "([^"]*)"} $line -> key value]} {
                dict set group $key $value
            } elseif {$group ne "" && [regexp {^\s*timing_sense : (\w+)} $line -> sense]} {
                dict set group sense $sense
            }
        }
        if {$group ne ""} {
            lappend groups $group
        }
        return [dict create functions $functions groups $groups]
    }
}

# Function strings

foreach name [dict keys $::arcs_test::cells] {
    foreach output [dict keys [::arcs_test::cell $name functions]] {
        test arcs-1.$name.$output "$name $output agrees with its truth table" {
            ::arcs_test::truth_mismatches $name $output
        } {}
    }
}

test arcs-1.2 {copied function strings match the shipped R Liberty} -body {
    set differences {}
    foreach name [dict keys $::arcs_test::cells] {
        set shipped [dict get [::arcs_test::shipped_cell $name] functions]
        dict for {output function} [::arcs_test::cell $name functions] {
            if {[dict get $shipped $output] ne $function} {
                lappend differences $name $output [dict get $shipped $output]
            }
        }
    }
    set differences
} -result {}

test arcs-1.3 {precedence is NOT, AND, XOR, OR} {
    ::ervolt::arcs::parse "A + B ^ C D | !E' & F"
} {or {pin A} {xor {pin B} {and {pin C} {pin D}}} {and {not {not {pin E}}} {pin F}}}

test arcs-1.4 {postfix and prefix NOT on a group} {
    set tree [::ervolt::arcs::parse "(A + B)' * !(C)"]
    lmap code {0 1 2 3 4 5 6 7} {
        ::ervolt::arcs::evaluate $tree \
            [dict create A [expr {$code >> 2 & 1}] B [expr {$code >> 1 & 1}] C [expr {$code & 1}]]
    }
} {1 0 0 0 0 0 0 0}

test arcs-1.5 {constants} {
    list [::ervolt::arcs::evaluate [::ervolt::arcs::parse "1 * A"] {A 1}] \
        [::ervolt::arcs::evaluate [::ervolt::arcs::parse "0 + A"] {A 0}] \
        [::ervolt::arcs::evaluate [::ervolt::arcs::parse "1 ^ 1 ^ 1"] {}]
} {1 0 1}

test arcs-1.6 {juxtaposition is AND, also around parentheses} {
    list [::ervolt::arcs::parse "A B"] [::ervolt::arcs::parse "(A)(B)"] [::ervolt::arcs::parse "A' B"]
} {{and {pin A} {pin B}} {and {pin A} {pin B}} {and {not {pin A}} {pin B}}}

test arcs-1.7 {pins are sorted and unique} {
    ::ervolt::arcs::pins [::ervolt::arcs::parse "(CI + B) * !A * B1 + 0"]
} {A B B1 CI}

# Garbled functions

foreach {label expression pattern} {
    unclosed    "(A * B"  {*"(A * B"*not closed*}
    unopened    "A * B)"  {*"A * B)"*unmatched ')'*}
    dangling    "A *"     {*"A \*"*ends after '\*'*}
    leading     "* A"     {*"\* A"*found '\*'*}
    doubled     "A + + B" {*"A + + B"*found '+'*}
    empty       ""        {*""*empty expression*}
    blank       "   "     {*"   "*empty expression*}
    character   "A # B"   {*"A # B"*unexpected character '#'*}
    number      "2A"      {*"2A"*neither 0, 1 nor a pin name*}
} {
    test arcs-2.$label "garbled function ($label) fails" -body {
        ::ervolt::arcs::parse $expression
    } -returnCodes error -match glob -result $pattern
}

test arcs-2.missing {evaluating with a missing pin fails} -body {
    ::ervolt::arcs::evaluate [::ervolt::arcs::parse "A * B"] {A 1}
} -returnCodes error -match glob -result {*pin 'B' has no value*}

test arcs-2.value {evaluating with a value other than 0 or 1 fails} -body {
    ::ervolt::arcs::evaluate [::ervolt::arcs::parse "A * B"] {A 1 B 2}
} -returnCodes error -match glob -result {*pin 'B' has value '2'*}

# When strings

test arcs-3.1 {when strings take the shipped form} {
    list [::ervolt::arcs::when_string {}] [::ervolt::arcs::when_string {B 0}] \
        [::ervolt::arcs::when_string {A 1}] [::ervolt::arcs::when_string {A 1 B 0 CI 1}]
} {{} !B A {(A * !B * CI)}}

test arcs-3.2 {a side value other than 0 or 1 fails} -body {
    ::ervolt::arcs::when_string {A 1 B x}
} -returnCodes error -match glob -result {*side input 'B' has value 'x'*}

# Arc enumeration

test arcs-4.1 {INVx1 has one state with no side and no when} {
    ::ervolt::arcs::enumerate {A} {Y} {Y "!A"}
} {{output Y input A states {{side {} sense negative_unate when {}}} senses negative_unate}}

test arcs-4.2 {BUFx8 has one positive_unate state} {
    ::arcs_test::state_summary [lindex [::arcs_test::cell_arcs BUFx8] 0]
} {{{} positive_unate}}

test arcs-4.3 {NAND3xp33 has three arcs with the other inputs high} {
    lmap arc [::arcs_test::cell_arcs NAND3xp33] {
        list [dict get $arc input] [dict get $arc states] [dict get $arc senses]
    }
} {{A {{side {B 1 C 1} sense negative_unate when {(B * C)}}} negative_unate}\
 {B {{side {A 1 C 1} sense negative_unate when {(A * C)}}} negative_unate}\
 {C {{side {A 1 B 1} sense negative_unate when {(A * B)}}} negative_unate}}

test arcs-4.4 {AOI22xp5 has three negative_unate states per arc} {
    lmap arc [::arcs_test::cell_arcs AOI22xp5] {
        list [dict get $arc input] [llength [dict get $arc states]] [dict get $arc senses]
    }
} {{A1 3 negative_unate} {A2 3 negative_unate} {B1 3 negative_unate} {B2 3 negative_unate}}

test arcs-4.5 {AOI22xp5 A1 holds A2 high with B1 B2 not both high} {
    lmap state [dict get [::arcs_test::find_arc [::arcs_test::cell_arcs AOI22xp5] Y A1] states] {
        dict get $state side
    }
} {{A2 1 B1 1 B2 0} {A2 1 B1 0 B2 1} {A2 1 B1 0 B2 0}}

test arcs-4.6 {OAI21xp5 A1 has one state and B has three} {
    set arcs [::arcs_test::cell_arcs OAI21xp5]
    list [::arcs_test::state_summary [::arcs_test::find_arc $arcs Y A1]] \
        [::arcs_test::state_summary [::arcs_test::find_arc $arcs Y B]]
} {{{{(!A2 * B)} negative_unate}} {{{(A1 * A2)} negative_unate} {{(A1 * !A2)} negative_unate} {{(!A1 * A2)} negative_unate}}}

test arcs-4.7 {XNOR2xp5 arcs each hold two states of opposite sense} {
    lmap arc [::arcs_test::cell_arcs XNOR2xp5] {
        list [dict get $arc input] [::arcs_test::state_summary $arc] [dict get $arc senses]
    }
} {{A {{B positive_unate} {!B negative_unate}} {positive_unate negative_unate}}\
 {B {{A positive_unate} {!A negative_unate}} {positive_unate negative_unate}}}

# Both CON states of each input hold the other two inputs unequal, and CON is
# NOT majority, so every CON arc is negative_unate. SN is XNOR of all three
# inputs, so it follows the active input when the other two differ and inverts
# it when they are equal.
test arcs-4.8 {FAx1 CON arcs are negative_unate with the other inputs unequal} {
    lmap arc [::arcs_test::cell_arcs FAx1] {
        if {[dict get $arc output] ne "CON"} continue
        list [dict get $arc input] [::arcs_test::state_summary $arc] [dict get $arc senses]
    }
} {{A {{{(B * !CI)} negative_unate} {{(!B * CI)} negative_unate}} negative_unate}\
 {B {{{(A * !CI)} negative_unate} {{(!A * CI)} negative_unate}} negative_unate}\
 {CI {{{(A * !B)} negative_unate} {{(!A * B)} negative_unate}} negative_unate}}

test arcs-4.9 {FAx1 SN arcs have four states of mixed sense} {
    lmap arc [::arcs_test::cell_arcs FAx1] {
        if {[dict get $arc output] ne "SN"} continue
        list [dict get $arc input] [::arcs_test::state_summary $arc] [dict get $arc senses]
    }
} {{A {{{(B * CI)} negative_unate} {{(B * !CI)} positive_unate} {{(!B * CI)} positive_unate} {{(!B * !CI)} negative_unate}} {negative_unate positive_unate}}\
 {B {{{(A * CI)} negative_unate} {{(A * !CI)} positive_unate} {{(!A * CI)} positive_unate} {{(!A * !CI)} negative_unate}} {negative_unate positive_unate}}\
 {CI {{{(A * B)} negative_unate} {{(A * !B)} positive_unate} {{(!A * B)} positive_unate} {{(!A * !B)} negative_unate}} {negative_unate positive_unate}}}

test arcs-4.10 {no FAx1 arc has an output as its related pin} {
    lsort -unique [lmap arc [::arcs_test::cell_arcs FAx1] {dict get $arc input}]
} {A B CI}

test arcs-4.11 {an input the function does not use gives no arc} {
    lmap arc [::ervolt::arcs::enumerate {A B C} {Y} {Y "!A + !C"}] {dict get $arc input}
} {A C}

test arcs-4.12 {an unused side input still spans both values} {
    ::arcs_test::state_summary [lindex [::ervolt::arcs::enumerate {A B} {Y} {Y "A"}] 0]
} {{B positive_unate} {!B positive_unate}}

test arcs-4.13 {a function that reads an output fails} -body {
    ::ervolt::arcs::enumerate {A B CI} {CON SN} {CON "(!A * !B) + (!A * !CI) + (!B * !CI)" SN "(A * B * CI) + CON * (A + B + CI)"}
} -returnCodes error -match glob -result {*output 'SN' reads output pin 'CON'*}

test arcs-4.14 {a function that reads an unknown pin fails} -body {
    ::ervolt::arcs::enumerate {A B} {Y} {Y "A * D"}
} -returnCodes error -match glob -result {*reads pin 'D', which is not an input*}

test arcs-4.15 {an output without a function fails} -body {
    ::ervolt::arcs::enumerate {A B} {Y Z} {Y "A * B"}
} -returnCodes error -match glob -result {*output pin 'Z' has no function*}

test arcs-4.16 {a function for a pin that is not an output fails} -body {
    ::ervolt::arcs::enumerate {A B} {Y} {Y "A * B" Z "A"}
} -returnCodes error -match glob -result {*function given for 'Z'*}

test arcs-4.17 {a pin listed twice fails} -body {
    ::ervolt::arcs::enumerate {A A} {Y} {Y "A"}
} -returnCodes error -match glob -result {*name a pin twice*}

test arcs-4.18 {a garbled function fails when arcs are enumerated} -body {
    ::ervolt::arcs::enumerate {A B} {Y} {Y "(A * B"}
} -returnCodes error -match glob -result {*"(A \* B"*}

test arcs-4.19 {when arcs and senses match the shipped R Liberty} -body {
    set differences {}
    foreach name [dict keys $::arcs_test::cells] {
        set groups [dict get [::arcs_test::shipped_cell $name] groups]

        # compare the pairs, leaving out the shipped FAx1 arcs related to CON
        set inputs [::arcs_test::cell $name inputs]
        set shippedPairs [lsort -unique [lmap group $groups {
            if {[dict get $group related_pin] ni $inputs} continue
            list [dict get $group pin] [dict get $group related_pin]
        }]]
        set ourPairs [lsort [lmap arc [::arcs_test::cell_arcs $name] {
            list [dict get $arc output] [dict get $arc input]
        }]]
        if {$shippedPairs ne $ourPairs} {
            lappend differences $name pairs $ourPairs shipped $shippedPairs
        }

        foreach arc [::arcs_test::cell_arcs $name] {
            set output [dict get $arc output]
            set input [dict get $arc input]
            set shipped {}
            set shippedDefault {}
            foreach group $groups {
                if {[dict get $group pin] ne $output || [dict get $group related_pin] ne $input} continue
                if {[dict get $group when] eq ""} {
                    lappend shippedDefault [dict get $group sense]
                } else {
                    lappend shipped [list [dict get $group when] [dict get $group sense]]
                }
            }

            # the shipped library writes when arcs only where there are several states
            set ours [::arcs_test::state_summary $arc]
            if {[llength $ours] == 1} {
                set ours {}
            }
            if {[lsort $ours] ne [lsort $shipped]} {
                lappend differences $name $input $output ours $ours shipped $shipped
            }
            if {[llength [dict get $arc senses]] == 1 && $shippedDefault ne [dict get $arc senses]} {
                lappend differences $name $input $output default $shippedDefault
            }
        }
    }
    set differences
} -result {}

# Default arcs

namespace eval ::arcs_test {
    variable index1 {5.0 10.0}
    variable index2 {0.72 1.44 2.88}

    proc table {values} {
        variable index1
        variable index2
        return [dict create index_1 $index1 index_2 $index2 values $values]
    }

    proc tables {cellRise riseTransition cellFall fallTransition} {
        return [dict create cell_rise [table $cellRise] cell_fall [table $cellFall] \
            rise_transition [table $riseTransition] fall_transition [table $fallTransition]]
    }

    # Give every entry of a state its own value so the source can be read back.
    proc marked {base} {
        return [tables \
            [list [list $base $base $base] [list $base $base $base]] \
            [list [list [expr {$base + 1}] [expr {$base + 1}] [expr {$base + 1}]] [list [expr {$base + 1}] [expr {$base + 1}] [expr {$base + 1}]]] \
            [list [list $base $base $base] [list $base $base $base]] \
            [list [list [expr {$base + 2}] [expr {$base + 2}] [expr {$base + 2}]] [list [expr {$base + 2}] [expr {$base + 2}] [expr {$base + 2}]]]]
    }

    # the slow state's transitions are the larger at some entries only, and not
    # always where its delay is, so the default takes each table's own slowest
    variable slow {
        cell_rise       {{10.0 20.0 30.0} {40.0 50.0 -7.0}}
        rise_transition {{1.0 9.5 3.0} {4.0 5.0 16.0}}
        cell_fall       {{12.0 11.0 30.0} {8.0 60.0 9.0}}
        fall_transition {{1.5 2.5 13.5} {14.5 5.5 6.5}}
    }
    variable fast {
        cell_rise       {{15.0 18.0 30.0} {35.0 55.0 -10.2}}
        rise_transition {{7.0 8.0 9.0} {10.0 11.0 12.0}}
        cell_fall       {{11.0 13.0 29.0} {8.0 61.0 10.0}}
        fall_transition {{7.5 8.5 9.5} {10.5 11.5 12.5}}
    }

    proc pair {first second} {
        return [dict create \
            0 [tables {*}[lmap name {cell_rise rise_transition cell_fall fall_transition} {dict get $first $name}]] \
            1 [tables {*}[lmap name {cell_rise rise_transition cell_fall fall_transition} {dict get $second $name}]]]
    }

    proc summary {default} {
        set result [list sense [dict get $default sense]]
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            lappend result $name [dict get $default tables $name values] [dict get $default from $name]
        }
        return $result
    }
}

test arcs-5.1 {one sense gives one default arc, each table the larger entry, in one order} {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set defaults [::ervolt::arcs::default_arcs $arc [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]]
    list [llength $defaults] [::arcs_test::summary [lindex $defaults 0]]
} {1 {sense negative_unate\
 cell_rise {{15.0 20.0 30.0} {40.0 55.0 -7.0}} {{1 0 0} {0 1 0}}\
 rise_transition {{7.0 9.5 9.0} {10.0 11.0 16.0}} {{1 0 1} {1 1 0}}\
 cell_fall {{12.0 13.0 30.0} {8.0 61.0 10.0}} {{0 1 0} {0 1 1}}\
 fall_transition {{7.5 8.5 13.5} {14.5 11.5 12.5}} {{1 1 0} {0 1 1}}}}

test arcs-5.2 {one sense gives one default arc, each table the larger entry, in the other order} {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set defaults [::ervolt::arcs::default_arcs $arc [::arcs_test::pair $::arcs_test::fast $::arcs_test::slow]]
    list [llength $defaults] [::arcs_test::summary [lindex $defaults 0]]
} {1 {sense negative_unate\
 cell_rise {{15.0 20.0 30.0} {40.0 55.0 -7.0}} {{0 1 0} {1 0 1}}\
 rise_transition {{7.0 9.5 9.0} {10.0 11.0 16.0}} {{0 1 0} {0 0 1}}\
 cell_fall {{12.0 13.0 30.0} {8.0 61.0 10.0}} {{1 0 1} {0 0 0}}\
 fall_transition {{7.5 8.5 13.5} {14.5 11.5 12.5}} {{0 0 1} {1 0 0}}}}

test arcs-5.3 {default tables keep the grid of the states} {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set default [lindex [::ervolt::arcs::default_arcs $arc [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]] 0]
    lmap name {cell_rise cell_fall rise_transition fall_transition} {
        list $name [dict get $default tables $name index_1] [dict get $default tables $name index_2]
    }
} {{cell_rise {5.0 10.0} {0.72 1.44 2.88}} {cell_fall {5.0 10.0} {0.72 1.44 2.88}} {rise_transition {5.0 10.0} {0.72 1.44 2.88}} {fall_transition {5.0 10.0} {0.72 1.44 2.88}}}

test arcs-5.4 {a tie keeps the lower state index} {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs OAI21xp5] Y B]
    set equal [::arcs_test::marked 30]
    set tablesByState [dict create 0 [::arcs_test::marked 20] 1 $equal 2 $equal]
    set default [lindex [::ervolt::arcs::default_arcs $arc $tablesByState] 0]
    list [dict get $default from cell_rise] [dict get $default from fall_transition]
} {{{1 1 1} {1 1 1}} {{1 1 1} {1 1 1}}}

test arcs-5.5 {XNOR2xp5 gives one default arc per sense} {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs XNOR2xp5] Y A]
    set tablesByState [dict create 0 [::arcs_test::marked 10] 1 [::arcs_test::marked 50]]
    lmap default [::ervolt::arcs::default_arcs $arc $tablesByState] {
        list [dict get $default sense] [dict get $default tables cell_rise values] \
            [dict get $default tables rise_transition values] [dict get $default from cell_rise]
    }
} {{positive_unate {{10 10 10} {10 10 10}} {{11 11 11} {11 11 11}} {{0 0 0} {0 0 0}}}\
 {negative_unate {{50 50 50} {50 50 50}} {{51 51 51} {51 51 51}} {{1 1 1} {1 1 1}}}}

test arcs-5.6 {FAx1 SN takes each sense from its own states only} {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] SN A]
    set tablesByState [dict create 0 [::arcs_test::marked 10] 1 [::arcs_test::marked 40] \
        2 [::arcs_test::marked 30] 3 [::arcs_test::marked 20]]
    lmap default [::ervolt::arcs::default_arcs $arc $tablesByState] {
        list [dict get $default sense] [lindex [dict get $default tables cell_fall values] 0 0] \
            [lindex [dict get $default tables fall_transition values] 0 0] \
            [lindex [dict get $default from cell_fall] 0 0]
    }
} {{negative_unate 20 22 3} {positive_unate 40 42 1}}

test arcs-5.7 {a single-input cell gives its own tables} {
    set arc [lindex [::ervolt::arcs::enumerate {A} {Y} {Y "!A"}] 0]
    set default [lindex [::ervolt::arcs::default_arcs $arc [dict create 0 [::arcs_test::marked 7]]] 0]
    list [dict get $default sense] [dict get $default tables fall_transition values]
} {negative_unate {{9 9 9} {9 9 9}}}

test arcs-5.8 {states with different index_1 fail} -body {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set tablesByState [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]
    dict set tablesByState 1 cell_fall index_1 {5.0 20.0}
    ::ervolt::arcs::default_arcs $arc $tablesByState
} -returnCodes error -match glob -result {*index_1 of the cell_fall table of state 1 of arc A -> CON*differs*}

test arcs-5.9 {states with different index_2 fail} -body {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set tablesByState [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]
    dict set tablesByState 0 rise_transition index_2 {0.72 1.44 5.76}
    ::ervolt::arcs::default_arcs $arc $tablesByState
} -returnCodes error -match glob -result {*index_2 of the rise_transition table of state 0*differs*}

test arcs-5.10 {a missing table in one state fails} -body {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set tablesByState [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]
    dict unset tablesByState 1 fall_transition
    ::ervolt::arcs::default_arcs $arc $tablesByState
} -returnCodes error -match glob -result {*state 1 (when "(!B \* CI)") of arc A -> CON has no fall_transition table*}

test arcs-5.11 {a missing state fails} -body {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set tablesByState [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]
    dict unset tablesByState 0
    ::ervolt::arcs::default_arcs $arc $tablesByState
} -returnCodes error -match glob -result {*no tables for state 0*}

test arcs-5.12 {tables for a state the arc does not have fail} -body {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set tablesByState [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]
    dict set tablesByState 2 [dict get $tablesByState 0]
    ::ervolt::arcs::default_arcs $arc $tablesByState
} -returnCodes error -match glob -result {*tables given for state '2'*states 0 to 1*}

test arcs-5.13 {a table whose rows do not fit its index fails} -body {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set tablesByState [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]
    dict set tablesByState 1 cell_rise values {{1.0 2.0 3.0} {4.0 5.0}}
    ::ervolt::arcs::default_arcs $arc $tablesByState
} -returnCodes error -match glob -result {*cell_rise table of state 1*row of 2 values, index_2 has 3*}

test arcs-5.14 {a table value that is not a number fails} -body {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set tablesByState [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]
    dict set tablesByState 0 cell_fall values {{1.0 2.0 3.0} {4.0 nan? 6.0}}
    ::ervolt::arcs::default_arcs $arc $tablesByState
} -returnCodes error -match glob -result {*cell_fall table of state 0*holds 'nan?', not a number*}

test arcs-5.15 {an unexpected table fails} -body {
    set arc [::arcs_test::find_arc [::arcs_test::cell_arcs FAx1] CON A]
    set tablesByState [::arcs_test::pair $::arcs_test::slow $::arcs_test::fast]
    dict set tablesByState 0 rise_power [dict get $tablesByState 0 cell_rise]
    ::ervolt::arcs::default_arcs $arc $tablesByState
} -returnCodes error -match glob -result {*unexpected table 'rise_power' in state 0*}

namespace delete ::arcs_test
cleanupTests

# Findings tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::findings_test {
    variable folder [makeDirectory findings_cases]
    variable header "cell,arc,timing_type,table,index,own_ps,kit_ps"
    variable grid {index_1 {5 10 20 40 80 160 320} index_2 {0.36 0.72 1.44 2.88 5.76 11.52 23.04}}

    proc write_csv {name lines} {
        variable folder
        set path [file join $folder $name.csv]
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
        return $path
    }

    # Ervolt's values of a 7 by 7 table: 100 ps and up, so 5 % is past 2 ps,
    # and steep enough that no error below 20 % bends a row or column.
    proc own_at {row column} {
        return [expr {100.0 * 1.5 ** $row * 1.3 ** $column}]
    }

    # A table from signed errors in percent: a default for every entry and
    # {row column percent} overrides.
    proc table {default overrides {own_of ::findings_test::own_at}} {
        set values [dict create]
        for {set row 0} {$row < 7} {incr row} {
            for {set column 0} {$column < 7} {incr column} {
                set own [$own_of $row $column]
                dict set values "$row $column" [list $own [expr {$own * (1.0 + $default / 100.0)}]]
            }
        }
        foreach override $overrides {
            lassign $override row column percent
            set own [$own_of $row $column]
            dict set values "$row $column" [list $own [expr {$own * (1.0 + $percent / 100.0)}]]
        }
        return [dict create values $values rows 7 columns 7]
    }

    proc kind {table {siblings {}}} {
        variable grid
        return [lindex [::ervolt::findings::cause $table $siblings $grid] 0]
    }

    # one row of every slew, growing toward the last
    proc slew_rows {last} {
        set overrides {}
        foreach column {0 1 2 3 4 5 6} {
            lappend overrides [list 6 $column $last] [list 5 $column 8.0]
        }
        return $overrides
    }

    # A default arc of the other sense with the same shipped values, off them by
    # percent, and by 30 % at two entries, so that it has findings of its own.
    proc other_sense {table arc percent} {
        set values [dict map {position pair} [dict get $table values] {
            lassign $pair own kit
            set share [expr {$position in {{0 0} {0 1}} ? 30.0 : $percent}]
            list [expr {$kit / (1.0 + $share / 100.0)}] $kit
        }]
        return [list $arc [dict create values $values rows 7 columns 7 arc $arc]]
    }

    proc transpose {overrides} {
        return [lmap override $overrides {lassign $override row column percent; list $column $row $percent}]
    }
}

# reading signoff's comparison
test findings-1.1 {a missing comparison file fails} -body {
    ::ervolt::findings::read_reference [file join $::findings_test::folder none.csv]
} -returnCodes error -match glob -result {*no kit comparison at*run signoff first}

test findings-1.2 {an empty comparison file fails on its first line} -body {
    ::ervolt::findings::read_reference [::findings_test::write_csv empty {}]
} -returnCodes error -match glob -result {*the first line is '', expected 'cell,arc,*}

test findings-1.3 {a header alone holds no entries} -body {
    ::ervolt::findings::read_reference [::findings_test::write_csv header [list $::findings_test::header]]
} -returnCodes error -match glob -result {*holds no entries}

test findings-1.4 {a line with a missing field fails and names its line} -body {
    ::ervolt::findings::read_reference [::findings_test::write_csv short [list $::findings_test::header \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,10.0,10.2" \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 1,10.0"]]
} -returnCodes error -match glob -result {*short.csv line 3: 6 fields, expected 7*}

test findings-1.5 {a value that is not a number fails} -body {
    ::ervolt::findings::read_reference [::findings_test::write_csv garbled [list $::findings_test::header \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,10.0,nan"]]
} -returnCodes error -match glob -result {*line 2: 'nan' is not a finite number}

test findings-1.6 {a cell of another kit fails} -body {
    ::ervolt::findings::read_reference [::findings_test::write_csv nokit [list $::findings_test::header \
        "INVx1_nokit,A-Y,combinational,cell_rise,0 0,10.0,10.0"]]
} -returnCodes error -match glob -result {*INVx1_nokit ends in no flavour suffix*}

test findings-1.7 {a garbled arc or index fails} -body {
    set results {}
    foreach {arc index} {{A Y} {0 0} A-Y {0}} {
        catch {::ervolt::findings::parse_line \
            "INVx1_ASAP7_75t_R,$arc,combinational,cell_rise,$index,10.0,10.0" here} message
        lappend results [regexp {^ervolt: here: (arc 'A Y' is not|index '0' is not)} $message]
    }
    set results
} -result {1 1}

test findings-1.8 {a line is read into its fields} -body {
    set entry [::ervolt::findings::parse_line \
        "AOI22xp5_ASAP7_75t_SL,A1-Y@(A2&B2&!B1),combinational,cell_fall,3 5,6.15,6.01" here]
    dict with entry {list $cell $flavour $related $output $when $table $row $column $own $kit}
} -result {AOI22xp5 SL A1 Y (A2&B2&!B1) cell_fall 3 5 6.15 6.01}

test findings-1.9 {a repeated entry that no sense names fails} -body {
    set entries [::ervolt::findings::read_reference [::findings_test::write_csv twice [list $::findings_test::header \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,10.0,10.0" \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,11.0,10.0"]]]
    ::ervolt::findings::tables $entries
} -returnCodes error -match glob -result {*entry 0 0 of INVx1_ASAP7_75t_R A-Y cell_rise appears twice}

test findings-1.10 {a table with a gap fails} -body {
    set entries [::ervolt::findings::read_reference [::findings_test::write_csv gap [list $::findings_test::header \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,10.0,10.0" \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,1 1,11.0,10.0"]]]
    ::ervolt::findings::tables $entries
} -returnCodes error -match glob -result {*has 2 entries, not a full 2 by 2 table}

# the two default arcs of a non-unate pair
test findings-1.11 {repeated default arcs are named by the own library's senses} -body {
    set entries [::ervolt::findings::read_reference [::findings_test::write_csv senses [list $::findings_test::header \
        "XNOR2xp5_ASAP7_75t_R,A-Y,combinational,cell_fall,0 0,14.5,14.6" \
        "XNOR2xp5_ASAP7_75t_R,A-Y,combinational,cell_fall,0 1,16.25,16.5" \
        "XNOR2xp5_ASAP7_75t_R,A-Y,combinational,cell_fall,0 0,7.25,6.9" \
        "XNOR2xp5_ASAP7_75t_R,A-Y,combinational,cell_fall,0 1,9,8.5"]]]
    set named [::ervolt::findings::name_senses $entries \
        [list [file join $::tcltest::testsDirectory cases findings_xnor.lib]]]
    lmap entry $named {dict get $entry arc}
} -result {A-Y~pos A-Y~pos A-Y~neg A-Y~neg}

test findings-1.12 {a repeated arc whose values match no own arc fails} -body {
    set entries [::ervolt::findings::read_reference [::findings_test::write_csv swapped [list $::findings_test::header \
        "XNOR2xp5_ASAP7_75t_R,A-Y,combinational,cell_fall,0 0,7.25,6.9" \
        "XNOR2xp5_ASAP7_75t_R,A-Y,combinational,cell_fall,0 0,14.5,14.6"]]]
    ::ervolt::findings::name_senses $entries [list [file join $::tcltest::testsDirectory cases findings_xnor.lib]]
} -returnCodes error -match glob -result {*instance 1 reads 7.25 ps, the own library's positive_unate arc 14.5 ps}

# the finding bound
test findings-2.1 {just past 5 % is a finding, 5 % is not, in both directions} -body {
    lmap kit {105.0 105.01 95.0 94.99} {::ervolt::findings::is_finding 100.0 $kit}
} -result {0 1 0 1}

test findings-2.2 {just past 2 ps is a finding where 5 % is less} -body {
    lmap kit {22.0 22.01 18.0 17.99} {::ervolt::findings::is_finding 20.0 $kit}
} -result {0 1 0 1}

test findings-2.3 {the error is shipped less Ervolt, in percent of Ervolt's value} -body {
    list [::ervolt::findings::error_of 200.0 210.0] [::ervolt::findings::error_of -4.0 2.0]
} -result {{10.0 5.0} {6.0 150.0}}

# scaled table
test findings-3.1 {a ratio within 2 % of its median is a scaled table} -body {
    ::findings_test::kind [::findings_test::table 10.0 {{3 3 12.15}}]
} -result scaled

test findings-3.2 {a ratio just past 2 % of its median is no scaled table} -body {
    ::findings_test::kind [::findings_test::table 10.0 {{3 3 12.25}}]
} -result offset

# error along one axis
test findings-3.3 {error growing to the largest slew is a slew cause} -body {
    ::findings_test::kind [::findings_test::table 0.0 [concat [::findings_test::slew_rows 20.0] {{0 3 4.9}}]]
} -result slew

test findings-3.4 {the smallest slew just past the quiet bound is no slew cause} -body {
    ::findings_test::kind [::findings_test::table 0.0 [concat [::findings_test::slew_rows 20.0] {{0 3 5.1}}]]
} -result none

test findings-3.5 {the largest error a slew short of the last is no slew cause} -body {
    list [::findings_test::kind [::findings_test::table 0.0 [concat [::findings_test::slew_rows 20.0] {{5 2 19.9}}]]] \
        [::findings_test::kind [::findings_test::table 0.0 [concat [::findings_test::slew_rows 20.0] {{5 2 20.1}}]]]
} -result {slew none}

test findings-3.6 {a finding of the first half of the slews must stay near the table's median} -body {
    set base [concat [::findings_test::slew_rows 20.0]]
    list [::findings_test::kind [::findings_test::table -3.0 [concat $base {{2 3 -7.9}}]]] \
        [::findings_test::kind [::findings_test::table -3.0 [concat $base {{2 3 -8.1}}]]]
} -result {slew none}

test findings-3.7 {error growing to the largest load is a load cause} -body {
    list [::findings_test::kind [::findings_test::table 0.0 [::findings_test::transpose \
            [concat [::findings_test::slew_rows 20.0] {{0 3 4.9}}]]]] \
        [::findings_test::kind [::findings_test::table 0.0 [::findings_test::transpose \
            [concat [::findings_test::slew_rows 20.0] {{0 3 5.1}}]]]]
} -result {load none}

test findings-3.8 {error at the corner of both axes is a slew and load cause} -body {
    ::findings_test::kind [::findings_test::table 0.0 {{6 6 20.0} {6 5 6.0} {5 6 6.0}}]
} -result slew_and_load

# opposite signs
test findings-3.9 {every finding of opposite signs} -body {
    proc ::findings_test::small {row column} {
        expr {$row == 6 && $column < 2 ? -1.0 : 100.0 + $row + $column}
    }
    set table [::findings_test::table 0.0 {} ::findings_test::small]
    dict set table values "6 0" {-1.0 1.01}
    dict set table values "6 1" {-1.0 1.5}
    set opposite [::findings_test::kind $table]
    dict set table values "6 1" {-2.01 0.0}
    list $opposite [::findings_test::kind $table]
} -result {opposite_signs slew}

# a bending shipped row
test findings-3.10 {a shipped row that dips where Ervolt's rises is a bend} -body {
    set table [::findings_test::table 0.0 {}]
    dict set table values "0 0" {100.0 100.0}
    dict set table values "0 1" {110.0 110.0}
    dict set table values "0 2" {120.0 120.0}
    dict set table values "0 3" {130.0 119.99}
    set dipped [::findings_test::kind $table]
    dict set table values "0 3" {130.0 120.0}
    list $dipped [::findings_test::kind $table]
} -result {bend none}

test findings-3.11 {a bend that Ervolt's row shares, or a finding off the bent row, is no bend} -body {
    set table [::findings_test::table 0.0 {}]
    dict set table values "0 1" {110.0 110.0}
    dict set table values "0 2" {120.0 120.0}
    dict set table values "0 3" {119.0 110.0}
    set shared [::findings_test::kind $table]
    dict set table values "0 3" {130.0 119.99}
    dict set table values "4 4" [list [::findings_test::own_at 4 4] [expr {[::findings_test::own_at 4 4] * 1.2}]]
    list $shared [::findings_test::kind $table]
} -result {none none}

# one shipped table for every side state
test findings-3.12 {a table that fits another side state names that state} -body {
    set state [::findings_test::table 0.0 {}]
    set shifted [dict create values [dict map {position pair} [dict get $state values] {
        lassign $pair own kit
        list [expr {$own * 1.2}] $kit
    }] rows 7 columns 7]
    set siblings [list [list "A-Y@B" $state]]
    set fits [::findings_test::kind $shifted $siblings]

    # a sibling with one finding of its own does not fit
    dict set state values "3 3" [list 300.0 [::findings_test::own_at 3 3]]
    list $fits [::findings_test::kind $shifted [list [list "A-Y@B" $state]]]
} -result {side_state scaled}

# offset crossing the bound
test findings-3.13 {findings within 2.5 % of the median error are an offset} -body {
    list [::findings_test::kind [::findings_test::table -3.0 {{3 3 -5.4} {6 0 -5.2}}]] \
        [::findings_test::kind [::findings_test::table -3.0 {{3 3 -5.6} {6 0 -5.2}}]] \
        [::findings_test::kind [::findings_test::table -2.4 {{3 3 -5.2} {6 0 -5.2}}]]
} -result {offset none none}

# diagonal ridge
test findings-3.14 {findings on three neighbouring diagonals are a ridge, on four are not} -body {
    list [::findings_test::kind [::findings_test::table 0.0 {{2 0 8.0} {4 3 8.0} {5 2 8.0} {3 1 8.0}}]] \
        [::findings_test::kind [::findings_test::table 0.0 {{2 0 8.0} {4 3 8.0} {5 1 8.0}}]] \
        [::findings_test::kind [::findings_test::table 0.0 {{3 1 8.0}}]]
} -result {diagonal none none}

test findings-3.15 {a table with no finding has no cause} -body {
    ::findings_test::kind [::findings_test::table 1.0 {}]
} -returnCodes error -match glob -result {*a cause was asked for a table with no finding}

test findings-3.17 {a non_unate table that fits the other sense within 5 % at the median} -body {
    set table [::findings_test::table 20.0 {}]
    dict set table arc A-Y~neg
    list [::findings_test::kind $table [list [::findings_test::other_sense $table A-Y~pos 4.99]]] \
        [::findings_test::kind $table [list [::findings_test::other_sense $table A-Y~pos 5.01]]] \
        [::findings_test::kind $table [list [::findings_test::other_sense $table A-Y@B 1.0]]]
} -result {other_sense scaled scaled}

test findings-3.18 {the other sense names no cause where this table is within 5 % at the median} -body {
    set results {}
    foreach median {4.99 5.01} {
        set table [::findings_test::table $median {{3 3 30.0} {5 1 30.0}}]
        dict set table arc A-Y~pos
        lappend results [::findings_test::kind $table [list [::findings_test::other_sense $table A-Y~neg 1.0]]]
    }
    set results
} -result {none other_sense}

test findings-3.19 {a side state fits where the shipped values agree within the bound} -body {
    set state [::findings_test::table 0.0 {}]
    set shifted [dict create values [dict map {position pair} [dict get $state values] {
        lassign $pair own kit
        list [expr {$own * 1.2}] $kit
    }] rows 7 columns 7]
    set results {}
    foreach share {1.0499 1.0501} {
        set kit [expr {[::findings_test::own_at 3 3] * $share}]
        dict set state values "3 3" [list $kit $kit]
        lappend results [::findings_test::kind $shifted [list [list "A-Y@B" $state]]]
    }
    set results
} -result {side_state scaled}

test findings-3.16 {the worst finding of a table, in either order} -body {
    set table [::findings_test::table 0.0 {{1 1 -9.0} {2 2 8.0}}]
    list [::ervolt::findings::worst_position $table {{1 1} {2 2}}] \
        [::ervolt::findings::worst_position $table {{2 2} {1 1}}]
} -result {{1 1} {1 1}}

# per-flavour median
test findings-4.1 {a median just past 25 % fails, in either flavour order} -body {
    set results {}
    foreach errors [list {R {25.0 -25.0 1.0} L {25.01 -25.01 1.0}} {L {25.01 -25.01 1.0} R {25.0 -25.0 1.0}}] {
        catch {::ervolt::findings::judge_medians $errors} message
        lappend results $message
    }
    lappend results [::ervolt::findings::judge_medians {R {25.0 -25.0 1.0} L {-25.0 1.0 30.0}}]
} -result {{ervolt: median error against the shipped tables above the specification's 25 %: flavour L 25.01 %} {ervolt: median error against the shipped tables above the specification's 25 %: flavour L 25.01 %} {}}

# largest findings
test findings-5.1 {the largest findings by ps, in either input order} -body {
    set small [dict create name small picoseconds 3.0]
    set large [dict create name large picoseconds -5.0]
    set middle [dict create name middle picoseconds 4.0]
    list [lmap finding [::ervolt::findings::largest [list $small $large $middle] 2] {dict get $finding name}] \
        [lmap finding [::ervolt::findings::largest [list $middle $large $small] 2] {dict get $finding name}]
} -result {{large middle} {large middle}}

# histogram bins
test findings-6.1 {each error falls in its bin, low edge included} -body {
    ::ervolt::findings::histogram {-50.01 -50 -0.01 0 1.99 2 50 49.99}
} -result {1 1 0 0 0 1 2 1 0 0 1 1}

test findings-6.2 {the histogram is drawn as a PNG by gnuplot} -body {
    set path [file join $::findings_test::folder histogram.png]
    ::ervolt::findings::plot R {-3.0 -1.0 0.5 2.5 40.0} 2.5 $path
    set channel [open $path rb]
    set magic [read $channel 4]
    close $channel
    string equal $magic "\x89PNG"
} -result 1

test findings-6.3 {without gnuplot the histogram fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::findings_test::folder empty]
    array unset ::auto_execs gnuplot
    catch {::ervolt::findings::plot R {1.0} 1.0 [file join $::findings_test::folder none.png]} message
    set ::env(PATH) $saved
    array unset ::auto_execs gnuplot
    set message
} -match glob -result {*gnuplot is not installed*}

# findings and their index values
test findings-7.1 {a finding carries the slew of its row and the load of its column} -body {
    set entries {}
    for {set row 0} {$row < 2} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set kit [expr {$row == 1 && $column == 2 ? 120.0 : 100.0}]
            lappend entries [::ervolt::findings::parse_line \
                "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,$row $column,100.0,$kit" here]
        }
    }
    set grids {INVx1_ASAP7_75t_R {Y {A {index_1 {5 10} index_2 {0.5 1 2}}}}}
    set analysis [::ervolt::findings::analyse $entries $grids]
    dict with analysis {}
    set finding [lindex $findings 0]
    list [llength $findings] [dict get $finding row] [dict get $finding column] \
        [dict get $finding slew] [dict get $finding load] [dict get $finding picoseconds]
} -result {1 1 2 10 2 20.0}

test findings-7.2 {a comparison that does not fit the kit's grid fails} -body {
    set entries [list [::ervolt::findings::parse_line \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,100.0,150.0" here]]
    ::ervolt::findings::analyse $entries {INVx1_ASAP7_75t_R {Y {A {index_1 {5 10} index_2 {0.5 1}}}}}
} -returnCodes error -match glob -result {*holds 1 by 1 entries, the kit's table 2 by 2}

# entries at index values that the kit lacks
test findings-7.3 {with one slew and one load added, every other entry pairs with the kit's by value, and the added ones are apart} -body {
    # own index 5 7.5 10 20 by 1 2 3 4; the kit's 5 10 20 by 1 2 4. Each own
    # value is 1000 * slew + load, so a pairing by position would show.
    set own_slews {5 7.5 10 20}
    set own_loads {1 2 3 4}
    set entries {}
    foreach slew $own_slews row {0 1 2 3} {
        foreach load $own_loads column {0 1 2 3} {
            set value [expr {1000 * $slew + $load}]
            lappend entries [::ervolt::findings::parse_line \
                "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,$row $column,$value,$value" here]
        }
    }
    lassign [::ervolt::findings::kit_positions $entries \
        [list INVx1_ASAP7_75t_R [list Y [list A [list index_1 $own_slews index_2 $own_loads]]]] \
        {INVx1_ASAP7_75t_R {Y {A {index_1 {5 10 20} index_2 {1 2 4}}}}}] compared added
    set kit_slews {5 10 20}
    set kit_loads {1 2 4}
    set wrong [lmap entry $compared {
        set expected [expr {1000 * [lindex $kit_slews [dict get $entry row]] + [lindex $kit_loads [dict get $entry column]]}]
        expr {[dict get $entry own] == $expected ? [continue] : $entry}
    }]
    list [llength $compared] [llength $added] $wrong \
        [lmap own [lsort -real -unique [lmap entry $added {dict get $entry own}]] {format %g $own}]
} -result {9 7 {} {5003 7501 7502 7503 7504 10003 20003}}

test findings-7.4 {an entry outside the own library's index fails} -body {
    ::ervolt::findings::kit_positions [list [::ervolt::findings::parse_line \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,2 0,1.0,1.0" here]] \
        {INVx1_ASAP7_75t_R {Y {A {index_1 {5 10} index_2 {1 2}}}}} \
        {INVx1_ASAP7_75t_R {Y {A {index_1 {5 10} index_2 {1 2}}}}}
} -returnCodes error -result {ervolt: INVx1_ASAP7_75t_R A-Y cell_rise entry 2 0 lies outside the own library's 2 by 2 index}

test findings-7.5 {an arc that the own library lacks fails} -body {
    ::ervolt::findings::kit_positions [list [::ervolt::findings::parse_line \
        "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,1.0,1.0" here]] {} \
        {INVx1_ASAP7_75t_R {Y {A {index_1 {5 10} index_2 {1 2}}}}}
} -returnCodes error -result {ervolt: INVx1_ASAP7_75t_R A-Y cell_rise entry 0 0: the own library has no A to Y arc in INVx1_ASAP7_75t_R}

# one finding worked by hand from the two Liberty files: NAND2xp5 R, A to Y,
# cell_rise at 320 ps and 23.04 fF reads 248.231 ps in Ervolt's sample library
# and 263.09 ps in the kit's, so +14.859 ps, +5.986 % of 248.231, past 12.41 ps
test findings-8.1 {a finding agrees with a hand calculation from both Liberty tables} -body {
    set own_cell [::ervolt::liberty::cell [file join $::ervolt::root lib ervolt_R_tt0p70.lib] NAND2xp5_ASAP7_75t_R]
    set kit_cell [::ervolt::liberty::cell [::ervolt::kit::liberty_file NAND2xp5 R] NAND2xp5_ASAP7_75t_R]
    foreach name {own kit} cell [list $own_cell $kit_cell] {
        foreach arc [dict get $cell pins Y timing] {
            if {[dict get $arc related_pin] eq "A" && [dict get $arc when] eq ""} {
                set $name [dict get $arc tables cell_rise values]
            }
        }
    }

    # compare the whole table, as signoff writes it
    set entries {}
    foreach own_row $own kit_row $kit row {0 1 2 3 4 5 6} {
        foreach own_value $own_row kit_value $kit_row column {0 1 2 3 4 5 6} {
            lappend entries [::ervolt::findings::parse_line \
                "NAND2xp5_ASAP7_75t_R,A-Y,combinational,cell_rise,$row $column,$own_value,$kit_value" here]
        }
    }
    set analysis [::ervolt::findings::analyse $entries \
        [dict create NAND2xp5_ASAP7_75t_R [::ervolt::liberty::cell_grid $kit_cell]]]
    set finding [lindex [::ervolt::findings::largest [dict get $analysis findings] 1] 0]
    dict with finding {
        list $row $column $own $kit $slew $load [format %.3f $picoseconds] [format %.3f $percent]
    }
} -result {6 6 248.231 263.09 320 23.04 14.859 5.986}

cleanupTests

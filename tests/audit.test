# Shipped table audit tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::audit_test {
    variable cases [file join $::ervolt::root tests cases]
    variable folder [makeDirectory audit_lists]

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    proc audit {name {own {}}} {
        return [::ervolt::audit::library [case $name] [lmap path $own {case $path}]]
    }

    # Shorten each finding to kind, cell, arc, table and the own outcome
    proc brief {result} {
        lmap finding [dict get $result findings] {
            set own [expr {[dict exists $finding own] ? [dict get $finding own] : "-"}]
            list [dict get $finding kind] [dict get $finding cell] \
                "[dict get $finding related]->[dict get $finding output]" [dict get $finding when] \
                [dict get $finding table] $own
        }
    }

    proc details {result kind} {
        lmap finding [dict get $result findings] {
            if {[dict get $finding kind] ne $kind} continue
            dict get $finding detail
        }
    }
}

# One of each finding

test audit-1.1 {one falling row, one wrong sense and one output-related arc are each found once} -body {
    ::audit_test::brief [::audit_test::audit audit_one_each.lib]
} -result {{load ONEx1 A->Y {} cell_rise -} {sense ONEx1 B->Z {} {} -} {output_related ONEx1 Y->Z {} {} -}}

test audit-1.2 {a falling row gives its slew, first falling step and the number of falling steps} -body {
    ::audit_test::details [::audit_test::audit audit_one_each.lib] load
} -result {{At input slew 40 ps the value falls from 4 to 3.5 ps as load grows from 1 to 2 fF, by 12.5 %; 1 of 2 steps fall.}}

test audit-1.3 {the wrong sense and the output-related arc say what is wrong} -body {
    set result [::audit_test::audit audit_one_each.lib]
    concat [::audit_test::details $result sense] [::audit_test::details $result output_related]
} -result {{timing_sense is negative_unate, but Z = (A * B) makes the arc positive_unate.} {related_pin Y is an output pin of the cell, so the arc starts at an output.}}

test audit-1.4 {rows, columns and arcs are counted, and the output-related arc is not sense checked} -body {
    set result [::audit_test::audit audit_one_each.lib]
    list [dict get $result checked] [dict get $result not_checked] [dict get $result cells]
} -result {{load 14 transition_slew 6 delay_slew 15 sense 3 output_related 4} {{sense not checked: related pin is an output pin} 1} {audit_one_each.lib 1}}

test audit-1.5 {the audited file leaves the Liberty cache} -body {
    ::audit_test::audit audit_one_each.lib
    dict exists $::ervolt::liberty::cache [file normalize [::audit_test::case audit_one_each.lib]]
} -result 0

test audit-2.1 {a clean NAND2 with a two-name pin group and flat steps has no finding} -body {
    set result [::audit_test::audit audit_clean.lib]
    list [llength [dict get $result findings]] [dict get $result checked] [dict get $result not_checked]
} -result {0 {load 12 transition_slew 6 delay_slew 12 sense 2 output_related 2} {}}

# Columns against input slew

test audit-3.1 {columns falling with slew are found, and each delay column is compared with Ervolt} -body {
    ::audit_test::brief [::audit_test::audit audit_slew.lib audit_own.lib]
} -result {{delay_slew SLEWx1 A->Y {} cell_rise falls} {delay_slew SLEWx1 A->Y {} cell_fall rises} {transition_slew SLEWx1 A->Y {} rise_transition -} {delay_slew SLEWx2 A->Y {} cell_rise not_characterised} {delay_slew SLEWx3 A->Y {} cell_rise grid_differs}}

test audit-3.2 {Ervolt's default arc is matched by slew value, not by row position} -body {
    ::audit_test::details [::audit_test::audit audit_slew.lib audit_own.lib] delay_slew
} -result {{At load 1 fF the value falls from 5 to 4.5 ps as input slew grows from 10 to 20 ps, by 10 %; 1 of 2 steps fall. Ervolt's table also falls there, from 5 to 4.8.} {At load 4 fF the value falls from 9 to 8.5 ps as input slew grows from 20 to 40 ps, by 5.56 %; 1 of 2 steps fall. Ervolt's table does not fall there: 9 to 10.} {At load 1 fF the value falls from 5 to 4.5 ps as input slew grows from 10 to 20 ps, by 10 %; 1 of 2 steps fall. Ervolt does not characterise the arc.} {At load 1 fF the value falls from 5 to 4.5 ps as input slew grows from 10 to 20 ps, by 10 %; 1 of 2 steps fall. Ervolt's grid lacks those index values (slew 10 and 20, load 1).}}

test audit-3.3 {with no own library every delay column is not characterised} -body {
    lmap finding [::audit_test::brief [::audit_test::audit audit_slew.lib]] {lindex $finding end}
} -result {not_characterised not_characterised - not_characterised not_characterised}

test audit-4.1 {a fall by the last digit is found and a flat step is not} -body {
    set result [::audit_test::audit audit_step.lib]
    list [::audit_test::brief $result] [::audit_test::details $result load]
} -result {{{load STEPx1 A->Y {} cell_rise -}} {{At input slew 10 ps the value falls from 1.0000 to 0.9999 ps as load grows from 1 to 2 fF, by 0.01 %; 1 of 2 steps fall.}}}

# Sense

test audit-4.3 {the largest fall of a series is reported, in either order} -body {
    lmap series {{5 4.5 6 4} {6 4 5 4.5}} {
        lassign [::ervolt::audit::falls {1 2 3 4} $series] steps from to before after drop
        list $steps $from $to $before $after [format %.3f $drop]
    }
} -result {{2 3 4 6 4 33.333} {2 1 2 6 4 33.333}}

test audit-4.4 {falls are counted by size, each bin with its low edge} -body {
    set findings [lmap drop {0.05 0.1 0.99 1.0} {dict create kind load drop $drop}]
    lindex [::ervolt::audit::summary_drops [dict create findings $findings]] 2
} -result {| Delay or transition falls as load grows | 1 | 2 | 1 |}

test audit-4.5 {the largest fall is listed first, in either order} -body {
    set small [dict create kind load cell SMALLx1 output Y related A when "" timing_type "" \
        table cell_rise detail small drop 0.5]
    set large [dict replace $small cell LARGEx1 detail large drop 2.0]
    lmap findings [list [list $small $large] [list $large $small]] {
        set lines [::ervolt::audit::summary_findings [dict create findings $findings] load 1]
        lindex [split [lindex $lines end] |] 1
    }
} -result {{ LARGEx1 } { LARGEx1 }}

test audit-4.6 {a visitor sees each file before its audit, while the file is cached} -body {
    set ::audit_test::visited {}
    proc ::audit_test::visit {path} {
        lappend ::audit_test::visited [list [file tail $path] \
            [dict exists $::ervolt::liberty::cache [file normalize $path]]]
        ::ervolt::liberty::read_file $path
    }
    ::ervolt::audit::run [list [::audit_test::case audit_slew.lib] [::audit_test::case audit_clean.lib]] \
        {} ::audit_test::visit
    list $::audit_test::visited [dict exists $::ervolt::liberty::cache \
        [file normalize [::audit_test::case audit_slew.lib]]]
} -output {ervolt: audited audit_slew.lib: 3 cells, 5 findings
ervolt: audited audit_clean.lib: 1 cells, 0 findings
} -result {{{audit_slew.lib 0} {audit_clean.lib 0}} 0}

test audit-5.1 {a when makes an XOR arc unate: right senses pass, wrong ones are found} -body {
    set result [::audit_test::audit audit_xor.lib]
    list [::audit_test::brief $result] [dict get $result checked sense] [dict get $result not_checked]
} -result {{{sense XORx1 A->Y !B {} -} {sense XORx1 B->Y A {} -}} 5 {}}

test audit-5.2 {the XOR findings give the declared and the derived sense} -body {
    ::audit_test::details [::audit_test::audit audit_xor.lib] sense
} -result {{timing_sense is negative_unate, but Y = (A * !B) + (!A * B) under when !B makes the arc positive_unate.} {timing_sense is non_unate, but Y = (A * !B) + (!A * B) under when A makes the arc negative_unate.}}

test audit-6.1 {a function that does not read the related pin is a sense finding} -body {
    set result [::audit_test::audit audit_sense.lib]
    list [lindex [::audit_test::brief $result] 0] [lindex [::audit_test::details $result sense] 0]
} -result {{sense NOEFFECTx1 B->Y {} {} -} {B has no effect on Y = A, yet timing_sense is positive_unate.}}

test audit-6.2 {a when of several terms allows the states of every term} -body {
    set result [::audit_test::audit audit_sense.lib]
    list [lrange [::audit_test::brief $result] 1 end] [lindex [::audit_test::details $result sense] 1]
} -result {{{sense SUMWHENx1 A->Y {(B * C) + (!B * C)} {} -}} {timing_sense is negative_unate, but Y = (A * !B) + (!A * B) under when (B * C) + (!B * C) makes the arc non_unate.}}

test audit-6.3 {a function the parser rejects and a when naming no pin are counted as not checked} -body {
    set result [::audit_test::audit audit_sense.lib]
    list [dict get $result not_checked] [dict get $result checked sense] [dict get $result checked output_related]
} -result {{{sense not checked: function bad Liberty function "(A + B": '(' at character 1 is not closed} 1 {sense not checked: when reads C, which is neither an input nor an output pin} 1} 5 7}

test audit-7.1 {sequential arcs, constraint tables and bundle timing are counted as not read} -body {
    set result [::audit_test::audit audit_seq.lib]
    set reasons [lsort -stride 2 [dict get $result not_checked]]
    list [llength [dict get $result findings]] [dict get $result checked] $reasons
} -result {0 {load 6 transition_slew 2 delay_slew 4 sense 0 output_related 5} {{sense not checked: function reads IQ, which is not an input pin} 1 {sense not checked: timing_type hold_rising} 1 {sense not checked: timing_type min_pulse_width} 1 {sense not checked: timing_type rising_edge} 1 {sense not checked: timing_type setup_rising} 1 {table not read: template constraint_template_2x2 (constrained_pin_transition by related_pin_transition)} 4 {table not read: template mpw_template_2 (constrained_pin_transition)} 1 {timing group directly in bundle QB not read} 1}}

# Garbled input

test audit-8.1 {a short values row fails naming the file, cell and pin} -body {
    ::audit_test::audit audit_short_row.lib
} -returnCodes error -match glob -result {ervolt: *audit_short_row.lib: cell SHORTx1 pin Y: cell_rise (delay_template_2x3) at line *: a values row has 2 entries, the index needs 3}

test audit-8.2 {an unknown template fails naming the file, cell and template} -body {
    ::audit_test::audit audit_unknown_template.lib
} -returnCodes error -match glob -result {ervolt: *audit_unknown_template.lib: cell NOTEMPLATEx1 pin Y: cell_rise (delay_template_3x3) at line *: template 'delay_template_3x3' is not defined in the library}

test audit-8.3 {a missing kit file fails naming it} -body {
    ::audit_test::audit audit_missing.lib
} -returnCodes error -match glob -result {ervolt: cannot read Liberty file *audit_missing.lib: *}

test audit-8.4 {a missing own library fails naming it} -body {
    ::audit_test::audit audit_slew.lib audit_missing_own.lib
} -returnCodes error -match glob -result {ervolt: cannot read Liberty file *audit_missing_own.lib: *}

test audit-8.5 {an audit of no file fails} -body {
    ::ervolt::audit::run {} {}
} -returnCodes error -result {ervolt: no shipped Liberty file to audit}

# Merged results and their output

test audit-9.1 {a run merges the files and reports each} -body {
    set result [::ervolt::audit::run [list [::audit_test::case audit_one_each.lib] \
        [::audit_test::case audit_seq.lib]] {}]
    list [llength [dict get $result findings]] [dict get $result checked load] \
        [dict get $result cells] [dict get $result not_checked {sense not checked: related pin is an output pin}]
} -output {ervolt: audited audit_one_each.lib: 1 cells, 3 findings
ervolt: audited audit_seq.lib: 2 cells, 0 findings
} -result {3 20 {audit_one_each.lib 1 audit_seq.lib 2} 1}

test audit-9.2 {the list has a header and one quoted line per finding} -body {
    set result [::ervolt::audit::run [list [::audit_test::case audit_slew.lib]] \
        [list [::audit_test::case audit_own.lib]]]
    set path [file join $::audit_test::folder audit.csv]
    ::ervolt::audit::write_list $result $path
    set lines [split [string trimright [::ervolt::util::read_file $path] \n] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1]
} -output {ervolt: audited audit_slew.lib: 3 cells, 5 findings
} -result {6 kind,library,cell,output,related,when,timing_type,table,own,drop,detail {delay_slew,audit_slew.lib,SLEWx1,Y,A,,combinational,cell_rise,falls,10.0,"At load 1 fF the value falls from 5 to 4.5 ps as input slew grows from 10 to 20 ps, by 10 %; 1 of 2 steps fall. Ervolt's table also falls there, from 5 to 4.8."}}

test audit-9.3 {the summary counts each kind, each library and each reason, and lists up to the limit} -body {
    set result [::ervolt::audit::run [list [::audit_test::case audit_slew.lib] \
        [::audit_test::case audit_one_each.lib] [::audit_test::case audit_seq.lib]] \
        [list [::audit_test::case audit_own.lib]]]
    set text [::ervolt::audit::summary $result 2]
    list [regexp -line {^\| Delay falls as input slew grows \| 31 columns \| 4 \|$} $text] \
        [regexp -line {^\| audit_slew.lib \| 3 \| 0 \| 1 \| 4 \| 0 \| 0 \|$} $text] \
        [regexp -line {^\| sense not checked: timing_type rising_edge \| 1 \|$} $text] \
        [regexp -line {^4 findings, 2 listed, the largest falls first; the full list is in the CSV file.$} $text] \
        [regexp -line {^\| SLEWx2 \| A -> Y \| cell_rise \| At load 1 fF} $text] \
        [regexp -line {^\| Ervolt's table does not fall there \| 1 \|$} $text] \
        [string match "### Counts*" $text]
} -output {ervolt: audited audit_slew.lib: 3 cells, 5 findings
ervolt: audited audit_one_each.lib: 1 cells, 3 findings
ervolt: audited audit_seq.lib: 2 cells, 0 findings
} -result {1 1 1 1 1 1 1}

# Real kit

test audit-10.1 {the shipped INVBUF R Liberty audits without error} -body {
    set path [::ervolt::kit::liberty_file INVx1 R]
    set result [::ervolt::audit::library $path {}]
    set skipped [expr {[dict size [dict get $result not_checked]] ? [dict get $result not_checked] : "nothing"}]
    puts "audit of [file tail $path]: checked [dict get $result checked];\
        not checked: $skipped; [llength [dict get $result findings]] findings"
    expr {[dict get $result checked load] > 0 && [dict get $result checked sense] > 0}
} -result 1

removeDirectory audit_lists
cleanupTests

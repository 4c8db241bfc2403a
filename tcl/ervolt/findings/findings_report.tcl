# Findings report

namespace eval ::ervolt::findings {
    # text histogram bins, in percent of Ervolt's value; each is [low, high)
    variable bin_edges {-50 -25 -10 -5 -2 0 2 5 10 25 50}

    # plotted bins: 1 % wide, outliers drawn in the end bins
    variable plot_limit 30

    variable cause_names {
        opposite_signs  "opposite signs"
        bend            "shipped line bends"
        other_sense     "non_unate table holds the other sense"
        side_state      "one table for every side state"
        scaled          "scaled table"
        slew            "grows with slew"
        load            "grows with load"
        slew_and_load   "grows with slew and load"
        offset          "table-wide offset"
        diagonal        "diagonal ridge"
        none            "no pattern"
    }
}

# Count signed errors into the text bins, lowest first.
proc ::ervolt::findings::histogram {percents} {
    variable bin_edges
    set counts [lrepeat [expr {[llength $bin_edges] + 1}] 0]
    foreach percent $percents {
        set bin 0
        foreach edge $bin_edges {
            if {$percent >= $edge} {
                incr bin
            }
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc ::ervolt::findings::bin_labels {} {
    variable bin_edges
    set labels [list "below [lindex $bin_edges 0] %"]
    foreach low [lrange $bin_edges 0 end-1] high [lrange $bin_edges 1 end] {
        lappend labels "$low to $high %"
    }
    lappend labels "[lindex $bin_edges end] % and above"
    return $labels
}

# Draw one flavour's histogram with gnuplot.
proc ::ervolt::findings::plot {flavour percents median path} {
    variable plot_limit
    if {[auto_execok gnuplot] eq ""} {
        error "ervolt: gnuplot is not installed, so the histogram $path cannot be drawn"
    }
    set counts [dict create]
    foreach percent $percents {
        set bin [expr {max(-$plot_limit, min($plot_limit, int(floor($percent))))}]
        dict incr counts $bin
    }
    set data [join [lmap bin [lsort -integer [dict keys $counts]] {
        format "%g %d" [expr {$bin + 0.5}] [dict get $counts $bin]}] \n]
    set script [join [list \
        "set terminal pngcairo size 800,480" \
        "set output '$path'" \
        "set title 'Flavour $flavour: shipped against Ervolt, [llength $percents] entries,\
            median absolute error [format %.2f $median] %'" \
        "set xlabel 'signed error, % of Ervolt (outliers in the end bins)'" \
        "set ylabel 'entries'" \
        "set xrange \[[expr {-$plot_limit - 1}]:[expr {$plot_limit + 2}]\]" \
        "set style fill solid 0.6" \
        "set boxwidth 1" \
        "plot '-' using 1:2 with boxes notitle" \
        $data "e"] \n]
    file mkdir [file dirname $path]
    # gnuplot warns on stderr about ranges it adjusts, so only its exit status counts
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "ervolt: gnuplot failed on $path: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "ervolt: gnuplot wrote no $path"
    }
}

# The findings with the largest error in ps. lsort is a merge sort, so equal errors keep their order.
proc ::ervolt::findings::largest {findings count} {
    set sorted [lsort -decreasing -command ::ervolt::findings::compare_size $findings]
    return [lrange $sorted 0 [expr {$count - 1}]]
}

proc ::ervolt::findings::compare_size {first second} {
    set one [expr {abs([dict get $first picoseconds])}]
    set other [expr {abs([dict get $second picoseconds])}]
    return [expr {$one > $other ? 1 : ($one < $other ? -1 : 0)}]
}

proc ::ervolt::findings::cause_name {kind} {
    variable cause_names
    return [dict get $cause_names $kind]
}

proc ::ervolt::findings::arc_text {arc} {
    lassign [split $arc @] pins when
    lassign [split $pins ~] pins sense
    set text [string map {- " to "} $pins]
    if {$sense ne ""} {
        append text " ([dict get {pos positive neg negative non non-unate} $sense])"
    }
    if {$when ne ""} {
        append text " when $when"
    }
    return $text
}

proc ::ervolt::findings::flavour_of {full} {
    return [lindex [::ervolt::kit::split_name $full findings] 1]
}

proc ::ervolt::findings::table_header {titles} {
    return [list "| [join $titles { | }] |" "|[string repeat ---| [llength $titles]]"]
}

proc ::ervolt::findings::histogram_section {errors flavours corner} {
    variable median_limit_pct
    set lines [list "## Error histograms" ""]
    lappend lines "The error is the shipped value less Ervolt's, in percent of Ervolt's value.\
        Each flavour's histogram is also drawn in 1 % bins, in \`histogram-$corner-FLAVOUR.png\`\
        beside the full list." ""
    lappend lines {*}[table_header [list "Signed error" {*}$flavours]]
    set columns [lmap flavour $flavours {histogram [dict get $errors $flavour]}]
    set bin 0
    foreach label [bin_labels] {
        lappend lines "| $label | [join [lmap counts $columns {lindex $counts $bin}] { | }] |"
        incr bin
    }
    set medians [lmap flavour $flavours {median_absolute [dict get $errors $flavour]}]
    lappend lines "| Entries | [join [lmap flavour $flavours {llength [dict get $errors $flavour]}] { | }] |"
    lappend lines "| Median absolute error | [join [lmap median $medians {format {%.2f %%} $median}] { | }] |"
    lappend lines "| Median at most [format %g $median_limit_pct] % | [join [lmap median $medians {
        expr {$median > $median_limit_pct ? "missed" : "met"}}] { | }] |"
    return $lines
}

# Count findings and tables by a key of each: cause and flavour, or cell.
proc ::ervolt::findings::tally {analysis key_of} {
    set counts [dict create]
    foreach finding [dict get $analysis findings] {
        dict incr counts [{*}$key_of [dict get $finding full] [dict get $finding cause]],findings
    }
    dict for {key cause} [dict get $analysis causes] {
        dict incr counts [{*}$key_of [lindex $key 0] [lindex $cause 0]],tables
    }
    return $counts
}

proc ::ervolt::findings::count_text {counts key} {
    if {![dict exists $counts $key,findings]} {
        return 0
    }
    return "[dict get $counts $key,findings] ([dict get $counts $key,tables])"
}

proc ::ervolt::findings::cause_key {full kind} {
    return "$kind [flavour_of $full]"
}

proc ::ervolt::findings::cell_key {full kind} {
    return $full
}

proc ::ervolt::findings::cause_section {analysis flavours} {
    variable cause_names
    set counts [tally $analysis ::ervolt::findings::cause_key]
    set lines [list "" "## Findings per flavour and cause" ""]
    lappend lines "A finding is an entry whose shipped value is off Ervolt's by more than 5 % of\
        Ervolt's value or 2 ps, whichever is larger. Each table that holds findings gets one cause,\
        the first rule below that fits. A count is of findings, with the tables that hold them in\
        parentheses." ""
    lappend lines {*}[table_header [list Cause Rule {*}$flavours]]
    dict for {kind name} $cause_names {
        lappend lines "| $name | [rule_text $kind] | [join [lmap flavour $flavours {
            count_text $counts "$kind $flavour"}] { | }] |"
    }
    return $lines
}

proc ::ervolt::findings::rule_text {kind} {
    variable scaled_spread_pct
    variable axis_quiet_pct
    variable offset_pct
    variable bound_share
    return [dict get [dict create \
        opposite_signs "every finding has the two values of opposite signs (delays near zero)" \
        bend "every finding lies on a shipped row or column that rises and falls where Ervolt's is monotonic" \
        side_state "the shipped values agree within the bound with those compared with another side state of Ervolt's, which has no finding" \
        other_sense "the shipped values agree within the bound with those compared with Ervolt's default arc of the other sense, which fits them within [format %g [expr {100 * $bound_share}]] % at the median where this one does not" \
        scaled "shipped over Ervolt within [format %g $scaled_spread_pct] % of its median at every entry of 2 ps or more" \
        slew "less the table's median error, the largest error is at the largest slew, and the smallest slew and the findings of the first half of the slews are within [format %g $axis_quiet_pct] %" \
        load "the same along the load axis" \
        slew_and_load "both of the above" \
        offset "the table's median error is [format %g $offset_pct] % or more, and every finding is within [format %g $offset_pct] % of it" \
        diagonal "two or more findings, all on at most three neighbouring diagonals of the grid" \
        none "none of the above"] $kind]
}

proc ::ervolt::findings::cell_section {analysis entries} {
    set counts [tally $analysis ::ervolt::findings::cell_key]
    set sizes [dict create]
    foreach entry $entries {
        dict incr sizes [dict get $entry full]
    }
    set lines [list "" "## Findings per cell" ""]
    lappend lines {*}[table_header {Cell Flavour Entries "Findings (tables)"}]
    foreach full [lsort -dictionary [dict keys $sizes]] {
        lassign [::ervolt::kit::split_name $full findings] cell flavour
        lappend lines "| $cell | $flavour | [dict get $sizes $full] | [count_text $counts $full] |"
    }
    return $lines
}

proc ::ervolt::findings::largest_section {analysis count} {
    set lines [list "" "## The $count largest findings" ""]
    lappend lines "Sorted by the error in ps. Slew is in ps, load in fF, values in ps." ""
    lappend lines {*}[table_header {Cell Flavour Arc Table Index Slew Load Ervolt Shipped \
        "Error (ps)" "Error" Cause}]
    foreach finding [largest [dict get $analysis findings] $count] {
        lappend lines [finding_row $finding]
    }
    return $lines
}

proc ::ervolt::findings::finding_row {finding} {
    dict with finding {
        lassign [::ervolt::kit::split_name $full findings] cell flavour
        return [format "| %s | %s | %s | %s | %d %d | %g | %g | %.2f | %.2f | %+.2f | %+.1f %% | %s |" \
            $cell $flavour [arc_text $arc] $table $row $column $slew $load $own $kit \
            $picoseconds $percent [cause_name $cause]]
    }
}

# Write every finding with its cause, one a line.
proc ::ervolt::findings::write_list {analysis path} {
    set lines [list "cell,arc,table,row,column,slew_ps,load_ff,ervolt_ps,shipped_ps,error_ps,error_pct,cause,cause_text"]
    set causes [dict get $analysis causes]
    foreach finding [dict get $analysis findings] {
        dict with finding {
            set text [lindex [dict get $causes [list $full $arc $table]] 1]
            lappend lines [format "%s,%s,%s,%d,%d,%g,%g,%g,%g,%.4f,%.3f,%s,\"%s\"" $full $arc $table \
                $row $column $slew $load $own $kit $picoseconds $percent $cause [string map {\" '} $text]]
        }
    }
    ::ervolt::util::write_file $path [join $lines \n]\n
}

proc ::ervolt::findings::report_text {options entries analysis errors audit} {
    foreach name {corner set reference output audit_scope} {
        set $name [dict get $options $name]
    }
    set date [clock format [file mtime $reference] -format %Y-%m-%d -gmt 1]
    set commit [::ervolt::report::commit]
    set commit [expr {$commit eq "" ? "at an unknown commit" : "at commit $commit"}]
    set flavours [lmap flavour [::ervolt::kit::flavour_names] {
        expr {[dict exists $errors $flavour] ? $flavour : [continue]}}]

    set lines [list "# Findings against the shipped tables at $corner" ""]
    lappend lines "Written by \`bin/ervolt findings\` $commit on [clock format [clock seconds] \
        -format %Y-%m-%d -gmt 1], from \`[project_path $reference]\` of $date, the entry-by-entry comparison that\
        signoff made of the $set set's tables with the kit's. It holds [llength $entries] entries in\
        [dict get $analysis tables] tables, paired with the kit's by slew and load value.\
        [dict get $analysis added] more entries lie at index values that the grid study added and the\
        kit's tables lack; they have no shipped counterpart and are not compared. The full list of findings is in \`findings-$corner.csv\`\
        and the audit's in \`audit-tt.csv\`, under \`[project_path $output]\`." ""
    lappend lines {*}[histogram_section $errors $flavours $corner]
    lappend lines {*}[cause_section $analysis $flavours]
    lappend lines {*}[cell_section $analysis $entries]
    lappend lines {*}[largest_section $analysis 20]
    lappend lines "" "## Shipped-table audit" ""
    lappend lines "The audit reads the kit's TT Liberty alone, [expr {$audit_scope eq "kit"
        ? "every file of the R, L and SL flavours"
        : "the files that hold the $set set's cells"}]." ""
    lappend lines [::ervolt::audit::summary $audit 5]
    lappend lines "" {*}[::ervolt::flavour_order::section [dict get $analysis strengths] \
        [dict get $analysis order] [dict get $analysis order_cells]]
    return [join $lines \n]\n
}

# A path inside the project, written from the project's root.
proc ::ervolt::findings::project_path {path} {
    set path [file normalize $path]
    set root [file normalize $::ervolt::root]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Parse the command's keyword arguments over their defaults.
proc ::ervolt::findings::options {arguments} {
    set options [dict create set sample corner tt0p70 reference "" audit set \
        output [::ervolt::util::build_dir reports] report ""]
    if {[llength $arguments] % 2} {
        error "ervolt: findings takes keyword arguments in pairs, got '$arguments'"
    }
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $options $name]} {
            error "ervolt: findings has no option '$key' (options: [join [lmap name [dict keys $options] {string cat - $name}] {, }])"
        }
        dict set options $name $value
    }
    set corner [dict get $options corner]
    ::ervolt::kit::corner $corner
    if {[dict get $options audit] ni {set kit}} {
        error "ervolt: -audit is 'set' or 'kit', not '[dict get $options audit]'"
    }
    ::ervolt::kit::set_members [dict get $options set]
    if {[dict get $options reference] eq ""} {
        dict set options reference [::ervolt::util::build_dir signoff ervolt models reference.$corner.csv]
    }
    if {[dict get $options report] eq ""} {
        dict set options report [file join [dict get $options output] findings-$corner.md]
    }
    dict set options audit_scope [dict get $options audit]
    return $options
}

# Kit files to audit: every TT file of the flavours, or those of the set's cells.
proc ::ervolt::findings::audit_files {scope set} {
    set files {}
    foreach flavour [::ervolt::kit::flavour_names] {
        if {$scope eq "kit"} {
            lappend files {*}[::ervolt::kit::liberty_files $flavour]
        } else {
            foreach cell [::ervolt::kit::set_cells $set $flavour] {
                lappend files [::ervolt::kit::liberty_file $cell $flavour]
            }
        }
    }
    return [lsort -unique $files]
}

proc ::ervolt::findings::own_libraries {set corner} {
    set paths {}
    foreach flavour [::ervolt::kit::flavour_names] {
        set path [::ervolt::util::build_dir lib $set $corner ervolt_${flavour}_$corner.lib]
        if {![file exists $path]} {
            error "ervolt: no library $path; build the $set set first"
        }
        lappend paths $path
    }
    return $paths
}

# Read the grids of the compared cells that a kit file holds, as the audit reaches it.
proc ::ervolt::findings::read_grids {wanted path} {
    variable grids_read
    set path [file normalize $path]
    if {[dict exists $wanted $path]} {
        dict set grids_read $path [file_grids $path [dict get $wanted $path]]
    }
}

proc ::ervolt::findings::command {args} {
    set options [options $args]
    foreach name {corner set reference output report audit_scope} {
        set $name [dict get $options $name]
    }

    ::ervolt::util::progress "reading $reference"
    set entries [name_senses [read_reference $reference] [own_libraries $set $corner]]

    # audit the shipped Liberty, reading the compared cells' grids from each file on the way
    variable grids_read [dict create]
    set wanted [kit_files [lmap entry $entries {dict get $entry full}]]
    set audit [::ervolt::audit::run [audit_files $audit_scope $set] [own_libraries $set $corner] \
        [list ::ervolt::findings::read_grids $wanted]]
    set others [concat {*}[dict values [dict remove $wanted {*}[dict keys $grids_read]]]]
    set grids [dict merge [concat {*}[dict values $grids_read]] [kit_grids $others]]

    # pair the entries with the kit's by index value; added points are not compared
    lassign [kit_positions $entries [own_grids [own_libraries $set $corner] \
        [lsort -unique [lmap entry $entries {dict get $entry full}]]] $grids] entries added
    ::ervolt::util::progress "[llength $added] entries lie at index values that the kit's tables\
        lack, and are not compared"

    set analysis [analyse $entries $grids]
    dict set analysis added [llength $added]
    set errors [flavour_errors $entries]
    ::ervolt::util::progress "[llength [dict get $analysis findings]] findings in\
        [dict size [dict get $analysis causes]] of [dict get $analysis tables] tables"

    # order the flavours of each entry against the fitted drive strengths
    set cells [::ervolt::flavour_order::common_cells $set]
    set strengths [::ervolt::flavour_order::strengths [::ervolt::kit::flavour_names] \
        [::ervolt::kit::corner $corner process]]
    dict set analysis order [::ervolt::flavour_order::compare $entries $grids $strengths $cells]
    dict set analysis strengths $strengths
    dict set analysis order_cells $cells
    ::ervolt::util::progress "[llength [dict get $analysis order findings]] flavour-order findings in\
        [dict get $analysis order compared] pairs of entries"

    # draw the histograms
    set flavours [lmap flavour [::ervolt::kit::flavour_names] {
        expr {[dict exists $errors $flavour] ? $flavour : [continue]}}]
    foreach flavour $flavours {
        set percents [dict get $errors $flavour]
        set path [file join $output histogram-$corner-$flavour.png]
        plot $flavour $percents [median_absolute $percents] $path
        ::ervolt::util::progress "drew $path"
    }

    write_list $analysis [file join $output findings-$corner.csv]
    ::ervolt::flavour_order::write_list [dict get $analysis order] [file join $output flavour-order-$corner.csv]
    ::ervolt::audit::write_list $audit [file join $output audit-tt.csv]
    ::ervolt::util::write_file $report [report_text $options $entries $analysis $errors $audit]
    ::ervolt::util::progress "wrote $report"

    # judge the acceptance after every file is written
    foreach flavour $flavours {
        set percents [dict get $errors $flavour]
        ::ervolt::util::progress [format "flavour %s: median absolute error %.2f %% of %d entries" \
            $flavour [median_absolute $percents] [llength $percents]]
    }
    judge_medians $errors
}


# LEF cell area

namespace eval ::ervolt::lef {}

# Return the area in um2 of a macro's SIZE line
proc ::ervolt::lef::cell_area {lefPath cellFullName} {
    if {[catch {open $lefPath r} channel]} {
        error "ervolt: cannot read LEF file $lefPath: $channel"
    }
    set text [read $channel]
    close $channel

    set inside 0
    set found 0
    set sizes {}
    set number 0
    foreach line [split $text \n] {
        incr number

        # drop comments
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 $hash-1]
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }

        if {!$inside} {
            if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $cellFullName} {
                if {$found} {
                    error "ervolt: $lefPath line $number: macro $cellFullName is defined twice"
                }
                set inside 1
                set found 1
                set start $number
            }
            continue
        }

        if {[lindex $words 0] eq "END" && [lindex $words 1] eq $cellFullName} {
            set inside 0
            continue
        }
        if {[lindex $words 0] eq "MACRO"} {
            error "ervolt: $lefPath line $number: macro $cellFullName opened at line $start has no END before the next MACRO"
        }

        # check the SIZE statement
        if {[lindex $words 0] eq "SIZE"} {
            if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                    || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 3]]} {
                error "ervolt: $lefPath line $number: SIZE of $cellFullName is not 'SIZE width BY height ;': [string trim $line]"
            }
            lassign $words - width - height
            if {$width <= 0 || $height <= 0} {
                error "ervolt: $lefPath line $number: SIZE of $cellFullName is not positive ($width by $height)"
            }
            lappend sizes [list $width $height]
        }
    }

    if {!$found} {
        error "ervolt: macro $cellFullName is not in LEF file $lefPath"
    }
    if {$inside} {
        error "ervolt: $lefPath: macro $cellFullName opened at line $start has no END $cellFullName"
    }
    if {[llength $sizes] == 0} {
        error "ervolt: $lefPath: macro $cellFullName has no SIZE"
    }
    if {[llength $sizes] > 1} {
        error "ervolt: $lefPath: macro $cellFullName has [llength $sizes] SIZE lines"
    }
    lassign [lindex $sizes 0] width height
    return [expr {round($width * $height * 1e6) / 1e6}]
}

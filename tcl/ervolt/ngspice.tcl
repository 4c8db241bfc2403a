# ngspice runner

namespace eval ::ervolt::ngspice {
    # a hang becomes a failure after this long; no result depends on it
    variable watchdog_seconds 600
}

# Run one batch session in its own folder and return its log. With
# separate set, the notes that ngspice writes to stderr go to ngspice.err,
# because they can land in the middle of a line of the log.
proc ::ervolt::ngspice::run {folder deckText label {separate 0}} {
    variable watchdog_seconds
    file mkdir $folder
    ::ervolt::util::write_file [file join $folder .spiceinit] \
        "set num_threads=1\nosdi [::ervolt::kit::osdi_file]\n"
    ::ervolt::util::write_file [file join $folder deck.sp] $deckText
    set log [file join $folder ngspice.log]

    # line-buffer ngspice, or a killed session loses the log that names its last point
    set command [list timeout -k 10 $watchdog_seconds stdbuf -oL ngspice -b deck.sp]
    set errors [file join $folder ngspice.err]
    set redirect [expr {$separate ? "2>ngspice.err" : "2>&1"}]
    set code [catch {
        exec -ignorestderr sh -c "cd \"\$1\" && shift && exec \"\$@\" >ngspice.log $redirect" \
            ervolt $folder {*}$command
    } message options]
    set text [expr {[file exists $log] ? [::ervolt::util::read_file $log] : ""}]
    if {$separate && [file exists $errors]} {
        check_errors [::ervolt::util::read_file $errors] $label $errors
    }

    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set exit [lindex [dict get $options -errorcode] 2]
        if {$status eq "CHILDSTATUS" && $exit in {124 137}} {
            set point [last_point $text]
            error "ervolt: $label: ngspice did not finish within $watchdog_seconds s\
                (watchdog), last point $point, see $log"
        }
        check_errors $text $label $log
        error "ervolt: $label: ngspice failed ($message), see $log"
    }
    check_errors $text $label $log
    return $text
}

proc ::ervolt::ngspice::last_point {text} {
    set point "before the first point"
    foreach {whole label} [regexp -all -inline -line {^ERVOLT-BEGIN (\S+)} $text] {
        set point $label
    }
    return $point
}

# Fail on any simulator error but a failed measure, which is judged per point.
proc ::ervolt::ngspice::check_errors {text label log} {
    set inside 0
    foreach line [split $text \n] {
        set lower [string tolower [string trim $line]]
        if {[string match ERVOLT-BEGIN* $line]} {
            set inside 1
        } elseif {[string match ERVOLT-END* $line]} {
            set inside 0
        } elseif {$inside && ([string match "error: measure *" $lower]
                || [regexp {^meas\s.*failed!$} $lower])} {
            continue
        } elseif {[regexp {^(error|fatal)} $lower]
                || [regexp {timestep too small|simulation interrupted|no convergence|aborted} $lower]} {
            error "ervolt: $label: ngspice reported '[string trim $line]', see $log"
        }
    }
}

# Read the measures of each point: label -> {name value}, plus failures.
proc ::ervolt::ngspice::points {text} {
    set result {}
    set label ""
    foreach line [split $text \n] {
        if {[regexp {^ERVOLT-BEGIN (\S+)$} $line -> opened]} {
            if {$label ne ""} {
                error "ervolt: garbled ngspice log: point $label has no end marker before $opened begins"
            }
            set label $opened
            dict set result $label {values {} problems {}}
            continue
        }
        if {[regexp {^ERVOLT-END (\S+)$} $line -> ended]} {
            if {$ended ne $label} {
                error "ervolt: garbled ngspice log: point $ended ends inside $label"
            }
            dict set result $label done 1
            set label ""
            continue
        }
        if {$label eq ""} {
            continue
        }
        set prefix ${label}_
        if {[regexp {^(\S+)\s+=\s+(\S+)(\s.*)?$} $line -> name value]} {
            if {![string match $prefix* $name]} {
                continue
            }
            if {![::ervolt::util::is_number $value]} {
                error "ervolt: garbled ngspice log: '$line' in point $label"
            }
            dict set result $label values [string range $name [string length $prefix] end] $value
        } elseif {[regexp -nocase {error|failed|out of interval} $line]} {
            set problems [dict get $result $label problems]
            lappend problems [string trim $line]
            dict set result $label problems $problems
        } elseif {[string match *$prefix* $line]} {
            error "ervolt: garbled ngspice log: '$line' in point $label"
        }
    }
    if {$label ne ""} {
        error "ervolt: garbled ngspice log: point $label has no end marker"
    }
    return $result
}

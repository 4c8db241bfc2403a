# Pending list rules

namespace eval ::ervolt::pending {
    # checks whose figures are accuracy gates, which never stand on the list;
    # kit-median is the per-flavour median of bin/ervolt findings
    variable accuracy_checks {arcs reference spec kit-median}

    # the locked files of corners that have libraries, and the sign-off
    # configurations that may give them one, in signoff/
    variable corner_limits {ervolt.limits.toml ervolt.process.limits.toml}
    variable configurations {ervolt.toml}
}

proc ::ervolt::pending::signoff_files {name} {
    return [lmap file [set ::ervolt::pending::$name] {file join $::ervolt::root signoff $file}]
}

# Read the pending list as {key reason} pairs, failing on a row with no reason.
proc ::ervolt::pending::rows {path} {
    set rows {}
    set number 0
    foreach line [split [::ervolt::util::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "ervolt: $path line $number: a row must hold a key and its reason"
        }
        if {[llength [split $key :]] < 2 || [regexp {::|:$|^:} $key]} {
            error "ervolt: $path line $number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Return the rows whose check is an accuracy gate, or a wildcard that could cover one.
proc ::ervolt::pending::accuracy_rows {path} {
    variable accuracy_checks
    set found {}
    foreach row [rows $path] {
        set check [lindex [split [lindex $row 0] :] 1]
        if {$check in $accuracy_checks || [string first * $check] >= 0} {
            lappend found $row
        }
    }
    return $found
}

# Full names of the cells left out of the libraries of a corner, each
# listed as NAME:liberty:CELL/CORNER/present with its measured error.
proc ::ervolt::pending::left_out {path corner} {
    set cells {}
    foreach row [rows $path] {
        if {[regexp {^[^:]+:liberty:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/present$} [lindex $row 0] \
                -> cell row_corner] && $row_corner eq $corner} {
            lappend cells $cell
        }
    }
    return $cells
}

# Arcs left out of the libraries of a corner because their grid study still
# missed after the last round, each listed as build:grid:CELL/CORNER/IN-OUT
# with its measured error: a dict of full cell name to {input output} pairs.
proc ::ervolt::pending::left_out_arcs {path corner} {
    set arcs {}
    foreach row [rows $path] {
        if {[regexp {^build:grid:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/([A-Za-z0-9]+)-([A-Za-z0-9]+)$} \
                [lindex $row 0] -> cell row_corner input output] && $row_corner eq $corner} {
            dict lappend arcs $cell [list $input $output]
        }
    }
    return $arcs
}

# Read the [[corner]] tables of a sign-off configuration as {name has_lib}
# pairs, failing on a table with no name.
proc ::ervolt::pending::corners {path} {
    set corners {}
    set inside 0
    set number 0
    foreach line [concat [split [::ervolt::util::read_file $path] \n] {[end]}] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                if {$name eq ""} {
                    error "ervolt: $path: the \[\[corner\]\] table before line $number has no name"
                }
                lappend corners [list $name $lib]
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set name ""
            set lib 0
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> found]} {
            set name $found
        } elseif {$inside && [regexp {^lib\s*=} $line]} {
            set lib 1
        }
    }
    return $corners
}

# The corners of the locked limits files that have no library in any of the
# configurations and no build:corners row. signoff stops failing such a
# corner once a no_corners bench is judged at it, so this check stands in.
proc ::ervolt::pending::unlisted_corners {limits configs path} {
    set with_lib {}
    foreach config $configs {
        foreach corner [corners $config] {
            if {[lindex $corner 1]} {
                lappend with_lib [lindex $corner 0]
            }
        }
    }
    set listed [lmap row [rows $path] {lindex $row 0}]
    set missing {}
    foreach file $limits {
        foreach corner [corners $file] {
            set name [lindex $corner 0]
            if {$name ni $with_lib && "build:corners:$name" ni $listed} {
                lappend missing $name
            }
        }
    }
    return $missing
}

# The libraries that the [[rebuilt]] tables of a sign-off configuration
# compare with their committed copies, each as SET/CORNER/FLAVOUR.
proc ::ervolt::pending::rebuilt {config} {
    set result {}
    set inside 0
    set number 0
    foreach line [split [::ervolt::util::read_file $config] \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[rebuilt\]\]"}]
        } elseif {$inside && [regexp {^built\s*=\s*"([^"]*)"} $line -> built]} {
            if {![regexp {^build/lib/(\w+)/(\w+)/ervolt_(\w+?)_(\w+)\.lib$} $built -> set corner flavour named]
                    || $named ne $corner} {
                error "ervolt: $config line $number: built library '$built' is not\
                    build/lib/SET/CORNER/ervolt_FLAVOUR_CORNER.lib"
            }
            lappend result $set/$corner/$flavour
        }
    }
    return $result
}

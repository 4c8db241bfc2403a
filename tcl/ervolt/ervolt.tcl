# Ervolt package loader

namespace eval ::ervolt {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach module {kit util netlist liberty lef arcs deck ngspice characterise writer assemble mapping report pending} {
    set path [file join $::ervolt::root tcl ervolt $module.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset module path

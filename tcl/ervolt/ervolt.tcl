# Ervolt package loader

namespace eval ::ervolt {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable modules {
        kit util netlist liberty lef arcs deck ngspice characterise jobs fragment runs writer assemble
        mapping report pending findings causes findings_report audit sweep sweep_study numerics surface
        bench
    }
}

foreach module $::ervolt::modules {
    source [file join $::ervolt::root tcl ervolt $module.tcl]
}
unset module

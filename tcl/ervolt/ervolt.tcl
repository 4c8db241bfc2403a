# Ervolt package loader

namespace eval ::ervolt {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable modules {
        kit util liberty lef ngspice numerics fusion pending report bench
        cells/netlist cells/arcs cells/deck cells/characterise cells/jobs cells/fragment cells/runs
        cells/writer cells/assemble cells/step_check cells/grids cells/grid_study
        findings/findings findings/causes findings/findings_report findings/audit findings/flavour_order
        devices/sweep devices/sweep_study devices/surface devices/fit devices/transfer devices/model devices/gates devices/device_report devices/transfer_study devices/cv_study devices/spice devices/playback
        supply/scaling supply/library
        paths/mapping paths/timing paths/extrapolation paths/stage paths/path_deck paths/correlation paths/path_report
    }
}

foreach module $::ervolt::modules {
    source [file join $::ervolt::root tcl ervolt $module.tcl]
}
unset module

# Writes tests/cases/supply/clean_cell.tcl: the timing tables of INVx1 R's A to
# Y arc at the three direct supplies, from the fragments of the sample set
# that make wrote, and the R fit's tau of each device at those supplies.
# Run from the project's root after make: sta -no_splash -no_init -exit tests/cases/supply/write_clean_cell.tcl
source [file join [file dirname [info script]] .. .. .. tcl ervolt ervolt.tcl]
set corners [::ervolt::scaling::direct_corners]
set groups [lmap pair $corners {
    ::ervolt::scaling::groups_of [::ervolt::scaling::cell_data INVx1 R [lindex $pair 0]]
}]
set model [::ervolt::device_model::read [::ervolt::device_model::path R]]
set taus {}
foreach polarity {nmos pmos} {
    foreach pair $corners {
        dict set taus $polarity [lindex $pair 1] [::ervolt::scaling::tau $model $polarity [lindex $pair 1]]
    }
}
set path [file join $::ervolt::root tests cases supply clean_cell.tcl]
::ervolt::util::write_file $path "# INVx1 R, A to Y, at [join [lmap pair $corners {lindex $pair 0}] {, }]:\
    written by tests/cases/supply/write_clean_cell.tcl\n# from Ervolt's own runs and the R device fit.\n[list corners $corners groups $groups taus $taus]\n"
puts "wrote $path"

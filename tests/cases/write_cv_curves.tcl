# Cross-validation curves case

# Copy the curves of the R fit in build/devices into the test case. Run it
# with sta -no_splash -no_init -exit tests/cases/write_cv_curves.tcl after
# make devices.
source [file join [file dirname [info script]] .. .. tcl ervolt ervolt.tcl]
set model [::ervolt::device_model::read [::ervolt::device_model::path R]]
set points [dict get $model devices nmos points]
set lines [list "# Ervolt test case: the cross-validation curves of an R fit on [::ervolt::util::thousands $points] training points a device," \
    "# written by tests/cases/write_cv_curves.tcl from build/devices/R/fit.tcl"]
foreach polarity {nmos pmos} {
    lappend lines "$polarity {[dict get $model devices $polarity curve]}"
}
set output [file join $::ervolt::root tests cases cv_curves_R_$points.tcl]
::ervolt::util::write_file $output [join $lines \n]\n
puts "wrote $output"

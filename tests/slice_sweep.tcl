# Sweep slice writer

# Writes the committed slice of the R nmos training sweep that the numerics
# tests fit: every second Vgs and Vds, with the drain current and the AC gm.
# Run from the project root after `make devices`:
#   sta -no_splash -no_init -exit tests/slice_sweep.tcl
source [file join [file dirname [info script]] .. tcl ervolt ervolt.tcl]

set source [::ervolt::util::build_dir devices tt R nmos.training.sweep]
set output [file join $::ervolt::root tests cases sweep_R_nmos_slice.sweep]
set sweep [::ervolt::sweep::read_sweep $source]

# keep every second bias of each axis, and four columns
set keep {vgs vds id gm_ac}
set indices [lmap name $keep {lsearch -exact [dict get $sweep columns] $name}]
set vgsKept [lmap {value skip} [::ervolt::sweep::axis training vgs] {set value}]
set vdsKept [lmap {value skip} [::ervolt::sweep::axis training vds] {set value}]
set rows {}
foreach row [dict get $sweep rows] {
    if {[lindex $row 0] in $vgsKept && [lindex $row 1] in $vdsKept} {
        lappend rows [join [lmap index $indices {lindex $row $index}]]
    }
}

set lines [list "# Ervolt device sweep slice: every second Vgs and Vds of build/devices/tt/R/nmos.training.sweep," \
    "# written by tests/slice_sweep.tcl"]
foreach name {flavour process polarity model length nfin temp grid} {
    lappend lines "$name [dict get $sweep $name]"
}
lappend lines "columns [join $keep]" "points [llength $rows]" data {*}$rows
::ervolt::util::write_file $output [join $lines \n]\n
puts "wrote $output ([llength $rows] points)"

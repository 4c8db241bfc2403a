# Path test case writer

# Run under sta from the project root after `make SET=full`:
#   sta -no_splash -no_init -exit tests/cases/paths/write_cases.tcl
source [file join [file dirname [info script]] .. .. .. tcl ervolt ervolt.tcl]
set folder [file join $::ervolt::root tests cases paths]

# assemble the R library of the hand-worked paths from the built fragments
set cells [lmap cell {INVx1 NAND3xp33 XNOR2xp5 AOI22xp5} {::ervolt::assemble::cell_data R tt0p70 $cell}]
set groups [lmap cell {INVx1 NAND3xp33 XNOR2xp5 AOI22xp5} {
    ::ervolt::util::read_file [::ervolt::util::build_dir cells tt0p70 R $cell.lib]}]
set library [file join $folder paths_R_tt0p70.lib]
::ervolt::util::write_file $library [::ervolt::assemble::text paths_R_tt0p70 $cells $groups 0.7 25 \
    "tests/cases/paths/write_cases.tcl" "from its own\n   ngspice runs on the kit's cell netlists and 7nm_TT.pm."]
puts "wrote $library"

# keep one report_dcalc of the XNOR2xp5 stage for the parser's tests
read_liberty $library
read_verilog [file join $folder xnor_path.v]
link_design xnor_path
read_sdc [file join $::ervolt::root designs add4.sdc]
sta::with_output_to_variable text {report_dcalc -from u2/A -to u2/Y -digits 6}
::ervolt::util::write_file [file join $folder report_dcalc_xnor.txt] \
    "# report_dcalc -from u2/A -to u2/Y -digits 6 of xnor_path.v, written by write_cases.tcl\n$text"
puts "wrote [file join $folder report_dcalc_xnor.txt]"

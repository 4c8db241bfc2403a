# Ervolt test runner

package require tcltest 2.5
namespace import ::tcltest::*

set testDirectory [file normalize [file dirname [info script]]]
source [file join $testDirectory .. tcl ervolt ervolt.tcl]

# run every suite in this interpreter, because sta takes no command-line arguments
configure -testdir $testDirectory -singleproc 1 -verbose {start pass skip error}
if {[info exists ::env(ERVOLT_TESTS)] && $::env(ERVOLT_TESTS) ne ""} {
    configure -file $::env(ERVOLT_TESTS)
}

set totals {passed 0 failed 0 skipped 0}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    # counts accumulate over the files, so the last call holds the totals
    dict set ::totals passed $numTests(Passed)
    dict set ::totals failed $numTests(Failed)
    dict set ::totals skipped $numTests(Skipped)
}
# a test file that stops with an error counts as one more failure
set file_errors [runAllTests]

set failed [dict get $totals failed]
if {$file_errors && $failed == 0} {
    set failed 1
}
if {$file_errors} {
    puts "a test file stopped with an error or had failures; see the lines 'Test file error' above"
}
puts "[dict get $totals passed] passed, $failed failed, [dict get $totals skipped] skipped"
exit [expr {$failed > 0}]

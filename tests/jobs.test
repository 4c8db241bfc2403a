# Cell set and job tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::jobs_test {
    variable cases [file join $::ervolt::root tests cases]

    proc set_case {name} {
        variable cases
        return [::ervolt::kit::set_members case [file join $cases sets $name.toml]]
    }
}

# Cell sets

test jobs-1.1 {the full set holds every cell of the cell table in every flavour} -body {
    lmap flavour [::ervolt::kit::flavour_names] {
        lsort [::ervolt::kit::set_cells full $flavour]
    }
} -result [lrepeat 3 [lsort [::ervolt::kit::cell_names]]]

test jobs-1.2 {the sample holds four cells in every flavour and BUFx8 in R} -body {
    lmap flavour {R L SL} {
        lsearch -all -inline -not -exact [::ervolt::kit::set_cells sample $flavour] {}
    }
} -result {{INVx1 NAND2xp5 NAND3xp33 XNOR2xp5 BUFx8} {INVx1 NAND2xp5 NAND3xp33 XNOR2xp5}\
    {INVx1 NAND2xp5 NAND3xp33 XNOR2xp5}}

test jobs-1.3 {a set file is read in order, comments aside} -body {
    ::jobs_test::set_case two_flavours
} -result {{NAND2xp5 R} {INVx1 R} {FAx1 SL}}

test jobs-1.4 {an unknown set fails and names the known ones} -body {
    ::ervolt::kit::set_cells nokit R
} -returnCodes error -match glob -result {ervolt: unknown cell set 'nokit'*(known: *full*sample*}

test jobs-1.5 {a cell outside the cell table fails} -body {
    ::jobs_test::set_case unknown_cell
} -returnCodes error -match glob -result {*cell DFFx1 of DFFx1_ASAP7_75t_R is not in the cell table*}

test jobs-1.6 {a cell in no flavour of the kit fails} -body {
    ::jobs_test::set_case no_flavour
} -returnCodes error -match glob -result {*INVx1_nokit ends in no flavour suffix of the kit}

test jobs-1.7 {a cell listed twice fails} -body {
    ::jobs_test::set_case twice
} -returnCodes error -match glob -result {*lists a cell twice}

test jobs-1.8 {an unquoted name fails} -body {
    ::jobs_test::set_case unquoted
} -returnCodes error -match glob -result {*'NAND2xp5_ASAP7_75t_R' in the cell list is not a quoted cell name}

test jobs-1.9 {an empty list fails} -body {
    ::jobs_test::set_case empty
} -returnCodes error -match glob -result {*lists no cells}

test jobs-1.10 {a file with no cell list fails} -body {
    ::jobs_test::set_case no_list
} -returnCodes error -match glob -result {*has no cells = \[...\] list under \[library\]}

test jobs-1.11 {an unknown flavour fails} -body {
    ::ervolt::kit::set_cells sample nokit
} -returnCodes error -match glob -result {*unknown flavour 'nokit'*}

# Cells left out

test jobs-2.1 {a cell row of the pending list leaves that cell out at its corner only} -body {
    set path [file join $::jobs_test::cases pending left_out]
    list [::ervolt::pending::left_out $path tt0p70] [::ervolt::pending::left_out $path tt0p65] \
        [::ervolt::pending::left_out $path tt0p60]
} -result {FAx1_ASAP7_75t_R AOI22xp5_ASAP7_75t_L {}}

test jobs-2.1b {an arc row of the pending list leaves that arc out at its corner only} -body {
    set path [file join $::jobs_test::cases pending left_out]
    list [::ervolt::pending::left_out_arcs $path tt0p60] [::ervolt::pending::left_out_arcs $path tt0p65] \
        [::ervolt::pending::left_out_arcs $path tt0p70]
} -result {{XNOR2xp5_ASAP7_75t_SL {{A Y} {B Y}}} {FAx1_ASAP7_75t_R {{CI SN}}} {}}

test jobs-2.1c {leaving an arc out keeps the cell's other arcs} -body {
    set data {cell X corner tt0p60 arcs {{input A output Y n 1} {input B output Y n 2} {input A output Z n 3}}}
    dict get [::ervolt::assemble::drop_arcs $data {{A Y}}] arcs
} -result {{input B output Y n 2} {input A output Z n 3}}

test jobs-2.1d {leaving out an arc that the cell lacks fails} -body {
    ::ervolt::assemble::drop_arcs {cell X corner tt0p60 arcs {{input A output Y}}} {{C Y}}
} -returnCodes error -result {ervolt: X has no arc C -> Y to leave out}

test jobs-2.2 {a garbled pending list fails} -body {
    ::ervolt::pending::left_out [file join $::jobs_test::cases pending no_reason] tt0p70
} -returnCodes error -match glob -result {*a row must hold a key and its reason}

# Make rules

test jobs-3.1 {a plan writes the leakage job, one job, centres job and step check per side state, the fragment after the jobs and the grid check after the centres} -body {
    ::ervolt::jobs::rules {short AOI tt {} flavour SL corner tt0p70
        arcs {{specs {A_Y.s0 {} A_Y.s1 {}}}}}
} -result [join {
    {# AOI SL tt0p70 jobs, written by bin/ervolt plan}
    {build/cells/tt0p70/SL/AOI/leakage.spec.tcl: build/cells/tt0p70/SL/AOI/plan.tcl ;}
    {build/cells/tt0p70/SL/AOI/leakage.tcl: build/cells/tt0p70/SL/AOI/leakage.spec.tcl build/netlists/SL/AOI.sp $(RUN_SOURCES)}
    "\t\$(ERVOLT) leakage AOI SL tt0p70"
    {build/cells/tt0p70/SL/AOI/A_Y.s0.spec.tcl: build/cells/tt0p70/SL/AOI/plan.tcl ;}
    {build/cells/tt0p70/SL/AOI/A_Y.s0.tcl: build/cells/tt0p70/SL/AOI/A_Y.s0.spec.tcl build/netlists/SL/AOI.sp $(RUN_SOURCES)}
    "\t\$(ERVOLT) state AOI SL tt0p70 A_Y s0"
    {build/cells/tt0p70/SL/AOI/A_Y.s0.centres.tcl: build/cells/tt0p70/SL/AOI/A_Y.s0.spec.tcl build/netlists/SL/AOI.sp $(RUN_SOURCES)}
    "\t\$(ERVOLT) centres AOI SL tt0p70 A_Y s0"
    {STEP_CHECKS += build/cells/tt0p70/SL/AOI/A_Y.s0.step.tcl}
    {build/cells/tt0p70/SL/AOI/A_Y.s0.step.tcl: build/cells/tt0p70/SL/AOI/A_Y.s0.spec.tcl build/cells/tt0p70/SL/AOI/leakage.tcl tcl/ervolt/cells/step_check.tcl}
    "\t\$(ERVOLT) step-check AOI SL tt0p70 A_Y s0"
    {build/cells/tt0p70/SL/AOI/A_Y.s1.spec.tcl: build/cells/tt0p70/SL/AOI/plan.tcl ;}
    {build/cells/tt0p70/SL/AOI/A_Y.s1.tcl: build/cells/tt0p70/SL/AOI/A_Y.s1.spec.tcl build/netlists/SL/AOI.sp $(RUN_SOURCES)}
    "\t\$(ERVOLT) state AOI SL tt0p70 A_Y s1"
    {build/cells/tt0p70/SL/AOI/A_Y.s1.centres.tcl: build/cells/tt0p70/SL/AOI/A_Y.s1.spec.tcl build/netlists/SL/AOI.sp $(RUN_SOURCES)}
    "\t\$(ERVOLT) centres AOI SL tt0p70 A_Y s1"
    {STEP_CHECKS += build/cells/tt0p70/SL/AOI/A_Y.s1.step.tcl}
    {build/cells/tt0p70/SL/AOI/A_Y.s1.step.tcl: build/cells/tt0p70/SL/AOI/A_Y.s1.spec.tcl build/cells/tt0p70/SL/AOI/leakage.tcl tcl/ervolt/cells/step_check.tcl}
    "\t\$(ERVOLT) step-check AOI SL tt0p70 A_Y s1"
    {build/cells/tt0p70/SL/AOI.lib: build/cells/tt0p70/SL/AOI/plan.tcl build/cells/tt0p70/SL/AOI/leakage.tcl build/cells/tt0p70/SL/AOI/A_Y.s0.tcl build/cells/tt0p70/SL/AOI/A_Y.s1.tcl tcl/ervolt/cells/fragment.tcl tcl/ervolt/cells/writer.tcl}
    "\t\$(ERVOLT) finish AOI SL tt0p70"
    {GRID_CHECKS_tt0p70 += build/grid-study/tt0p70/SL/AOI.tcl}
    {build/grid-study/tt0p70/SL/AOI.tcl: build/cells/tt0p70/SL/AOI/plan.tcl build/cells/tt0p70/SL/AOI/A_Y.s0.tcl build/cells/tt0p70/SL/AOI/A_Y.s1.tcl build/cells/tt0p70/SL/AOI/A_Y.s0.centres.tcl build/cells/tt0p70/SL/AOI/A_Y.s1.centres.tcl $(STUDY_REPORT) tcl/ervolt/cells/grid_study.tcl}
    "\t\$(ERVOLT) grid-check AOI SL tt0p70 $(STUDY_REPORT)"
    {}
} \n]

test jobs-3.1b {each job's spec file is rewritten only when its content changes} -body {
    set path [file join [temporaryDirectory] spec_once.tcl]
    file delete $path
    set first [::ervolt::util::write_if_changed $path "spec {a 1}\n"]
    file mtime $path 1000000000
    set same [::ervolt::util::write_if_changed $path "spec {a 1}\n"]
    set kept [file mtime $path]
    set changed [::ervolt::util::write_if_changed $path "spec {a 2}\n"]
    list $first $same $kept $changed [string trim [::ervolt::util::read_file $path]]
} -cleanup {
    file delete $path
} -result {1 0 1000000000 1 {spec {a 2}}}

test jobs-3.2 {a side state the plan does not hold fails} -body {
    ::ervolt::jobs::find_spec {cell AOI arcs {{specs {A_Y.s0 {}}}}} A_Y.s3
} -returnCodes error -result {ervolt: AOI has no side state A_Y.s3 (planned: A_Y.s0)}

test jobs-3.3 {a job result with a missing key fails} -body {
    set path [makeFile {key A_Y.s0 points 49} state_result.tcl]
    ::ervolt::jobs::read_data $path {key results points transients}
} -cleanup {
    removeFile state_result.tcl
} -returnCodes error -match glob -result {*state_result.tcl is not a job result (no results)}

test jobs-3.4 {a garbled job result fails} -body {
    set path [makeFile "key \{A_Y.s0" state_garbled.tcl]
    ::ervolt::jobs::read_data $path {key}
} -cleanup {
    removeFile state_garbled.tcl
} -returnCodes error -match glob -result {*state_garbled.tcl is not a job result}

test jobs-3.5 {a side-state result written for another state fails the fragment} -setup {
    set folder [makeDirectory fragment_case]
    ::ervolt::util::write_file [file join $folder leakage.tcl] "leakage {}\n"
    ::ervolt::util::write_file [file join $folder A_Y.s0.tcl] \
        "key A_Y.s1 results {} points 49 transients 49\n"
} -body {
    ::ervolt::fragment::finish [dict create folder $folder \
        arcs {{input A output Y states {{side {}}} specs {A_Y.s0 {}}}}]
} -cleanup {
    removeDirectory fragment_case
} -returnCodes error -match glob -result {*A_Y.s0.tcl holds side state A_Y.s1, not A_Y.s0}

cleanupTests

# Design mapping with Yosys

namespace eval ::ervolt::mapping {
    # ABC's default &nf mapper aborts on a library without a buffer cell, so
    # the classic mapper is used; the sample set has no buffer
    variable abc_script {+strash;map;topo}
}

proc ::ervolt::mapping::yosys {script log} {
    set scratch [file join [file dirname $log] [file rootname [file tail $log]].ys]
    ::ervolt::util::write_file $scratch $script
    set code [catch {
        exec -ignorestderr env TMPDIR=/tmp TERM=xterm yosys -q -l $log -s $scratch 2>@1
    } message]
    if {$code} {
        set reason [lindex [regexp -all -inline -line {^ERROR:.*$} \
            [expr {[file exists $log] ? [::ervolt::util::read_file $log] : ""}]] 0]
        error "ervolt: yosys failed on $scratch: [expr {$reason ne "" ? $reason : $message}] (log $log)"
    }
}

# Map a design with one library and prove the result equal to the design.
proc ::ervolt::mapping::map {design top liberty folder} {
    variable abc_script
    foreach path [list $design $liberty] {
        if {![file readable $path]} {
            error "ervolt: cannot read $path"
        }
    }
    file mkdir $folder

    # the stamp is make's target, written only after the proof
    set stamp [file join $folder $top.proved]
    file delete $stamp
    set netlist [file join $folder $top.v]
    set report [file join $folder $top.stat]

    # map, and require that no generic gate is left
    yosys [join [list \
        "read_verilog $design" \
        "synth -top $top -flatten" \
        "abc -script $abc_script -liberty $liberty" \
        "opt_clean" \
        "select -assert-none t:\$_*" \
        "tee -q -o $report stat -liberty $liberty" \
        "write_verilog -noattr $netlist"] \n] [file join $folder map.log]

    # count the library's cells in the statistics
    set names [regexp -all -inline {cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} \
        [::ervolt::util::read_file $liberty]]
    set cells {}
    foreach {whole count name} [regexp -all -inline -line {^\s+(\d+)\s+(?:[0-9.]+\s+)?(\S+)\s*$} \
            [::ervolt::util::read_file $report]] {
        if {[lsearch -exact $names $name] >= 0} {
            dict set cells $name $count
        }
    }
    if {[dict size $cells] == 0} {
        error "ervolt: $report lists no cell of $liberty"
    }

    prove $design $top $liberty $netlist $folder
    ::ervolt::util::write_file $stamp "$cells\n"
    ::ervolt::util::progress "mapped $top with [file tail $liberty]: [join [lmap {name count} $cells {
        format "%d %s" $count $name}] {, }], proved equal to [file tail $design]"
    return $cells
}

# Prove a mapped netlist equal to its design, with the cells' Liberty functions.
proc ::ervolt::mapping::prove {design top liberty netlist folder} {
    yosys [join [list \
        "read_verilog $design" \
        "rename $top gold" \
        "read_liberty $liberty" \
        "read_verilog $netlist" \
        "rename $top gate" \
        "proc" \
        "miter -equiv -flatten -make_assert gold gate miter" \
        "hierarchy -top miter" \
        "sat -verify -prove-asserts -set-def-inputs -enable_undef miter"] \n] \
        [file join $folder prove.log]
}

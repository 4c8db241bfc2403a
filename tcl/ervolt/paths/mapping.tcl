# Design mapping with Yosys

namespace eval ::ervolt::mapping {
    # ABC's default &nf mapper aborts on a library without a buffer cell, so
    # the classic mapper is used; the sample set has no buffer
    variable abc_script {+strash;map;topo}
    variable fa_map [file join $::ervolt::root designs fa_map.v]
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

# Check the inputs, make the folder and remove the old stamp. The result is
# the path of the outputs without their extension.
proc ::ervolt::mapping::start {folder name args} {
    foreach path $args {
        if {![file readable $path]} {
            error "ervolt: cannot read $path"
        }
    }
    file mkdir $folder

    # the stamp is make's target, written only after the proof
    set base [file join $folder $name]
    file delete $base.proved
    return $base
}

proc ::ervolt::mapping::library_cells {liberty} {
    return [lmap {whole name} [regexp -all -inline {cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} \
        [::ervolt::util::read_file $liberty]] {set name}]
}

# Count the library's cells in Yosys's statistics.
proc ::ervolt::mapping::cell_counts {report liberty} {
    set names [library_cells $liberty]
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
    return $cells
}

# Write the stamp of a proved netlist and report its cells.
proc ::ervolt::mapping::stamp {base cells what design} {
    ::ervolt::util::write_file $base.proved "$cells\n"
    ::ervolt::util::progress "$what: [join [lmap {name count} $cells {
        format "%d %s" $count $name}] {, }], proved equal to [file tail $design]"
    return $cells
}

# Map a design with one library and prove the result equal to the design.
proc ::ervolt::mapping::map {design top liberty folder} {
    variable abc_script
    set base [start $folder $top $design $liberty]

    # map, and require that no generic gate is left
    yosys [join [list \
        "read_verilog $design" \
        "synth -top $top -flatten" \
        "abc -script $abc_script -liberty $liberty" \
        "opt_clean" \
        "select -assert-none t:\$_*" \
        "tee -q -o $base.stat stat -liberty $liberty" \
        "write_verilog -noattr $base.v"] \n] [file join $folder map.log]

    set cells [cell_counts $base.stat $liberty]
    prove $design $top $liberty $base.v $folder
    return [stamp $base $cells "mapped $top with [file tail $liberty]" $design]
}

# Map a design's full adders onto one cell of the library and the rest with
# ABC, and prove the result equal to the design.
proc ::ervolt::mapping::map_fa {design top liberty folder cell} {
    variable abc_script
    variable fa_map
    set base [start $folder ${top}_fa $design $liberty $fa_map]
    if {[lsearch -exact [library_cells $liberty] $cell] < 0} {
        error "ervolt: $liberty has no cell $cell to map the full adders of $top onto"
    }

    # extract the full adders, map them onto the cell and the rest with ABC
    set log [file join $folder map_fa.log]
    yosys [join [list \
        "read_verilog $design" \
        "synth -top $top -flatten" \
        "extract_fa -fa" \
        "techmap -map $fa_map -D FA_CELL=$cell" \
        "opt_clean" \
        "abc -script $abc_script -liberty $liberty" \
        "opt_clean" \
        "select -assert-none t:\$_*" \
        "tee -q -o $base.stat stat -liberty $liberty" \
        "write_verilog -noattr $base.v"] \n] $log

    set cells [cell_counts $base.stat $liberty]
    if {![dict exists $cells $cell]} {
        error "ervolt: Yosys found no full adder in $top to map onto $cell ($base.stat, log $log)"
    }
    prove $design $top $liberty $base.v $folder prove_fa.log
    return [stamp $base $cells "mapped $top with [file tail $liberty], full adders onto $cell" $design]
}

# Prove a mapped netlist equal to its design, with the cells' Liberty functions.
proc ::ervolt::mapping::prove {design top liberty netlist folder {log prove.log}} {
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
        [file join $folder $log]
}

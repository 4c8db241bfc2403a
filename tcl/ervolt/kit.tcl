# Kit tables

namespace eval ::ervolt::kit {
    # flavour table: the one place that maps a flavour to its kit files and devices
    variable flavours {
        R  {suffix _ASAP7_75t_R  netlist asap7sc7p5t_28_R.sp  lef asap7sc7p5t_28_R_1x_220121a.lef
            nmos nmos_rvt  pmos pmos_rvt  liberty RVT}
        L  {suffix _ASAP7_75t_L  netlist asap7sc7p5t_28_L.sp  lef asap7sc7p5t_28_L_1x_220121a.lef
            nmos nmos_lvt  pmos pmos_lvt  liberty LVT}
        SL {suffix _ASAP7_75t_SL netlist asap7sc7p5t_28_SL.sp lef asap7sc7p5t_28_SL_1x_220121a.lef
            nmos nmos_slvt pmos pmos_slvt liberty SLVT}
    }

    # cells and the shipped Liberty group that holds each
    variable cells {
        INVx1     INVBUF
        BUFx8     INVBUF
        NAND2xp5  SIMPLE
        NAND3xp33 SIMPLE
        XNOR2xp5  SIMPLE
        FAx1      SIMPLE
        AOI22xp5  AO
        OAI21xp5  OA
    }

    # the kit and each process's device cards, in models/ngspice
    variable name asap7
    variable processes {
        tt {models 7nm_TT.pm}
        ss {models 7nm_SS.pm}
        ff {models 7nm_FF.pm}
    }

    # the locked file of the device corners, one for each process at its kit temperature
    variable device_corners_file signoff/ervolt.devices.corners.toml

    # corners of the limits file
    variable corners {
        tt0p70  {process tt vdd 0.70  temp 25 method direct}
        tt0p65  {process tt vdd 0.65  temp 25 method direct}
        tt0p60  {process tt vdd 0.60  temp 25 method direct}
        tt0p675 {process tt vdd 0.675 temp 25 method interpolated}
        tt0p625 {process tt vdd 0.625 temp 25 method interpolated}
    }
}

proc ::ervolt::kit::env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "ervolt: environment variable $name is not set; it must point at the installed kit"
    }
    return $::env($name)
}

# Look up an entry of one of the tables, failing on an unknown name.
proc ::ervolt::kit::lookup {table kind name key} {
    if {![dict exists $table $name]} {
        error "ervolt: unknown $kind '$name' (known: [join [dict keys $table] {, }])"
    }
    if {$key eq ""} {
        return [dict get $table $name]
    }
    return [dict get $table $name $key]
}

proc ::ervolt::kit::flavour {name {key ""}} {
    variable flavours
    return [lookup $flavours flavour $name $key]
}

proc ::ervolt::kit::flavour_names {} {
    variable flavours
    return [dict keys $flavours]
}

proc ::ervolt::kit::device_model {flavour polarity} {
    if {$polarity ni {nmos pmos}} {
        error "ervolt: device polarity must be nmos or pmos, not '$polarity'"
    }
    return [flavour $flavour $polarity]
}

proc ::ervolt::kit::cell_name {cell flavour} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "ervolt: cell '$cell' is not in the cell table (known: [join [dict keys $cells] {, }])"
    }
    return $cell[flavour $flavour suffix]
}

proc ::ervolt::kit::cell_names {} {
    variable cells
    return [dict keys $cells]
}

# A cell set is the cell list of its sign-off file, so make and signoff
# always see the same cells.
proc ::ervolt::kit::set_file {name} {
    return [file join $::ervolt::root signoff cells-$name.toml]
}

# Read the full cell names of a set as {cell flavour} pairs, in file order.
proc ::ervolt::kit::set_members {name {path ""}} {
    if {$path eq ""} {
        set path [set_file $name]
    }
    if {![file exists $path]} {
        set known [lmap file [glob -nocomplain -directory [file dirname $path] cells-*.toml] {
            string range [file rootname [file tail $file]] 6 end}]
        error "ervolt: unknown cell set '$name': no $path (known: [join [lsort $known] {, }])"
    }
    set text [regsub -all -line {#.*$} [::ervolt::util::read_file $path] ""]
    if {![regexp {(?:^|\n)\s*\[library\]\s*\n\s*cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "ervolt: $path has no cells = \[...\] list under \[library\]"
    }
    set members {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq ""} {
            continue
        }
        if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> full]} {
            error "ervolt: $path: '$item' in the cell list is not a quoted cell name"
        }
        lappend members [split_name $full $path]
    }
    if {[llength $members] == 0} {
        error "ervolt: $path lists no cells"
    }
    if {[llength [lsort -unique $members]] != [llength $members]} {
        error "ervolt: $path lists a cell twice"
    }
    return $members
}

# Split a full cell name into the cell and its flavour.
proc ::ervolt::kit::split_name {full where} {
    variable flavours
    variable cells
    dict for {flavour entry} $flavours {
        set suffix [dict get $entry suffix]
        if {[string match *$suffix $full]} {
            set cell [string range $full 0 end-[string length $suffix]]
            if {![dict exists $cells $cell]} {
                error "ervolt: $where: cell $cell of $full is not in the cell table\
                    (known: [join [dict keys $cells] {, }])"
            }
            return [list $cell $flavour]
        }
    }
    error "ervolt: $where: $full ends in no flavour suffix of the kit"
}

# The cells of a set in one flavour.
proc ::ervolt::kit::set_cells {name flavour} {
    flavour $flavour
    set cells {}
    foreach member [set_members $name] {
        lassign $member cell member_flavour
        if {$member_flavour eq $flavour} {
            lappend cells $cell
        }
    }
    return $cells
}

proc ::ervolt::kit::corner {name {key ""}} {
    variable corners
    return [lookup $corners corner $name $key]
}

proc ::ervolt::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc ::ervolt::kit::netlist_file {flavour} {
    return [file join [env_path PDK_ROOT] asap7 netlist [flavour $flavour netlist]]
}

proc ::ervolt::kit::lef_file {flavour} {
    return [file join [env_path FLOW_HOME] platforms asap7 lef [flavour $flavour lef]]
}

proc ::ervolt::kit::process_names {} {
    variable processes
    return [dict keys $processes]
}

proc ::ervolt::kit::model_file {process} {
    variable processes
    set file [file join [env_path PDK_ROOT] asap7 models ngspice [lookup $processes process $process models]]
    if {![file exists $file]} {
        error "ervolt: no model file for process '$process' ($file)"
    }
    return $file
}

# Read the device corners of a sign-off file as name -> {process vdd temp},
# failing on another kit, an unknown process or a process given twice.
proc ::ervolt::kit::device_corners {{path ""}} {
    variable name
    if {$path eq ""} {
        set path [file join $::ervolt::root $::ervolt::kit::device_corners_file]
    }
    set kit ""
    set tables {}
    set table ""
    set number 0
    foreach line [concat [split [::ervolt::util::read_file $path] \n] {[end]}] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string index $line 0] eq "\["} {
            if {$table ne ""} {
                lappend tables $table
            }
            set table [expr {$line eq "\[\[corner\]\]" ? [dict create line $number] : ""}]
        } elseif {[regexp {^(\w+)\s*=\s*(?:"([^"]*)"|(\S+))$} $line -> key quoted bare]} {
            set value [string cat $quoted $bare]
            if {$table ne ""} {
                dict set table $key $value
            } elseif {$key eq "kit"} {
                set kit $value
            }
        }
    }
    if {$kit ne $name} {
        error "ervolt: $path holds the device corners of kit '$kit', and the kit table is $name's"
    }
    set corners [dict create]
    foreach table $tables {
        set corner [device_corner $path $table]
        set process [dict get $corner process]
        if {$process in [lmap other [dict values $corners] {dict get $other process}]} {
            error "ervolt: $path gives process $process two device corners"
        }
        dict set corners [dict get $table name] $corner
    }
    if {![dict size $corners]} {
        error "ervolt: $path holds no \[\[corner\]\] table"
    }
    return $corners
}

# Check one [[corner]] table of the device corners: {process vdd temp}.
proc ::ervolt::kit::device_corner {path table} {
    variable processes
    set where "$path, the corner at line [dict get $table line]"
    foreach key {name process vdd temp} {
        if {![dict exists $table $key]} {
            error "ervolt: $where has no $key"
        }
    }
    if {![dict exists $processes [dict get $table process]]} {
        error "ervolt: $where: unknown process '[dict get $table process]' (known: [join [dict keys $processes] {, }])"
    }
    foreach key {vdd temp} {
        if {![::ervolt::util::is_number [dict get $table $key]]} {
            error "ervolt: $where: $key '[dict get $table $key]' is not a number"
        }
    }
    return [dict filter $table key process vdd temp]
}

# The kit temperature of a process, from its device corner.
proc ::ervolt::kit::process_temp {process {path ""}} {
    variable processes
    lookup $processes process $process {}
    dict for {name corner} [device_corners $path] {
        if {[dict get $corner process] eq $process} {
            return [dict get $corner temp]
        }
    }
    error "ervolt: process $process has no device corner in [expr {$path eq "" ? $::ervolt::kit::device_corners_file : $path}]"
}

proc ::ervolt::kit::osdi_file {} {
    return [file join [env_path PDK_ROOT] asap7 models osdi bsimcmg.osdi]
}

proc ::ervolt::kit::liberty_dir {} {
    return [file join [env_path FLOW_HOME] platforms asap7 lib NLDM]
}

# Find the shipped TT Liberty of a cell's group, plain or gzipped.
proc ::ervolt::kit::liberty_file {cell flavour} {
    variable cells
    cell_name $cell $flavour
    set group [dict get $cells $cell]
    set pattern asap7sc7p5t_${group}_[flavour $flavour liberty]_TT_nldm_*.lib*
    set found [glob -nocomplain -directory [liberty_dir] $pattern]
    if {[llength $found] != 1} {
        error "ervolt: expected one shipped Liberty matching $pattern, found [llength $found]"
    }
    return [lindex $found 0]
}

# List every shipped TT Liberty of a flavour, whatever its cell group.
proc ::ervolt::kit::liberty_files {flavour} {
    set pattern asap7sc7p5t_*_[flavour $flavour liberty]_TT_nldm_*.lib*
    set found [lsort [glob -nocomplain -directory [liberty_dir] $pattern]]
    if {[llength $found] == 0} {
        error "ervolt: no shipped Liberty matches $pattern in [liberty_dir]"
    }
    return $found
}

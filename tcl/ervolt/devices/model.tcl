# Fitted device model files

namespace eval ::ervolt::device_model {
    variable fields {flavour process method temp reference seconds devices}
    variable device_fields {model on_current range degrees terms coefficients points curve fusion}
    variable polarities {nmos pmos}
}

# The build folder of one flavour's devices in one process.
proc ::ervolt::device_model::folder {process flavour} {
    ::ervolt::kit::process_temp $process
    ::ervolt::kit::flavour $flavour
    return [::ervolt::util::build_dir devices $process $flavour]
}

proc ::ervolt::device_model::path {process flavour} {
    return [file join [folder $process $flavour] fit.tcl]
}

# Read the fit of a flavour in a process at the kit temperature of that process.
proc ::ervolt::device_model::load {process flavour} {
    return [read [path $process $flavour] $flavour $process [::ervolt::kit::process_temp $process]]
}

# Write a model as a Tcl dictionary, one field a line and one device a block.
proc ::ervolt::device_model::write {path model source} {
    variable polarities
    set lines [list "# Ervolt device fit of the [dict get $model flavour] flavour in process [dict get $model process],\
            written by bin/ervolt fit from $source" \
        "# Id = tanh(Vds / 2Vt) exp(sum of c L_i(v') L_j(w')), v and w of the magnitudes of the terminal voltages"]
    foreach name {flavour process method temp reference seconds} {
        lappend lines [list $name [dict get $model $name]]
    }
    lappend lines "devices \{"
    foreach polarity $polarities {
        lappend lines "    $polarity \{"
        dict for {name value} [dict get $model devices $polarity] {
            lappend lines "        [list $name $value]"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    ::ervolt::util::write_file $path [join $lines \n]\n
}

# Read a model file, checking every field, so that a later step never
# evaluates a garbled fit or the fit of another flavour, process or temperature.
proc ::ervolt::device_model::read {path flavour process temp} {
    variable fields
    variable polarities
    if {![file exists $path]} {
        error "ervolt: no fitted device model at $path; make writes it"
    }
    set model [::ervolt::util::read_dict $path {} "a list of field names and values"]
    check_names $path "" [dict keys $model] $fields
    if {[catch {::ervolt::kit::flavour [dict get $model flavour]} message]} {
        error "ervolt: $path: [regsub {^ervolt: } $message {}]"
    }
    foreach name {temp seconds} {
        if {![::ervolt::util::is_number [dict get $model $name]]} {
            error "ervolt: $path: $name '[dict get $model $name]' is not a number"
        }
    }
    check_asked $path $model $flavour $process $temp
    if {![string is list [dict get $model devices]] || [llength [dict get $model devices]] % 2} {
        error "ervolt: $path: devices is not a list of device types and fits"
    }
    check_names $path "devices " [dict keys [dict get $model devices]] $polarities
    set devices [dict create]
    foreach polarity $polarities {
        set device [dict get $model devices $polarity]
        check_device $path $polarity $device
        dict set devices $polarity [dict create {*}$device]
    }
    dict set model devices $devices
    return $model
}

proc ::ervolt::device_model::check_asked {path model flavour process temp} {
    if {![::ervolt::util::is_number $temp]} {
        error "ervolt: the temperature '$temp' asked of $path is not a number"
    }
    if {[dict get $model flavour] ne $flavour || [dict get $model process] ne $process
            || abs([dict get $model temp] - $temp) > 1e-9} {
        error "ervolt: $path holds the fit of [dict get $model flavour] in process [dict get $model process]\
            at [dict get $model temp] C, not of $flavour in process $process at $temp C"
    }
}

proc ::ervolt::device_model::check_names {path where names expected} {
    if {[lsort $names] ne [lsort $expected] || [llength $names] != [llength [lsort -unique $names]]} {
        error "ervolt: $path: ${where}fields '[join $names]' are not '[join $expected]'"
    }
}

proc ::ervolt::device_model::check_device {path polarity device} {
    variable device_fields
    set where "$path, $polarity"
    if {![string is list $device] || [llength $device] % 2} {
        error "ervolt: $where is not a list of field names and values"
    }
    check_names $path "$polarity " [dict keys $device] $device_fields
    if {[catch {
        ::ervolt::surface::check_range [dict get $device range]
        ::ervolt::surface::check_degrees {*}[dict get $device degrees]
    } message]} {
        error "ervolt: $where: [regsub {^ervolt: surface: } $message {}]"
    }
    set on [dict get $device on_current]
    if {![::ervolt::util::is_number $on] || $on <= 0.0} {
        error "ervolt: $where: on-current '$on' is not a positive number"
    }
    set terms [dict get $device terms]
    set coefficients [dict get $device coefficients]
    if {![llength $terms] || [llength $terms] != [llength $coefficients]} {
        error "ervolt: $where: [llength $terms] terms for [llength $coefficients] coefficients"
    }
    lassign [dict get $device degrees] v_degree w_degree
    foreach term $terms coefficient $coefficients {
        lassign $term i j
        if {[llength $term] != 2 || ![string is integer -strict $i] || ![string is integer -strict $j]
                || $i < 0 || $j < 0 || $i > $v_degree || $j > $w_degree} {
            error "ervolt: $where: term '$term' is not two degrees within [join [dict get $device degrees] { and }]"
        }
        if {![::ervolt::util::is_number $coefficient]} {
            error "ervolt: $where: coefficient '$coefficient' is not a number"
        }
    }
    foreach value [dict get $device curve] {
        if {![::ervolt::util::is_number $value]} {
            error "ervolt: $where: cross-validation error '$value' is not a number"
        }
    }
    check_fusion $where [dict get $device fusion]
}

# A fused fit names its eta, how eta was chosen, and the error at each eta tried.
proc ::ervolt::device_model::check_fusion {where fusion} {
    if {![llength $fusion]} {
        return
    }
    if {![string is list $fusion] || [llength $fusion] % 2 || [lsort [dict keys $fusion]] ne {curve eta mode}} {
        error "ervolt: $where: fusion '$fusion' is not eta, mode and curve"
    }
    foreach value [concat [dict get $fusion eta] [dict get $fusion curve]] {
        if {![::ervolt::util::is_number $value]} {
            error "ervolt: $where: fusion value '$value' is not a number"
        }
    }
}

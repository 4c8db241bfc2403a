# Device current surface basis

namespace eval ::ervolt::surface {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15

    # largest Legendre degrees in v and w, 17 by 11 polynomials or 187 terms
    variable largest_v_degree 16
    variable largest_w_degree 10
}

proc ::ervolt::surface::thermal_voltage {temperature} {
    variable boltzmann
    variable charge
    variable kelvin
    if {![::ervolt::util::is_number $temperature] || $temperature + $kelvin <= 0.0} {
        error "ervolt: surface: temperature '$temperature' C is not a finite number above absolute zero"
    }
    return [expr {$boltzmann * ($temperature + $kelvin) / $charge}]
}

# A p device is fitted on the magnitudes of its voltages and current.
proc ::ervolt::surface::magnitudes {type vgs vds id} {
    switch -- $type {
        n {return [list $vgs $vds $id]}
        p {return [list [expr {abs($vgs)}] [expr {abs($vds)}] [expr {abs($id)}]]}
    }
    error "ervolt: surface: device type '$type' is neither n nor p"
}

# v and w of a point, the source grounded.
proc ::ervolt::surface::coordinates {vgs vds temperature} {
    return [lrange [terminal_coordinates $vgs $vds 0.0 $temperature] 0 1]
}

# v, w and Vds of any gate, drain and source voltages. v is u = Vg - (Vd +
# Vs) / 2 sheared by (w - 2Vt) / 2, which makes it about the gate voltage
# over the lower of drain and source, so the biases of a sweep fill a
# rectangle in v and w rather than a parallelogram in u and w. A swap of
# drain and source leaves v and w as they are and turns the sign of Vds.
proc ::ervolt::surface::terminal_coordinates {vg vd vs temperature} {
    set twice [expr {2.0 * [thermal_voltage $temperature]}]
    set vds [expr {$vd - $vs}]
    set w [expr {sqrt($vds * $vds + $twice * $twice)}]
    return [list [expr {$vg - ($vd + $vs) / 2.0 + ($w - $twice) / 2.0}] $w $vds]
}

# The range {vmin vmax wmin wmax} of a list of {vgs vds} points.
proc ::ervolt::surface::scaling {points temperature} {
    if {![llength $points]} {
        error "ervolt: surface: no point to scale the basis by"
    }
    set gates {}
    set ws {}
    foreach point $points {
        lassign [coordinates {*}$point $temperature] v w
        lappend gates $v
        lappend ws $w
    }
    set range [list [tcl::mathfunc::min {*}$gates] [tcl::mathfunc::max {*}$gates] \
        [tcl::mathfunc::min {*}$ws] [tcl::mathfunc::max {*}$ws]]
    check_range $range
    return $range
}

proc ::ervolt::surface::check_range {range} {
    set numbers [lmap value $range {::ervolt::util::is_number $value}]
    lassign $range vmin vmax wmin wmax
    if {$numbers ne {1 1 1 1} || !($vmax > $vmin) || !($wmax > $wmin)} {
        error "ervolt: surface: range '$range' is not {vmin vmax wmin wmax} with each maximum above its minimum"
    }
}

proc ::ervolt::surface::check_degrees {v_degree w_degree} {
    variable largest_v_degree
    variable largest_w_degree
    foreach degree [list $v_degree $w_degree] largest [list $largest_v_degree $largest_w_degree] name {v w} {
        if {![string is integer -strict $degree] || $degree < 0 || $degree > $largest} {
            error "ervolt: surface: degree '$degree' in $name is not from 0 to $largest"
        }
    }
}

# Terms {i j} of L_i(v') L_j(w'), i outer.
proc ::ervolt::surface::terms {v_degree w_degree} {
    check_degrees $v_degree $w_degree
    set terms {}
    for {set i 0} {$i <= $v_degree} {incr i} {
        for {set j 0} {$j <= $w_degree} {incr j} {
            lappend terms [list $i $j]
        }
    }
    return $terms
}

# Legendre values and derivatives of degrees 0 to degree at x, by recurrence,
# since the closed form of the derivative divides by 1 - x^2.
proc ::ervolt::surface::legendre {x degree} {
    set values [list 1.0 $x]
    set slopes [list 0.0 1.0]
    for {set n 1} {$n < $degree} {incr n} {
        set previous [lindex $values end-1]
        set current [lindex $values end]
        lappend values [expr {((2 * $n + 1) * $x * $current - $n * $previous) / ($n + 1)}]
        lappend slopes [expr {[lindex $slopes end-1] + (2 * $n + 1) * $current}]
    }
    return [list [lrange $values 0 $degree] [lrange $slopes 0 $degree]]
}

# Legendre values in v' and w', and slopes in v per volt.
proc ::ervolt::surface::polynomials {vgs vds temperature range v_degree w_degree} {
    return [scaled_polynomials {*}[coordinates $vgs $vds $temperature] $range $v_degree $w_degree]
}

proc ::ervolt::surface::scaled_polynomials {v w range v_degree w_degree} {
    check_degrees $v_degree $w_degree
    check_range $range
    lassign $range vmin vmax wmin wmax
    set stretch [expr {2.0 / ($vmax - $vmin)}]
    lassign [legendre [expr {$stretch * ($v - $vmin) - 1.0}] $v_degree] v_values v_slopes
    lassign [legendre [expr {2.0 * ($w - $wmin) / ($wmax - $wmin) - 1.0}] $w_degree] w_values
    return [list $v_values [lmap slope $v_slopes {expr {$slope * $stretch}}] $w_values]
}

proc ::ervolt::surface::basis_row {vgs vds temperature range v_degree w_degree} {
    lassign [polynomials $vgs $vds $temperature $range $v_degree $w_degree] v_values - w_values
    set row {}
    foreach a $v_values {
        foreach b $w_values {
            lappend row [expr {$a * $b}]
        }
    }
    return $row
}

# d/dVgs of the basis row at fixed Vds; w does not depend on Vgs, and dv/dVgs
# is 1. The row times the coefficients is gm/Id.
proc ::ervolt::surface::derivative_row {vgs vds temperature range v_degree w_degree} {
    lassign [polynomials $vgs $vds $temperature $range $v_degree $w_degree] - v_slopes w_values
    set row {}
    foreach a $v_slopes {
        foreach b $w_values {
            lappend row [expr {$a * $b}]
        }
    }
    return $row
}

# ln|Id| - ln tanh(|Vds| / 2 Vt), the target of a value row.
proc ::ervolt::surface::response {vds id temperature} {
    if {$id == 0.0 || $vds == 0.0} {
        error "ervolt: surface: no response at Vds $vds V and Id $id A; both must be nonzero"
    }
    set ratio [expr {abs($vds) / (2.0 * [thermal_voltage $temperature])}]
    return [expr {log(abs($id)) - log(tanh($ratio))}]
}

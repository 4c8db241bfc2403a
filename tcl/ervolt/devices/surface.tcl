# Device current surface basis

namespace eval ::ervolt::surface {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable kelvin 273.15

    # largest Legendre degrees in u and w, 11 by 7 polynomials or 77 terms
    variable largest_u_degree 10
    variable largest_w_degree 6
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

# u and w of a point, the source grounded.
proc ::ervolt::surface::coordinates {vgs vds temperature} {
    set twice [expr {2.0 * [thermal_voltage $temperature]}]
    return [list [expr {$vgs - $vds / 2.0}] [expr {sqrt($vds * $vds + $twice * $twice)}]]
}

# The range {umin umax wmin wmax} of a list of {vgs vds} points.
proc ::ervolt::surface::scaling {points temperature} {
    if {![llength $points]} {
        error "ervolt: surface: no point to scale the basis by"
    }
    set us {}
    set ws {}
    foreach point $points {
        lassign [coordinates {*}$point $temperature] u w
        lappend us $u
        lappend ws $w
    }
    set range [list [tcl::mathfunc::min {*}$us] [tcl::mathfunc::max {*}$us] \
        [tcl::mathfunc::min {*}$ws] [tcl::mathfunc::max {*}$ws]]
    check_range $range
    return $range
}

proc ::ervolt::surface::check_range {range} {
    set numbers [lmap value $range {::ervolt::util::is_number $value}]
    lassign $range umin umax wmin wmax
    if {$numbers ne {1 1 1 1} || !($umax > $umin) || !($wmax > $wmin)} {
        error "ervolt: surface: range '$range' is not {umin umax wmin wmax} with each maximum above its minimum"
    }
}

proc ::ervolt::surface::check_degrees {u_degree w_degree} {
    variable largest_u_degree
    variable largest_w_degree
    foreach degree [list $u_degree $w_degree] largest [list $largest_u_degree $largest_w_degree] name {u w} {
        if {![string is integer -strict $degree] || $degree < 0 || $degree > $largest} {
            error "ervolt: surface: degree '$degree' in $name is not from 0 to $largest"
        }
    }
}

# Terms {i j} of L_i(u') L_j(w'), i outer.
proc ::ervolt::surface::terms {u_degree w_degree} {
    check_degrees $u_degree $w_degree
    set terms {}
    for {set i 0} {$i <= $u_degree} {incr i} {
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

# Legendre values in u' and w', and slopes in u per volt.
proc ::ervolt::surface::polynomials {vgs vds temperature range u_degree w_degree} {
    check_degrees $u_degree $w_degree
    check_range $range
    lassign $range umin umax wmin wmax
    lassign [coordinates $vgs $vds $temperature] u w
    set stretch [expr {2.0 / ($umax - $umin)}]
    lassign [legendre [expr {$stretch * ($u - $umin) - 1.0}] $u_degree] u_values u_slopes
    lassign [legendre [expr {2.0 * ($w - $wmin) / ($wmax - $wmin) - 1.0}] $w_degree] w_values
    return [list $u_values [lmap slope $u_slopes {expr {$slope * $stretch}}] $w_values]
}

proc ::ervolt::surface::basis_row {vgs vds temperature range u_degree w_degree} {
    lassign [polynomials $vgs $vds $temperature $range $u_degree $w_degree] u_values - w_values
    set row {}
    foreach a $u_values {
        foreach b $w_values {
            lappend row [expr {$a * $b}]
        }
    }
    return $row
}

# d/dVgs of the basis row at fixed Vds; w does not depend on Vgs, and du/dVgs
# is 1. The row times the coefficients is gm/Id.
proc ::ervolt::surface::derivative_row {vgs vds temperature range u_degree w_degree} {
    lassign [polynomials $vgs $vds $temperature $range $u_degree $w_degree] - u_slopes w_values
    set row {}
    foreach a $u_slopes {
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

# Fitted devices as ngspice subcircuits

namespace eval ::ervolt::device_spice {
    # subcircuit ports, as a transistor's
    variable ports {d g s b}
}

proc ::ervolt::device_spice::path {process flavour} {
    return [file join [::ervolt::device_model::folder $process $flavour] fit.sp]
}

proc ::ervolt::device_spice::name {flavour polarity} {
    return ervolt_${flavour}_$polarity
}

# Monomial coefficients of the Legendre polynomials of degrees 0 to degree,
# lowest power first, by the same recurrence as the fit's.
proc ::ervolt::device_spice::legendre_monomials {degree} {
    set polynomials [list {1.0} {0.0 1.0}]
    for {set n 1} {$n < $degree} {incr n} {
        set current [lindex $polynomials end]
        set previous [lindex $polynomials end-1]
        set next [lrepeat [expr {$n + 2}] 0.0]
        set power 0
        foreach value $current {
            lset next [expr {$power + 1}] [expr {[lindex $next [expr {$power + 1}]] + (2 * $n + 1) * $value / ($n + 1)}]
            incr power
        }
        set power 0
        foreach value $previous {
            lset next $power [expr {[lindex $next $power] - $n * $value / ($n + 1)}]
            incr power
        }
        lappend polynomials $next
    }
    return [lrange $polynomials 0 $degree]
}

# P as monomials: the coefficient of v'^a w'^b at row a and column b.
proc ::ervolt::device_spice::monomials {device} {
    lassign [dict get $device degrees] v_degree w_degree
    set in_v [legendre_monomials $v_degree]
    set in_w [legendre_monomials $w_degree]
    set matrix [lrepeat [expr {$v_degree + 1}] [lrepeat [expr {$w_degree + 1}] 0.0]]
    foreach term [dict get $device terms] coefficient [dict get $device coefficients] {
        lassign $term i j
        set a 0
        foreach v_value [lindex $in_v $i] {
            set b 0
            foreach w_value [lindex $in_w $j] {
                lset matrix $a $b [expr {[lindex $matrix $a $b] + $coefficient * $v_value * $w_value}]
                incr b
            }
            incr a
        }
    }
    return $matrix
}

# A polynomial in Horner form with explicit products, because ngspice 45
# takes the magnitude of a negative base in ** and pow() (-0.5**3 gives 0.125).
proc ::ervolt::device_spice::horner {coefficients variable} {
    set text "([lindex $coefficients end])"
    foreach coefficient [lreverse [lrange $coefficients 0 end-1]] {
        set text "($coefficient)+$variable*($text)"
    }
    return $text
}

proc ::ervolt::device_spice::exponent {device} {
    return [horner [lmap row [monomials $device] {horner $row v(y)}] v(x)]
}

# One device as a subcircuit. The voltages are taken over the bulk, as the
# sweeps took them with source and bulk at one potential, and a p device's
# are turned to magnitudes. Internal nodes hold w and the scaled v and w.
proc ::ervolt::device_spice::subcircuit {flavour polarity model} {
    set device [dict get $model devices $polarity]
    set sign [::ervolt::sweep::device $polarity sign]
    set twice [expr {2.0 * [::ervolt::surface::thermal_voltage [dict get $model temp]]}]
    lassign [dict get $device range] vmin vmax wmin wmax
    set gate "($sign)*v(g,b)"
    set drain "($sign)*v(d,b)"
    set source "($sign)*v(s,b)"
    set lines [list ".subckt [name $flavour $polarity] d g s b" \
        "bw w 0 v = sqrt((v(d,b)-v(s,b))*(v(d,b)-v(s,b))+($twice)*($twice))" \
        "bx x 0 v = 2*(($gate)-(($drain)+($source))/2+(v(w)-($twice))/2-($vmin))/(($vmax)-($vmin))-1" \
        "by y 0 v = 2*(v(w)-($wmin))/(($wmax)-($wmin))-1" \
        "bd d s i = tanh((v(d,b)-v(s,b))/($twice))*exp([exponent $device])" \
        ".ends [name $flavour $polarity]"]
    return [join $lines \n]
}

# Write both devices of a flavour's fit in a process as subcircuits, from the
# built model file unless another is given.
proc ::ervolt::device_spice::write {flavour process {source ""} {path ""}} {
    if {$source eq ""} {
        set source [::ervolt::device_model::path $process $flavour]
    }
    if {$path eq ""} {
        set path [path $process $flavour]
    }
    set model [::ervolt::device_model::read $source $flavour $process [::ervolt::kit::process_temp $process]]
    set lines [list "* Ervolt fitted devices of the $flavour flavour in process $process, written by bin/ervolt device-spice from\
            [::ervolt::findings::project_path $source]" \
        "* Each subcircuit gives the fitted drain terminal current, carried from d to s, with the terminal" \
        "* voltages taken over b. It models the drain current with source and bulk at one potential: the" \
        "* transistor's GIDL and gate current, which leave it through bulk and gate, flow here from d to s."]
    foreach polarity $::ervolt::device_model::polarities {
        lappend lines "" [subcircuit $flavour $polarity $model]
    }
    ::ervolt::util::write_file $path [join $lines \n]\n
    ::ervolt::util::progress "wrote $path"
}

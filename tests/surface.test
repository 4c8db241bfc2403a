# Device surface basis tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::surface_test {
    variable cases [file join $::ervolt::root tests cases]
    variable range {-0.35 0.69 0.05 0.71}
}

proc ::surface_test::note {message} {
    puts "  $message"
    flush stdout
}

# The basis case and numpy's output for it, read once.
proc ::surface_test::basis_reference {} {
    variable cases
    variable reference
    if {![info exists reference]} {
        set path [file join $cases numerics_basis.txt]
        set python [::ervolt::numerics::reference_python]
        note "reference: basis numerics_basis.txt"
        set reference [list [::ervolt::numerics::read_case $path] \
            [::ervolt::numerics::reference $python basis $path]]
    }
    return $reference
}

proc ::surface_test::within {values references tolerance} {
    set difference [::ervolt::numerics::largest_difference $values $references]
    if {$difference <= $tolerance} {
        return within
    }
    return "off by [format %.3g $difference] of the largest, past $tolerance"
}

# The points of the basis case, in magnitudes.
proc ::surface_test::points {case} {
    lmap point [dict get $case points] {::ervolt::surface::magnitudes {*}$point}
}

# Rows of every point of the basis case against numpy's.
proc ::surface_test::compare_rows {kind procedure} {
    lassign [basis_reference] case output
    lassign [dict get $case degrees] v_degree w_degree
    set temperature [dict get $case temperature]
    set points [points $case]
    set range [::ervolt::surface::scaling [lmap point $points {lrange $point 0 1}] $temperature]
    set results {}
    foreach point $points reference [::ervolt::numerics::reference_lines $output $kind] {
        lassign $point vgs vds
        lappend results [within [$procedure $vgs $vds $temperature $range $v_degree $w_degree] $reference 1e-12]
    }
    return $results
}

# Thermal voltage and coordinates

# k T / q = 1.380649e-23 * 298.15 / 1.602176634e-19 = 0.025692579 V
test surface-1.1 {the thermal voltage at 25 C} -body {
    format %.9f [::ervolt::surface::thermal_voltage 25]
} -result 0.025692579

test surface-1.2 {a temperature at absolute zero fails, just above passes, a word fails} -body {
    lmap temperature {-273.15 -273.14 hot} {catch {::ervolt::surface::thermal_voltage $temperature}}
} -result {1 0 1}

# w = sqrt(0.2^2 + 0.051385158^2) = 0.206495604, and v = 0.4 - 0.2 / 2 +
# (0.206495604 - 0.051385158) / 2 = 0.377555223.
test surface-1.3 {v is Vgs less half Vds plus half of w less 2Vt, w the root of Vds^2 and (2 Vt)^2} -body {
    lassign [::ervolt::surface::coordinates 0.4 0.2 25] v w
    list [format %.9f $v] [format %.9f $w]
} -result {0.377555223 0.206495604}

test surface-1.4 {a p device is fitted on its magnitudes, an unknown type fails} -body {
    list [::ervolt::surface::magnitudes p -0.45 -0.1 -2.5e-5] [::ervolt::surface::magnitudes n 0.45 0.1 2.5e-5] \
        [catch {::ervolt::surface::magnitudes x 0.45 0.1 2.5e-5} message] $message
} -result {{0.45 0.1 2.5e-5} {0.45 0.1 2.5e-5} 1 {ervolt: surface: device type 'x' is neither n nor p}}

test surface-1.5 {a swap of drain and source keeps v and w and turns the sign of Vds} -body {
    list [::ervolt::surface::terminal_coordinates 0.5 0.3 0.1 25] [::ervolt::surface::terminal_coordinates 0.5 0.1 0.3 25]
} -match glob -result {{0.377555222* 0.206495604* 0.19999999999999998} {0.377555222* 0.206495604* -0.19999999999999998}}

# Scaling and terms

test surface-2.1 {the range of the points is the same in both orders} -body {
    set points {{0.0 0.02} {0.7 0.7} {0.35 0.35}}
    set forward [::ervolt::surface::scaling $points 25]
    set backward [::ervolt::surface::scaling [lreverse $points] 25]
    list [expr {$forward eq $backward}] [lmap value [lrange $forward 0 1] {format %.6f $value}]
} -result {1 {-0.008123 0.675249}}

test surface-2.2 {a single point, no point or a garbled range fails} -body {
    set results {}
    lappend results [catch {::ervolt::surface::scaling {{0.3 0.1}} 25} message] $message
    lappend results [catch {::ervolt::surface::scaling {} 25} message] $message
    lappend results [catch {::ervolt::surface::basis_row 0.3 0.1 25 {0 1 0.1} 1 1} message]
    set results
} -match glob -result {1 {ervolt: surface: range '0.28052* 0.28052* 0.112* 0.112*' is not {vmin vmax wmin wmax} with each maximum above its minimum} 1 {ervolt: surface: no point to scale the basis by} 1}

test surface-2.3 {terms run i outer and j inner, 77 at degrees 10 and 6} -body {
    set full [::ervolt::surface::terms 10 6]
    list [::ervolt::surface::terms 1 1] [llength $full] [lindex $full 0] [lindex $full 7] [lindex $full end]
} -result {{{0 0} {0 1} {1 0} {1 1}} 77 {0 0} {1 0} {10 6}}

test surface-2.4 {degrees to 16 in v and 10 in w pass, one past or below zero fails} -body {
    set full [::ervolt::surface::terms 16 10]
    list [llength $full] [lmap degrees {{16 10} {17 10} {16 11} {-1 0} {0 0}} {
        catch {::ervolt::surface::terms {*}$degrees}
    }]
} -result {187 {0 1 1 1 0}}

# Legendre recurrence

test surface-3.1 {values and slopes at x = 1 and -1 are exact} -body {
    lassign [::ervolt::surface::legendre 1.0 10] values slopes
    lassign [::ervolt::surface::legendre -1.0 10] low_values low_slopes
    set expected [list {} {} {} {}]
    set results {}
    for {set n 0} {$n <= 10} {incr n} {
        set sign [expr {$n % 2 ? -1.0 : 1.0}]
        lappend results [expr {[lindex $values $n] == 1.0 && [lindex $slopes $n] == $n * ($n + 1) / 2.0 \
            && [lindex $low_values $n] == $sign && [lindex $low_slopes $n] == -$sign * $n * ($n + 1) / 2.0}]
    }
    lsort -unique $results
} -result 1

# P2 = (3 x^2 - 1) / 2 and P3 = (5 x^3 - 3 x) / 2 at x = 0.5 are -0.125 and
# -0.4375; their slopes 3 x and (15 x^2 - 3) / 2 are 1.5 and 0.375.
test surface-3.2 {values and slopes at x = 0.5 worked by hand} -body {
    ::ervolt::surface::legendre 0.5 3
} -result {{1.0 0.5 -0.125 -0.4375} {0.0 1.0 1.5 0.375}}

test surface-3.3 {degree 0 gives the constant alone} -body {
    ::ervolt::surface::legendre 0.3 0
} -result {1.0 0.0}

# Against numpy

test surface-4.1 {the thermal voltage and the range agree with numpy} -body {
    lassign [::surface_test::basis_reference] case output
    set temperature [dict get $case temperature]
    set points [lmap point [::surface_test::points $case] {lrange $point 0 1}]
    list [::surface_test::within [::ervolt::surface::thermal_voltage $temperature] \
            [lindex [::ervolt::numerics::reference_lines $output thermal] 0] 1e-15] \
        [::surface_test::within [::ervolt::surface::scaling $points $temperature] \
            [lindex [::ervolt::numerics::reference_lines $output range] 0] 1e-15]
} -result {within within}

test surface-4.2 {basis rows agree with numpy's legvander} -body {
    ::surface_test::compare_rows value ::ervolt::surface::basis_row
} -result {within within within within within within}

test surface-4.3 {derivative rows agree with numpy's legder} -body {
    ::surface_test::compare_rows derivative ::ervolt::surface::derivative_row
} -result {within within within within within within}

test surface-4.4 {responses agree with numpy} -body {
    lassign [::surface_test::basis_reference] case output
    set results {}
    foreach point [::surface_test::points $case] reference [::ervolt::numerics::reference_lines $output response] {
        lassign $point - vds id
        lappend results [::surface_test::within [::ervolt::surface::response $vds $id [dict get $case temperature]] \
            $reference 1e-12]
    }
    set results
} -result {within within within within within within}

# Derivatives

test surface-5.1 {the derivative row is the central difference of the basis row} -body {
    set range $::surface_test::range
    set step 1e-6
    set results {}
    foreach point {{0.05 0.02} {0.3 0.1} {0.55 0.4} {0.7 0.7}} {
        lassign $point vgs vds
        set above [::ervolt::surface::basis_row [expr {$vgs + $step}] $vds 25 $range 10 6]
        set below [::ervolt::surface::basis_row [expr {$vgs - $step}] $vds 25 $range 10 6]
        set difference [lmap a $above b $below {expr {($a - $b) / (2.0 * $step)}}]
        lappend results [::surface_test::within [::ervolt::surface::derivative_row $vgs $vds 25 $range 10 6] \
            $difference 1e-7]
    }
    set results
} -result {within within within within}

# A made-up surface: coefficients 1, 0.5, 0.25, ... ln Id is ln tanh plus
# the row times the coefficients, so its central difference in Vgs is gm/Id.
test surface-5.2 {the derivative row times the coefficients is gm/Id} -body {
    set range $::surface_test::range
    set coefficients [lmap term [::ervolt::surface::terms 3 2] {expr {0.5 ** [lsearch [::ervolt::surface::terms 3 2] $term]}}]
    proc ::surface_test::log_current {vgs vds coefficients} {
        variable range
        set row [::ervolt::surface::basis_row $vgs $vds 25 $range 3 2]
        set sum [tcl::mathop::+ {*}[lmap a $row c $coefficients {expr {$a * $c}}]]
        return [expr {log(tanh($vds / (2.0 * [::ervolt::surface::thermal_voltage 25]))) + $sum}]
    }
    set step 1e-6
    set difference [expr {([::surface_test::log_current [expr {0.4 + $step}] 0.2 $coefficients] \
        - [::surface_test::log_current [expr {0.4 - $step}] 0.2 $coefficients]) / (2.0 * $step)}]
    set row [::ervolt::surface::derivative_row 0.4 0.2 25 $range 3 2]
    ::surface_test::within [tcl::mathop::+ {*}[lmap a $row c $coefficients {expr {$a * $c}}]] $difference 1e-7
} -result within

# Responses

test surface-6.1 {a p point has the response of its magnitudes} -body {
    set p [::ervolt::surface::response -0.1 -2.5e-5 25]
    set n [::ervolt::surface::response 0.1 2.5e-5 25]
    expr {$p == $n}
} -result 1

test surface-6.2 {no response at zero Vds or zero current} -body {
    lmap pair {{0.0 1e-5} {0.1 0.0} {0.1 1e-5}} {catch {::ervolt::surface::response {*}$pair 25}}
} -result {1 1 0}

cleanupTests

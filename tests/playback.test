# Fitted device playback tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::playback_test {
    variable folder [makeDirectory playback_runs]

    # A model of three terms, P = -12 + 3 L1(v') + 0.5 L1(w'), the same for both devices.
    proc model {} {
        set device [dict create model x on_current 1e-3 range {-0.35 0.69 0.05 0.71} degrees {16 10} \
            terms {{0 0} {1 0} {0 1}} coefficients {-12.0 3.0 0.5} points 0 curve {} fusion {}]
        return [dict create flavour R process tt method test temp 25 reference gm_ac seconds 0 \
            devices [dict create nmos $device pmos $device]]
    }

    # The drain currents of the model's subcircuits in ngspice at {Vg Vd Vs} biases.
    proc currents {biases} {
        variable folder
        set lines [list "* Ervolt playback test" ".temp 25" [::ervolt::device_spice::subcircuit R nmos [model]] \
            [::ervolt::device_spice::subcircuit R pmos [model]]]
        set number 0
        set prints {}
        foreach bias $biases {
            lassign $bias vg vd vs
            foreach polarity {nmos pmos} sign {1 -1} {
                incr number
                lappend lines "vg$number g$number 0 [expr {$sign * $vg}]" "vd$number d$number 0 [expr {$sign * $vd}]" \
                    "vs$number s$number 0 [expr {$sign * $vs}]" \
                    "x$number d$number g$number s$number 0 [::ervolt::device_spice::name R $polarity]"
                lappend prints "print -i(vd$number)"
            }
        }
        lappend lines ".control" "set numdgt=15" "op" {*}$prints ".endc" ".end"
        set text [::ervolt::ngspice::run [file join $folder currents] [join $lines \n] "playback test" 1]
        set result {}
        for {set index 1} {$index <= $number} {incr index} {
            if {![regexp -line "^-i\\(vd$index\\) = (\\S+)$" $text -> value]} {
                error "no current of instance $index in the log"
            }
            lappend result $value
        }
        return $result
    }
}

# Writer

test playback-1.1 {Legendre polynomials as monomials, lowest power first} -body {
    lrange [::ervolt::device_spice::legendre_monomials 3] 2 3
} -result {{-0.5 0.0 1.5} {0.0 -1.5 0.0 2.5}}

test playback-1.2 {a polynomial is written in Horner form with explicit products} -body {
    ::ervolt::device_spice::horner {1.0 -2.0 3.0} v(x)
} -result {(1.0)+v(x)*((-2.0)+v(x)*((3.0)))}

test playback-1.3 {the subcircuit holds no power operator} -body {
    set text [::ervolt::device_spice::subcircuit R nmos [::playback_test::model]]
    list [regexp {\*\*|pow\(} $text] [regexp -line {^\.subckt ervolt_R_nmos d g s b$} $text]
} -result {0 1}

# At Vg 0.4 V, Vd 0.2 V: w = 0.206495604, v' = 0.399144659, w' = -0.525770897,
# P = -12 + 3 v' + 0.5 w' = -11.065451470, tanh(0.2 / 2Vt) = 0.999167950, and
# Id = 1.563054e-5 A. At Vg 0.1 V, Vd 0.3 V: v' = -0.179823314, w' =
# -0.229185116, P = -12.654062499, Id = 3.194502e-6 A. The p device gives the
# same currents with every sign turned.
test playback-1.4 {the subcircuit's current in ngspice at biases worked by hand, scaled v and w negative} -body {
    lmap current [::playback_test::currents {{0.4 0.2 0.0} {0.1 0.3 0.0}}] {format %.6e $current}
} -result {1.563054e-05 -1.563054e-05 3.194502e-06 -3.194502e-06}

test playback-1.5 {the subcircuit swapped draws the same current the other way} -body {
    lassign [::playback_test::currents {{0.4 0.2 0.0} {0.4 0.0 0.2}}] forward - swapped
    list [format %.6e $forward] [format %.6e $swapped]
} -result {1.563054e-05 -1.563054e-05}

test playback-1.6 {a missing or garbled model file fails the writer, and nothing is written} -body {
    set folder $::playback_test::folder
    set garbled [file join $folder garbled.tcl]
    ::ervolt::util::write_file $garbled "flavour R\nmethod test\ndevices \{\n"
    set output [file join $folder written.sp]
    set results {}
    foreach source [list [file join $folder none.tcl] $garbled] {
        lappend results [catch {::ervolt::device_spice::write R tt $source $output} message] \
            [regsub {^ervolt: .*/} $message {}]
    }
    lappend results [file exists $output]
} -result {1 {none.tcl; make writes it} 1 {garbled.tcl is not a list of field names and values} 0}

test playback-1.7 {the header of a process names its cards and the temperature of its device corner} -body {
    lmap process {tt ss ff} {
        set text [::ervolt::playback::header_text $process]
        list [regexp -inline {7nm_[A-Z]+\.pm} $text] [lindex [regexp -inline -line {^\.temp .*$} $text] 0]
    }
} -result {{7nm_TT.pm {.temp 25}} {7nm_SS.pm {.temp 100}} {7nm_FF.pm {.temp 0}}}

test playback-1.8 {the playback and swap decks take the cards and temperature from the header alone} -body {
    set header /somewhere/header.spice
    lmap deck [list [::ervolt::playback::deck R ss $header fit] [::ervolt::playback::swap_deck R ss $header]] {
        list [regexp -line "^\\.include \"$header\"\$" $deck] [regexp -line {^\.temp} $deck] [regexp {7nm_} $deck] \
            [regexp -line {^\.include ".*/build/devices/ss/R/fit\.sp"$} $deck]
    }
} -result {{1 0 0 1} {1 0 0 1}}

test playback-1.9 {the transistors and the subcircuits are played back in decks of their own} -body {
    set header /somewhere/header.spice
    lmap kind {kit fit} {
        set deck [::ervolt::playback::deck L ff $header $kind]
        list [regexp -all -line {^n[np] .* [np]mos_lvt l=2e-08 nfin=1$} $deck] \
            [regexp -all -line {^x[a-z]+ .* ervolt_L_[np]mos$} $deck] [regexp -all -line {^dc } $deck] \
            [regexp -all {ac lin 1 1 1} $deck]
    }
} -result {{2 0 4 2} {0 2 4 2}}

# Runs

test playback-2.1 {an AC block that the log cuts short fails} -body {
    ::ervolt::playback::read_ac "ERVOLT-BEGIN playback.ac\nERVOLT-AC 0.010 0.010\ngmn = 1.0e-5\n"
} -returnCodes error -result {ervolt: playback: the log holds no complete AC block; the run stopped early}

test playback-2.2 {a garbled transconductance fails} -body {
    ::ervolt::playback::read_ac "ERVOLT-BEGIN playback.ac\nERVOLT-AC 0.010 0.010\ngmn = nan\nERVOLT-END playback.ac\n"
} -returnCodes error -result {ervolt: playback: garbled line 'gmn = nan' in the AC block}

test playback-2.3 {a complete AC block is read by bias and name} -body {
    ::ervolt::playback::read_ac "ERVOLT-BEGIN playback.ac\nERVOLT-AC 0.010 0.030\ngmn = 1.5e-5\ngmnf = 1.4e-5\nERVOLT-END playback.ac\n"
} -result {{10 30} {gmn 1.5e-5 gmnf 1.4e-5}}

test playback-2.4 {the Tcl evaluation must agree with ngspice within 1e-5, just inside passes and just past fails} -body {
    list [catch {::ervolt::playback::check_agreement R nmos {0.99e-5 0.01 0.15 Id}}] \
        [catch {::ervolt::playback::check_agreement R nmos {1.01e-5 0.01 0.15 Id}} message] $message
} -result {0 1 {ervolt: playback: ngspice's Id of the fitted R nmos differs from the Tcl evaluation by 1.01e-05 at Vgs 0.01 V, Vds 0.15 V (bound 1e-5)}}

test playback-2.5 {the largest disagreement is found in either order} -body {
    set model [::playback_test::model]
    lassign [::ervolt::fit::sample_current $model nmos 0.4 0.2] id ratio
    lassign [::ervolt::fit::sample_current $model nmos 0.5 0.3] id2 ratio2
    set small [list 0.4 0.2 0 0 [expr {$id * (1 + 2e-6)}] $ratio]
    set large [list 0.5 0.3 0 0 $id2 [expr {$ratio2 * (1 - 3e-6)}]]
    lmap pairs [list [list $small $large] [list $large $small]] {
        lassign [::ervolt::playback::disagreement $model nmos $pairs] share vgs vds quantity
        list [format %.1e $share] $vgs $vds $quantity
    }
} -result {{3.0e-06 0.5 0.3 gm/Id} {3.0e-06 0.5 0.3 gm/Id}}

test playback-2.6 {a swap log cut short fails} -body {
    ::ervolt::playback::read_swaps "ERVOLT-SWAP nmos 0.50 0.30 kit forward\n-i(vh1kf) = 1.2e-5\nERVOLT-SWAP nmos 0.50 0.30 kit swapped\n"
} -result {{nmos 0.50 0.30 kit forward} 1.2e-5}

cleanupTests
namespace delete ::playback_test

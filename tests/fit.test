# Device fit and gate tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::fit_test {
    variable folder [makeDirectory fit_runs]
    variable slice [file join $::ervolt::root tests cases sweep_R_nmos_slice.sweep]
    variable range {-0.35 0.69 0.05 0.71}

    proc note {message} {
        puts "  $message"
        flush stdout
    }

    # A model of two terms, P = c0 + c1 L1(v'), the same for both devices.
    proc small_model {{on 1e-3} {coefficients {-12.0 3.0}}} {
        variable range
        set device [dict create model x on_current $on range $range degrees {16 10} \
            terms {{0 0} {1 0}} coefficients $coefficients points 0 curve {} \
            fusion {eta 0.001 mode 5-fold curve {1.5 1.2}}]
        return [dict create flavour R process tt method test temp 25 reference gm_ac seconds 0 \
            devices [dict create nmos $device pmos $device]]
    }

    # A held-out sample whose Id is off the fit by a factor, and gm/Id by another.
    proc sample {model polarity vgs vds id_factor ratio_factor} {
        lassign [::ervolt::fit::sample_current $model $polarity $vgs $vds] id ratio
        return [list $vgs $vds [expr {$id / $id_factor}] [expr {$ratio / $ratio_factor}]]
    }

    proc worst {score name} {
        set entry [dict get $score $name]
        list [format %.4f [dict get $entry worst]] [dict get $entry vgs] [dict get $entry vds] [dict get $entry count]
    }

    # The slice of the R nmos training sweep fitted on all 77 terms of degrees 10 and 6.
    proc slice_model {} {
        variable slice
        variable slice_model
        if {![info exists slice_model]} {
            set sweep [::ervolt::sweep::read_sweep $slice 0]
            set samples [::ervolt::fit::samples $sweep gm_ac]
            set device [::ervolt::fit::least_squares $samples 25 {10 6} [::ervolt::surface::terms 10 6]]
            dict set device on_current 1e-5
            dict set device model nmos_rvt
            set slice_model [dict create flavour R method test temp 25 reference gm_ac seconds 0 \
                devices [dict create nmos $device pmos $device]]
        }
        return $slice_model
    }

    # Run a script and return what it printed.
    proc capture {script} {
        variable captured ""
        rename ::puts ::fit_test::real_puts
        proc ::puts {args} {
            append ::fit_test::captured [lindex $args end] \n
        }
        set code [catch {uplevel 1 $script} result]
        rename ::puts {}
        rename ::fit_test::real_puts ::puts
        if {$code} {
            error $result
        }
        return $captured
    }

    # Drain currents of nmos_rvt in ngspice at {Vg Vds} biases: the current into
    # the drain held high, and with drain and source swapped, into the source
    # held high, bulk at 0 V in both.
    proc swapped_run {biases} {
        variable folder
        set lines [list "* Ervolt fit test: drain and source swapped" \
            ".include \"[::ervolt::kit::model_file tt]\"" ".temp 25" \
            ".option abstol=1e-16 reltol=1e-6 gmin=1e-15"]
        set number 0
        set prints {}
        foreach bias $biases {
            lassign $bias vg vds
            incr number
            lappend lines "vg$number g$number 0 $vg" "vf$number f$number 0 $vds" "vs$number s$number 0 $vds" \
                "nf$number f$number g$number 0 0 nmos_rvt l=2e-08 nfin=1" \
                "ns$number 0 g$number s$number 0 nmos_rvt l=2e-08 nfin=1"
            lappend prints -i(vf$number) -i(vs$number)
        }
        lappend lines ".control" "set numdgt=15" "op" {*}[lmap print $prints {string cat "print " $print}] ".endc" ".end"
        set text [::ervolt::ngspice::run [file join $folder swap] [join $lines \n] "swap test" 1]
        set currents {}
        foreach print $prints {
            if {![regexp -line "^[string map {( \\( ) \\)} $print] = (\\S+)\$" $text -> value]} {
                error "no $print in the swap run's log"
            }
            lappend currents $value
        }
        return $currents
    }

    # Write a model file with one line changed by a string map.
    proc garbled {name mapping} {
        variable folder
        set path [file join $folder $name.tcl]
        ::ervolt::device_model::write $path [small_model] test
        ::ervolt::util::write_file $path [string map $mapping [::ervolt::util::read_file $path]]
        return $path
    }
}

# Samples

test fit-1.1 {samples are magnitudes, and gm/Id of a p device is sign times gm over Id} -body {
    set sweep {polarity pmos columns {vgs vds id gm_ac} rows {{-0.40 -0.20 -2e-5 1e-4}}}
    ::ervolt::fit::samples $sweep gm_ac
} -result {{0.4 0.2 2e-5 5.0}}

test fit-1.2 {a sample with Id of the wrong sign, a gm/Id of zero or an empty sweep fails} -body {
    set results {}
    foreach rows {{{0.40 0.20 -2e-5 1e-4}} {{0.40 0.20 2e-5 0.0}} {}} {
        lappend results [catch {::ervolt::fit::samples [dict create polarity nmos columns {vgs vds id gm_ac} \
            rows $rows] gm_ac} message] [lindex [split $message :] 2]
    }
    set results
} -result {1 { the nmos sweep holds Id -2e-5 A at Vgs 0.40 V, Vds 0.20 V; a conducting device of this type gives positive Vds and Id} 1 { gm/Id is 0.0 /V at Vgs 0.40 V, Vds 0.20 V of the nmos sweep (gm_ac); no relative error can be taken of it} 1 { the nmos sweep holds no point}}

# Evaluation

# 2 Vt = 0.051385158 V, w = 0.206495604 V and v = 0.377555223 V (surface-1.3),
# v' = 2 (0.377555223 + 0.35) / 1.04 - 1 = 0.399144660, so P = -12 + 3 v' =
# -10.802566, exp(P) = 2.034722e-5, and tanh(0.2 / 0.051385158) = 0.999168.
# Id = 2.03303e-5 A, and gm/Id = 3 * 2 / 1.04 = 5.76923 /V.
test fit-2.1 {the current and gm/Id of a two-term fit, worked by hand} -body {
    lassign [::ervolt::fit::current [::fit_test::small_model] nmos 0.4 0.2 0.0] id ratio
    list [format %.5e $id] [format %.5f $ratio]
} -result {2.03303e-05 5.76923}

test fit-2.2 {the p device gives the n device's current with every sign turned} -body {
    set model [::fit_test::small_model]
    lassign [::ervolt::fit::current $model nmos 0.4 0.2 0.0] n_id n_ratio
    lassign [::ervolt::fit::current $model pmos -0.4 -0.2 0.0] p_id p_ratio
    list [expr {$p_id == -$n_id}] [expr {$p_ratio == -$n_ratio}] [expr {$p_id < 0}]
} -result {1 1 1}

test fit-2.3 {swapping drain and source turns the sign of Id and keeps its magnitude, across the grid} -body {
    set model [::fit_test::slice_model]
    set results {}
    foreach polarity {nmos pmos} sign {1 -1} {
        foreach vg {0.0 0.13 0.35 0.52 0.69} {
            foreach vds {0.01 0.05 0.21 0.44 0.70} {
                set forward [lindex [::ervolt::fit::current $model $polarity [expr {$sign * $vg}] \
                    [expr {$sign * $vds}] 0.0] 0]
                set swapped [lindex [::ervolt::fit::current $model $polarity [expr {$sign * $vg}] \
                    0.0 [expr {$sign * $vds}]] 0]
                lappend results [expr {$forward != 0.0 && abs($swapped + $forward) <= 1e-12 * abs($forward)}]
            }
        }
    }
    list [llength $results] [lsort -unique $results]
} -result {50 1}

test fit-2.4 {gm/Id of the fit equals a difference of ln Id of the fit over +-0.1 mV} -body {
    set model [::fit_test::slice_model]
    set results {}
    foreach polarity {nmos pmos} sign {1 -1} {
        set step 1e-4
        set above [lindex [::ervolt::fit::current $model $polarity [expr {$sign * 0.45 + $step}] [expr {$sign * 0.3}] 0.0] 0]
        set below [lindex [::ervolt::fit::current $model $polarity [expr {$sign * 0.45 - $step}] [expr {$sign * 0.3}] 0.0] 0]
        set difference [expr {(log(abs($above)) - log(abs($below))) / (2.0 * $step)}]
        set ratio [lindex [::ervolt::fit::current $model $polarity [expr {$sign * 0.45}] [expr {$sign * 0.3}] 0.0] 1]
        lappend results [expr {abs($ratio / $difference - 1.0) < 1e-6 ? "equal" : "$ratio against $difference"}]
    }
    set results
} -result {equal equal}

test fit-2.5 {the terms of another flavour gain every lower v degree of each, in order of first need} -body {
    ::ervolt::fit::closure {{2 1} {0 0} {1 1} {0 3}}
} -result {{0 1} {1 1} {2 1} {0 0} {0 3}}

test fit-2.6 {a term outside the basis fails the least-squares fit} -body {
    ::ervolt::fit::least_squares {{0.4 0.2 1e-5 5.0} {0.5 0.3 2e-5 4.0}} 25 {10 6} {{0 0} {11 0}}
} -returnCodes error -result {ervolt: fit: term {11 0} is not in the basis of degrees 10 and 6}

test fit-2.8 {a subset below the least count of 40 points fails, and one of 40 keeps the samples' order} -body {
    set samples {}
    for {set i 0} {$i < 100} {incr i} {
        lappend samples [list $i]
    }
    set kept [::ervolt::transfer::subset $samples 40 11]
    list [catch {::ervolt::transfer::subset $samples 39 11} message] $message [llength $kept] \
        [expr {$kept eq [lsort -integer -index 0 $kept]}] [llength [lsort -unique $kept]]
} -result {1 {ervolt: transfer: a subset of 39 points is not from the least count of 40 to the 100 samples} 40 1 40}

test fit-2.9 {a fusion fit keeps the base's scaling and terms and records its eta} -body {
    set base [dict get [::fit_test::slice_model] devices nmos]
    set sweep [::ervolt::sweep::read_sweep $::fit_test::slice 0]
    set samples [::ervolt::transfer::subset [::ervolt::fit::samples $sweep gm_ac] 60 11]
    set fused [::ervolt::transfer::fuse $samples 25 $base]
    list [expr {[dict get $fused range] eq [dict get $base range]}] [expr {[dict get $fused terms] eq [dict get $base terms]}] \
        [dict get $fused fusion mode] [expr {[dict get $fused fusion eta] in $::ervolt::fusion::etas}] [dict get $fused points]
} -result {1 1 leave-one-out 1 60}

# The slice fit is compared in the bound of the gates: relative where Id is
# far above 1 % of the on-current, in log10 at Vgs 0.10 V.
test fit-2.7 {one ngspice run with drain and source swapped agrees with the fit} -body {
    set model [::fit_test::slice_model]
    set biases {{0.50 0.30} {0.30 0.10} {0.66 0.62} {0.10 0.46}}
    set results {}
    foreach bias $biases {forward swapped} [::fit_test::swapped_run $biases] {
        lassign $bias vg vds
        set fitted [lindex [::ervolt::fit::current $model nmos $vg 0.0 $vds] 0]
        set error [expr {$vg > 0.2 ? 100.0 * abs(-$fitted / $swapped - 1.0) : abs(log10(-$fitted / $swapped))}]
        set bound [expr {$vg > 0.2 ? 5.0 : 0.02}]
        ::fit_test::note "Vg $vg V, Vds $vds V: forward [format %.5g $forward] A, swapped [format %.5g $swapped] A,\
            fit [format %.5g $fitted] A, error [format %.3g $error] (bound $bound)"
        lappend results [expr {$fitted < 0.0 && $error <= $bound}]
    }
    set results
} -result {1 1 1 1}

# Gate figures

test fit-3.1 {an Id error just inside and just past 5 %} -body {
    set model [::fit_test::small_model]
    lmap factor {1.0499 1.0501} {
        lindex [::fit_test::worst [::ervolt::gates::score $model nmos \
            [list [::fit_test::sample $model nmos 0.4 0.2 $factor 1.0]]] id] 0
    }
} -result {4.9900 5.0100}

test fit-3.2 {a log10 Id error just inside and just past 0.02 decades, below 1 % of the on-current} -body {
    set model [::fit_test::small_model 1.0]
    lmap decades {0.0199 0.0201} {
        set score [::ervolt::gates::score $model nmos \
            [list [::fit_test::sample $model nmos 0.4 0.2 [expr {10 ** $decades}] 1.0]]]
        list [format %.5f [dict get $score log worst]] [dict get $score id count]
    }
} -result {{0.01990 0} {0.02010 0}}

test fit-3.3 {a gm/Id error just inside and just past 5 %} -body {
    set model [::fit_test::small_model]
    lmap factor {1.0499 1.0501} {
        lindex [::fit_test::worst [::ervolt::gates::score $model pmos \
            [list [::fit_test::sample $model pmos 0.4 0.2 1.0 $factor]]] gm] 0
    }
} -result {4.9900 5.0100}

test fit-3.4 {Id just above 1 % of the on-current is scored relative, just below in log10} -body {
    set model [::fit_test::small_model]
    lassign [::ervolt::fit::sample_current $model nmos 0.4 0.2] id
    lmap share {1.000001 0.999999} {
        dict set model devices nmos on_current [expr {$id / 0.01 / $share}]
        set score [::ervolt::gates::score $model nmos [list [::fit_test::sample $model nmos 0.4 0.2 1.0 1.0]]]
        list [dict get $score id count] [dict get $score log count]
    }
} -result {{1 0} {0 1}}

test fit-3.5 {the worst of two unequal errors is kept in either order, with its bias} -body {
    set model [::fit_test::small_model]
    set small [::fit_test::sample $model nmos 0.4 0.2 1.02 1.01]
    set large [::fit_test::sample $model nmos 0.5 0.3 1.03 1.04]
    lmap samples [list [list $small $large] [list $large $small]] {
        set score [::ervolt::gates::score $model nmos $samples]
        list [::fit_test::worst $score id] [::fit_test::worst $score gm]
    }
} -result {{{3.0000 0.5 0.3 2} {4.0000 0.5 0.3 2}} {{3.0000 0.5 0.3 2} {4.0000 0.5 0.3 2}}}

# With the on-current at 1 mA, Id at Vgs 0.4 or 0.5 V lies above 1 % of it and Id at 0 V below.
test fit-3.6 {the worst over n and p is kept in either order, with its device} -body {
    set model [::fit_test::small_model]
    set n [::ervolt::gates::score $model nmos [list [::fit_test::sample $model nmos 0.4 0.2 1.02 1.0] \
        [::fit_test::sample $model nmos 0.0 0.1 1.0 1.0]]]
    set p [::ervolt::gates::score $model pmos [list [::fit_test::sample $model pmos 0.5 0.3 1.03 1.0] \
        [::fit_test::sample $model pmos 0.0 0.1 1.0 1.0]]]
    set results {}
    foreach pair [list [list nmos $n pmos $p] [list pmos $p nmos $n]] {
        set worst [::ervolt::gates::worst $pair]
        lappend results [dict get $worst id device] [format %.4f [dict get $worst id worst]]
    }
    set results
} -result {pmos 3.0000 pmos 3.0000}

test fit-3.7 {an empty held-out set fails, and so does a figure with no point} -body {
    set model [::fit_test::small_model]
    set score [::ervolt::gates::score $model nmos [list [::fit_test::sample $model nmos 0.4 0.2 1.0 1.0]]]
    list [catch {::ervolt::gates::score $model nmos {}} message] $message \
        [catch {::ervolt::gates::worst [list nmos $score]} message] $message
} -result {1 {ervolt: gates: no held-out point to score the nmos fit at} 1 {ervolt: gates: the nmos fit has no held-out point for its log_id_worst_dec figure}}

test fit-3.8 {the bench prints each figure as name = value} -body {
    set model [::fit_test::small_model]
    set n [::ervolt::gates::score $model nmos [list [::fit_test::sample $model nmos 0.4 0.2 1.02 1.01] \
        [::fit_test::sample $model nmos 0.0 0.1 1.01 1.0]]]
    set text [::fit_test::capture {::ervolt::gates::print R [::ervolt::gates::worst [list nmos $n]]}]
    lsearch -all -inline -regexp [split $text \n] { = }
} -result {{id_worst_pct = 2.000} {log_id_worst_dec = 0.00432} {gm_over_id_worst_pct = 1.000}}

test fit-3.9 {the bench fails outside signoff's folder and on an unknown flavour} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set results [list [catch {::ervolt::gates::bench R} message] $message \
        [catch {::ervolt::gates::bench nokit} message] $message]
    array set ::env $saved
    set results
} -result {1 {ervolt: device bench R: SIGNOFF_DIR is not set; signoff runs this bench at each device corner} 1 {ervolt: unknown flavour 'nokit' (known: R, L, SL)}}

# A corner whose process or temperature make did not fit fails, and none falls back to tt.
test fit-3.9b {the bench fails at a process with no fit, an unknown process and another temperature} -body {
    set saved [array get ::env SIGNOFF_*]
    set folder [file join $::fit_test::folder bench]
    set root $::ervolt::root
    set ::ervolt::root [file join $::fit_test::folder project]
    file mkdir [file join $::ervolt::root signoff]
    file copy -force [file join $root signoff ervolt.devices.corners.toml] [file join $::ervolt::root signoff]
    ::ervolt::device_model::write [::ervolt::device_model::path tt R] [::fit_test::small_model] test
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice]]
    set results {}
    foreach {process temp} {ss 100 sf 25 tt -40} {
        array set ::env [list SIGNOFF_PROCESS $process SIGNOFF_TEMP $temp]
        catch {::ervolt::gates::bench R} message
        lappend results [regsub -all {/\S+/project/} $message {}]
    }
    set ::ervolt::root $root
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    join $results \n
} -result {ervolt: no fitted device model at build/devices/ss/R/fit.tcl; make writes it
ervolt: unknown process 'sf' (known: tt, ss, ff)
ervolt: build/devices/tt/R/fit.tcl holds the fit of R in process tt at 25 C, not of R in process tt at -40 C}

# Report

# The fit gives 2.03303e-5 A at Vgs 0.4 V and Vds 0.2 V (fit-2.1), so with a
# channel current of 1.1e-5 A its non-channel share is 1 - 1.1 / 2.03303 = 45.89 %.
test fit-3.10 {the point of largest non-channel share is found in either order, with the fit's share} -body {
    set rows {{0.4 0.2 2.2e-5 1.1e-5} {0.5 0.3 3e-5 2.7e-5}}
    lmap order [list $rows [lreverse $rows]] {
        lassign [::ervolt::device_report::non_channel [::fit_test::small_model] nmos \
            [dict create polarity nmos columns {vgs vds id ids} rows $order]] share vgs vds fitted
        list $share $vgs $vds [format %.4f $fitted]
    }
} -result {{0.5 0.4 0.2 0.4589} {0.5 0.4 0.2 0.4589}}

# Model files

test fit-4.1 {a model file reads back as it was written} -body {
    set path [file join $::fit_test::folder written.tcl]
    ::ervolt::device_model::write $path [::fit_test::small_model] test
    expr {[::ervolt::device_model::read $path R tt 25] eq [::fit_test::small_model]}
} -result 1

test fit-4.1b {the reader refuses the fit of another flavour, process or temperature} -body {
    set path [file join $::fit_test::folder written.tcl]
    ::ervolt::device_model::write $path [::fit_test::small_model] test
    set results {}
    foreach asked {{L tt 25} {R ss 25} {R tt 100} {R tt 25.0} {R tt hot}} {
        catch {::ervolt::device_model::read $path {*}$asked} message
        lappend results [regsub -all {/\S+/} $message {}]
    }
    join [lrange $results 0 2] \n
} -result {ervolt: written.tcl holds the fit of R in process tt at 25 C, not of L in process tt at 25 C
ervolt: written.tcl holds the fit of R in process tt at 25 C, not of R in process ss at 25 C
ervolt: written.tcl holds the fit of R in process tt at 25 C, not of R in process tt at 100 C}

test fit-4.1c {the temperature is compared as a number, and one that is no number fails} -body {
    set path [file join $::fit_test::folder written.tcl]
    ::ervolt::device_model::write $path [::fit_test::small_model] test
    list [expr {[::ervolt::device_model::read $path R tt 25.0] ne ""}] \
        [catch {::ervolt::device_model::read $path R tt hot} message] [regsub -all {/\S+/} $message {}]
} -result {1 1 {ervolt: the temperature 'hot' asked of written.tcl is not a number}}

test fit-4.1d {a temperature within 1e-9 C of the fit's is the same, and one just past it is not} -body {
    set path [file join $::fit_test::folder written.tcl]
    ::ervolt::device_model::write $path [::fit_test::small_model] test
    lmap temp {25.0000000005 24.9999999995 25.000000002 24.999999998} {
        catch {::ervolt::device_model::read $path R tt $temp}
    }
} -result {0 0 1 1}

test fit-4.2 {a missing model file fails} -body {
    ::ervolt::device_model::read [file join $::fit_test::folder none.tcl] R tt 25
} -returnCodes error -match glob -result {ervolt: no fitted device model at */none.tcl; make writes it}

test fit-4.3 {a garbled model file fails, naming what is wrong} -body {
    set results {}
    foreach {name mapping} {
        brace {"devices \{" "devices \{\{"}
        field {"seconds 0" "secs 0"}
        flavour {"flavour R" "flavour nokit"}
        coefficient {"coefficients {-12.0 3.0}" "coefficients {-12.0 x3}"}
        count {"coefficients {-12.0 3.0}" "coefficients {-12.0}"}
        term {"terms {{0 0} {1 0}}" "terms {{0 0} {17 0}}"}
        range {"range {-0.35 0.69 0.05 0.71}" "range {0.69 -0.35 0.05 0.71}"}
        on {"on_current 1e-3" "on_current 0"}
        device {"    pmos \{" "    qmos \{"}
        fusion {"eta 0.001" "eta small"}
    } {
        catch {::ervolt::device_model::read [::fit_test::garbled $name $mapping] R tt 25} message
        lappend results [regsub {^ervolt: \S+/} $message {}]
    }
    join $results \n
} -result {brace.tcl is not a list of field names and values
field.tcl: fields 'flavour process method temp reference secs devices' are not 'flavour process method temp reference seconds devices'
flavour.tcl: unknown flavour 'nokit' (known: R, L, SL)
coefficient.tcl, nmos: coefficient 'x3' is not a number
count.tcl, nmos: 2 terms for 1 coefficients
term.tcl, nmos: term '17 0' is not two degrees within 16 and 10
range.tcl, nmos: range '0.69 -0.35 0.05 0.71' is not {vmin vmax wmin wmax} with each maximum above its minimum
on.tcl, nmos: on-current '0' is not a positive number
device.tcl: devices fields 'nmos qmos' are not 'nmos pmos'
fusion.tcl, nmos: fusion value 'small' is not a number}

# Cross-validation stop

test fit-5.1 {the longest wait between new least errors, in both orders and with a tie} -body {
    lmap curve {{5 4 4.5 4.2 3 3.5} {5 3 4.5 4.2 4 3.5} {5 4 4 4 4} {7}} {::ervolt::cv_study::longest_wait $curve}
} -result {3 1 1 0}

test fit-5.2 {a patience equal to the longest wait reaches the least error, and one below it stops short} -body {
    set curve {5 4 4.5 4.2 3 3.5 3.6 3.7 3.8}
    list [::ervolt::cv_study::stopped $curve 3] [::ervolt::cv_study::stopped $curve 2] [::ervolt::cv_study::stopped $curve 9]
} -result {{8 5} {4 2} {9 5}}

test fit-5.3 {an empty curve has no wait} -body {
    ::ervolt::cv_study::longest_wait {}
} -returnCodes error -result {ervolt: cross-validation study: an empty curve has no least error}

# The curves of the R fit made before the rows below 10 mV were added, whose
# least errors chose 120 and 113 terms.
test fit-5.4 {the fit's patience chooses the counts that the whole curves of the earlier R fit chose} -body {
    set curves [::ervolt::util::read_dict [file join $::ervolt::root tests cases cv_curves_R_1260.tcl] {nmos pmos} curves]
    lmap polarity {nmos pmos} {
        set curve [dict get $curves $polarity]
        list [::ervolt::numerics::least_count $curve] [::ervolt::cv_study::longest_wait $curve] \
            [::ervolt::cv_study::stopped $curve $::ervolt::fit::patience]
    }
} -result {{120 29 {170 120}} {113 13 {163 113}}}

test fit-5.5 {a study file with no curve fails} -body {
    set path [file join $::fit_test::folder study.tcl]
    ::ervolt::util::write_file $path "flavour R\npolarity nmos\npoints 4\nseconds 1.0\n"
    ::ervolt::cv_study::read $path
} -returnCodes error -match glob -result {ervolt: *study.tcl is not cross-validation study (no curve)}

cleanupTests
namespace delete ::fit_test

package require Tcl 8.6
package require tcltest 2.5

# sourcing defines the procedures without running the bench
source [file join [file dirname [file dirname [file normalize [info script]]]] model fit.tcl]

namespace eval ::modeltest {
    namespace import ::tcltest::*

    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable electron 1.602176634e-19
    variable scratch
    variable folders 0
    variable image ""
    variable compile_message ""

    # scratch area, outside the work tree
    close [file tempfile scratch model_test]
    file delete $scratch
    file mkdir $scratch

    proc folder {} {
        variable scratch
        variable folders
        set path [file join $scratch run[incr folders]]
        file mkdir $path
        return $path
    }

    # One image serves every run. A compile that fails leaves none, and every
    # run then fails with the compiler's message.
    if {[catch {fit::compile [folder]} message]} {
        set compile_message $message
    } else {
        set image $message
    }

    # quiet channel: no reset, no rise poles to speak of, no noise
    variable quiet [dict create cf_eff 2.751e-15 rise_tau 1e-12 iex 0 vt 0.025865 enc 0 baseline 0.65 cinj 9.245e-15 time_step 0.1e-9]

    proc run {changes stimulus} {
        variable image
        variable compile_message
        variable quiet
        if {$image eq ""} {
            error "the model did not compile: $compile_message"
        }
        return [fit::model_run $image [folder] [dict merge $quiet $changes] $stimulus record.dat]
    }

    proc level {table time} {
        measure::value_at [dict get $table time] [dict get $table out] $time
    }

    proc excess {table time} {
        expr {[level $table $time] - 0.65}
    }

    proc rise_edges {table} {
        measure::crossings [dict get $table time] [dict get $table hit] 0.5 rise
    }

    proc fall_edges {table} {
        measure::crossings [dict get $table time] [dict get $table hit] 0.5 fall
    }

    proc close_to {actual expected tolerance} {
        if {![string is double -strict $actual]} {
            return "got \"$actual\", not a number"
        }
        if {abs($actual - $expected) <= $tolerance * abs($expected)} {
            return ok
        }
        return "got $actual, expected $expected within [expr {$tolerance * 100}]%"
    }

    proc step_of {electrons} {
        variable electron
        expr {$electrons * $electron / 2.751e-15}
    }

    # Saturating reset with no rise poles: the 10 ps slices of the detector
    # pulse by fourth-order Runge-Kutta in 1 ps steps, then the exact solution,
    # in which exp(v/vt) - 1 decays with cf vt / iex.
    proc saturating_fall {electrons iex delay} {
        variable electron
        set cf 2.751e-15
        set vt 0.025865
        set height [expr {$electrons * $electron / 1.5e-9}]
        set level 0.0
        set step 1e-12
        for {set slice 0} {$slice < 200} {incr slice} {
            set from [expr {$slice * 10e-12}]
            set current [expr {$height * ([fit::trapezoid $from] + [fit::trapezoid [expr {$from + 10e-12}]]) / 2.0}]
            for {set sub 0} {$sub < 10} {incr sub} {
                set k1 [slope $current $level $iex $cf $vt]
                set k2 [slope $current [expr {$level + $step * $k1 / 2.0}] $iex $cf $vt]
                set k3 [slope $current [expr {$level + $step * $k2 / 2.0}] $iex $cf $vt]
                set k4 [slope $current [expr {$level + $step * $k3}] $iex $cf $vt]
                set level [expr {$level + $step * ($k1 + 2.0 * $k2 + 2.0 * $k3 + $k4) / 6.0}]
            }
        }
        set fall_tau [expr {$cf * $vt / $iex}]
        expr {$vt * log(1.0 + (exp($level / $vt) - 1.0) * exp(-($delay - 2e-9) / $fall_tau))}
    }

    proc slope {current level iex cf vt} {
        expr {($current - $iex * (1.0 - exp(-$level / $vt))) / $cf}
    }

    proc rms {values} {
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        set mean [expr {$sum / [llength $values]}]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        return [expr {sqrt($squares / [llength $values])}]
    }

    # exponential fall from top at time zero, sampled every step
    proc decay {base top tau step end} {
        set t {}
        set v {}
        for {set index 0} {$index * $step <= $end} {incr index} {
            set time [expr {$index * $step}]
            lappend t $time
            lappend v [expr {$base + ($top - $base) * exp(-$time / $tau)}]
        }
        return [list $t $v]
    }

    proc grid {step end} {
        set times {}
        for {set index 0} {$index * $step <= $end} {incr index} {
            lappend times [expr {$index * $step}]
        }
        return $times
    }

    # charge and sign

    test model-1.1 {1630 e- with the reset off settle exactly at q over Cf} -body {
        set table [run {} {charge 1630 start 50e-9 stop 200e-9}]
        close_to [excess $table 150e-9] [step_of 1630] 1e-6
    } -result ok

    test model-1.2 {holes move OUT down by the same step} -body {
        set table [run {} {charge -1630 start 50e-9 stop 200e-9}]
        close_to [excess $table 150e-9] [expr {-[step_of 1630]}] 1e-6
    } -result ok

    test model-1.3 {OUT rests on the baseline before the charge} -body {
        set table [run {} {charge 1630 start 50e-9 stop 200e-9}]
        level $table 40e-9
    } -result 0.65

    # test injection

    # 28.25 mV on 9.245 fF is 1630 e-
    test model-2.1 {the rising INJ_EN edge injects electrons, the falling edge takes them back} -body {
        set table [run {} {inject_high 0.47825 inject_low 0.45 inject_rise 50e-9 inject_fall 150e-9 stop 200e-9}]
        list [close_to [excess $table 100e-9] [expr {9.245e-15 * 0.02825 / 2.751e-15}] 1e-6] \
            [expr {abs([excess $table 190e-9]) < 1e-12}]
    } -result {ok 1}

    test model-2.2 {an edge from an unknown INJ_EN injects nothing} -body {
        set table [run {} {inject_from_unknown 1 inject_high 0.47825 inject_low 0.45 inject_rise 50e-9 inject_fall 150e-9 stop 200e-9}]
        list [expr {abs([excess $table 100e-9]) < 1e-12}] \
            [close_to [excess $table 190e-9] [expr {-9.245e-15 * 0.02825 / 2.751e-15}] 1e-6]
    } -result {1 ok}

    test model-2.3 {equal injection levels inject no charge} -body {
        set table [run {} {inject_high 0.45 inject_low 0.45 inject_rise 50e-9 inject_fall 150e-9 stop 200e-9}]
        expr {abs([excess $table 100e-9]) < 1e-12}
    } -result 1

    # reset

    # A linear fall with the same constant would leave 0.106 of the step at
    # 200 ns, the saturating reset 0.46 of it.
    test model-3.1 {the reset discharges as a saturating current} -body {
        set table [run {iex 0.8e-9} {charge 1630 start 50e-9 stop 400e-9}]
        set result {}
        foreach delay {100e-9 200e-9 300e-9} {
            lappend result [close_to [excess $table [expr {50e-9 + $delay}]] [saturating_fall 1630 0.8e-9 $delay] 1e-3]
        }
        set result
    } -result {ok ok ok}

    test model-3.2 {a larger reset current discharges faster} -body {
        set table [run {iex 1.6e-9} {charge 1630 start 50e-9 stop 400e-9}]
        close_to [excess $table 150e-9] [saturating_fall 1630 1.6e-9 100e-9] 1e-3
    } -result ok

    # With vt at 10 V the reset stays linear, so the model must follow the
    # linear response that the fit solves with.
    test model-3.3 {at small signal the model follows the fit's linear response} -body {
        set iex [expr {2.751e-15 * 10.0 / 90e-9}]
        set table [run [list vt 10 iex $iex rise_tau 7e-9] {charge 1630 start 50e-9 stop 600e-9}]
        set t [dict get $table time]
        set out [dict get $table out]
        lassign [measure::peak $t $out 50e-9 600e-9] peak_time top
        set rise [measure::rise_time $t $out 0.65 $top 50e-9]
        set times [grid 0.1e-9 550e-9]
        set values [fit::model_response $times 1630 2.751e-15 7e-9 90e-9]
        lassign [measure::peak $times $values 0 550e-9] expected_time expected_top
        set expected_rise [measure::rise_time $times $values 0.0 $expected_top 0]
        list [close_to [expr {$top - 0.65}] $expected_top 2e-3] [close_to $rise $expected_rise 1e-2]
    } -result {ok ok}

    # rise poles

    # two equal poles reach 10% and 90% of a step 3.3579 tau apart
    test model-4.1 {two rise poles of 10 ns give a 33.6 ns 10-90% rise} -body {
        set table [run {rise_tau 10e-9} {charge 1630 start 50e-9 stop 400e-9}]
        set rise [measure::rise_time [dict get $table time] [dict get $table out] 0.65 [expr {0.65 + [step_of 1630]}] 50e-9]
        close_to $rise 33.579e-9 1e-2
    } -result ok

    # hit

    test model-5.1 {HIT rises once, where OUT crosses VTH} -body {
        set threshold [expr {0.65 + [step_of 1630] / 2.0}]
        set table [run {rise_tau 10e-9} [list charge 1630 start 50e-9 stop 400e-9 threshold $threshold]]
        set edges [rise_edges $table]
        set crossing [measure::crossings [dict get $table time] [dict get $table out] $threshold rise]
        list [llength $edges] [expr {abs([lindex $edges 0] - [lindex $crossing 0]) < 0.1e-9}]
    } -result {1 1}

    test model-5.2 {HIT falls a hold time after OUT returns below VTH less the hysteresis} -body {
        set threshold [expr {0.65 + 0.02}]
        set table [run {rise_tau 7e-9 iex 0.8e-9 hysteresis 5e-3 hold 200e-9} [list charge 1630 start 50e-9 stop 800e-9 threshold $threshold]]
        set edges [fall_edges $table]
        set crossing [measure::crossings [dict get $table time] [dict get $table out] [expr {$threshold - 5e-3}] fall]
        list [llength [rise_edges $table]] [llength $edges] [expr {abs([lindex $edges 0] - [lindex $crossing 0] - 200e-9) < 0.2e-9}]
    } -result {1 1 1}

    test model-5.3 {VTH above the peak gives no HIT} -body {
        set table [run {rise_tau 10e-9} [list charge 1630 start 50e-9 stop 400e-9 threshold [expr {0.65 + 1.01 * [step_of 1630]}]]]
        expr {[tcl::mathfunc::max {*}[dict get $table hit]] == 0}
    } -result 1

    test model-5.4 {VTH under the baseline holds HIT high} -body {
        set table [run {} {start 50e-9 stop 200e-9 threshold 0.6}]
        expr {[tcl::mathfunc::min {*}[dict get $table hit]] == 1}
    } -result 1

    # hold-off

    # The injection lifts OUT 94.9 mV for 100 ns, then the charge lifts it
    # again 2 ns after start, so OUT stays under VTH for start - 150 ns.
    proc dip {start} {
        run {hold 200e-9} [list inject_high 0.47825 inject_low 0.45 inject_rise 50e-9 inject_fall 150e-9 \
            charge 1630 start $start stop 800e-9 threshold 0.69]
    }

    test model-5.5 {a dip of 130 ns under a 200 ns hold gives one edge} -body {
        set table [dip 280e-9]
        list [llength [rise_edges $table]] [llength [fall_edges $table]]
    } -result {1 0}

    test model-5.6 {a gap of 300 ns over a 200 ns hold gives two edges} -body {
        set table [dip 450e-9]
        set falls [fall_edges $table]
        list [llength [rise_edges $table]] [llength $falls] [expr {abs([lindex $falls 0] - 350e-9) < 0.2e-9}]
    } -result {2 1 1}

    # noise

    # 100 e- on 3 fF is 5.341 mV rms
    test model-6.1 {OUT at rest carries enc electrons over Cf rms} -body {
        set table [run {cf_eff 3e-15 enc 100 rise_tau 20e-9 time_step 1e-9 seed 3} {start 1 stop 40e-6 sample 1e-9}]
        close_to [rms [dict get $table out]] [expr {100 * 1.602176634e-19 / 3e-15}] 0.08
    } -result ok

    test model-6.2 {the same seed repeats its noise} -body {
        set first [run {enc 70 rise_tau 7e-9 seed 11} {start 1 stop 2e-6}]
        set second [run {enc 70 rise_tau 7e-9 seed 11} {start 1 stop 2e-6}]
        expr {[dict get $first out] eq [dict get $second out]}
    } -result 1

    test model-6.3 {another seed draws other noise} -body {
        set first [run {enc 70 rise_tau 7e-9 seed 11} {start 1 stop 2e-6}]
        set second [run {enc 70 rise_tau 7e-9 seed 12} {start 1 stop 2e-6}]
        expr {[dict get $first out] eq [dict get $second out]}
    } -result 0

    # with a reset current the peak gain falls under q/Cf, and the noise is
    # referred to that peak, so 100 e- of noise is as large as a 100 e- pulse
    test model-6.4 {OUT at rest carries enc electrons at the peak gain} -body {
        set changes {cf_eff 3e-15 rise_tau 20e-9 iex 2e-9 time_step 1e-9}
        set pulse [run $changes {charge 100 start 100e-9 stop 1e-6}]
        set amplitude [expr {[tcl::mathfunc::max {*}[dict get $pulse out]] - 0.65}]
        set quiet_peak [expr {$amplitude / (100 * 1.602176634e-19 / 3e-15)}]
        set table [run [dict merge $changes {enc 100 seed 5}] {start 1 stop 40e-6 sample 1e-9}]
        list [expr {$quiet_peak < 0.9}] [close_to [rms [dict get $table out]] $amplitude 0.08]
    } -result {1 ok}

    # The defaults are the typical corner's fit, where the bench found
    # 51.74 mV/ke- at 1.63 ke-. Only the noise is turned off here.
    test model-7.1 {the defaults give the typical gain} -body {
        variable image
        variable compile_message
        if {$image eq ""} {
            error "the model did not compile: $compile_message"
        }
        set table [fit::model_run $image [folder] {enc 0} {charge 1630 start 300e-9 stop 800e-9 sample 0.25e-9} record.dat]
        set t [dict get $table time]
        set out [dict get $table out]
        set base [measure::window_mean $t $out 100e-9 290e-9]
        lassign [measure::peak $t $out 300e-9 800e-9] peak_time top
        close_to [measure::gain_mv_per_ke [expr {$top - $base}] 1630] 51.74 2e-3
    } -result ok

    # run-time parameters

    test parameter-1.1 {a word for a value fails} -body {
        run {cf_eff abc} {stop 100e-9}
    } -returnCodes error -match glob -result {*+cf_eff=abc is not a number*}

    test parameter-1.2 {a SPICE suffix fails} -body {
        run {cf_eff 2.75f} {stop 100e-9}
    } -returnCodes error -match glob -result {*+cf_eff=2.75f is not a number*}

    test parameter-1.3 {an empty value fails} -body {
        run {iex {}} {stop 100e-9}
    } -returnCodes error -match glob -result {*+iex= is not a number*}

    test parameter-1.4 {an infinite value fails} -body {
        run {rise_tau 1e999} {stop 100e-9}
    } -returnCodes error -match glob -result {*+rise_tau=1e999 is not a number*}

    test parameter-1.5 {a negative reset current fails} -body {
        run {iex -1e-9} {stop 100e-9}
    } -returnCodes error -match glob -result {*iex -1e-09 is negative*}

    test parameter-1.11 {a negative hold time fails} -body {
        run {hold -1e-9} {stop 100e-9}
    } -returnCodes error -match glob -result {*hold -1e-09 is negative*}

    test parameter-1.6 {a zero rise constant fails} -body {
        run {rise_tau 0} {stop 100e-9}
    } -returnCodes error -match glob -result {*rise_tau 0 is not positive*}

    test parameter-1.7 {a fractional seed fails} -body {
        run {seed 1.5} {stop 100e-9}
    } -returnCodes error -match glob -result {*+seed=1.5 is not an integer*}

    test parameter-1.8 {a time step under the resolution fails} -body {
        run {time_step 1e-13} {stop 100e-9}
    } -returnCodes error -match glob -result {*time_step 1e-13 is under the 1 ps resolution*}

    test parameter-1.9 {a misspelt parameter is caught by the echo} -body {
        run {cf_ef 3e-15} {stop 100e-9}
    } -returnCodes error -result {echo_check: the model does not report cf_ef}

    test parameter-1.10 {a garbled stimulus fails} -body {
        run {} {charge 1k6 stop 100e-9}
    } -returnCodes error -match glob -result {*+charge=1k6 is not a number*}

    # echo of the parameters

    variable line "sweptcharge_model: cf_eff=2.751e-15 iex=8.1e-10 seed=1"

    test echo-1.1 {values that match pass} -body {
        fit::echo_check "other output\n$line\n" {cf_eff 2.751e-15 iex 0.81e-9 seed 1}
    } -result {}

    test echo-1.2 {a value that differs fails} -body {
        fit::echo_check $line {cf_eff 2.9e-15}
    } -returnCodes error -result {echo_check: the model ran with cf_eff = 2.751e-15, not 2.9e-15}

    test echo-1.3 {no parameter line fails} -body {
        fit::echo_check "VCD info\n" {cf_eff 2.751e-15}
    } -returnCodes error -result {echo_check: the model printed no parameter line}

    test echo-1.4 {an unreadable field fails} -body {
        fit::echo_check "sweptcharge_model: cf_eff 2.751e-15" {cf_eff 2.751e-15}
    } -returnCodes error -result {echo_check: unreadable field "cf_eff" in the parameter line}

    # compiler and simulator

    test compile-1.1 {the model and its testbench compile} -body {
        if {$image eq ""} {
            error $compile_message
        }
        file exists $image
    } -result 1

    test compile-1.2 {a source with a syntax error fails} -body {
        fit::compile [folder] [list [file join $cases model_syntax_error.sv] [file join $project tb model_step_tb.sv]]
    } -returnCodes error -match glob -result {iverilog failed:*syntax error*}

    test compile-1.3 {a missing source fails} -body {
        fit::compile [folder] [list [file join $cases model_no_such_file.sv]]
    } -returnCodes error -match glob -result {iverilog failed:*}

    proc deck {name} {
        variable cases
        set path [folder]
        file copy [file join $cases $name] $path
        return $path
    }

    test spice-1.1 {a clean deck passes and leaves its output} -body {
        set path [deck model_divider_deck.spice]
        spice_run $path model_divider_deck.spice {model_divider.dat}
        dict get [measure::read_table [file join $path model_divider.dat] {v(b)}] v(b)
    } -result {0.0 0.1875 0.375 0.5625 0.75}

    test spice-1.2 {a deck with an error fails} -body {
        set path [deck model_error_deck.spice]
        spice_run $path model_error_deck.spice {model_divider.dat}
    } -returnCodes error -match glob -result {ngspice on model_error_deck.spice failed*}

    test spice-1.3 {a deck that writes no output fails} -body {
        set path [deck model_silent_deck.spice]
        spice_run $path model_silent_deck.spice {model_divider.dat}
    } -returnCodes error -match glob -result {ngspice on model_silent_deck.spice wrote no model_divider.dat*}

    test spice-1.4 {an old output does not pass for a new one} -body {
        set path [deck model_silent_deck.spice]
        close [open [file join $path model_divider.dat] w]
        spice_run $path model_silent_deck.spice {model_divider.dat}
    } -returnCodes error -match glob -result {*wrote no model_divider.dat*}

    # fall constant

    test fall-1.1 {50 ns exponential on a 0.6 V base} -body {
        lassign [decay 0.6 0.7 50e-9 0.5e-9 1e-6] t v
        close_to [fit::fall_constant $t $v 0.6 0.7 0] 50e-9 1e-6
    } -result ok

    test fall-1.2 {100 ns exponential} -body {
        lassign [decay 0.6 0.7 100e-9 0.5e-9 1e-6] t v
        close_to [fit::fall_constant $t $v 0.6 0.7 0] 100e-9 1e-6
    } -result ok

    test fall-1.3 {a signal that never falls to the lower level fails} -body {
        lassign [decay 0.6 0.7 100e-9 0.5e-9 50e-9] t v
        fit::fall_constant $t $v 0.6 0.7 0
    } -returnCodes error -match glob -result {fall_constant: the signal does not fall below*}

    test fall-1.4 {too few samples in the window fail} -body {
        lassign [decay 0.6 0.7 50e-9 10e-9 1e-6] t v
        fit::fall_constant $t $v 0.6 0.7 0
    } -returnCodes error -match glob -result {fall_constant: * at least 8 are needed}

    test fall-1.5 {fractions out of order fail} -body {
        lassign [decay 0.6 0.7 50e-9 0.5e-9 1e-6] t v
        fit::fall_constant $t $v 0.6 0.7 0 0.3 0.7
    } -returnCodes error -match glob -result {fall_constant: fractions must satisfy*}

    test fall-1.6 {a text sample fails} -body {
        lassign [decay 0.6 0.7 50e-9 0.5e-9 1e-6] t v
        fit::fall_constant $t [lreplace $v 5 5 nan] 0.6 0.7 0
    } -returnCodes error -match glob -result {*not a finite number*}

    test fall-1.7 {a top under the base fails} -body {
        lassign [decay 0.6 0.7 50e-9 0.5e-9 1e-6] t v
        fit::fall_constant $t $v 0.7 0.6 0
    } -returnCodes error -result {fall_constant: top 0.6 is not above base 0.7}

    # linear response and the solve

    test response-1.1 {with no reset the response settles at q over Cf} -body {
        set value [lindex [fit::model_response {500e-9} 1630 2.751e-15 7e-9 1.0] 0]
        close_to $value [step_of 1630] 1e-5
    } -result ok

    test response-1.2 {the tail decays with the fall constant} -body {
        lassign [fit::model_response {400e-9 500e-9} 1630 2.751e-15 7e-9 90e-9] early late
        close_to [expr {$late / $early}] [expr {exp(-100.0 / 90.0)}] 1e-6
    } -result ok

    test response-1.3 {a fall constant near the rise constant fails} -body {
        fit::model_response {0 1e-9} 1630 2.751e-15 7e-9 8e-9
    } -returnCodes error -match glob -result {model_response: fall_tau * is not well above rise_tau*}

    test response-1.4 {a garbled charge fails} -body {
        fit::model_response {0 1e-9} 1e3x 2.751e-15 7e-9 90e-9
    } -returnCodes error -match glob -result {*charge must be a finite number*}

    proc recovered {rise_tau fall_tau} {
        set times [grid 0.1e-9 800e-9]
        set values [fit::model_response $times 50 2.751e-15 $rise_tau $fall_tau]
        lassign [fit::pulse_shape $times $values 0.0 0.0] rise fall
        lassign [fit::solve_constants $rise $fall 50 2.751e-15] found_rise found_fall
        list [close_to $found_rise $rise_tau 1e-3] [close_to $found_fall $fall_tau 1e-3]
    }

    test solve-1.1 {recovers 7 ns and 90 ns from their response} -body {
        recovered 7e-9 90e-9
    } -result {ok ok}

    test solve-1.2 {recovers 4 ns and 150 ns from their response} -body {
        recovered 4e-9 150e-9
    } -result {ok ok}

    test solve-1.3 {a fall shorter than the rise fails} -body {
        fit::solve_constants 20e-9 5e-9 50 2.751e-15
    } -returnCodes error -match glob -result {solve_constants: rise * and fall * do not describe a pulse}

    # corner constants and the figure

    test thermal-1.1 {kT/q at 27 C} -body {
        close_to [fit::thermal_voltage 27] 0.0258649 1e-5
    } -result ok

    test thermal-1.2 {kT/q at 70 C} -body {
        close_to [fit::thermal_voltage 70] 0.0295704 1e-5
    } -result ok

    test thermal-1.3 {below absolute zero fails} -body {
        fit::thermal_voltage -300
    } -returnCodes error -result {thermal_voltage: -300.0 C is below absolute zero}

    test thermal-1.4 {a garbled temperature fails} -body {
        fit::thermal_voltage 27C
    } -returnCodes error -match glob -result {*must be a finite number*}

    test gain-1.1 {a model 10% high} -body {
        close_to [fit::gain_error 55 50] 10 1e-12
    } -result ok

    test gain-1.2 {a model 10% low reads the same} -body {
        close_to [fit::gain_error 45 50] 10 1e-12
    } -result ok

    test gain-1.3 {no channel gain fails} -body {
        fit::gain_error 45 0
    } -returnCodes error -result {gain_error: channel gain 0.0 is not positive}

    variable sweep [dict create frequency {1e6 2e6 4e6} feedback {2.5e-15 2.7e-15 2.9e-15}]

    test feedback-1.1 {read at 3 MHz between two points} -body {
        close_to [fit::feedback_at $sweep 3e6] 2.8e-15 1e-9
    } -result ok

    test feedback-1.2 {a frequency outside the sweep fails} -body {
        fit::feedback_at $sweep 10e6
    } -returnCodes error -match glob -result {feedback_at: 10000000.0 Hz lies outside the sweep*}

    test feedback-1.3 {a negative capacitance fails} -body {
        fit::feedback_at [dict create frequency {1e6 4e6} feedback {-1e-15 -1e-15}] 2e6
    } -returnCodes error -match glob -result {feedback_at: feedback capacitance * is not positive}

    # the script as signoff runs it

    proc script {settings} {
        variable project
        set saved [array get ::env SIGNOFF_*]
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $settings
        set log [file join [folder] output]
        try {
            set code 0
            if {[catch {exec [info nameofexecutable] [file join $project model fit.tcl] >& $log} message options]} {
                set status [dict get $options -errorcode]
                if {[lindex $status 0] ne "CHILDSTATUS"} {
                    error "fit.tcl did not run: $message"
                }
                set code [lindex $status 2]
            }
        } finally {
            foreach name [array names ::env SIGNOFF_*] {
                unset ::env($name)
            }
            array set ::env $saved
        }
        set handle [open $log]
        set output [string trimright [read $handle] \n]
        close $handle
        return [list $code $output]
    }

    test script-1.1 {no run folder exits 1} -body {
        script {}
    } -result {1 {model: SIGNOFF_DIR is not set}}

    test script-1.2 {a missing netlist exits 1} -body {
        set path [folder]
        script [list SIGNOFF_DIR $path SIGNOFF_HEADER [file join $path header.spice] \
            SIGNOFF_NETLIST [file join $path cells.spice] SIGNOFF_TEMP 27]
    } -match glob -result {1 {model: */header.spice is missing}}

    file delete -force $scratch
}

tcltest::cleanupTests

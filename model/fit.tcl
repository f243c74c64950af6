# usage: tclsh model/fit.tcl, run by signoff once a corner from the project root

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] benches figures.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable electron 1.602176634e-19
    variable boltzmann 1.380649e-23

    # detector trapezoid of the benches: 0.5 ns edges, 1 ns flat
    variable edge 0.5e-9
    variable flat 1.0e-9

    variable small_charge 50
    variable reference_charge 1630
    variable start 300e-9
}

# corner constants

proc fit::thermal_voltage {celsius} {
    variable electron
    variable boltzmann
    set celsius [measure::number celsius $celsius]
    if {!($celsius > -273.15)} {
        error "thermal_voltage: $celsius C is below absolute zero"
    }
    return [expr {$boltzmann * ($celsius + 273.15) / $electron}]
}

# closed-loop feedback capacitance at one frequency, as the loop bench reads it
proc fit::feedback_at {table frequency} {
    set frequency [measure::number frequency $frequency]
    set axis [dict get $table frequency]
    if {$frequency < [lindex $axis 0] || $frequency > [lindex $axis end]} {
        error "feedback_at: $frequency Hz lies outside the sweep [lindex $axis 0]..[lindex $axis end] Hz"
    }
    set value [measure::value_at $axis [dict get $table feedback] $frequency]
    if {!($value > 0)} {
        error "feedback_at: feedback capacitance $value F at $frequency Hz is not positive"
    }
    return $value
}

# fall constant

# Least-squares slope of ln(v - base) over the samples after from that lie
# between high and low of the amplitude, taken from the first sample under
# high to the first sample under low.
proc fit::fall_constant {t v base top from {high 0.7} {low 0.3}} {
    measure::check_signal $t $v
    set base [measure::number base $base]
    set top [measure::number top $top]
    set from [measure::number from $from]
    set high [measure::number high $high]
    set low [measure::number low $low]
    if {!($top > $base)} {
        error "fall_constant: top $top is not above base $base"
    }
    if {!(0 < $low && $low < $high && $high < 1)} {
        error "fall_constant: fractions must satisfy 0 < low < high < 1, got $low and $high"
    }
    set amplitude [expr {$top - $base}]
    set upper [expr {$high * $amplitude}]
    set lower [expr {$low * $amplitude}]

    set times {}
    set logs {}
    set inside 0
    set fallen 0
    foreach time $t value $v {
        if {$time < $from} {
            continue
        }
        set excess [expr {$value - $base}]
        if {$excess < $lower} {
            set fallen 1
            break
        }
        if {$excess <= $upper} {
            set inside 1
        }
        if {$inside} {
            lappend times $time
            lappend logs [expr {log($excess)}]
        }
    }
    if {!$fallen} {
        error "fall_constant: the signal does not fall below [format %.3g $lower] above base after $from"
    }
    if {[llength $times] < 8} {
        error "fall_constant: [llength $times] samples between $high and $low of the amplitude, at least 8 are needed"
    }

    set count [llength $times]
    set mean_time [expr {[tcl::mathop::+ {*}$times] / $count}]
    set mean_log [expr {[tcl::mathop::+ {*}$logs] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach time $times log $logs {
        set covariance [expr {$covariance + ($time - $mean_time) * ($log - $mean_log)}]
        set variance [expr {$variance + ($time - $mean_time) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    if {!($slope < 0)} {
        error "fall_constant: the signal does not decay between $high and $low of the amplitude"
    }
    return [expr {-1.0 / $slope}]
}

# linear response of the model

# Response of the model at small signal, 1/(cf_eff (s + 1/fall_tau)) with two
# poles of rise_tau, to the detector trapezoid starting at zero. The pulse is
# cut into 10 ps slices of exact charge, as the model's testbench drives it,
# and each mode is summed over the slices relative to the pulse's end, which
# keeps every exponent negative.
proc fit::model_response {times charge cf_eff rise_tau fall_tau} {
    variable electron
    variable edge
    variable flat
    foreach name {charge cf_eff rise_tau fall_tau} {
        set $name [measure::number $name [set $name]]
    }
    if {!($cf_eff > 0 && $rise_tau > 0 && $fall_tau > 0)} {
        error "model_response: cf_eff, rise_tau and fall_tau must be positive, got $cf_eff, $rise_tau and $fall_tau"
    }
    if {!($fall_tau > 1.5 * $rise_tau)} {
        error "model_response: fall_tau $fall_tau is not well above rise_tau $rise_tau"
    }
    set a [expr {1.0 / $fall_tau}]
    set b [expr {1.0 / $rise_tau}]
    set scale [expr {$b * $b / $cf_eff}]
    set residue [expr {1.0 / (($b - $a) ** 2)}]
    set cross [expr {1.0 / ($a - $b)}]

    # slice charges at their midpoints, measured back from the pulse's end
    set width 10e-12
    set end [expr {2.0 * $edge + $flat}]
    set height [expr {$charge * $electron / ($edge + $flat)}]
    set ages {}
    set charges {}
    for {set slice 0} {($slice + 0.5) * $width < $end} {incr slice} {
        set from [expr {$slice * $width}]
        set to [expr {$from + $width}]
        lappend ages [expr {$end - ($from + $to) / 2.0}]
        lappend charges [expr {$height * $width * ([trapezoid $from] + [trapezoid $to]) / 2.0}]
    }
    set sum_a 0.0
    set sum_b 0.0
    set moment_b 0.0
    foreach age $ages slice_charge $charges {
        set sum_a [expr {$sum_a + $slice_charge * exp(-$a * $age)}]
        set sum_b [expr {$sum_b + $slice_charge * exp(-$b * $age)}]
        set moment_b [expr {$moment_b + $slice_charge * $age * exp(-$b * $age)}]
    }

    set values {}
    foreach time $times {
        set time [measure::number time $time]
        set after [expr {$time - $end}]
        if {$after >= 0} {
            set decay_a [expr {exp(-$a * $after)}]
            set decay_b [expr {exp(-$b * $after)}]
            lappend values [expr {$scale * ($residue * ($decay_a * $sum_a - $decay_b * $sum_b) \
                + $cross * $decay_b * ($after * $sum_b + $moment_b))}]
            continue
        }
        set value 0.0
        foreach age $ages slice_charge $charges {
            set delay [expr {$after + $age}]
            if {$delay > 0} {
                set value [expr {$value + $slice_charge * $scale * ($residue * (exp(-$a * $delay) - exp(-$b * $delay)) \
                    + $cross * $delay * exp(-$b * $delay))}]
            }
        }
        lappend values $value
    }
    return $values
}

# unit trapezoid of the detector pulse at time t after its start
proc fit::trapezoid {time} {
    variable edge
    variable flat
    if {$time <= 0 || $time >= 2.0 * $edge + $flat} {
        return 0.0
    }
    if {$time < $edge} {
        return [expr {$time / $edge}]
    }
    if {$time > $edge + $flat} {
        return [expr {(2.0 * $edge + $flat - $time) / $edge}]
    }
    return 1.0
}

# rise and fall of a small pulse starting at from, over its own base
proc fit::pulse_shape {t v base from} {
    lassign [measure::peak $t $v $from [lindex $t end]] peak_time top
    set rise [measure::rise_time $t $v $base $top $from]
    set fall [fall_constant $t $v $base $top $peak_time]
    return [list $rise $fall [expr {$top - $base}]]
}

# The rise and fall constants of the model whose small-signal response has
# the measured 10-90% rise and fall constant. Each ratio moves mainly its own
# constant, so the two are corrected in turn until both agree.
proc fit::solve_constants {rise fall charge cf_eff} {
    set rise [measure::number rise $rise]
    set fall [measure::number fall $fall]
    if {!($rise > 0 && $fall > 2.0 * $rise / 3.36)} {
        error "solve_constants: rise $rise and fall $fall do not describe a pulse"
    }
    set rise_tau [expr {$rise / 3.36}]
    set fall_tau $fall
    for {set round 0} {$round < 40} {incr round} {
        set step [expr {$rise_tau / 50.0}]
        set times {}
        set end [expr {30.0 * $rise_tau + 4.0 * $fall_tau}]
        for {set index 0} {$index * $step <= $end} {incr index} {
            lappend times [expr {$index * $step}]
        }
        set values [model_response $times $charge $cf_eff $rise_tau $fall_tau]
        lassign [pulse_shape $times $values 0.0 0.0] model_rise model_fall
        set rise_ratio [expr {$rise / $model_rise}]
        set fall_ratio [expr {$fall / $model_fall}]
        if {abs($rise_ratio - 1.0) < 1e-5 && abs($fall_ratio - 1.0) < 1e-5} {
            return [list $rise_tau $fall_tau]
        }
        set rise_tau [expr {$rise_tau * $rise_ratio}]
        set fall_tau [expr {$fall_tau * $fall_ratio}]
        if {!($fall_tau > 1.5 * $rise_tau)} {
            error "solve_constants: no model has a rise of $rise and a fall constant of $fall"
        }
    }
    error "solve_constants: no agreement on rise $rise and fall $fall after 40 rounds"
}

# absolute error, so a model that reads low fails as one that reads high
proc fit::gain_error {model channel} {
    set model [measure::number model $model]
    set channel [measure::number channel $channel]
    if {!($channel > 0)} {
        error "gain_error: channel gain $channel is not positive"
    }
    return [expr {abs($model - $channel) / $channel * 100.0}]
}

# simulators

proc fit::compile {directory {sources {}}} {
    variable root
    if {![llength $sources]} {
        set sources [list [file join $root model sweptcharge_model.sv] [file join $root tb model_step_tb.sv]]
    }
    set image [file join $directory model_step_tb.vvp]
    file delete -force $image
    if {[catch {exec {*}[installed iverilog] -g2012 -o $image -s model_step_tb {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $image
}

# The model echoes every parameter it runs with. A value missing there or
# differing from the one passed, such as a misspelt plusarg that left a
# default in place, voids the run.
proc fit::echo_check {text parameters} {
    set line ""
    foreach candidate [split $text \n] {
        if {[string match "sweptcharge_model: *" $candidate]} {
            set line $candidate
        }
    }
    if {$line eq ""} {
        error "echo_check: the model printed no parameter line"
    }
    set echoed [dict create]
    foreach field [lrange [split [string trim $line]] 1 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $field -> name value]} {
            error "echo_check: unreadable field \"$field\" in the parameter line"
        }
        dict set echoed $name $value
    }
    dict for {name value} $parameters {
        if {![dict exists $echoed $name]} {
            error "echo_check: the model does not report $name"
        }
        set used [measure::parse_number [dict get $echoed $name]]
        set value [measure::number $name $value]
        if {$used eq "" || abs($used - $value) > 1e-6 * abs($value)} {
            error "echo_check: the model ran with $name = [dict get $echoed $name], not $value"
        }
    }
}

# one model run; parameters and stimulus are name value pairs of plusargs
proc fit::model_run {image directory parameters stimulus table} {
    set arguments {}
    dict for {name value} [dict merge $parameters $stimulus] {
        lappend arguments +$name=$value
    }
    lappend arguments +table=[file join $directory $table]
    file delete -force [file join $directory $table]
    if {[catch {exec {*}[installed vvp] -n $image {*}$arguments 2>@1} output]} {
        error "model run failed: $output"
    }
    echo_check $output $parameters
    return [measure::read_table [file join $directory $table] {out hit}]
}

# decks

proc fit::channel_lines {header netlist} {
    variable root
    return [list \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root circuits sweptcharge.spice]" \
        ".include [file join $root benches fixture.spice]" \
        "xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge" \
        "* the input is a virtual ground that must hold to microvolts" \
        ".option method=gear reltol=1e-5"]
}

proc fit::block_deck {header netlist} {
    variable small_charge
    variable start
    set lines [list "sweptcharge model fit, block runs"]
    lappend lines {*}[channel_lines $header $netlist]
    lappend lines \
        "inoise in 0 dc 0 ac 1" \
        ".control" \
        "ac dec 40 10k 1g" \
        "let feedback = real(imag(1/v(xdut.out))/(2*pi*real(frequency)))" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata model_feedback.dat feedback" \
        "noise v(xdut.out) inoise dec 20 1k 1g" \
        "setplot noise2" \
        "let total = onoise_total" \
        "echo \"output_noise \$&total\" > model_block_scalars.txt" \
        "echo \"charge $small_charge\" >> model_block_scalars.txt" \
        "echo \"start $start\" >> model_block_scalars.txt" \
        "alterparam qdet=$small_charge" \
        "alterparam tdet=$start" \
        "reset" \
        "save v(xdut.out) v(in) i(vleak)" \
        "tran 0.1n 900n 0 0.5n" \
        "wrdata model_step.dat v(xdut.out) v(in) i(vleak)" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

proc fit::channel_deck {header netlist} {
    variable reference_charge
    variable start
    set lines [list "sweptcharge model comparison, channel at 1.63 ke-"]
    lappend lines {*}[channel_lines $header $netlist]
    lappend lines \
        ".control" \
        "alterparam qdet=$reference_charge" \
        "alterparam tdet=$start" \
        "reset" \
        "save v(xdut.out) v(in) i(vleak)" \
        "tran 0.1n 1.2u 0 2n" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata model_channel.dat v(xdut.out) v(in) i(vleak)" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# bench

proc fit::main {} {
    variable small_charge
    variable reference_charge
    variable start

    set directory [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vt [thermal_voltage [environment SIGNOFF_TEMP]]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }

    write_text [file join $directory model_block.spice] [block_deck $header $netlist]
    write_text [file join $directory model_channel.spice] [channel_deck $header $netlist]

    # block runs: transimpedance, noise, rest and a small charge
    spice_run $directory model_block.spice {model_feedback.dat model_block_scalars.txt model_step.dat}
    set cf_eff [feedback_at [measure::read_table [file join $directory model_feedback.dat] {feedback}] 2e6]
    set scalars [scalars [file join $directory model_block_scalars.txt]]
    require $scalars {output_noise charge start} model_block_scalars.txt
    set output_noise [dict get $scalars output_noise]
    if {!($output_noise > 0)} {
        error "output noise $output_noise V is not positive"
    }
    set step [response [measure::read_table [file join $directory model_step.dat] {v(xdut.out) v(in) i(vleak)}] $start]
    lassign [pulse_shape [dict get $step t] [dict get $step out] [dict get $step base] $start] step_rise step_fall
    lassign [solve_constants $step_rise $step_fall $small_charge $cf_eff] rise_tau fall_tau
    set iex [expr {$cf_eff * $vt / $fall_tau}]
    set baseline [dict get $step base]

    # compared run, the whole channel at 1.63 ke-
    spice_run $directory model_channel.spice {model_channel.dat}
    set channel [response [measure::read_table [file join $directory model_channel.dat] {v(xdut.out) v(in) i(vleak)}] $start]
    set channel_gain [measure::gain_mv_per_ke [expr {[dict get $channel top] - [dict get $channel base]}] $reference_charge]
    set channel_rise [measure::rise_time [dict get $channel t] [dict get $channel out] [dict get $channel base] [dict get $channel top] $start]

    # The model's gain is taken with its noise off, so that one draw of the
    # noise does not move the peak.
    set image [compile $directory]
    set parameters [dict create cf_eff $cf_eff rise_tau $rise_tau iex $iex vt $vt enc 0 baseline $baseline time_step 0.1e-9]
    set stimulus [dict create charge $reference_charge start $start stop 1.2e-6]
    set model [model_run $image $directory $parameters $stimulus model_pulse.dat]
    set t [dict get $model time]
    set out [dict get $model out]
    set model_base [measure::window_mean $t $out [expr {$start - 200e-9}] [expr {$start - 10e-9}]]
    lassign [measure::peak $t $out $start [expr {$start + 600e-9}]] peak_time model_top
    set model_gain [measure::gain_mv_per_ke [expr {$model_top - $model_base}] $reference_charge]
    set model_rise [measure::rise_time $t $out $model_base $model_top $start]

    # noise over the model's own gain, so that no figure of the compared run enters
    set enc [expr {$output_noise * 1e6 / $model_gain}]

    set figures [list \
        gain_error_pct [gain_error $model_gain $channel_gain] \
        model_gain_mv_per_ke $model_gain \
        channel_gain_mv_per_ke $channel_gain \
        cf_eff_ff [expr {$cf_eff * 1e15}] \
        rise_tau_ns [expr {$rise_tau * 1e9}] \
        iex_na [expr {$iex * 1e9}] \
        enc_e $enc \
        fall_tau_ns [expr {$fall_tau * 1e9}] \
        vt_mv [expr {$vt * 1e3}] \
        baseline_v $baseline \
        model_rise_ns [expr {$model_rise * 1e9}] \
        channel_rise_ns [expr {$channel_rise * 1e9}]]

    # every figure is checked before the first one is printed
    foreach {name value} $figures {
        measure::number $name $value
    }
    foreach {name value} $figures {
        measure::figure $name $value
    }
}

# run as a script, not when a test sources the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}

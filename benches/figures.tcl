# Figures of the channel benches, computed from the vectors each deck writes.
# usage: tclsh benches/figures.tcl BENCH, run from the project root with SIGNOFF_DIR set

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

# the lines of a written file that hold anything
proc text_lines {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

proc scalars {path} {
    set values [dict create]
    foreach line [text_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set value [measure::parse_number [lindex $fields 1]]
        if {[llength $fields] != 2 || $value eq ""} {
            error "$path: unreadable line '$line'"
        }
        dict set values [lindex $fields 0] $value
    }
    return $values
}

proc require {values names path} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
}

# command benches

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc installed {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed on this machine"
    }
    return $path
}

# ngspice -b in the run folder, on one thread and with the project on its
# source path. setcs keeps the path's case, which set would fold to lower
# case. The exit status misses most failures of a batch run, so any error
# line in the log voids the run, as does a file that d_cosim could not open,
# a port count it did not match, or an output the deck did not write.
# known is a regular expression for messages that the caller decides on
# itself: each match is cut from its line and returned in one flat list,
# followed by its subexpressions, and the rest of the line is still read
# for errors.
proc spice_run {directory deck outputs {known {}}} {
    foreach output $outputs {
        file delete -force [file join $directory $output]
    }
    write_text [file join $directory .spiceinit] "set num_threads=1\nsetcs sourcepath = ( '$bench::root' )\n"
    set log [file join $directory [file rootname $deck].log]
    set here [pwd]
    cd $directory
    set status [catch {
        exec {*}[installed ngspice] -b $deck >& $log
    } message]
    cd $here
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice on $deck failed: $message (see $log)"
    }
    set matches {}
    foreach line [split $text \n] {
        if {$known ne ""} {
            foreach match [regexp -all -inline $known $line] {
                lappend matches $match
            }
            regsub -all $known $line "" line
        }
        if {[regexp -nocase {error|abort|too small|singular|unable to open|mismatched} $line]} {
            error "ngspice on $deck: $line (see $log)"
        }
    }
    foreach output $outputs {
        if {![file exists [file join $directory $output]]} {
            error "ngspice on $deck wrote no $output (see $log)"
        }
    }
    return $matches
}

# rest level of OUT before the charge, checked against a dead or railed reset
proc baseline {t out in start} {
    lassign [rest_levels $t $out $in $start] base input
    return [list $base [rest_check $base $input]]
}

# mean OUT and IN over the 190 ns before start
proc rest_levels {t out in start} {
    set from [expr {$start - 200e-9}]
    set to [expr {$start - 10e-9}]
    return [list [measure::window_mean $t $out $from $to] [measure::window_mean $t $in $from $to]]
}

proc rest_check {base input} {
    set problem [rest_window $base $input]
    if {$problem ne ""} {
        error $problem
    }
    return [expr {($base - $input) * 1000.0}]
}

# empty when the rest level lies in its window, else what is wrong with it
proc rest_window {base input} {
    set drop [expr {($base - $input) * 1000.0}]
    if {$base < 0.45 || $base > 0.95} {
        return [format "OUT baseline %.4f V lies outside 0.45 to 0.95 V" $base]
    }
    if {$drop < -80.0 || $drop > 10.0} {
        return [format "reset drop OUT - IN of %.2f mV lies outside -80 to 10 mV, so the leakage loop is off its range" $drop]
    }
    return ""
}

# mean leakage before start, in nA, held to 1% of the intended current in A
proc leakage {t current start {intended 1e-9}} {
    set intended [measure::number intended $intended]
    if {!($intended > 0)} {
        error "intended leakage $intended A is not positive"
    }
    set leak [expr {[measure::window_mean $t $current [expr {$start - 200e-9}] [expr {$start - 10e-9}]] * 1e9}]
    set goal [expr {$intended * 1e9}]
    if {abs($leak - $goal) > 0.01 * $goal} {
        error [format "detector leakage %.4f nA is not %.6g nA" $leak $goal]
    }
    return $leak
}

# rest level, leakage and peak of a single charge pulse starting at start
proc response {table start} {
    set t [dict get $table time]
    set out [dict get $table v(xdut.out)]
    lassign [baseline $t $out [dict get $table v(in)] $start] base drop
    set leak [leakage $t [dict get $table i(vleak)] $start]
    lassign [measure::peak $t $out $start [expr {$start + 600e-9}]] peak_time top
    return [dict create t $t out $out base $base drop $drop leak $leak top $top]
}

proc pulse_data {directory} {
    set values [scalars [file join $directory pulse_scalars.txt]]
    require $values {vdsat vdd charge start} pulse_scalars.txt
    set names {v(xdut.out) v(in) v(xdut.xcore.amp) i(vleak)}
    set table [measure::read_table [file join $directory pulse.dat] $names]
    return [list $values $table]
}

proc bench_pulse {directory} {
    lassign [pulse_data $directory] values table
    set start [dict get $values start]
    set pulse [response $table $start]
    dict with pulse {}
    lassign [measure::peak $t [dict get $table v(xdut.xcore.amp)] $start [expr {$start + 600e-9}]] amp_time amp_top
    set gain [measure::gain_mv_per_ke [expr {$top - $base}] [dict get $values charge]]
    set rise [expr {[measure::rise_time $t $out $base $top $start] * 1e9}]
    set headroom [expr {([dict get $values vdd] - $amp_top - [dict get $values vdsat]) * 1000.0}]
    measure::figure gain_mv_per_ke $gain
    measure::figure rise_ns $rise
    measure::figure baseline_v $base
    measure::figure reset_drop_mv $drop
    measure::figure leak_na $leak
    measure::figure load_headroom_mv $headroom
}

proc bench_recovery {directory} {
    lassign [pulse_data $directory] values table
    set start [dict get $values start]
    set pulse [response $table $start]
    dict with pulse {}
    set back [measure::return_time $t $out $base [expr {$top - $base}] 0.05 $start]
    measure::figure return_ns [expr {$back * 1e9}]
    measure::figure baseline_v $base
}

# delay from the charge to the first rising HIT edge after it
proc hit_delay {table vdd start} {
    set t [dict get $table time]
    set edges [measure::crossings $t [dict get $table v(hit)] [expr {$vdd / 2.0}] rise $start]
    if {[llength $edges] == 0} {
        error [format "no hit after the charge at %.3g s" $start]
    }
    return [expr {[lindex $edges 0] - $start}]
}

proc bench_walk {directory} {
    set values [scalars [file join $directory walk_scalars.txt]]
    require $values {threshold start vdd} walk_scalars.txt
    set start [dict get $values start]
    set names {v(hit) v(xdut.out) v(in)}
    set small [measure::read_table [file join $directory walk_mip.dat] $names]
    set large [measure::read_table [file join $directory walk_big.dat] $names]
    lassign [baseline [dict get $small time] [dict get $small v(xdut.out)] [dict get $small v(in)] $start] base drop
    set delay_small [hit_delay $small [dict get $values vdd] $start]
    set delay_large [hit_delay $large [dict get $values vdd] $start]
    measure::figure walk_ns [expr {[measure::walk $delay_small $delay_large] * 1e9}]
    measure::figure delay_mip_ns [expr {$delay_small * 1e9}]
    measure::figure delay_big_ns [expr {$delay_large * 1e9}]
    measure::figure threshold_v [dict get $values threshold]
    measure::figure baseline_v $base
}

# A pulse counts once however many edges it gave. Every edge beyond the
# first in a window is a false hit, so a double edge cannot hide a miss.
proc pulse_hits {edges starts window} {
    set result [measure::hit_windows $edges $starts $window]
    set hits {}
    set false [dict get $result false_hits]
    foreach count [dict get $result counts] {
        lappend hits [expr {$count > 0}]
        if {$count > 1} {
            incr false [expr {$count - 1}]
        }
    }
    return [list $hits $false]
}

proc pulse_starts {first period pulses} {
    if {$pulses != int($pulses) || $pulses < 1} {
        error "pulse count $pulses is not a whole number of at least 1"
    }
    set starts {}
    for {set k 0} {$k < $pulses} {incr k} {
        lappend starts [expr {$first + $k * $period}]
    }
    return $starts
}

proc sum {values} {
    set total 0
    foreach value $values {
        incr total $value
    }
    return $total
}

# input names the channel's input vector, which the noise benches move off
# the detector's node
proc bench_count {directory {input v(in)}} {
    set values [scalars [file join $directory count_scalars.txt]]
    require $values {threshold vdd leakage mip_start ref_start period pulses} count_scalars.txt
    set table [measure::read_table [file join $directory count.dat] [list v(hit) v(xdut.out) $input i(vleak)]]
    set t [dict get $table time]
    set mip_start [dict get $values mip_start]
    lassign [baseline $t [dict get $table v(xdut.out)] [dict get $table $input] $mip_start] base drop
    set leak [leakage $t [dict get $table i(vleak)] $mip_start [dict get $values leakage]]
    set edges [measure::crossings $t [dict get $table v(hit)] [expr {[dict get $values vdd] / 2.0}] rise]
    set period [dict get $values period]
    set pulses [dict get $values pulses]
    set starts [concat [pulse_starts $mip_start $period $pulses] \
        [pulse_starts [dict get $values ref_start] $period $pulses]]
    set pulses [expr {int($pulses)}]
    lassign [pulse_hits $edges $starts 1.5e-6] hits false

    # how far the loop has moved OUT's rest level before each pulse
    set shift 0.0
    foreach start $starts {
        set level [lindex [rest_levels $t [dict get $table v(xdut.out)] [dict get $table $input] $start] 0]
        set shift [expr {max($shift, abs($level - $base))}]
    }

    measure::figure hits_mip [sum [lrange $hits 0 $pulses-1]]
    measure::figure hits_ref [sum [lrange $hits $pulses end]]
    measure::figure false_hits $false
    measure::figure threshold_v [dict get $values threshold]
    measure::figure baseline_v $base
    measure::figure rest_shift_mv [expr {$shift * 1000.0}]
    measure::figure leak_na $leak
}

# the same deck body at a higher leakage, which its scalars name
proc bench_count_leak {directory} {
    bench_count $directory
}

# From the first pulse on, every rising HIT edge outside a pulse window is
# false. The channel may still be settling before the first pulse, so its
# rest level is printed but not held to the reset window.
proc bench_startup {directory} {
    set values [scalars [file join $directory startup_scalars.txt]]
    require $values {threshold vdd ramp_end first_pulse period pulses} startup_scalars.txt
    set table [measure::read_table [file join $directory startup.dat] {v(hit) v(xdut.out) v(in)}]
    set t [dict get $table time]
    set first [dict get $values first_pulse]
    if {!($first > [dict get $values ramp_end] + 200e-9)} {
        error "the first pulse at $first s does not follow the supply ramp"
    }
    set base [measure::window_mean $t [dict get $table v(xdut.out)] [expr {$first - 200e-9}] [expr {$first - 10e-9}]]
    set half [expr {[dict get $values vdd] / 2.0}]
    set edges [measure::crossings $t [dict get $table v(hit)] $half rise]
    set starts [pulse_starts $first [dict get $values period] [dict get $values pulses]]
    if {[lindex $starts end] + 1.5e-6 > [lindex $t end]} {
        error "the record ends before the window of the last pulse"
    }

    # edges before the first pulse belong to power-up and are reported apart,
    # because the tester counts only once it has started a burst
    set counted {}
    set early 0
    foreach edge $edges {
        if {$edge >= $first} {
            lappend counted $edge
        } else {
            incr early
        }
    }
    set settle 0.0
    foreach fall [measure::crossings $t [dict get $table v(hit)] $half fall] {
        if {$fall < $first} {
            set settle $fall
        }
    }
    lassign [pulse_hits $counted $starts 1.5e-6] hits false
    measure::figure startup_hits [sum $hits]
    measure::figure startup_false_hits $false
    measure::figure startup_ramp_edges $early
    measure::figure startup_settle_us [expr {$settle * 1e6}]
    measure::figure threshold_v [dict get $values threshold]
    measure::figure baseline_v $base

    # the first pulse of the counted run that ends the record, printed only
    # when the last pulse is counted
    set ready ""
    for {set index [expr {[llength $hits] - 1}]} {$index >= 0 && [lindex $hits $index]} {incr index -1} {
        set ready [lindex $starts $index]
    }
    if {$ready ne ""} {
        measure::figure startup_ready_us [expr {$ready * 1e6}]
    }
}

# .noise is small-signal, so the figure is an integrated estimate of the channel at rest
proc bench_noise {directory} {
    set values [scalars [file join $directory noise_scalars.txt]]
    require $values {charge start output_noise} noise_scalars.txt
    set table [measure::read_table [file join $directory noise_pulse.dat] {v(xdut.out) v(in) i(vleak)}]
    set pulse [response $table [dict get $values start]]
    set gain [measure::gain_mv_per_ke [expr {[dict get $pulse top] - [dict get $pulse base]}] [dict get $values charge]]
    set noise [dict get $values output_noise]
    if {$noise <= 0} {
        error "output noise $noise V is not positive"
    }
    measure::figure enc_e [expr {$noise * 1e6 / $gain}]
    measure::figure output_noise_uv [expr {$noise * 1e6}]
    measure::figure gain_mv_per_ke $gain
    measure::figure baseline_v [dict get $pulse base]
}

proc bench_loop {directory} {
    set values [scalars [file join $directory loop_scalars.txt]]
    require $values {baseline input} loop_scalars.txt
    set drop [rest_check [dict get $values baseline] [dict get $values input]]
    set table [measure::read_table [file join $directory loop_gain.dat] {gain_db phase_deg}]
    set frequency [dict get $table frequency]
    set crossings [measure::crossings $frequency [dict get $table gain_db] 0.0 fall]
    set returns [measure::crossings $frequency [dict get $table gain_db] 0.0 rise]
    set total [expr {[llength $crossings] + [llength $returns]}]
    if {$total != 1 || [llength $crossings] != 1} {
        error "loop gain crosses unity $total times"
    }
    set unity [lindex $crossings 0]
    set phase [measure::value_at $frequency [dict get $table phase_deg] $unity]
    set admittance [measure::read_table [file join $directory loop_feedback.dat] {feedback}]
    set feedback [measure::value_at [dict get $admittance frequency] [dict get $admittance feedback] 2e6]
    measure::figure phase_margin_deg [expr {180.0 + $phase}]
    measure::figure unity_gain_mhz [expr {$unity / 1e6}]
    measure::figure feedback_ff [expr {$feedback * 1e15}]
    measure::figure baseline_v [dict get $values baseline]
    measure::figure reset_drop_mv $drop
}

# the IBIAS reference is counted with the supply, because the channel sinks it
proc bench_supply {directory} {
    set values [scalars [file join $directory supply_scalars.txt]]
    require $values {start rest_from rest_to bias_current} supply_scalars.txt
    set table [measure::read_table [file join $directory supply.dat] {supply_current v(xdut.out) v(in) v(hit) i(vleak)}]
    set t [dict get $table time]
    lassign [baseline $t [dict get $table v(xdut.out)] [dict get $table v(in)] [dict get $values start]] base drop
    leakage $t [dict get $table i(vleak)] [dict get $values start]
    set current [measure::window_mean $t [dict get $table supply_current] [dict get $values rest_from] [dict get $values rest_to]]
    set hit [measure::window_mean $t [dict get $table v(hit)] [dict get $values rest_from] [dict get $values rest_to]]
    measure::figure idd_ua [expr {($current + [dict get $values bias_current]) * 1e6}]
    measure::figure baseline_v $base
    measure::figure hit_at_rest_v $hit
}

# time from start until the signal stays within the band, or the whole
# record after start when it is still outside at the last sample
proc settle_time {t v base amplitude fraction start} {
    set last [lindex $v end]
    if {abs($last - $base) > $fraction * abs($amplitude)} {
        return [expr {[lindex $t end] - $start}]
    }
    return [measure::return_time $t $v $base $amplitude $fraction $start]
}

# OUT after a 0.2 nA leakage step. The settling time runs from the step
# until OUT stays within 10% of its peak deviation around the final level,
# on both sides, so an undershoot through the band counts as much as a
# slow return.
proc bench_leak_step {directory} {
    set values [scalars [file join $directory leak_step_scalars.txt]]
    require $values {step} leak_step_scalars.txt
    set table [measure::read_table [file join $directory leak_step.dat] {v(xdut.out)}]
    set t [dict get $table time]
    set out [dict get $table v(xdut.out)]
    set step [dict get $values step]
    set end [lindex $t end]
    if {$end < $step + 100e-6} {
        error [format "the record ends %.3g us after the leakage step, short of the 100 us needed" \
            [expr {($end - $step) * 1e6}]]
    }

    set before [measure::window_mean $t $out [expr {$step - 10e-6}] [expr {$step - 1e-6}]]
    set after [measure::window_mean $t $out [expr {$end - 40e-6}] $end]
    lassign [measure::peak $t $out $step $end] peak_time high
    set peak [expr {($high - $before) * 1000.0}]
    if {!($peak >= 0.5)} {
        error [format "OUT rises %.3f mV after the leakage step, too little to judge its settling" $peak]
    }
    set dip $high
    foreach time $t value $out {
        if {$time >= $peak_time && $value < $dip} {
            set dip $value
        }
    }
    set settle [expr {[settle_time $t $out $after [expr {$high - $after}] 0.1 $peak_time] + $peak_time - $step}]

    measure::figure step_peak_mv $peak
    measure::figure leak_overshoot_pct [expr {100.0 * max(0.0, $after - $dip) / ($high - $after)}]
    measure::figure leak_settle_us [expr {$settle * 1e6}]
    measure::figure step_residual_mv [expr {($after - $before) * 1000.0}]
}

# The run must hold the sample's own draw after the nominal part, and the
# nominal part none. The pair has equal geometry, so without mismatch its
# two threshold shifts are equal, and a sample whose pair is equal was run
# without mismatch.
proc draw_check {values} {
    set tolerance 1e-9
    foreach side {p n} {
        set loaded [dict get $values draw_loaded_$side]
        set sample [dict get $values draw_sample_$side]
        if {abs($sample - $loaded) > $tolerance} {
            error "the sample part has a draw of $sample V where the run loaded $loaded V"
        }
    }
    set nominal [expr {[dict get $values draw_nominal_p] - [dict get $values draw_nominal_n]}]
    if {abs($nominal) > $tolerance} {
        error "the nominal part carries mismatch, its pair differs by $nominal V"
    }
    set pair [expr {[dict get $values draw_sample_p] - [dict get $values draw_sample_n]}]
    if {abs($pair) <= $tolerance} {
        error "the sample carries no mismatch draw, its pair differs by $pair V"
    }
    return [expr {$pair * 1000.0}]
}

# HIT after the charge may stay high through a discriminator hold-off of up
# to 1 us, so it is judged from 1.5 us after the charge, over at least 500 ns
# of record. Returns whether HIT is high anywhere in that window, and the
# time from the charge to the last fall of HIT before it (empty without one).
proc hit_release {t hit half start} {
    set from [expr {$start + 1.5e-6}]
    set to [expr {$from + 500e-9}]
    if {[lindex $t end] < $to} {
        error [format "the pulse record ends at %.6g s, before HIT has been low for 500 ns from %.6g s" \
            [lindex $t end] $from]
    }
    lassign [measure::peak $t $hit $from [lindex $t end]] peak_time top
    set stuck [expr {max($top, [measure::value_at $t $hit $from]) >= $half}]
    set falls [measure::crossings $t $hit $half fall $start]
    if {![llength $falls]} {
        return [list $stuck ""]
    }
    return [list $stuck [expr {[lindex $falls end] - $start}]]
}

# One fixed VTH, the corner's nominal threshold, for every sample. The figure
# is (VTH - trip voltage at rest) over the sample's own gain, so a sample that
# trips above VTH reads negative. A sample whose rest lies off its reset
# window still prints every figure, with off_window set.
proc bench_mismatch {directory} {
    set values [scalars [file join $directory mismatch_scalars.txt]]
    require $values {
        vdd charge start ramp_start fixed_threshold nominal_baseline injection_rise injection_fall
        draw_loaded_p draw_loaded_n draw_nominal_p draw_nominal_n draw_sample_p draw_sample_n
    } mismatch_scalars.txt
    set pair_draw [draw_check $values]
    set start [dict get $values start]
    set fixed [dict get $values fixed_threshold]
    set half [expr {[dict get $values vdd] / 2.0}]

    set table [measure::read_table [file join $directory mismatch_pulse.dat] {v(xdut.out) v(in) v(hit) i(vleak)}]
    set t [dict get $table time]
    set out [dict get $table v(xdut.out)]
    lassign [rest_levels $t $out [dict get $table v(in)] $start] base input
    set from [expr {$start - 200e-9}]
    set to [expr {$start - 10e-9}]
    set drop [expr {($base - $input) * 1000.0}]
    set off_window [expr {[rest_window $base $input] ne ""}]

    # an input that sags far enough on a dead reset also starves the diode
    if {$off_window} {
        set leak [expr {[measure::window_mean $t [dict get $table i(vleak)] $from $to] * 1e9}]
    } else {
        set leak [leakage $t [dict get $table i(vleak)] $start]
    }
    lassign [measure::peak $t $out $start [expr {$start + 600e-9}]] peak_time top
    set back [settle_time $t $out $base [expr {$top - $base}] 0.05 $start]
    set volts_per_electron [expr {($top - $base) / [dict get $values charge]}]
    if {!($volts_per_electron > 0)} {
        error "OUT does not rise after the charge"
    }
    lassign [hit_release $t [dict get $table v(hit)] $half $start] hit_stuck hit_fall

    set trip [measure::read_table [file join $directory mismatch_trip.dat] {v(hit) v(vth)}]
    set edges [measure::crossings [dict get $trip time] [dict get $trip v(hit)] $half rise [dict get $values ramp_start]]
    if {[llength $edges] == 0} {
        error "HIT never rose while VTH swept 80 mV either side of the baseline"
    }
    set trip_voltage [measure::value_at [dict get $trip time] [dict get $trip v(vth)] [lindex $edges 0]]

    # Every rising HIT edge after each INJ_EN edge counts, not one per edge.
    # A HIT already high when INJ_EN rises counts as one more, because it
    # gives no edge at all.
    set zero [measure::read_table [file join $directory mismatch_zero.dat] {v(hit) v(xdut.out) v(in)}]
    set rise [dict get $values injection_rise]
    set fall [dict get $values injection_fall]
    if {!($rise < $fall && $fall < [lindex [dict get $zero time] end])} {
        error "the zero-charge record does not hold both INJ_EN edges"
    }
    set edges [measure::crossings [dict get $zero time] [dict get $zero v(hit)] $half rise]
    set injection_hits [expr {[measure::value_at [dict get $zero time] [dict get $zero v(hit)] $rise] >= $half}]
    set rest_hits 0
    foreach edge $edges {
        if {$edge >= $rise} {
            incr injection_hits
        } else {
            incr rest_hits
        }
    }

    measure::figure threshold_e [expr {($fixed - $trip_voltage) / $volts_per_electron}]
    measure::figure trip_offset_mv [expr {($base - $trip_voltage) * 1000.0}]
    measure::figure gain_mv_per_ke [expr {$volts_per_electron * 1e6}]
    measure::figure return_ns [expr {$back * 1e9}]
    measure::figure baseline_v $base
    measure::figure reset_drop_mv $drop
    measure::figure off_window $off_window
    measure::figure leak_na $leak
    measure::figure zero_injection_hits $injection_hits
    measure::figure zero_rest_hits $rest_hits
    measure::figure fixed_threshold_v $fixed
    measure::figure nominal_baseline_v [dict get $values nominal_baseline]
    measure::figure pair_draw_mv $pair_draw
    measure::figure hit_stuck $hit_stuck
    if {$hit_fall ne ""} {
        measure::figure hit_fall_ns [expr {$hit_fall * 1e9}]
    }
}

# INJ_LO stays at 0.42 V, where the switches settle in nanoseconds, and
# INJ_HI lies above it by the step that injects 1630 e- at the corner's own
# charge per volt. A charge per volt 40% off that of the nominal 9.245 fF
# is a broken measurement, not a corner.
proc injection_levels {charge_per_volt} {
    set charge_per_volt [measure::number charge_per_volt $charge_per_volt]
    set nominal [expr {9.245e-15 / 1.602176634e-19}]
    if {$charge_per_volt < 0.6 * $nominal || $charge_per_volt > 1.4 * $nominal} {
        error [format "injected charge per volt of %.4g e-/V lies outside 40%% of the nominal %.4g e-/V" \
            $charge_per_volt $nominal]
    }
    set low 0.42
    return [list $low [expr {$low + 1630.0 / $charge_per_volt}]]
}

# the levels a run used must be those its charge per volt asks for
proc levels_check {charge_per_volt low high} {
    lassign [injection_levels $charge_per_volt] want_low want_high
    foreach name {INJ_LO INJ_HI} level [list $low $high] want [list $want_low $want_high] {
        if {abs([measure::number $name $level] - $want) > 1e-5} {
            error [format "%s of %.6f V is not the %.6f V that the charge per volt asks for" $name $level $want]
        }
    }
    return [expr {($high - $low) * 1000.0}]
}

proc injected_ff {charge_per_volt} {
    return [expr {$charge_per_volt * 1.602176634e-19 * 1e15}]
}

proc bench_inject {directory} {
    set values [scalars [file join $directory inject_scalars.txt]]
    require $values {threshold vdd rise fall charge_per_volt inj_lo inj_hi} inject_scalars.txt
    set charge_per_volt [dict get $values charge_per_volt]
    set step [levels_check $charge_per_volt [dict get $values inj_lo] [dict get $values inj_hi]]
    set table [measure::read_table [file join $directory inject.dat] {v(hit) v(xdut.out) v(in)}]
    set t [dict get $table time]
    lassign [baseline $t [dict get $table v(xdut.out)] [dict get $table v(in)] [dict get $values rise]] base drop
    set edges [measure::crossings $t [dict get $table v(hit)] [expr {[dict get $values vdd] / 2.0}] rise]
    set result [measure::hit_windows $edges [list [dict get $values rise] [dict get $values fall]] 1.5e-6]
    lassign [dict get $result counts] rising falling
    measure::figure inject_rise_hits $rising
    measure::figure inject_fall_hits $falling
    measure::figure inject_other_hits [dict get $result false_hits]
    measure::figure cinj_ff [injected_ff $charge_per_volt]
    measure::figure inj_step_mv $step
    measure::figure baseline_v $base
}

# count[7:0], MSB first, as read back through a bridge that puts an unknown
# bit at mid-supply
proc count_value {voltages vdd} {
    set vdd [measure::number vdd $vdd]
    if {[llength $voltages] != 8} {
        error "count has [llength $voltages] bits, not 8"
    }
    set value 0
    set bit 7
    foreach voltage $voltages {
        set voltage [measure::number count$bit $voltage]
        if {$voltage < 0.2 * $vdd} {
            set value [expr {2 * $value}]
        } elseif {$voltage > 0.8 * $vdd} {
            set value [expr {2 * $value + 1}]
        } else {
            error [format "count bit %d reads %.3f V, neither 0 nor 1" $bit $voltage]
        }
        incr bit -1
    }
    return $value
}

# The sequencer's own count is the figure. The record must show that each
# burst fired exactly its injections at the INJ_EN pin, or a burst that never
# ran would read a perfect zero.
proc bench_testmode {directory} {
    set rest [scalars [file join $directory testmode_threshold.txt]]
    require $rest {vdd threshold gain baseline input} testmode_threshold.txt
    set charge [scalars [file join $directory testmode_charge.txt]]
    require $charge {charge_per_volt} testmode_charge.txt
    set schedule [scalars [file join $directory testmode_schedule.txt]]
    require $schedule {pulses half_period start_charge start_zero level_change start_width reset_release max_step inj_lo inj_hi} testmode_schedule.txt
    set readback [scalars [file join $directory testmode_burst.txt]]
    set names {done_charge done_zero}
    foreach burst {charge zero} {
        foreach bit {7 6 5 4 3 2 1 0} {
            lappend names ${burst}_count$bit
        }
    }
    require $readback $names testmode_burst.txt
    dict with schedule {}
    set vdd [dict get $rest vdd]
    set base [dict get $rest baseline]
    set gain [dict get $rest gain]
    set drop [rest_check $base [dict get $rest input]]
    if {!($gain > 0)} {
        error "gain of $gain V per electron is not positive"
    }
    set step [levels_check [dict get $charge charge_per_volt] $inj_lo $inj_hi]

    # each done follows its own start, and the first comes before the levels change
    set done_charge [dict get $readback done_charge]
    set done_zero [dict get $readback done_zero]
    if {!($start_charge < $done_charge && $done_charge < $level_change)} {
        error [format "the charge burst reported done at %.6g s, outside %.6g to %.6g s" \
            $done_charge $start_charge $level_change]
    }
    if {!($start_zero < $done_zero)} {
        error [format "the zero-charge burst reported done at %.6g s, before its start at %.6g s" \
            $done_zero $start_zero]
    }

    set counts {}
    foreach burst {charge zero} {
        set voltages {}
        foreach bit {7 6 5 4 3 2 1 0} {
            lappend voltages [dict get $readback ${burst}_count$bit]
        }
        if {[catch {count_value $voltages $vdd} value]} {
            error "$burst burst: $value"
        }
        lappend counts $value
    }

    set table [measure::read_table [file join $directory testmode_record.dat] {v(inj_en_seq) v(hit) v(xdut.out)}]
    set t [dict get $table time]
    set enable [dict get $table v(inj_en_seq)]
    set half [expr {$vdd / 2.0}]
    if {[lindex $t end] < $done_zero} {
        error "the record ends before the zero-charge burst reported done"
    }
    set rises [measure::crossings $t $enable $half rise]
    if {[llength $rises] != 2 * $pulses} {
        error "INJ_EN rose [llength $rises] times in the record, not [expr {int(2 * $pulses)}]"
    }
    set injections {}
    set hits {}
    set shifts {}
    set falls [measure::crossings $t $enable $half fall]
    foreach burst {charge zero} from [list $start_charge $start_zero] to [list $done_charge $done_zero] {
        set fired [llength [measure::crossings $t $enable $half rise $from $to]]
        if {$fired != $pulses} {
            error "the $burst burst fired $fired injections, not [expr {int($pulses)}]"
        }
        lappend injections $fired
        lappend hits [llength [measure::crossings $t [dict get $table v(hit)] $half rise $from $to]]

        # how far OUT lies from the baseline before the burst, 10 ns before each INJ_EN edge
        set shift 0.0
        foreach edge [concat $rises $falls] {
            if {$edge > $from && $edge < $to} {
                set level [measure::value_at $t [dict get $table v(xdut.out)] [expr {$edge - 10e-9}]]
                set shift [expr {max($shift, abs($level - $base))}]
            }
        }
        lappend shifts $shift
    }

    # Where ngspice backed up past a time that the sequencer had reached, an
    # input edge inside the span would reach the sequencer late. The span must
    # lie within one largest step of the burst deck, and no input of
    # the sequencer but the clock, whose events are replayed in order, may
    # change inside it. The clock's edges are d_source events, which the
    # sequencer has already taken up to the time that it reached.
    set reversals [reversals [file join $directory testmode_reversals.txt]]
    set inputs [list $reset_release $start_charge [expr {$start_charge + $start_width}] \
        $start_zero [expr {$start_zero + $start_width}]]
    foreach direction {rise fall} {
        lappend inputs {*}[measure::crossings $t [dict get $table v(hit)] $half $direction]
    }
    set longest 0.0
    foreach {from to} $reversals {
        set span [expr {$from - $to}]
        if {!($span > 0 && $span <= $max_step)} {
            error [format "a time reversal of the sequencer from %.10g s to %.10g s is not within one %.3g s step" \
                $from $to $max_step]
        }
        foreach edge $inputs {
            if {$edge >= $to && $edge <= $from} {
                error [format "an input of the sequencer changed at %.10g s, inside its time reversal from %.10g s to %.10g s" $edge $from $to]
            }
        }
        set longest [expr {max($longest, $span)}]
    }

    # A HIT already high when a burst starts gives that burst no edge to count.
    set high_at_start 0
    foreach from [list $start_charge $start_zero] {
        if {[measure::value_at $t [dict get $table v(hit)] $from] >= $half} {
            incr high_at_start
        }
    }

    # HIT must stay high for two clock cycles to be counted
    set widths {}
    foreach rise [measure::crossings $t [dict get $table v(hit)] $half rise $start_charge $done_charge] {
        set fall [lindex [measure::crossings $t [dict get $table v(hit)] $half fall $rise $done_charge] 0]
        if {$fall ne ""} {
            lappend widths [expr {$fall - $rise}]
        }
    }

    measure::figure count_charge [lindex $counts 0]
    measure::figure count_zero [lindex $counts 1]
    measure::figure injections_charge [lindex $injections 0]
    measure::figure injections_zero [lindex $injections 1]
    measure::figure hit_edges_charge [lindex $hits 0]
    measure::figure hit_edges_zero [lindex $hits 1]
    measure::figure hit_high_at_start $high_at_start
    foreach burst {charge zero} shift $shifts {
        measure::figure rest_shift_${burst}_mv [expr {$shift * 1000.0}]
        measure::figure rest_shift_${burst}_e [expr {$shift / $gain}]
    }
    if {[llength $widths]} {
        measure::figure hit_width_min_ns [expr {[tcl::mathfunc::min {*}$widths] * 1e9}]
    }
    measure::figure cinj_ff [injected_ff [dict get $charge charge_per_volt]]
    measure::figure inj_step_mv $step
    measure::figure inj_lo_v $inj_lo
    measure::figure inj_hi_v $inj_hi
    measure::figure threshold_v [dict get $rest threshold]
    measure::figure baseline_v $base
    measure::figure reset_drop_mv $drop
    measure::figure gain_mv_per_ke [expr {$gain * 1e6}]
    measure::figure half_period_cycles $half_period
    measure::figure time_reversals [expr {[llength $reversals] / 2}]
    measure::figure time_reversal_max_ns [expr {$longest * 1e9}]
}

# the spans "from to", in seconds, that the sequencer's shim reported
proc reversals {path} {
    set spans {}
    foreach line [text_lines $path] {
        set fields [lmap field [regexp -all -inline {\S+} $line] {measure::parse_number $field}]
        if {[llength $fields] != 2 || "" in $fields} {
            error "$path: unreadable line '$line'"
        }
        lappend spans {*}$fields
    }
    return $spans
}

# run as a script, not when a test sources the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/figures.tcl BENCH"
        exit 2
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 2
    }
    set bench [lindex $argv 0]
    if {[info commands bench_$bench] eq ""} {
        puts stderr "no figures for bench $bench"
        exit 2
    }
    if {[catch {bench_$bench $env(SIGNOFF_DIR)} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}

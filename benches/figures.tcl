# Figures of the channel benches, computed from the vectors each deck writes.
# usage: tclsh benches/figures.tcl BENCH, run from the project root with SIGNOFF_DIR set

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

proc scalars {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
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

# rest level of OUT before the charge, checked against a dead or railed reset
proc baseline {t out in start} {
    set base [measure::window_mean $t $out [expr {$start - 200e-9}] [expr {$start - 10e-9}]]
    set input [measure::window_mean $t $in [expr {$start - 200e-9}] [expr {$start - 10e-9}]]
    return [list $base [rest_check $base $input]]
}

proc rest_check {base input} {
    set drop [expr {($base - $input) * 1000.0}]
    if {$base < 0.45 || $base > 0.95} {
        error [format "OUT baseline %.4f V lies outside 0.45 to 0.95 V" $base]
    }
    if {$drop < 5.0 || $drop > 60.0} {
        error [format "reset drop OUT - IN of %.2f mV lies outside 5 to 60 mV, so the reset current is off its window" $drop]
    }
    return $drop
}

proc leakage {t current start} {
    set leak [expr {[measure::window_mean $t $current [expr {$start - 200e-9}] [expr {$start - 10e-9}]] * 1e9}]
    if {abs($leak - 1.0) > 0.01} {
        error [format "detector leakage %.4f nA is not 1 nA" $leak]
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

proc bench_count {directory} {
    set values [scalars [file join $directory count_scalars.txt]]
    require $values {threshold vdd mip_start ref_start period pulses} count_scalars.txt
    set table [measure::read_table [file join $directory count.dat] {v(hit) v(xdut.out) v(in)}]
    set t [dict get $table time]
    set mip_start [dict get $values mip_start]
    lassign [baseline $t [dict get $table v(xdut.out)] [dict get $table v(in)] $mip_start] base drop
    set edges [measure::crossings $t [dict get $table v(hit)] [expr {[dict get $values vdd] / 2.0}] rise]
    set starts {}
    foreach first [list $mip_start [dict get $values ref_start]] {
        for {set k 0} {$k < [dict get $values pulses]} {incr k} {
            lappend starts [expr {$first + $k * [dict get $values period]}]
        }
    }
    set result [measure::hit_windows $edges $starts 1.5e-6]
    set counts [dict get $result counts]
    set pulses [dict get $values pulses]

    # a pulse counts once however many edges it gave; every edge beyond the
    # first in a window is a false hit, so a double edge cannot hide a miss
    set mip 0
    set ref 0
    set false [dict get $result false_hits]
    set index 0
    foreach count $counts {
        if {$count > 0} {
            if {$index < $pulses} {
                incr mip
            } else {
                incr ref
            }
            incr false [expr {$count - 1}]
        }
        incr index
    }
    measure::figure hits_mip $mip
    measure::figure hits_ref $ref
    measure::figure false_hits $false
    measure::figure threshold_v [dict get $values threshold]
    measure::figure baseline_v $base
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

# threshold in electrons that one fixed VTH gives this sample; a sample that
# trips above that VTH, so that HIT would sit high at rest, gives a negative
# figure rather than a failed run
proc bench_mismatch {directory} {
    set values [scalars [file join $directory mismatch_scalars.txt]]
    require $values {vdd charge start ramp_start fixed_threshold} mismatch_scalars.txt
    set table [measure::read_table [file join $directory mismatch_pulse.dat] {v(xdut.out) v(in) i(vleak)}]
    set start [dict get $values start]
    set pulse [response $table $start]
    dict with pulse {}
    set back [measure::return_time $t $out $base [expr {$top - $base}] 0.05 $start]
    set volts_per_electron [expr {($top - $base) / [dict get $values charge]}]

    set trip [measure::read_table [file join $directory mismatch_trip.dat] {v(hit) v(vth)}]
    set edges [measure::crossings [dict get $trip time] [dict get $trip v(hit)] [expr {[dict get $values vdd] / 2.0}] rise [dict get $values ramp_start]]
    if {[llength $edges] == 0} {
        error "HIT never rose while VTH swept 80 mV either side of the baseline"
    }
    set trip_voltage [measure::value_at [dict get $trip time] [dict get $trip v(vth)] [lindex $edges 0]]
    measure::figure threshold_e [expr {([dict get $values fixed_threshold] - $trip_voltage) / $volts_per_electron}]
    measure::figure trip_offset_mv [expr {($base - $trip_voltage) * 1000.0}]
    measure::figure gain_mv_per_ke [expr {$volts_per_electron * 1e6}]
    measure::figure return_ns [expr {$back * 1e9}]
    measure::figure baseline_v $base
    measure::figure reset_drop_mv $drop
}

proc bench_inject {directory} {
    set values [scalars [file join $directory inject_scalars.txt]]
    require $values {threshold vdd rise fall} inject_scalars.txt
    set table [measure::read_table [file join $directory inject.dat] {v(hit) v(xdut.out) v(in)}]
    set t [dict get $table time]
    lassign [baseline $t [dict get $table v(xdut.out)] [dict get $table v(in)] [dict get $values rise]] base drop
    set edges [measure::crossings $t [dict get $table v(hit)] [expr {[dict get $values vdd] / 2.0}] rise]
    set result [measure::hit_windows $edges [list [dict get $values rise] [dict get $values fall]] 1.5e-6]
    lassign [dict get $result counts] rising falling
    measure::figure inject_rise_hits $rising
    measure::figure inject_fall_hits $falling
    measure::figure inject_other_hits [dict get $result false_hits]
    measure::figure baseline_v $base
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

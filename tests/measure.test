package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
namespace import ::measure::*
set cases [file join $root tests cases]

# comparison helpers

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-9 * abs($e) + 1e-21} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc within {actual expected tolerance} {
    if {abs($actual / $expected - 1) <= $tolerance} {
        return ok
    }
    return "got $actual, expected $expected within $tolerance"
}

# test signals

proc ramp {} {
    set t {}
    for {set i 0} {$i <= 10} {incr i} {
        lappend t $i
    }
    return [list $t $t]
}

proc triangle {} {
    set t {}
    set v {}
    for {set i 0} {$i <= 20} {incr i} {
        lappend t $i
        lappend v [expr {$i <= 10 ? $i : 20 - $i}]
    }
    return [list $t $v]
}

proc exponential_step {base top delay tau} {
    set t {}
    set v {}
    set step [expr {$tau / 1000.0}]
    for {set i 0} {$i * $step <= $delay + 10 * $tau} {incr i} {
        set time [expr {$i * $step}]
        lappend t $time
        if {$time < $delay} {
            lappend v $base
        } else {
            lappend v [expr {$base + ($top - $base) * (1 - exp(-($time - $delay) / $tau))}]
        }
    }
    return [list $t $v]
}

proc decaying_pulse {base amplitude start tau} {
    set t {}
    set v {}
    set step [expr {$tau / 2000.0}]
    for {set i 0} {$i * $step <= $start + 10 * $tau} {incr i} {
        set time [expr {$i * $step}]
        lappend t $time
        if {$time < $start} {
            lappend v $base
        } else {
            lappend v [expr {$base + $amplitude * exp(-($time - $start) / $tau)}]
        }
    }
    return [list $t $v]
}

# read_table on ngspice output

set tau 10e-9

test read_table-1.1 {columns of an ngspice wrdata file} -body {
    dict keys [read_table [file join $cases measure_rc.dat]]
} -result {time v(in) v(out)}

test read_table-1.2 {every row is read} -body {
    set table [read_table [file join $cases measure_rc.dat]]
    lmap name {time v(in) v(out)} {llength [dict get $table $name]}
} -result {227 227 227}

test read_table-1.3 {first and last time} -body {
    set time [dict get [read_table [file join $cases measure_rc.dat]] time]
    list [lindex $time 0] [lindex $time end]
} -match near -result {0 100e-9}

test read_table-1.4 {one row keeps its column order} -body {
    set table [read_table [file join $cases measure_rc.dat]]
    lmap name {time v(in) v(out)} {lindex [dict get $table $name] 28}
} -match near -result {1.001e-8 0.1 9.99000999e-05}

test read_table-1.5 {requested names come after time} -body {
    dict keys [read_table [file join $cases measure_rc.dat] {v(out)}]
} -result {time v(out)}

test read_table-1.6 {pulse edges of v(in) at half height} -body {
    set table [read_table [file join $cases measure_rc.dat]]
    set t [dict get $table time]
    set v [dict get $table v(in)]
    concat [crossings $t $v 0.5 rise] [crossings $t $v 0.5 fall]
} -match near -result {10.05e-9 60.15e-9}

test read_table-1.7 {v(in) is flat at 1 V on the pulse} -body {
    set table [read_table [file join $cases measure_rc.dat]]
    window_mean [dict get $table time] [dict get $table v(in)] 20e-9 60e-9
} -match near -result 1.0

test read_table-1.8 {RC rise time is tau ln 9} -body {
    set table [read_table [file join $cases measure_rc.dat]]
    set rise [rise_time [dict get $table time] [dict get $table v(out)] 0 1 0]
    within $rise [expr {$tau * log(9)}] 1e-3
} -result ok

test read_table-1.9 {RC peak at the end of the pulse} -body {
    set table [read_table [file join $cases measure_rc.dat]]
    peak [dict get $table time] [dict get $table v(out)] 0 100e-9
} -match near -result {60.1e-9 0.993302849}

# read_table errors

test read_table-2.1 {missing file} -body {
    set path [file join $cases measure_absent.dat]
    if {[file exists $path]} {
        error "$path must not exist"
    }
    read_table $path
} -returnCodes error -match glob -result {cannot read*measure_absent.dat*}

test read_table-2.2 {empty file} -body {
    read_table [file join $cases measure_empty.dat]
} -returnCodes error -match glob -result {*file is empty}

test read_table-2.3 {header only} -body {
    read_table [file join $cases measure_header_only.dat]
} -returnCodes error -match glob -result {*0 data rows*}

test read_table-2.4 {one data row} -body {
    read_table [file join $cases measure_one_row.dat]
} -returnCodes error -match glob -result {*1 data rows*}

test read_table-2.5 {no header line} -body {
    read_table [file join $cases measure_no_header.dat]
} -returnCodes error -match glob -result {*no header line*}

test read_table-2.6 {non-numeric field} -body {
    read_table [file join $cases measure_text_field.dat]
} -returnCodes error -match glob -result {*line 3: "9.99000999e-0q" is not a number}

test read_table-2.7 {nan field} -body {
    read_table [file join $cases measure_nan_field.dat]
} -returnCodes error -match glob -result {*line 4: "nan" is not a number}

test read_table-2.8 {ragged row} -body {
    read_table [file join $cases measure_ragged.dat]
} -returnCodes error -match glob -result {*line 4 has 2 fields, expected 3}

test read_table-2.9 {time going backwards} -body {
    read_table [file join $cases measure_backwards.dat]
} -returnCodes error -match glob -result {*line 5: time * is not after *}

test read_table-2.10 {repeated time} -body {
    read_table [file join $cases measure_repeated_time.dat]
} -returnCodes error -match glob -result {*line 5: time * is not after *}

test read_table-2.11 {wrdata without wr_singlescale} -body {
    read_table [file join $cases measure_repeated_name.dat]
} -returnCodes error -match glob -result {*repeated column name*}

test read_table-2.12 {requested name missing} -body {
    read_table [file join $cases measure_rc.dat] {v(out) v(hit)}
} -returnCodes error -match glob -result {*no column "v(hit)"*}

# file fields

test parse_number-1.1 {fields as ngspice writes them} -body {
    lmap field {-0.00000000e+00 9.99000999e-05 1.00000000e+00} {measure::parse_number $field}
} -match near -result {0 9.99000999e-05 1}

test parse_number-1.2 {leading zero is decimal} -body {
    measure::parse_number 010
} -match near -result 10

test parse_number-1.3 {hex, infinity, overflow and NaN are refused} -body {
    lmap field {0x10 Inf 1e400 nan} {measure::parse_number $field}
} -result {{} {} {} {}}

# signal checks

test signal-1.1 {unequal lengths} -body {
    crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {crossings: time has 3 samples but the signal has 2}

test signal-1.2 {single sample} -body {
    peak {0} {1} 0 1
} -returnCodes error -match glob -result {peak: a signal needs at least two samples*}

test signal-1.3 {time not increasing} -body {
    window_mean {0 2 1} {0 0 0} 0 1
} -returnCodes error -match glob -result {window_mean: time is not strictly increasing*}

test signal-1.4 {non-numeric sample} -body {
    peak {0 1 2} {0 abc 2} 0 2
} -returnCodes error -match glob -result {peak: signal sample "abc" is not a finite number}

test signal-1.5 {NaN sample} -body {
    crossings {0 1 2} {0 NaN 2} 1 rise
} -returnCodes error -match glob -result {crossings: signal sample "NaN" is not a finite number}

# window_mean

test window_mean-1.1 {ramp on sample boundaries} -body {
    window_mean {*}[ramp] 2 6
} -match near -result 4.0

test window_mean-1.2 {ramp between samples} -body {
    window_mean {*}[ramp] 2.5 6.5
} -match near -result 4.5

test window_mean-1.3 {uneven steps are weighted by time} -body {
    window_mean {0 1 2 3 10} {0 0 0 0 7} 0 10
} -match near -result 2.45

test window_mean-1.4 {negative level} -body {
    window_mean {0 1 2 3} {-3 -3 -3 -3} 0.5 2.5
} -match near -result -3.0

test window_mean-1.5 {no samples in the window} -body {
    window_mean {0 10} {0 10} 2 6
} -returnCodes error -match glob -result {*no samples in window*}

test window_mean-1.6 {reversed window} -body {
    window_mean {*}[ramp] 6 2
} -returnCodes error -match glob -result {*is not before its end*}

test window_mean-1.7 {window past the record} -body {
    window_mean {*}[ramp] 5 12
} -returnCodes error -match glob -result {*outside the record*}

# peak

test peak-1.1 {triangle} -body {
    peak {*}[triangle] 0 20
} -match near -result {10 10}

test peak-1.2 {window after the apex} -body {
    peak {*}[triangle] 12 20
} -match near -result {12 8}

test peak-1.3 {larger peak second} -body {
    peak {0 1 2 3 4} {0 3 0 10 0} 0 4
} -match near -result {3 10}

test peak-1.4 {larger peak first} -body {
    peak {0 1 2 3 4} {0 10 0 3 0} 0 4
} -match near -result {1 10}

test peak-1.5 {negative signal} -body {
    peak {0 1 2} {-5 -2 -7} 0 2
} -match near -result {1 -2}

test peak-1.6 {empty window} -body {
    peak {*}[triangle] 30 40
} -returnCodes error -match glob -result {*no samples in window*}

# crossings

test crossings-1.1 {triangle rise} -body {
    crossings {*}[triangle] 2.5 rise
} -match near -result 2.5

test crossings-1.2 {triangle fall} -body {
    crossings {*}[triangle] 2.5 fall
} -match near -result 17.5

test crossings-1.3 {interpolated between samples} -body {
    crossings {0 1} {0 4} 1 rise
} -match near -result 0.25

test crossings-1.4 {two pulses, rises} -body {
    crossings {0 1 2 3 4 5 6} {0 2 0 0 4 0 0} 1 rise
} -match near -result {0.5 3.25}

test crossings-1.5 {two pulses, falls} -body {
    crossings {0 1 2 3 4 5 6} {0 2 0 0 4 0 0} 1 fall
} -match near -result {1.5 4.75}

test crossings-1.6 {window start} -body {
    crossings {0 1 2 3 4 5 6} {0 2 0 0 4 0 0} 1 rise 1
} -match near -result 3.25

test crossings-1.7 {window end} -body {
    crossings {0 1 2 3 4 5 6} {0 2 0 0 4 0 0} 1 rise 0 3
} -match near -result 0.5

test crossings-1.8 {samples on the level} -body {
    list [crossings {0 1 2 3 4} {0 1 2 1 0} 1 rise] \
        [crossings {0 1 2 3 4} {0 1 2 1 0} 1 fall]
} -match near -result {1 3}

test crossings-1.9 {level never reached} -body {
    crossings {*}[triangle] 11 rise
} -result {}

test crossings-1.10 {unknown edge} -body {
    crossings {*}[triangle] 2.5 up
} -returnCodes error -match glob -result {*edge must be rise or fall*}

# rise_time

test rise_time-1.1 {exponential step} -body {
    within [rise_time {*}[exponential_step 0 1 0 $tau] 0 1 0] [expr {$tau * log(9)}] 1e-6
} -result ok

test rise_time-1.2 {exponential step with offset and delay} -body {
    set rise [rise_time {*}[exponential_step 0.2 1.2 5e-9 $tau] 0.2 1.2 0]
    within $rise [expr {$tau * log(9)}] 1e-6
} -result ok

test rise_time-1.3 {linear ramp} -body {
    rise_time {*}[ramp] 0 10 0
} -match near -result 8.0

test rise_time-1.4 {20 to 80 percent} -body {
    rise_time {*}[ramp] 0 10 0 0.2 0.8
} -match near -result 6.0

test rise_time-1.5 {first edge after the start time} -body {
    set t {0 10 11 20 40 41}
    set v {0 1 0 0 1 1}
    list [rise_time $t $v 0 1 0] [rise_time $t $v 0 1 15]
} -match near -result {8 16}

test rise_time-1.6 {start time inside an edge} -body {
    rise_time {0 10 20 30 40} {0.5 1 0 1 1} 0 1 0
} -match near -result 8.0

test rise_time-1.7 {falling signal only} -body {
    rise_time {0 10} {1 0} 0 1 0
} -returnCodes error -match glob -result {*no rising crossing of 0.1*}

test rise_time-1.8 {edge short of the upper level} -body {
    rise_time {0 10} {0 0.5} 0 1 0
} -returnCodes error -match glob -result {*no rising crossing of 0.9*}

test rise_time-1.9 {edge that falls back first} -body {
    rise_time {0 5 10 20} {0 0.5 0 1} 0 1 0
} -returnCodes error -match glob -result {*falls back below*}

test rise_time-1.10 {top below base} -body {
    rise_time {*}[ramp] 10 0 0
} -returnCodes error -match glob -result {*is not above base*}

test rise_time-1.11 {fractions out of order} -body {
    rise_time {*}[ramp] 0 10 0 0.9 0.1
} -returnCodes error -match glob -result {*0 < low < high < 1*}

# return_time

test return_time-1.1 {decaying pulse} -body {
    set settle [return_time {*}[decaying_pulse 0.5 0.3 10e-9 20e-9] 0.5 0.3 0.05 10e-9]
    within $settle [expr {20e-9 * log(20)}] 1e-6
} -result ok

test return_time-1.2 {negative pulse} -body {
    set settle [return_time {*}[decaying_pulse 0.5 -0.3 10e-9 20e-9] 0.5 -0.3 0.05 10e-9]
    within $settle [expr {20e-9 * log(20)}] 1e-6
} -result ok

test return_time-1.3 {amplitude given with the other sign} -body {
    set settle [return_time {*}[decaying_pulse 0.5 0.3 10e-9 20e-9] 0.5 -0.3 0.05 10e-9]
    within $settle [expr {20e-9 * log(20)}] 1e-6
} -result ok

test return_time-1.4 {undershoot last} -body {
    return_time {0 10 20 30 40 50} {0 1 0 -0.5 -0.5 0} 0 1 0.05 0
} -match near -result 49.0

test return_time-1.5 {overshoot last} -body {
    return_time {0 10 20 30 40 50} {0 -0.5 0 1 1 0} 0 1 0.05 0
} -match near -result 49.5

test return_time-1.6 {measured from the start time} -body {
    return_time {0 10 20 30 40 50} {0 1 0 -0.5 -0.5 0} 0 1 0.05 5
} -match near -result 44.0

test return_time-1.7 {still outside at the end} -body {
    return_time {0 10 20} {0 1 0.5} 0 1 0.05 0
} -returnCodes error -match glob -result {*still outside the band*}

test return_time-1.8 {never leaves the band} -body {
    return_time {0 10 20} {0 0.01 0} 0 1 0.05 0
} -returnCodes error -match glob -result {*never leaves the band*}

test return_time-1.9 {excursion only before the start time} -body {
    return_time {0 10 20 30} {1 0 0 0} 0 1 0.05 15
} -returnCodes error -match glob -result {*never leaves the band*}

test return_time-1.10 {zero amplitude} -body {
    return_time {0 10 20} {0 1 0} 0 0 0.05 0
} -returnCodes error -match glob -result {*amplitude is zero}

test return_time-1.11 {zero fraction} -body {
    return_time {0 10 20} {0 1 0} 0 1 0 0
} -returnCodes error -match glob -result {*fraction must be positive*}

# hit_windows

test hit_windows-1.1 {hits and false hits} -body {
    hit_windows {0.5 10.1 10.5 15 25} {0 10 20} 2
} -result {counts {1 2 0} false_hits 2}

test hit_windows-1.2 {counts follow the order of the starts} -body {
    hit_windows {0.5 10.1 10.5 15 25} {20 10 0} 2
} -result {counts {0 2 1} false_hits 2}

test hit_windows-1.3 {window includes its start and excludes its end} -body {
    hit_windows {0 2} {0} 2
} -result {counts 1 false_hits 1}

test hit_windows-1.4 {overlapping windows} -body {
    hit_windows {1.5} {0 1} 2
} -result {counts {1 1} false_hits 0}

test hit_windows-1.5 {no edges} -body {
    hit_windows {} {0 10 20} 2
} -result {counts {0 0 0} false_hits 0}

test hit_windows-1.6 {zero window} -body {
    hit_windows {1} {0} 0
} -returnCodes error -match glob -result {*window must be positive*}

test hit_windows-1.7 {non-numeric edge} -body {
    hit_windows {1 x} {0} 2
} -returnCodes error -match glob -result {hit_windows: edge must be a finite number*}

# walk

test walk-1.1 {small delay first} -body {
    walk 3 10
} -match near -result 7

test walk-1.2 {large delay first} -body {
    walk 10 3
} -match near -result 7

test walk-1.3 {delays of either sign} -body {
    list [walk -2 5] [walk 5 -2]
} -match near -result {7 7}

test walk-1.4 {non-numeric delay} -body {
    walk 3 ""
} -returnCodes error -match glob -result {walk: delay_b must be a finite number*}

# gain_mv_per_ke

test gain-1.1 {100 mV at 1.63 ke-} -body {
    gain_mv_per_ke 0.1 1630
} -match near -result 61.349693251533742

test gain-1.2 {50 mV at 800 e-} -body {
    gain_mv_per_ke 0.05 800
} -match near -result 62.5

test gain-1.3 {zero charge} -body {
    gain_mv_per_ke 0.1 0
} -returnCodes error -match glob -result {*charge must be positive*}

test gain-1.4 {negative charge} -body {
    gain_mv_per_ke 0.1 -1630
} -returnCodes error -match glob -result {*charge must be positive*}

# figure

test figure-1.1 {six significant digits} -body {
    figure gain_mv_per_ke [gain_mv_per_ke 0.1 1630]
} -output "gain_mv_per_ke = 61.3497\n"

test figure-1.2 {negative and small values} -body {
    figure threshold_e -123.4
    figure rise_ns 2.1972245773e-8
} -output "threshold_e = -123.4\nrise_ns = 2.19722e-08\n"

test figure-1.3 {NaN value} -body {
    figure enc_e NaN
} -returnCodes error -match glob -result {figure: enc_e must be a finite number*}

test figure-1.4 {empty value} -body {
    figure enc_e ""
} -returnCodes error -match glob -result {figure: enc_e must be a finite number*}

test figure-1.5 {name with a space} -body {
    figure {enc e} 12
} -returnCodes error -match glob -result {*not a valid figure name}

cleanupTests

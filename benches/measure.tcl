package require Tcl 8.6

namespace eval measure {
    namespace export read_table window_mean peak crossings rise_time \
        return_time hit_windows walk gain_mv_per_ke figure
}

# number checks

# File fields must be plain decimal numbers. Tcl itself would also take hex,
# Inf and NaN, and would read a leading zero as octal.
proc measure::parse_number {text} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    scan $text %g value
    if {[finite $value]} {
        return $value
    }
    return ""
}

proc measure::finite {value} {
    expr {[string is double -strict $value] && $value > -Inf && $value < Inf}
}

proc measure::number {label value} {
    if {![finite $value]} {
        set caller [namespace tail [lindex [info level -1] 0]]
        error "$caller: $label must be a finite number, got \"$value\""
    }
    return [expr {double($value)}]
}

proc measure::check_signal {t v} {
    set caller [namespace tail [lindex [info level -1] 0]]
    if {[llength $t] != [llength $v]} {
        error "$caller: time has [llength $t] samples but the signal has [llength $v]"
    }
    if {[llength $t] < 2} {
        error "$caller: a signal needs at least two samples, got [llength $t]"
    }
    foreach value $v {
        if {![finite $value]} {
            error "$caller: signal sample \"$value\" is not a finite number"
        }
    }
    set previous ""
    foreach time $t {
        if {![finite $time]} {
            error "$caller: time \"$time\" is not a finite number"
        }
        if {$previous ne "" && !($time > $previous)} {
            error "$caller: time is not strictly increasing at $time (after $previous)"
        }
        set previous $time
    }
}

proc measure::value_at {t v time} {
    set index [lsearch -sorted -increasing -real -bisect $t $time]
    if {$index < 0} {
        return [lindex $v 0]
    }
    if {$index >= [llength $t] - 1} {
        return [lindex $v end]
    }
    set t0 [lindex $t $index]
    set t1 [lindex $t $index+1]
    set v0 [lindex $v $index]
    set v1 [lindex $v $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# wrdata reader

proc measure::read_table {path {names {}}} {
    if {[catch {open $path r} channel]} {
        error "cannot read waveform file: $channel"
    }
    set text [read $channel]
    close $channel

    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            lappend lines $line_number $fields
        }
    }
    if {![llength $lines]} {
        error "$path: file is empty"
    }

    set header [lindex $lines 1]
    if {[parse_number [lindex $header 0]] ne ""} {
        error "$path: no header line of vector names (set wr_vecnames before wrdata)"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$path: repeated column name in header \"$header\" (set wr_singlescale before wrdata)"
    }
    set width [llength $header]

    set columns [lrepeat $width {}]
    set rows 0
    set previous ""
    foreach {line_number fields} [lrange $lines 2 end] {
        if {[llength $fields] != $width} {
            error "$path: line $line_number has [llength $fields] fields, expected $width"
        }
        set row {}
        foreach field $fields {
            set value [parse_number $field]
            if {$value eq ""} {
                error "$path: line $line_number: \"$field\" is not a number"
            }
            lappend row $value
        }
        set time [lindex $row 0]
        if {$previous ne "" && !($time > $previous)} {
            error "$path: line $line_number: time $time is not after $previous"
        }
        set previous $time
        for {set index 0} {$index < $width} {incr index} {
            lset columns $index end+1 [lindex $row $index]
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path: $rows data rows, at least two are needed"
    }

    if {![llength $names]} {
        set names $header
    }
    set table [dict create [lindex $header 0] [lindex $columns 0]]
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no column \"$name\", the columns are: $header"
        }
        dict set table $name [lindex $columns $index]
    }
    return $table
}

# time-weighted mean

# The signal is integrated as a piecewise-linear curve and divided by the
# window length. The solver's steps are uneven, so a plain sample mean
# would favour the edges.
proc measure::window_mean {t v from to} {
    check_signal $t $v
    set from [number from $from]
    set to [number to $to]
    if {!($from < $to)} {
        error "window_mean: window start $from is not before its end $to"
    }
    if {$from < [lindex $t 0] || $to > [lindex $t end]} {
        error "window_mean: window $from..$to is outside the record [lindex $t 0]..[lindex $t end]"
    }

    set area 0.0
    set samples 0
    set last_time $from
    set last_value [value_at $t $v $from]
    foreach time $t value $v {
        if {$time < $from} {
            continue
        }
        if {$time > $to} {
            break
        }
        incr samples
        set area [expr {$area + ($time - $last_time) * ($value + $last_value) / 2.0}]
        set last_time $time
        set last_value $value
    }
    if {!$samples} {
        error "window_mean: no samples in window $from..$to"
    }
    set end_value [value_at $t $v $to]
    set area [expr {$area + ($to - $last_time) * ($end_value + $last_value) / 2.0}]
    return [expr {$area / ($to - $from)}]
}

proc measure::peak {t v from to} {
    check_signal $t $v
    set from [number from $from]
    set to [number to $to]
    set peak_time ""
    foreach time $t value $v {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$peak_time eq "" || $value > $peak_value} {
            set peak_time $time
            set peak_value $value
        }
    }
    if {$peak_time eq ""} {
        error "peak: no samples in window $from..$to"
    }
    return [list $peak_time $peak_value]
}

# level crossings

# A sample exactly on the level counts as above it, so rises and falls
# always alternate.
proc measure::crossings {t v level edge {from ""} {to ""}} {
    check_signal $t $v
    set level [number level $level]
    if {$edge ni {rise fall}} {
        error "crossings: edge must be rise or fall, got \"$edge\""
    }
    set from [expr {$from eq "" ? [lindex $t 0] : [number from $from]}]
    set to [expr {$to eq "" ? [lindex $t end] : [number to $to]}]

    set times {}
    set last_time [lindex $t 0]
    set last_value [lindex $v 0]
    foreach time [lrange $t 1 end] value [lrange $v 1 end] {
        set was_above [expr {$last_value >= $level}]
        set is_above [expr {$value >= $level}]
        if {$was_above != $is_above && ($is_above ? "rise" : "fall") eq $edge} {
            set crossing [expr {$last_time + ($time - $last_time) \
                * ($level - $last_value) / ($value - $last_value)}]
            if {$crossing >= $from && $crossing <= $to} {
                lappend times $crossing
            }
        }
        set last_time $time
        set last_value $value
    }
    return $times
}

proc measure::rise_time {t v base top from {low 0.1} {high 0.9}} {
    set base [number base $base]
    set top [number top $top]
    set low [number low $low]
    set high [number high $high]
    if {!($top > $base)} {
        error "rise_time: top $top is not above base $base"
    }
    if {!(0 < $low && $low < $high && $high < 1)} {
        error "rise_time: fractions must satisfy 0 < low < high < 1, got $low and $high"
    }
    set lower [expr {$base + $low * ($top - $base)}]
    set upper [expr {$base + $high * ($top - $base)}]

    set start [lindex [crossings $t $v $lower rise $from] 0]
    if {$start eq ""} {
        error "rise_time: no rising crossing of $lower after $from"
    }
    set end [lindex [crossings $t $v $upper rise $start] 0]
    if {$end eq ""} {
        error "rise_time: no rising crossing of $upper after $start"
    }

    # an edge that drops back before the upper level is a different edge
    set drop [lindex [crossings $t $v $lower fall $start] 0]
    if {$drop ne "" && $drop < $end} {
        error "rise_time: the edge at $start falls back below $lower before reaching $upper"
    }
    return [expr {$end - $start}]
}

# settling back to baseline

proc measure::return_time {t v base amplitude fraction from} {
    check_signal $t $v
    set base [number base $base]
    set amplitude [number amplitude $amplitude]
    set fraction [number fraction $fraction]
    set from [number from $from]
    if {$amplitude == 0} {
        error "return_time: amplitude is zero"
    }
    if {!($fraction > 0)} {
        error "return_time: fraction must be positive, got $fraction"
    }
    set band [expr {$fraction * abs($amplitude)}]

    set last -1
    set index 0
    foreach time $t value $v {
        if {$time >= $from && abs($value - $base) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        error "return_time: the signal never leaves the band of $band around $base after $from"
    }
    if {$last == [llength $t] - 1} {
        error "return_time: the signal is still outside the band of $band around $base at the last sample [lindex $t end]"
    }

    set t0 [lindex $t $last]
    set t1 [lindex $t $last+1]
    set v0 [lindex $v $last]
    set v1 [lindex $v $last+1]
    set edge [expr {$v0 > $base ? $base + $band : $base - $band}]
    set crossing [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
    return [expr {$crossing - $from}]
}

# hit counting

# Windows are half-open (start <= edge < start + window). An edge inside
# two overlapping windows counts in both.
proc measure::hit_windows {edges starts window} {
    set window [number window $window]
    if {!($window > 0)} {
        error "hit_windows: window must be positive, got $window"
    }
    set counts [lrepeat [llength $starts] 0]
    set false_hits 0
    foreach edge $edges {
        set edge [number edge $edge]
        set hit 0
        set index 0
        foreach start $starts {
            set start [number start $start]
            if {$edge >= $start && $edge < $start + $window} {
                lset counts $index [expr {[lindex $counts $index] + 1}]
                set hit 1
            }
            incr index
        }
        if {!$hit} {
            incr false_hits
        }
    }
    return [dict create counts $counts false_hits $false_hits]
}

# figures

proc measure::walk {delay_a delay_b} {
    set delay_a [number delay_a $delay_a]
    set delay_b [number delay_b $delay_b]
    return [expr {abs($delay_a - $delay_b)}]
}

proc measure::gain_mv_per_ke {amplitude_volts charge_electrons} {
    set amplitude_volts [number amplitude_volts $amplitude_volts]
    set charge_electrons [number charge_electrons $charge_electrons]
    if {!($charge_electrons > 0)} {
        error "gain_mv_per_ke: charge must be positive, got $charge_electrons electrons"
    }
    return [expr {$amplitude_volts / $charge_electrons * 1e6}]
}

proc measure::figure {name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "figure: \"$name\" is not a valid figure name"
    }
    set value [number $name $value]
    puts "$name = [format %.6g $value]"
}

package require Tcl 8.6
package require tcltest 2.5

# sourcing defines the procedures without running the script part
source [file join [file dirname [file dirname [file normalize [info script]]]] benches figures.tcl]

namespace eval ::benchfig {
    namespace import ::tcltest::*

    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable printed ""
    variable folders 0
    variable scratch

    # Loop variables are declared here to avoid writing the globals of the
    # same name in tests/all.tcl, which namespace eval would otherwise find.
    variable bench
    variable file
    variable name
    variable number

    # scratch area

    # file tempfile gives a unique name in the system temporary directory,
    # which is then reused for a directory, so nothing lands in the work tree
    close [file tempfile scratch figures_test]
    file delete $scratch
    file mkdir $scratch

    proc folder {} {
        variable scratch
        variable folders
        set path [file join $scratch run[incr folders]]
        file mkdir $path
        return $path
    }

    # synthetic signals

    # breakpoints are {time value ...} pairs, held flat past both ends
    proc pwl {breakpoints x} {
        set times {}
        set values {}
        foreach {time value} $breakpoints {
            lappend times $time
            lappend values $value
        }
        set index [lsearch -sorted -increasing -real -bisect $times $x]
        if {$index < 0} {
            return [lindex $values 0]
        }
        if {$index >= [llength $times] - 1} {
            return [lindex $values end]
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        return [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
    }

    # Every breakpoint is also a sample, so the written record is exactly the
    # piecewise-linear signal and each answer can be worked out by hand.
    proc samples {end step signals} {
        set points {}
        for {set index 0} {$index * $step <= $end} {incr index} {
            lappend points [expr {$index * $step}]
        }
        foreach breakpoints $signals {
            foreach {time value} $breakpoints {
                if {$time >= 0 && $time <= $end} {
                    lappend points $time
                }
            }
        }
        return [lsort -real -unique $points]
    }

    # wrdata layout with wr_vecnames and wr_singlescale: a header line of
    # vector names, then one row per point, in 18-character columns
    proc write_table {path header scale scaling signals} {
        set handle [open $path w]
        set line ""
        foreach name $header {
            append line [format " %-17s" $name]
        }
        puts $handle $line
        foreach x $scale {
            set line [format "% .10e " [expr {$x * $scaling}]]
            foreach breakpoints $signals {
                append line [format "% .10e " [pwl $breakpoints $x]]
            }
            puts $handle $line
        }
        close $handle
    }

    # time in ns
    proc transient {path end step header signals} {
        write_table $path [linsert $header 0 time] [samples $end $step $signals] 1e-9 $signals
    }

    proc write_scalars {path pairs} {
        set handle [open $path w]
        foreach {name value} $pairs {
            puts $handle "$name $value"
        }
        close $handle
    }

    # run folders altered after they are written

    proc without {path file} {
        file delete [file join $path $file]
        return $path
    }

    proc replaced {path file text} {
        set handle [open [file join $path $file] w]
        puts -nonewline $handle $text
        close $handle
        return $path
    }

    proc stripped {path file name} {
        set handle [open [file join $path $file]]
        set lines [split [string trimright [read $handle] \n] \n]
        close $handle
        replaced $path $file [join [lsearch -all -inline -not -glob $lines "$name *"] \n]\n
    }

    proc last_column_dropped {path file} {
        set handle [open [file join $path $file]]
        set text ""
        foreach line [split [string trimright [read $handle] \n] \n] {
            append text " [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] {  }]\n"
        }
        close $handle
        replaced $path $file $text
    }

    proc flat {level} {
        list 0 $level
    }

    # OUT rises linearly from start to start + 20 ns, holds until 400 ns and
    # returns linearly to the baseline at the given time
    proc charge_pulse {base amplitude back} {
        set top [expr {$base + $amplitude}]
        list 0 $base 300 $base 320 $top 400 $top $back $base
    }

    proc shifted {breakpoints offset} {
        set result {}
        foreach {time value} $breakpoints {
            lappend result $time [expr {$value + $offset}]
        }
        return $result
    }

    # edges are rise and fall times in ns, each edge 1 ns long and centred on its time
    proc hit_wave {vdd edges} {
        set breakpoints [list 0 0.0]
        foreach {rise fall} $edges {
            lappend breakpoints [expr {$rise - 0.5}] 0.0 [expr {$rise + 0.5}] $vdd
            lappend breakpoints [expr {$fall - 0.5}] $vdd [expr {$fall + 0.5}] 0.0
        }
        return $breakpoints
    }

    # run folders, one per bench

    proc pulse_folder {args} {
        set option [dict merge {
            base 0.68 drop -0.03 amplitude 0.1 back 500 leak 1e-9
            vdsat 0.15 vdd 1.8
        } $args]
        dict with option {}
        set path [folder]
        set out [charge_pulse $base $amplitude $back]
        transient [file join $path pulse.dat] 1000 1 \
            {v(xdut.out) v(in) v(xdut.xcore.amp) i(vleak)} \
            [list $out [flat [expr {$base - $drop}]] [shifted $out 0.5] [flat $leak]]
        write_scalars [file join $path pulse_scalars.txt] \
            [list vdsat $vdsat vdd $vdd charge 1630 start 300e-9]
        return $path
    }

    proc noise_folder {noise} {
        set path [folder]
        transient [file join $path noise_pulse.dat] 1000 1 {v(xdut.out) v(in) i(vleak)} \
            [list [charge_pulse 0.68 0.1 500] [flat 0.71] [flat 1e-9]]
        write_scalars [file join $path noise_scalars.txt] \
            [list output_noise $noise charge 1630 start 300e-9]
        return $path
    }

    proc walk_folder {small large} {
        set path [folder]
        set header {v(hit) v(xdut.out) v(in)}
        foreach name {walk_mip.dat walk_big.dat} delay [list $small $large] amplitude {0.05 0.5} {
            set edges {100 150}
            if {$delay ne ""} {
                lappend edges [expr {300 + $delay}] 700
            }
            transient [file join $path $name] 1000 1 $header \
                [list [hit_wave 1.8 $edges] [charge_pulse 0.68 $amplitude 500] [flat 0.71]]
        }
        write_scalars [file join $path walk_scalars.txt] {threshold 0.7 start 300e-9 vdd 1.8}
        return $path
    }

    # mip and ref give the HIT edges in each of the 16 windows of their group,
    # stray gives times in ns of edges outside every window
    proc count_folder {mip ref stray {leak 1e-9} {leakage 1e-9} {input 0.71}} {
        set edges {}
        foreach first {2000 50000} group [list $mip $ref] {
            set index 0
            foreach count $group {
                set start [expr {$first + 3000 * $index}]
                if {$count >= 1} {
                    lappend edges [expr {$start + 20}] [expr {$start + 200}]
                }
                if {$count >= 2} {
                    lappend edges [expr {$start + 400}] [expr {$start + 600}]
                }
                incr index
            }
        }
        foreach time $stray {
            lappend edges $time [expr {$time + 100}]
        }
        set edges [lsort -stride 2 -real $edges]
        set path [folder]
        transient [file join $path count.dat] 108000 100 {v(hit) v(xdut.out) v(in) i(vleak)} \
            [list [hit_wave 1.8 $edges] [flat 0.68] [flat $input] [flat $leak]]
        write_scalars [file join $path count_scalars.txt] [list \
            threshold 0.7 vdd 1.8 leakage $leakage mip_start 2e-6 ref_start 50e-6 period 3e-6 pulses 16]
        return $path
    }

    # HIT edges are {rise fall} pairs in ns, and the pulses start at 10 us, 2.5 us apart
    proc startup_folder {edges args} {
        set option [dict merge {ramp_end 1e-6 first_pulse 10e-6 end 50000} $args]
        set path [folder]
        transient [file join $path startup.dat] [dict get $option end] 100 {v(hit) v(xdut.out) v(in)} \
            [list [hit_wave 1.8 $edges] {0 0.0 1000 0.5 3000 0.69 50000 0.69} {0 0.0 1000 0.5 3000 0.668}]
        write_scalars [file join $path startup_scalars.txt] [list threshold 0.71 vdd 1.8 \
            ramp_end [dict get $option ramp_end] first_pulse [dict get $option first_pulse] \
            period 2.5e-6 pulses 16]
        return $path
    }

    # a clean edge pair 50 ns into each of the 16 windows
    proc startup_edges {} {
        set edges {}
        for {set index 0} {$index < 16} {incr index} {
            set start [expr {10000 + 2500 * $index}]
            lappend edges [expr {$start + 50}] [expr {$start + 300}]
        }
        return $edges
    }

    # loop data on 40 points a decade from 10 kHz to 1 GHz
    proc loop_folder {gain phase feedback {base 0.68} {input 0.71}} {
        set frequency {}
        for {set index 0} {$index <= 200} {incr index} {
            lappend frequency [expr {10.0 ** (4 + $index / 40.0)}]
        }
        foreach breakpoints [list $gain $phase $feedback] {
            foreach {x value} $breakpoints {
                lappend frequency $x
            }
        }
        set frequency [lsort -real -unique $frequency]
        set path [folder]
        write_table [file join $path loop_gain.dat] {frequency gain_db phase_deg} \
            $frequency 1.0 [list $gain $phase]
        write_table [file join $path loop_feedback.dat] {frequency feedback} \
            $frequency 1.0 [list $feedback]
        write_scalars [file join $path loop_scalars.txt] [list baseline $base input $input]
        return $path
    }

    proc supply_folder {current} {
        set path [folder]
        transient [file join $path supply.dat] 32000 100 \
            {supply_current v(xdut.out) v(in) v(hit) i(vleak)} \
            [list $current {0 0.0 1000 0.68} {0 0.0 1000 0.71} [flat 0.0] [flat 1e-9]]
        write_scalars [file join $path supply_scalars.txt] \
            {start 31.8e-6 rest_from 30e-6 rest_to 32e-6 bias_current 1e-6}
        return $path
    }

    # VTH falls from 80 mV above the baseline at 1 us to 80 mV below at 17 us,
    # and HIT rises where VTH passes trip (no edge when trip is empty). The
    # zero-charge record has INJ_EN edges at 1 us and 4 us and HIT edges as
    # {rise fall} pairs in ns. Draws are the pair's threshold shifts in V.
    proc mismatch_folder {base trip args} {
        set option [dict merge {
            drop -0.03 back 500 leak 1e-9 zero {} fixed 0.71
            loaded {0.001 -0.002} nominal {0.0 0.0} sample {0.001 -0.002}
        } $args]
        dict with option {}
        set path [folder]
        transient [file join $path mismatch_pulse.dat] 10000 5 {v(xdut.out) v(in) i(vleak)} \
            [list [charge_pulse $base 0.1 $back] [flat [expr {$base - $drop}]] [flat $leak]]
        set high [expr {$base + 0.08}]
        set edges {200 300}
        if {$trip ne ""} {
            lappend edges [expr {1000 + ($high - $trip) / 0.16 * 16000}] 18000
        }
        transient [file join $path mismatch_trip.dat] 18000 10 {v(hit) v(vth)} \
            [list [hit_wave 1.8 $edges] [list 0 $high 1000 $high 17000 [expr {$base - 0.08}]]]
        transient [file join $path mismatch_zero.dat] 7000 10 {v(hit) v(xdut.out) v(in)} \
            [list [hit_wave 1.8 $zero] [flat $base] [flat [expr {$base - $drop}]]]
        write_scalars [file join $path mismatch_scalars.txt] [list \
            draw_loaded_p [lindex $loaded 0] draw_loaded_n [lindex $loaded 1] \
            draw_nominal_p [lindex $nominal 0] draw_nominal_n [lindex $nominal 1] \
            fixed_threshold $fixed nominal_baseline 0.684 \
            draw_sample_p [lindex $sample 0] draw_sample_n [lindex $sample 1] \
            vdd 1.8 charge 1630 start 300e-9 ramp_start 1e-6 \
            injection_rise 1e-6 injection_fall 4e-6]
        return $path
    }

    proc inject_folder {edges} {
        set path [folder]
        transient [file join $path inject.dat] 8000 10 {v(hit) v(xdut.out) v(in)} \
            [list [hit_wave 1.8 $edges] [flat 0.68] [flat 0.71]]
        write_scalars [file join $path inject_scalars.txt] {threshold 0.7 vdd 1.8 rise 2e-6 fall 5e-6}
        return $path
    }

    # a folder that gives every figure of the bench
    proc passing {bench} {
        switch -- $bench {
            pulse - recovery {
                pulse_folder
            }
            noise {
                noise_folder 3e-3
            }
            walk {
                walk_folder 15 6
            }
            count {
                count_folder [lrepeat 16 1] [lrepeat 16 1] {}
            }
            count_leak {
                count_folder [lrepeat 16 1] [lrepeat 16 1] {} 1.5e-9 1.5e-9
            }
            startup {
                startup_folder [startup_edges]
            }
            supply {
                supply_folder {0 0.0 1000 34e-6}
            }
            mismatch {
                mismatch_folder 0.68 0.69
            }
            inject {
                inject_folder {2050 2400}
            }
            loop {
                variable gain_db
                variable phase_deg
                variable feedback
                loop_folder $gain_db $phase_deg $feedback
            }
            default {
                error "no passing folder for $bench"
            }
        }
    }

    # running the figures

    # Figures are collected by swapping puts for the duration of the call.
    # The swap is undone in finally, so a failing bench leaves puts intact.
    proc figures {bench path} {
        variable printed ""
        rename ::puts ::benchfig::console
        proc ::puts {args} {
            if {[llength $args] == 1} {
                append ::benchfig::printed [lindex $args 0] \n
                return
            }
            ::benchfig::console {*}$args
        }
        try {
            ::bench_$bench $path
        } finally {
            rename ::puts {}
            rename ::benchfig::console ::puts
        }
        return [parse $printed]
    }

    proc parse {text} {
        set result {}
        foreach line [split [string trimright $text \n] \n] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]
                    || ![string is double -strict $value]} {
                error "unparsed figure line \"$line\""
            }
            if {[dict exists $result $name]} {
                error "figure $name printed twice"
            }
            dict set result $name $value
        }
        if {![dict size $result]} {
            error "no figures printed"
        }
        return $result
    }

    # the script as signoff runs it: exit code, stdout and stderr
    proc script {arguments path} {
        variable project
        set logs [folder]
        set had [info exists ::env(SIGNOFF_DIR)]
        if {$had} {
            set saved $::env(SIGNOFF_DIR)
        }
        if {$path eq ""} {
            unset -nocomplain ::env(SIGNOFF_DIR)
        } else {
            set ::env(SIGNOFF_DIR) $path
        }
        try {
            set code 0
            set command [list [info nameofexecutable] [file join $project benches figures.tcl] {*}$arguments]
            if {[catch {exec {*}$command > [file join $logs stdout] 2> [file join $logs stderr]} message options]} {
                set status [dict get $options -errorcode]
                if {[lindex $status 0] ne "CHILDSTATUS"} {
                    error "figures.tcl did not run: $message"
                }
                set code [lindex $status 2]
            }
        } finally {
            if {$had} {
                set ::env(SIGNOFF_DIR) $saved
            } else {
                unset -nocomplain ::env(SIGNOFF_DIR)
            }
        }
        set result [list $code]
        foreach name {stdout stderr} {
            set handle [open [file join $logs $name]]
            lappend result [read $handle]
            close $handle
        }
        return $result
    }

    # Printed values carry six significant digits. The names must match
    # exactly, so a lost or an extra figure fails too.
    proc agree {expected actual} {
        if {[lsort [dict keys $expected]] ne [lsort [dict keys $actual]]} {
            return 0
        }
        dict for {name value} $expected {
            set got [dict get $actual $name]
            if {![string is double -strict $got] || abs($got - $value) > 2e-5 * abs($value) + 1e-9} {
                return 0
            }
        }
        return 1
    }
    customMatch figures [namespace current]::agree

    proc close_to {expected actual} {
        expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-9 * abs($expected) + 1e-15}
    }
    customMatch number [namespace current]::close_to

    # hand values

    # 100 mV on 1630 e-, in mV/ke-
    variable gain [expr {100 / 1.63}]

    # pulse

    test pulse-1.1 {figures of a 100 mV pulse} -body {
        figures pulse [pulse_folder]
    } -match figures -result [list \
        gain_mv_per_ke $gain rise_ns 16 baseline_v 0.68 reset_drop_mv -30 leak_na 1 \
        load_headroom_mv [expr {(1.8 - (0.68 + 0.1 + 0.5) - 0.15) * 1000}]]

    test pulse-1.2 {figures of a 50 mV pulse on a high baseline} -body {
        figures pulse [pulse_folder base 0.9 amplitude 0.05 drop -0.045 vdd 1.62 vdsat 0.1]
    } -match figures -result [list \
        gain_mv_per_ke [expr {50 / 1.63}] rise_ns 16 baseline_v 0.9 reset_drop_mv -45 leak_na 1 \
        load_headroom_mv [expr {(1.62 - (0.9 + 0.05 + 0.5) - 0.1) * 1000}]]

    test pulse-1.3 {a load that leaves no headroom reads negative} -body {
        figures pulse [pulse_folder vdd 1.3]
    } -match figures -result [list \
        gain_mv_per_ke $gain rise_ns 16 baseline_v 0.68 reset_drop_mv -30 leak_na 1 \
        load_headroom_mv [expr {(1.3 - 1.28 - 0.15) * 1000}]]

    # recovery

    test recovery-1.1 {within 5 percent 95 ns into a 100 ns fall} -body {
        figures recovery [pulse_folder]
    } -match figures -result {return_ns 195 baseline_v 0.68}

    test recovery-1.2 {within 5 percent 285 ns into a 300 ns fall} -body {
        figures recovery [pulse_folder back 700 amplitude 0.08]
    } -match figures -result {return_ns 385 baseline_v 0.68}

    test recovery-1.3 {still away from the baseline at the end of the record} -body {
        figures recovery [pulse_folder back 1200]
    } -returnCodes error -match glob -result {*still outside the band*}

    # baseline and leakage guards

    test guard-1.1 {baseline below 0.45 V} -body {
        figures pulse [pulse_folder base 0.4]
    } -returnCodes error -result {OUT baseline 0.4000 V lies outside 0.45 to 0.95 V}

    test guard-1.2 {baseline above 0.95 V} -body {
        figures recovery [pulse_folder base 0.97 amplitude 0.05]
    } -returnCodes error -result {OUT baseline 0.9700 V lies outside 0.45 to 0.95 V}

    test guard-1.3 {reset drop above 10 mV} -body {
        figures pulse [pulse_folder drop 0.015]
    } -returnCodes error -match glob -result {reset drop OUT - IN of 15.00 mV lies outside -80 to 10 mV*}

    test guard-1.4 {reset drop below -80 mV} -body {
        figures pulse [pulse_folder drop -0.09]
    } -returnCodes error -match glob -result {reset drop OUT - IN of -90.00 mV lies outside -80 to 10 mV*}

    test guard-1.5 {leakage of 1.5 nA} -body {
        figures pulse [pulse_folder leak 1.5e-9]
    } -returnCodes error -result {detector leakage 1.5000 nA is not 1 nA}

    test guard-1.6 {leakage of the wrong sign} -body {
        figures recovery [pulse_folder leak -1e-9]
    } -returnCodes error -result {detector leakage -1.0000 nA is not 1 nA}

    test guard-1.7 {leakage within 10 pA is accepted} -body {
        figures pulse [pulse_folder leak 1.005e-9]
    } -match figures -result [list \
        gain_mv_per_ke $gain rise_ns 16 baseline_v 0.68 reset_drop_mv -30 leak_na 1.005 \
        load_headroom_mv 370]

    # noise

    test noise-1.1 {enc from 3 mV rms over the pulse gain} -body {
        figures noise [noise_folder 3e-3]
    } -match figures -result [list \
        enc_e [expr {3000 / $gain}] output_noise_uv 3000 gain_mv_per_ke $gain baseline_v 0.68]

    test noise-1.2 {zero noise} -body {
        figures noise [noise_folder 0]
    } -returnCodes error -result {output noise 0.0 V is not positive}

    test noise-1.3 {negative noise} -body {
        figures noise [noise_folder -2e-3]
    } -returnCodes error -result {output noise -0.002 V is not positive}

    # walk

    test walk-1.1 {15 ns at 800 e- and 6 ns at 8 ke-} -body {
        figures walk [walk_folder 15 6]
    } -match figures -result {walk_ns 9 delay_mip_ns 15 delay_big_ns 6 threshold_v 0.7 baseline_v 0.68}

    test walk-1.2 {files swapped} -body {
        figures walk [walk_folder 6 15]
    } -match figures -result {walk_ns 9 delay_mip_ns 6 delay_big_ns 15 threshold_v 0.7 baseline_v 0.68}

    test walk-1.3 {no hit at 8 ke-} -body {
        figures walk [walk_folder 15 ""]
    } -returnCodes error -result {no hit after the charge at 3e-07 s}

    test walk-1.4 {no hit at 800 e-} -body {
        figures walk [walk_folder "" 6]
    } -returnCodes error -result {no hit after the charge at 3e-07 s}

    # count

    variable all16 [lrepeat 16 1]
    variable miss6 [lreplace [lrepeat 16 1] 6 6 0]

    test count-1.1 {one 800 e- pulse missed, one stray hit} -body {
        figures count [count_folder $miss6 $all16 {100000}]
    } -match figures -result {hits_mip 15 hits_ref 16 false_hits 1 threshold_v 0.7 baseline_v 0.68 leak_na 1}

    test count-1.2 {the miss in the 1.63 ke- group instead} -body {
        figures count [count_folder $all16 $miss6 {100000}]
    } -match figures -result {hits_mip 16 hits_ref 15 false_hits 1 threshold_v 0.7 baseline_v 0.68 leak_na 1}

    test count-1.3 {stray hits before, between and after the groups} -body {
        figures count [count_folder $all16 $all16 {1000 4000 49000 100000}]
    } -match figures -result {hits_mip 16 hits_ref 16 false_hits 4 threshold_v 0.7 baseline_v 0.68 leak_na 1}

    test count-1.4 {clean run} -body {
        figures count [count_folder $all16 $all16 {}]
    } -match figures -result {hits_mip 16 hits_ref 16 false_hits 0 threshold_v 0.7 baseline_v 0.68 leak_na 1}

    test count-1.5 {a double edge counts once, its second edge as a false hit} -body {
        figures count [count_folder [lreplace $all16 9 9 2] $all16 {}]
    } -match figures -result {hits_mip 16 hits_ref 16 false_hits 1 threshold_v 0.7 baseline_v 0.68 leak_na 1}

    test count-2.1 {a double edge does not hide a missed pulse} -body {
        dict filter [figures count [count_folder [lreplace $miss6 9 9 2] $all16 {100000}]] key hits_*
    } -match figures -result {hits_mip 15 hits_ref 16}

    # loop

    # 0 dB at exactly 10 MHz with -120 degrees there, 2.5 fF at 2 MHz
    variable gain_db {1e4 60 9e6 4 11e6 -4 1e9 -60}
    variable phase_deg {1e4 -90 9e6 -110 11e6 -130 1e9 -170}
    variable feedback {1e4 3e-15 1e6 2.6e-15 3e6 2.4e-15 1e9 1e-15}

    test loop-1.1 {single crossing} -body {
        figures loop [loop_folder $gain_db $phase_deg $feedback]
    } -match figures -result {
        phase_margin_deg 60 unity_gain_mhz 10 feedback_ff 2.5 baseline_v 0.68 reset_drop_mv -30
    }

    test loop-1.2 {crossing at 40 MHz with little margin} -body {
        figures loop [loop_folder {1e4 60 3e7 10 5e7 -10 1e9 -40} \
            {1e4 -90 3e7 -150 5e7 -170 1e9 -200} $feedback]
    } -match figures -result {
        phase_margin_deg 20 unity_gain_mhz 40 feedback_ff 2.5 baseline_v 0.68 reset_drop_mv -30
    }

    test loop-1.3 {gain peaking back through unity} -body {
        figures loop [loop_folder {1e4 60 9e6 4 11e6 -4 1e8 -4 2e8 6 3e8 -6 1e9 -40} \
            $phase_deg $feedback]
    } -returnCodes error -result {loop gain crosses unity 3 times}

    test loop-1.4 {gain never below unity} -body {
        figures loop [loop_folder {1e4 60 1e9 10} $phase_deg $feedback]
    } -returnCodes error -result {loop gain crosses unity 0 times}

    test loop-1.5 {operating point off the reset window} -body {
        figures loop [loop_folder $gain_db $phase_deg $feedback 0.68 0.665]
    } -returnCodes error -match glob -result {reset drop OUT - IN of 15.00 mV lies outside -80 to 10 mV*}

    test loop-1.6 {operating point on a railed output} -body {
        figures loop [loop_folder $gain_db $phase_deg $feedback 1.75 1.73]
    } -returnCodes error -result {OUT baseline 1.7500 V lies outside 0.45 to 0.95 V}

    test loop-2.1 {gain that ends above unity after one fall} -body {
        figures loop [loop_folder {1e4 60 9e6 4 11e6 -4 1e8 -4 2e8 6 1e9 6} $phase_deg $feedback]
    } -returnCodes error -match glob -result {*crosses unity 2 times*}

    # supply

    test supply-1.1 {34 uA at rest plus the 1 uA reference} -body {
        figures supply [supply_folder {0 0.0 1000 34e-6}]
    } -match figures -result {idd_ua 35 baseline_v 0.68 hit_at_rest_v 0}

    test supply-1.2 {current drifting through the rest window} -body {
        figures supply [supply_folder {0 0.0 1000 50e-6 30000 30e-6 32000 38e-6}]
    } -match figures -result {idd_ua 35 baseline_v 0.68 hit_at_rest_v 0}

    # mismatch

    # expected figures of a sample, 100 mV on 1630 e- being 0.1 / 1630 V per electron
    proc mismatch_figures {args} {
        variable gain
        dict merge [list \
            threshold_e [expr {(0.71 - 0.69) * 16300}] trip_offset_mv -10 gain_mv_per_ke $gain \
            return_ns 195 baseline_v 0.68 reset_drop_mv -30 off_window 0 leak_na 1 \
            zero_injection_hits 0 zero_rest_hits 0 fixed_threshold_v 0.71 \
            nominal_baseline_v 0.684 pair_draw_mv 3] $args
    }

    test mismatch-1.1 {trip 10 mV above the baseline} -body {
        figures mismatch [mismatch_folder 0.68 0.69]
    } -match figures -result [mismatch_figures]

    test mismatch-1.2 {trip 5 mV below the baseline} -body {
        figures mismatch [mismatch_folder 0.68 0.675]
    } -match figures -result [mismatch_figures \
        threshold_e [expr {(0.71 - 0.675) * 16300}] trip_offset_mv 5]

    # the figure turns negative once the trip point passes fixed_threshold
    test mismatch-1.3 {trip below a baseline above the fixed threshold} -body {
        figures mismatch [mismatch_folder 0.8 0.75]
    } -match figures -result [mismatch_figures \
        threshold_e [expr {(0.71 - 0.75) * 16300}] trip_offset_mv 50 baseline_v 0.8]

    test mismatch-1.4 {HIT never rises during the sweep} -body {
        figures mismatch [mismatch_folder 0.68 ""]
    } -returnCodes error -result {HIT never rose while VTH swept 80 mV either side of the baseline}

    test mismatch-1.5 {the corner's own fixed threshold is used} -body {
        figures mismatch [mismatch_folder 0.68 0.69 fixed 0.73]
    } -match figures -result [mismatch_figures \
        threshold_e [expr {(0.73 - 0.69) * 16300}] fixed_threshold_v 0.73]

    # return and reset window

    test mismatch-2.1 {slow return past 1 us} -body {
        figures mismatch [mismatch_folder 0.68 0.69 back 1500]
    } -match figures -result [mismatch_figures return_ns [expr {100 + 0.95 * 1100}]]

    test mismatch-2.2 {never back, so the record after the charge} -body {
        figures mismatch [mismatch_folder 0.68 0.69 back 20000]
    } -match figures -result [mismatch_figures return_ns 9700]

    test mismatch-2.3 {reset drop of -100 mV prints its figures off the window} -body {
        figures mismatch [mismatch_folder 0.68 0.69 drop -0.1 back 3000]
    } -match figures -result [mismatch_figures \
        reset_drop_mv -100 off_window 1 return_ns [expr {100 + 0.95 * 2600}]]

    test mismatch-2.4 {railed baseline with a starved leakage prints its figures} -body {
        figures mismatch [mismatch_folder 0.97 0.98 leak 0.4e-9 back 20000]
    } -match figures -result [mismatch_figures \
        threshold_e [expr {(0.71 - 0.98) * 16300}] baseline_v 0.97 off_window 1 leak_na 0.4 \
        return_ns 9700]

    test mismatch-2.5 {wrong leakage on a sample in its window} -body {
        figures mismatch [mismatch_folder 0.68 0.69 leak 1.5e-9]
    } -returnCodes error -result {detector leakage 1.5000 nA is not 1 nA}

    # zero-charge injection, INJ_EN rising at 1 us and falling at 4 us

    test mismatch-3.1 {one hit after each edge} -body {
        figures mismatch [mismatch_folder 0.68 0.69 zero {1050 1300 4050 4200}]
    } -match figures -result [mismatch_figures zero_injection_hits 2]

    test mismatch-3.2 {every edge counts, two after the falling edge} -body {
        figures mismatch [mismatch_folder 0.68 0.69 zero {4050 4100 4300 4400}]
    } -match figures -result [mismatch_figures zero_injection_hits 2]

    test mismatch-3.3 {an edge before INJ_EN rises is kept apart} -body {
        figures mismatch [mismatch_folder 0.68 0.69 zero {500 600}]
    } -match figures -result [mismatch_figures zero_rest_hits 1]

    test mismatch-3.4 {a late edge near the end of the record} -body {
        figures mismatch [mismatch_folder 0.68 0.69 zero {6900 6950}]
    } -match figures -result [mismatch_figures zero_injection_hits 1]

    test mismatch-3.5 {a record that ends before the falling edge} -body {
        figures mismatch [replaced [mismatch_folder 0.68 0.69] mismatch_zero.dat \
            " time v(hit) v(xdut.out) v(in)\n 0 0 0.68 0.71\n 3e-6 0 0.68 0.71\n"]
    } -returnCodes error -result {the zero-charge record does not hold both INJ_EN edges}

    # mismatch draw of the discriminator pair

    test mismatch-4.1 {pair draw, p above n} -body {
        figures mismatch [mismatch_folder 0.68 0.69 loaded {0.002 -0.001} sample {0.002 -0.001}]
    } -match figures -result [mismatch_figures pair_draw_mv 3]

    test mismatch-4.2 {pair draw, n above p} -body {
        figures mismatch [mismatch_folder 0.68 0.69 loaded {-0.001 0.002} sample {-0.001 0.002}]
    } -match figures -result [mismatch_figures pair_draw_mv -3]

    test mismatch-4.3 {a run without mismatch} -body {
        figures mismatch [mismatch_folder 0.68 0.69 loaded {0.0 0.0} sample {0.0 0.0}]
    } -match figures -result [mismatch_figures pair_draw_mv 0]

    test mismatch-4.4 {sample part with another draw than the run loaded} -body {
        figures mismatch [mismatch_folder 0.68 0.69 sample {0.0011 -0.002}]
    } -returnCodes error -match glob -result {the sample part has a draw of 0.0011 V where the run loaded 0.001 V}

    test mismatch-4.5 {nominal part that keeps mismatch} -body {
        figures mismatch [mismatch_folder 0.68 0.69 nominal {0.001 -0.002}]
    } -returnCodes error -match glob -result {the nominal part carries mismatch*}

    test mismatch-4.6 {sample part with the draw of its pair swapped} -body {
        figures mismatch [mismatch_folder 0.68 0.69 sample {-0.002 0.001}]
    } -returnCodes error -match glob -result {the sample part has a draw of*}

    # settling

    test settle-1.1 {back within the band before the end} -body {
        settle_time {0 1 2 3 4} {0 1 0.5 0 0} 0 1 0.05 1
    } -match number -result 1.9

    test settle-1.2 {still outside the band at the end} -body {
        settle_time {0 1 2 3 4} {0 1 0.5 0.2 0.1} 0 1 0.05 1
    } -match number -result 3

    test settle-1.3 {undershoot left outside below the baseline} -body {
        settle_time {0 1 2 3 4} {0 1 0 -0.5 -0.2} 0 1 0.05 1
    } -match number -result 3

    # leakage

    test leakage-1.1 {1.5 nA held to 1.5 nA} -body {
        leakage {0 0.4e-6 1e-6} {1.5e-9 1.5e-9 1.5e-9} 0.5e-6 1.5e-9
    } -match number -result 1.5

    test leakage-1.2 {1 nA where 1.5 nA was asked} -body {
        leakage {0 0.4e-6 1e-6} {1e-9 1e-9 1e-9} 0.5e-6 1.5e-9
    } -returnCodes error -result {detector leakage 1.0000 nA is not 1.5 nA}

    test leakage-1.3 {3 nA where 1.5 nA was asked} -body {
        leakage {0 0.4e-6 1e-6} {3e-9 3e-9 3e-9} 0.5e-6 1.5e-9
    } -returnCodes error -result {detector leakage 3.0000 nA is not 1.5 nA}

    test leakage-1.4 {just inside 1% of 1.5 nA} -body {
        leakage {0 0.4e-6 1e-6} {1.514e-9 1.514e-9 1.514e-9} 0.5e-6 1.5e-9
    } -match number -result 1.514

    test leakage-1.5 {just outside 1% of 1.5 nA} -body {
        leakage {0 0.4e-6 1e-6} {1.516e-9 1.516e-9 1.516e-9} 0.5e-6 1.5e-9
    } -returnCodes error -result {detector leakage 1.5160 nA is not 1.5 nA}

    test leakage-1.6 {intended leakage of the wrong sign} -body {
        leakage {0 0.4e-6 1e-6} {1.5e-9 1.5e-9 1.5e-9} 0.5e-6 -1.5e-9
    } -returnCodes error -result {intended leakage -1.5e-9 A is not positive}

    # count at 1.5 nA

    test count_leak-1.1 {clean run at 1.5 nA} -body {
        figures count_leak [count_folder $all16 $all16 {} 1.5e-9 1.5e-9]
    } -match figures -result {
        hits_mip 16 hits_ref 16 false_hits 0 threshold_v 0.7 baseline_v 0.68 leak_na 1.5
    }

    test count_leak-1.2 {1 nA flowing where 1.5 nA was asked} -body {
        figures count_leak [count_folder $all16 $all16 {} 1e-9 1.5e-9]
    } -returnCodes error -result {detector leakage 1.0000 nA is not 1.5 nA}

    test count_leak-1.3 {1.5 nA flowing in the 1 nA bench} -body {
        figures count [count_folder $all16 $all16 {} 1.5e-9 1e-9]
    } -returnCodes error -result {detector leakage 1.5000 nA is not 1 nA}

    test count_leak-1.4 {misses and a stray hit at 1.5 nA} -body {
        figures count_leak [count_folder $all16 $miss6 {100000} 1.5e-9 1.5e-9]
    } -match figures -result {
        hits_mip 16 hits_ref 15 false_hits 1 threshold_v 0.7 baseline_v 0.68 leak_na 1.5
    }

    test count_leak-1.6 {a reset drop of -100 mV stops the 1.5 nA count} -body {
        figures count_leak [count_folder $miss6 $all16 {} 1.5e-9 1.5e-9 0.78]
    } -returnCodes error -match glob -result {reset drop OUT - IN of -100.00 mV lies outside -80 to 10 mV*}

    test count_leak-1.7 {the same drop stops the 1 nA count} -body {
        figures count [count_folder $all16 $all16 {} 1e-9 1e-9 0.78]
    } -returnCodes error -match glob -result {reset drop OUT - IN of -100.00 mV lies outside -80 to 10 mV*}

    test count_leak-1.5 {pulse count that is not whole} -body {
        figures count_leak [replaced [count_folder $all16 $all16 {} 1.5e-9 1.5e-9] count_scalars.txt \
            "threshold 0.7\nvdd 1.8\nleakage 1.5e-9\nmip_start 2e-6\nref_start 50e-6\nperiod 3e-6\npulses 16.5\n"]
    } -returnCodes error -result {pulse count 16.5 is not a whole number of at least 1}

    # start-up, supply ramp to 1 us, pulses from 10 us every 2.5 us

    test startup-1.1 {16 hits and nothing else} -body {
        figures startup [startup_folder [startup_edges]]
    } -match figures -result {startup_hits 16 startup_false_hits 0 startup_ramp_edges 0 startup_settle_us 0 threshold_v 0.71 baseline_v 0.69}

    test startup-1.2 {an edge during the ramp and one after the last window} -body {
        figures startup [startup_folder [concat {500 700} [startup_edges] {49500 49600}]]
    } -match figures -result {startup_hits 16 startup_false_hits 1 startup_ramp_edges 1 startup_settle_us 0.7 threshold_v 0.71 baseline_v 0.69}

    test startup-1.3 {the fifth pulse missed and a double edge on the tenth} -body {
        set edges [startup_edges]
        set edges [lreplace $edges 8 9]
        set edges [lsort -real [concat $edges {32900 33000}]]
        figures startup [startup_folder $edges]
    } -match figures -result {startup_hits 15 startup_false_hits 1 startup_ramp_edges 0 startup_settle_us 0 threshold_v 0.71 baseline_v 0.69}

    test startup-1.4 {HIT stuck high from the ramp on} -body {
        figures startup [startup_folder {800 60000}]
    } -match figures -result {startup_hits 0 startup_false_hits 0 startup_ramp_edges 1 startup_settle_us 0 threshold_v 0.71 baseline_v 0.69}

    test startup-1.5 {power-up edges counted apart, the last fall sets the settling time} -body {
        figures startup [startup_folder [concat {1500 2000 6000 8400} [startup_edges]]]
    } -match figures -result {startup_hits 16 startup_false_hits 0 startup_ramp_edges 2 startup_settle_us 8.4 threshold_v 0.71 baseline_v 0.69}

    test startup-1.6 {an edge 1.5 us into a window belongs to no pulse} -body {
        figures startup [startup_folder [lsort -stride 2 -real [concat [startup_edges] {11520 11600}]]]
    } -match figures -result {startup_hits 16 startup_false_hits 1 startup_ramp_edges 0 startup_settle_us 0 threshold_v 0.71 baseline_v 0.69}

    test startup-1.7 {an edge just before the first window is a power-up edge, and that pulse is missed} -body {
        figures startup [startup_folder [concat {9990 9995} [lrange [startup_edges] 2 end]]]
    } -match figures -result {startup_hits 15 startup_false_hits 0 startup_ramp_edges 1 startup_settle_us 9.995 threshold_v 0.71 baseline_v 0.69}

    test startup-2.1 {record ends before the last window} -body {
        figures startup [startup_folder [startup_edges] end 48000]
    } -returnCodes error -result {the record ends before the window of the last pulse}

    test startup-2.2 {first pulse inside the ramp} -body {
        figures startup [startup_folder [startup_edges] first_pulse 1e-6]
    } -returnCodes error -result {the first pulse at 1e-6 s does not follow the supply ramp}

    # inject

    test inject-1.1 {one hit on the rising edge} -body {
        figures inject [inject_folder {2050 2400}]
    } -match figures -result {inject_rise_hits 1 inject_fall_hits 0 inject_other_hits 0 baseline_v 0.68}

    test inject-1.2 {hits on both edges and one outside} -body {
        figures inject [inject_folder {2050 2400 5050 5400 7000 7100}]
    } -match figures -result {inject_rise_hits 1 inject_fall_hits 1 inject_other_hits 1 baseline_v 0.68}

    test inject-1.3 {hit on the falling edge only} -body {
        figures inject [inject_folder {5050 5400}]
    } -match figures -result {inject_rise_hits 0 inject_fall_hits 1 inject_other_hits 0 baseline_v 0.68}

    # missing and damaged inputs

    test input-1.1 {missing scalars file} -body {
        figures pulse [without [pulse_folder] pulse_scalars.txt]
    } -returnCodes error -match glob -result {*pulse_scalars.txt: missing}

    test input-1.2 {scalar with a unit} -body {
        figures pulse [replaced [pulse_folder] pulse_scalars.txt \
            "vdsat 0.15\nvdd 1.8 V\ncharge 1630\nstart 300e-9\n"]
    } -returnCodes error -match glob -result {*pulse_scalars.txt: unreadable line 'vdd 1.8 V'}

    test input-1.3 {scalar that is not a number} -body {
        figures noise [replaced [noise_folder 3e-3] noise_scalars.txt \
            "output_noise 3,0e-3\ncharge 1630\nstart 300e-9\n"]
    } -returnCodes error -match glob -result {*noise_scalars.txt: unreadable line 'output_noise 3,0e-3'}

    test input-1.4 {scalar name without a value} -body {
        figures walk [replaced [walk_folder 15 6] walk_scalars.txt "threshold\nstart 300e-9\nvdd 1.8\n"]
    } -returnCodes error -match glob -result {*walk_scalars.txt: unreadable line 'threshold'}

    test input-1.5 {missing waveform file} -body {
        figures recovery [without [pulse_folder] pulse.dat]
    } -returnCodes error -match glob -result {cannot read waveform file: *pulse.dat*}

    test input-1.6 {missing second walk file} -body {
        figures walk [without [walk_folder 15 6] walk_big.dat]
    } -returnCodes error -match glob -result {cannot read waveform file: *walk_big.dat*}

    test input-1.7 {missing feedback file} -body {
        figures loop [without [loop_folder $gain_db $phase_deg $feedback] loop_feedback.dat]
    } -returnCodes error -match glob -result {cannot read waveform file: *loop_feedback.dat*}

    test input-1.8 {missing trip file} -body {
        figures mismatch [without [mismatch_folder 0.68 0.69] mismatch_trip.dat]
    } -returnCodes error -match glob -result {cannot read waveform file: *mismatch_trip.dat*}

    test input-1.9 {missing loop scalars} -body {
        figures loop [without [loop_folder $gain_db $phase_deg $feedback] loop_scalars.txt]
    } -returnCodes error -match glob -result {*loop_scalars.txt: missing}

    foreach {bench file name} {
        pulse pulse_scalars.txt vdsat
        recovery pulse_scalars.txt start
        walk walk_scalars.txt vdd
        count count_scalars.txt pulses
        noise noise_scalars.txt output_noise
        supply supply_scalars.txt bias_current
        mismatch mismatch_scalars.txt fixed_threshold
        inject inject_scalars.txt fall
        loop loop_scalars.txt input
        count_leak count_scalars.txt leakage
        startup startup_scalars.txt first_pulse
        mismatch mismatch_scalars.txt draw_sample_n
        mismatch mismatch_scalars.txt injection_fall
    } number {1 2 3 4 5 6 7 8 9 10 11 12 13} {
        test input-2.$number "$bench: $file without $name" -body {
            figures $bench [stripped [passing $bench] $file $name]
        } -returnCodes error -result "$file: no value for $name"
    }

    test input-1.10 {missing zero-charge record} -body {
        figures mismatch [without [mismatch_folder 0.68 0.69] mismatch_zero.dat]
    } -returnCodes error -match glob -result {cannot read waveform file: *mismatch_zero.dat*}

    test input-1.11 {missing start-up record} -body {
        figures startup [without [startup_folder [startup_edges]] startup.dat]
    } -returnCodes error -match glob -result {cannot read waveform file: *startup.dat*}

    test input-1.12 {garbled draw in the mismatch scalars} -body {
        figures mismatch [replaced [mismatch_folder 0.68 0.69] mismatch_scalars.txt \
            "draw_loaded_p 1,0e-3\n"]
    } -returnCodes error -match glob -result {*mismatch_scalars.txt: unreadable line 'draw_loaded_p 1,0e-3'}

    test input-1.13 {garbled line in the mismatch pulse record} -body {
        set path [mismatch_folder 0.68 0.69]
        set handle [open [file join $path mismatch_pulse.dat] a]
        puts $handle " 1.1e-05 0.68 nan 1e-09"
        close $handle
        figures mismatch $path
    } -returnCodes error -match glob -result {*mismatch_pulse.dat: line * "nan" is not a number}

    test input-1.14 {count record without the leakage column} -body {
        figures count_leak [last_column_dropped [count_folder $all16 $all16 {} 1.5e-9 1.5e-9] count.dat]
    } -returnCodes error -match glob -result {*count.dat: no column "i(vleak)"*}

    test input-3.1 {waveform file without a column} -body {
        figures pulse [last_column_dropped [pulse_folder] pulse.dat]
    } -returnCodes error -match glob -result {*pulse.dat: no column "i(vleak)"*}

    test input-3.2 {waveform file with a header only} -body {
        figures supply [replaced [supply_folder {0 0.0 1000 34e-6}] supply.dat \
            " time supply_current v(xdut.out) v(in) v(hit) i(vleak)\n"]
    } -returnCodes error -match glob -result {*supply.dat: 0 data rows*}

    test input-4.1 {stray brace in a scalars line} -body {
        figures pulse [replaced [pulse_folder] pulse_scalars.txt \
            "vdsat \{0.15\nvdd 1.8\ncharge 1630\nstart 300e-9\n"]
    } -returnCodes error -match glob -result {*pulse_scalars.txt*}

    test input-4.2 {leading zero in a scalar is decimal} -body {
        figures pulse [replaced [pulse_folder] pulse_scalars.txt \
            "vdsat 0.15\nvdd 1.8\ncharge 01630\nstart 300e-9\n"]
    } -match figures -result [list \
        gain_mv_per_ke $gain rise_ns 16 baseline_v 0.68 reset_drop_mv -30 leak_na 1 \
        load_headroom_mv 370]

    # the script as signoff calls it

    test script-1.1 {passing bench exits 0 with nothing on stderr} -body {
        lreplace [script pulse [pulse_folder]] 1 1
    } -result {0 {}}

    test script-1.2 {figures on stdout} -body {
        parse [lindex [script walk [walk_folder 15 6]] 1]
    } -match figures -result {walk_ns 9 delay_mip_ns 15 delay_big_ns 6 threshold_v 0.7 baseline_v 0.68}

    test script-1.3 {failing bench exits 1 with its message} -body {
        script pulse [pulse_folder leak 1.5e-9]
    } -result [list 1 {} "pulse: detector leakage 1.5000 nA is not 1 nA\n"]

    test script-1.4 {unknown bench} -body {
        script nobench [pulse_folder]
    } -result [list 2 {} "no figures for bench nobench\n"]

    test script-1.5 {SIGNOFF_DIR unset} -body {
        script pulse ""
    } -result [list 2 {} "SIGNOFF_DIR is not set\n"]

    test script-1.6 {no bench named} -body {
        script {} [pulse_folder]
    } -result [list 2 {} "usage: tclsh benches/figures.tcl BENCH\n"]

    file delete -force $scratch
}

tcltest::cleanupTests

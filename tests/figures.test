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
            base 0.68 drop 0.022 amplitude 0.1 back 500 leak 1e-9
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
            [list [charge_pulse 0.68 0.1 500] [flat 0.658] [flat 1e-9]]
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
                [list [hit_wave 1.8 $edges] [charge_pulse 0.68 $amplitude 500] [flat 0.658]]
        }
        write_scalars [file join $path walk_scalars.txt] {threshold 0.7 start 300e-9 vdd 1.8}
        return $path
    }

    # mip and ref give the HIT edges in each of the 16 windows of their group,
    # stray gives times in ns of edges outside every window
    proc count_folder {mip ref stray} {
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
        transient [file join $path count.dat] 108000 100 {v(hit) v(xdut.out) v(in)} \
            [list [hit_wave 1.8 $edges] [flat 0.68] [flat 0.658]]
        write_scalars [file join $path count_scalars.txt] {
            threshold 0.7 vdd 1.8 mip_start 2e-6 ref_start 50e-6 period 3e-6 pulses 16
        }
        return $path
    }

    # loop data on 40 points a decade from 10 kHz to 1 GHz
    proc loop_folder {gain phase feedback {base 0.68} {input 0.658}} {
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
            [list $current {0 0.0 1000 0.68} {0 0.0 1000 0.658} [flat 0.0] [flat 1e-9]]
        write_scalars [file join $path supply_scalars.txt] \
            {start 31.8e-6 rest_from 30e-6 rest_to 32e-6 bias_current 1e-6}
        return $path
    }

    # VTH falls from 80 mV above the baseline at 1 us to 80 mV below at 17 us,
    # and HIT rises where VTH passes trip (no edge when trip is empty)
    proc mismatch_folder {base trip} {
        set path [folder]
        transient [file join $path mismatch_pulse.dat] 2500 1 {v(xdut.out) v(in) i(vleak)} \
            [list [charge_pulse $base 0.1 500] [flat [expr {$base - 0.022}]] [flat 1e-9]]
        set high [expr {$base + 0.08}]
        set edges {200 300}
        if {$trip ne ""} {
            lappend edges [expr {1000 + ($high - $trip) / 0.16 * 16000}] 18000
        }
        transient [file join $path mismatch_trip.dat] 18000 10 {v(hit) v(vth)} \
            [list [hit_wave 1.8 $edges] [list 0 $high 1000 $high 17000 [expr {$base - 0.08}]]]
        write_scalars [file join $path mismatch_scalars.txt] \
            {vdd 1.8 charge 1630 start 300e-9 ramp_start 1e-6 fixed_threshold 0.71}
        return $path
    }

    proc inject_folder {edges} {
        set path [folder]
        transient [file join $path inject.dat] 8000 10 {v(hit) v(xdut.out) v(in)} \
            [list [hit_wave 1.8 $edges] [flat 0.68] [flat 0.658]]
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

    # hand values

    # 100 mV on 1630 e-, in mV/ke-
    variable gain [expr {100 / 1.63}]

    # pulse

    test pulse-1.1 {figures of a 100 mV pulse} -body {
        figures pulse [pulse_folder]
    } -match figures -result [list \
        gain_mv_per_ke $gain rise_ns 16 baseline_v 0.68 reset_drop_mv 22 leak_na 1 \
        load_headroom_mv [expr {(1.8 - (0.68 + 0.1 + 0.5) - 0.15) * 1000}]]

    test pulse-1.2 {figures of a 50 mV pulse on a high baseline} -body {
        figures pulse [pulse_folder base 0.9 amplitude 0.05 drop 0.035 vdd 1.62 vdsat 0.1]
    } -match figures -result [list \
        gain_mv_per_ke [expr {50 / 1.63}] rise_ns 16 baseline_v 0.9 reset_drop_mv 35 leak_na 1 \
        load_headroom_mv [expr {(1.62 - (0.9 + 0.05 + 0.5) - 0.1) * 1000}]]

    test pulse-1.3 {a load that leaves no headroom reads negative} -body {
        figures pulse [pulse_folder vdd 1.3]
    } -match figures -result [list \
        gain_mv_per_ke $gain rise_ns 16 baseline_v 0.68 reset_drop_mv 22 leak_na 1 \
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

    test guard-1.3 {reset drop under 5 mV} -body {
        figures pulse [pulse_folder drop 0.003]
    } -returnCodes error -match glob -result {reset drop OUT - IN of 3.00 mV lies outside 5 to 60 mV*}

    test guard-1.4 {reset drop over 60 mV} -body {
        figures pulse [pulse_folder drop 0.07]
    } -returnCodes error -match glob -result {reset drop OUT - IN of 70.00 mV lies outside 5 to 60 mV*}

    test guard-1.5 {leakage of 1.5 nA} -body {
        figures pulse [pulse_folder leak 1.5e-9]
    } -returnCodes error -result {detector leakage 1.5000 nA is not 1 nA}

    test guard-1.6 {leakage of the wrong sign} -body {
        figures recovery [pulse_folder leak -1e-9]
    } -returnCodes error -result {detector leakage -1.0000 nA is not 1 nA}

    test guard-1.7 {leakage within 10 pA is accepted} -body {
        figures pulse [pulse_folder leak 1.005e-9]
    } -match figures -result [list \
        gain_mv_per_ke $gain rise_ns 16 baseline_v 0.68 reset_drop_mv 22 leak_na 1.005 \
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
    } -match figures -result {hits_mip 15 hits_ref 16 false_hits 1 threshold_v 0.7 baseline_v 0.68}

    test count-1.2 {the miss in the 1.63 ke- group instead} -body {
        figures count [count_folder $all16 $miss6 {100000}]
    } -match figures -result {hits_mip 16 hits_ref 15 false_hits 1 threshold_v 0.7 baseline_v 0.68}

    test count-1.3 {stray hits before, between and after the groups} -body {
        figures count [count_folder $all16 $all16 {1000 4000 49000 100000}]
    } -match figures -result {hits_mip 16 hits_ref 16 false_hits 4 threshold_v 0.7 baseline_v 0.68}

    test count-1.4 {clean run} -body {
        figures count [count_folder $all16 $all16 {}]
    } -match figures -result {hits_mip 16 hits_ref 16 false_hits 0 threshold_v 0.7 baseline_v 0.68}

    test count-1.5 {a double edge counts once, its second edge as a false hit} -body {
        figures count [count_folder [lreplace $all16 9 9 2] $all16 {}]
    } -match figures -result {hits_mip 16 hits_ref 16 false_hits 1 threshold_v 0.7 baseline_v 0.68}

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
        phase_margin_deg 60 unity_gain_mhz 10 feedback_ff 2.5 baseline_v 0.68 reset_drop_mv 22
    }

    test loop-1.2 {crossing at 40 MHz with little margin} -body {
        figures loop [loop_folder {1e4 60 3e7 10 5e7 -10 1e9 -40} \
            {1e4 -90 3e7 -150 5e7 -170 1e9 -200} $feedback]
    } -match figures -result {
        phase_margin_deg 20 unity_gain_mhz 40 feedback_ff 2.5 baseline_v 0.68 reset_drop_mv 22
    }

    test loop-1.3 {gain peaking back through unity} -body {
        figures loop [loop_folder {1e4 60 9e6 4 11e6 -4 1e8 -4 2e8 6 3e8 -6 1e9 -40} \
            $phase_deg $feedback]
    } -returnCodes error -result {loop gain crosses unity 3 times}

    test loop-1.4 {gain never below unity} -body {
        figures loop [loop_folder {1e4 60 1e9 10} $phase_deg $feedback]
    } -returnCodes error -result {loop gain crosses unity 0 times}

    test loop-1.5 {operating point off the reset window} -body {
        figures loop [loop_folder $gain_db $phase_deg $feedback 0.68 0.677]
    } -returnCodes error -match glob -result {reset drop OUT - IN of 3.00 mV lies outside 5 to 60 mV*}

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

    # 100 mV on 1630 e- is 0.1 / 1630 V per electron
    test mismatch-1.1 {trip 10 mV above the baseline} -body {
        figures mismatch [mismatch_folder 0.68 0.69]
    } -match figures -result [list \
        threshold_e [expr {(0.71 - 0.69) * 16300}] trip_offset_mv -10 gain_mv_per_ke $gain \
        return_ns 195 baseline_v 0.68 reset_drop_mv 22]

    test mismatch-1.2 {trip 5 mV below the baseline} -body {
        figures mismatch [mismatch_folder 0.68 0.675]
    } -match figures -result [list \
        threshold_e [expr {(0.71 - 0.675) * 16300}] trip_offset_mv 5 gain_mv_per_ke $gain \
        return_ns 195 baseline_v 0.68 reset_drop_mv 22]

    # the figure turns negative once the trip point passes fixed_threshold
    test mismatch-1.3 {trip below a baseline above the fixed threshold} -body {
        figures mismatch [mismatch_folder 0.8 0.75]
    } -match figures -result [list \
        threshold_e [expr {(0.71 - 0.75) * 16300}] trip_offset_mv 50 gain_mv_per_ke $gain \
        return_ns 195 baseline_v 0.8 reset_drop_mv 22]

    test mismatch-1.4 {HIT never rises during the sweep} -body {
        figures mismatch [mismatch_folder 0.68 ""]
    } -returnCodes error -result {HIT never rose while VTH swept 80 mV either side of the baseline}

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
    } number {1 2 3 4 5 6 7 8 9} {
        test input-2.$number "$bench: $file without $name" -body {
            figures $bench [stripped [passing $bench] $file $name]
        } -returnCodes error -result "$file: no value for $name"
    }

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
        gain_mv_per_ke $gain rise_ns 16 baseline_v 0.68 reset_drop_mv 22 leak_na 1 \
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

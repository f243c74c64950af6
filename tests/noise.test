package require Tcl 8.6
package require tcltest 2.5

# sourcing defines the procedures without running the script part
source [file join [file dirname [file dirname [file normalize [info script]]]] benches noise.tcl]

namespace eval ::noisetest {
    namespace import ::tcltest::*

    variable scratch
    variable k
    close [file tempfile scratch noise_test]

    # a sine of amplitude amplitude at frequency, sampled at step
    proc sine {count step frequency amplitude} {
        set samples {}
        for {set n 0} {$n < $count} {incr n} {
            lappend samples [expr {$amplitude * sin(2.0 * acos(-1) * $frequency * $n * $step)}]
        }
        return $samples
    }

    # uniform white samples of variance 1/12 times span squared, seeded
    proc white {count span seed} {
        expr {srand($seed)}
        set samples {}
        for {set n 0} {$n < $count} {incr n} {
            lappend samples [expr {$span * (rand() - 0.5)}]
        }
        return $samples
    }

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance * abs($expected)}
    }

    proc write {text} {
        variable scratch
        set handle [open $scratch w]
        puts -nonewline $handle $text
        close $handle
        return $scratch
    }

    # spectra

    test fft-impulse {an impulse transforms to a flat spectrum} -body {
        lassign [noise::fft {1.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} [lrepeat 8 0.0]] real imaginary
        list $real $imaginary
    } -result [list [lrepeat 8 1.0] [lrepeat 8 0.0]]

    test fft-cosine {a cosine of two cycles puts half its length in bins 2 and 6} -body {
        set samples {}
        for {set n 0} {$n < 8} {incr n} {
            lappend samples [expr {cos(2.0 * acos(-1) * 2 * $n / 8)}]
        }
        lassign [noise::fft $samples [lrepeat 8 0.0]] real imaginary
        set result {}
        foreach value $real {
            lappend result [expr {round($value * 1e9) / 1e9}]
        }
        set result
    } -result {0.0 0.0 4.0 0.0 0.0 0.0 4.0 0.0}

    test fft-length {a length that is not a power of two fails} -body {
        noise::fft {1 2 3} {0 0 0}
    } -returnCodes error -match glob -result {*not one power of two*}

    test welch-sine {a sine's power lands in its band, not in the band above} -body {
        lassign [noise::welch [sine 4096 1e-9 50e6 0.3] 1e-9 1024] width densities
        set inside [lindex [noise::bin_power $width $densities 40e6 60e6] 0]
        set outside [lindex [noise::bin_power $width $densities 100e6 400e6] 0]
        list [near $inside 0.045 0.01] [expr {$outside < 1e-6 * $inside}]
    } -result {1 1}

    test welch-white {white samples spread their variance evenly up to half the sample rate} -body {
        # variance 1/12, one-sided density 2 step / 12
        lassign [noise::welch [white 16384 1.0 7] 1e-9 1024] width densities
        set low [lindex [noise::bin_power $width $densities 10e6 110e6] 0]
        set high [lindex [noise::bin_power $width $densities 300e6 400e6] 0]
        list [near $low [expr {100e6 * 2e-9 / 12}] 0.1] [near $high [expr {100e6 * 2e-9 / 12}] 0.1]
    } -result {1 1}

    test welch-short {a record shorter than one segment fails} -body {
        noise::welch [lrepeat 100 0.0] 1e-9 1024
    } -returnCodes error -match glob -result {*fewer than one segment*}

    test bin-power-moment {the f^2-weighted power of a sine is its power times f^2} -body {
        lassign [noise::welch [sine 4096 1e-9 50e6 1.0] 1e-9 1024] width densities
        lassign [noise::bin_power $width $densities 1e6 200e6] power moment
        near [expr {sqrt($moment / $power)}] 50e6 0.01
    } -result 1

    test bin-power-empty {a band that holds no power fails} -body {
        noise::bin_power 1e6 {0.0 0.0 0.0} 1e6 3e6
    } -returnCodes error -match glob -result {*no power*}

    test sweep-power-flat {a flat density integrates to density times band} -body {
        lindex [noise::sweep_power {1e3 1e4 1e5 1e6} {2.0 2.0 2.0 2.0} 5e3 5e5] 0
    } -result 990000.0

    test sweep-power-outside {a band beyond the sweep fails} -body {
        noise::sweep_power {1e3 1e4} {1.0 1.0} 1e3 1e5
    } -returnCodes error -match glob -result {*outside the sweep*}

    # fit

    # a channel-like pair of transfer functions: the parallel one flat to a
    # pole, the series one rising with frequency to the same pole
    proc synthetic {series_white series_flicker parallel_white parallel_flicker} {
        set frequencies {}
        set densities {}
        set series {}
        set parallel {}
        for {set k 0} {$k <= 200} {incr k} {
            set f [expr {1e3 * pow(10.0, $k / 40.0)}]
            set pole [expr {1.0 / sqrt(1.0 + ($f / 20e6) ** 2)}]
            set hi [expr {3e7 * $pole}]
            set hv [expr {3e7 * 2.0 * acos(-1) * $f * 110e-15 * $pole}]
            lappend frequencies $f
            lappend series $hv
            lappend parallel $hi
            lappend densities [expr {$hv * $hv * ($series_white + $series_flicker / $f)
                + $hi * $hi * ($parallel_white + $parallel_flicker / $f)}]
        }
        return [list $frequencies $densities $series $parallel]
    }

    test fit-recovers {the fit returns the four parts a density was built from} -body {
        lassign [synthetic 4e-16 3e-10 1.3e-27 4e-24] frequencies densities series parallel
        set fit [noise::fit_sources $frequencies $densities $series $parallel 20e3 100e6]
        list [near [dict get $fit series_white] 4e-16 1e-6] [near [dict get $fit series_flicker] 3e-10 1e-6] \
            [near [dict get $fit parallel_white] 1.3e-27 1e-6] [near [dict get $fit parallel_flicker] 4e-24 1e-6] \
            [expr {[dict get $fit fit_error_pct] < 1e-3}]
    } -result {1 1 1 1 1}

    test fit-no-negative {a part that the density lacks is fitted as zero, never negative} -body {
        lassign [synthetic 4e-16 0 1.3e-27 0] frequencies densities series parallel
        set fit [noise::fit_sources $frequencies $densities $series $parallel 20e3 100e6]
        list [dict get $fit series_flicker] [dict get $fit parallel_flicker] [near [dict get $fit series_white] 4e-16 1e-6]
    } -result {0.0 0.0 1}

    test fit-zero-density {a density of zero in the band fails} -body {
        lassign [synthetic 4e-16 3e-10 1.3e-27 4e-24] frequencies densities series parallel
        lset densities 100 0.0
        noise::fit_sources $frequencies $densities $series $parallel 20e3 100e6
    } -returnCodes error -match glob -result {*not positive*}

    test fit-few-points {a band with too few points fails} -body {
        lassign [synthetic 4e-16 3e-10 1.3e-27 4e-24] frequencies densities series parallel
        noise::fit_sources $frequencies $densities $series $parallel 20e3 21e3
    } -returnCodes error -match glob -result {*too few*}

    # sources

    test tones-power {each source's tones carry the density over their band} -body {
        set tones [noise::tones {series_white 1e-16 series_flicker 0 parallel_white 0 parallel_flicker 1e-24} 3]
        set series 0.0
        foreach tone [dict get $tones series] {
            set series [expr {$series + [lindex $tone 1] ** 2 / 2.0}]
        }
        set parallel 0.0
        foreach tone [dict get $tones parallel] {
            set parallel [expr {$parallel + [lindex $tone 1] ** 2 / 2.0}]
        }
        list [near $series [expr {1e-16 * (100e6 - 10e3)}] 1e-9] [near $parallel [expr {1e-24 * log(1e4)}] 1e-3]
    } -result {1 1}

    test tones-apart {no series tone shares a frequency with a parallel tone} -body {
        set tones [noise::tones {series_white 1e-16 series_flicker 0 parallel_white 1e-27 parallel_flicker 0} 1]
        set closest 1.0
        foreach series [dict get $tones series] parallel [dict get $tones parallel] {
            set ratio [expr {[lindex $parallel 0] / [lindex $series 0]}]
            set closest [expr {min($closest, abs(log($ratio)))}]
        }
        list [llength [dict get $tones series]] [llength [dict get $tones parallel]] \
            [near $closest [expr {0.5 * log(10.0) / 50}] 1e-6]
    } -result {200 200 1}

    test tones-seed {the same seed gives the same phases, another seed others} -body {
        set sources {series_white 1e-16 series_flicker 0 parallel_white 1e-27 parallel_flicker 0}
        set first [noise::tones $sources 1]
        set again [noise::tones $sources 1]
        set other [noise::tones $sources 2]
        list [expr {$first eq $again}] [expr {$first eq $other}]
    } -result {1 0}

    test tones-bad-seed {a seed that is not a whole number fails} -body {
        noise::tones {series_white 1e-16 series_flicker 0 parallel_white 1e-27 parallel_flicker 0} 1.5
    } -returnCodes error -match glob -result {*not a whole number*}

    test source-chain {the series chain runs from chan to in, and an empty one is closed} -body {
        set tones [noise::tones {series_white 1e-16 series_flicker 0 parallel_white 1e-27 parallel_flicker 0} 1]
        set full [noise::source_text $tones 100e6]
        set empty [noise::source_text [dict create series {} parallel {}] 0]
        list [regexp {bseries1 series_1 series_2 } $full] [regexp {bseries4 series_4 in } $full] \
            [regexp {bseries5} $full] [regexp {bparallel4 chan 0 } $full] \
            [regexp {vseriesclose series_1 in } $empty] [regexp {bseries} $empty]
    } -result {1 1 0 1 1 0}

    test header-seed {the seed is read from the header} -body {
        noise::header_seed [write "* tt\n.param vdd=1.8\n.option seed=17 \n.temp 27\n"]
    } -result 17

    test header-no-seed {a header without a seed fails} -body {
        noise::header_seed [write "* tt\n.temp 27\n"]
    } -returnCodes error -match glob -result {*sets 0 seeds*}

    test header-two-seeds {a header with two seeds fails} -body {
        noise::header_seed [write ".option seed=1\n.options seed=2\n"]
    } -returnCodes error -match glob -result {*sets 2 seeds*}

    test record-uneven {a record whose samples are not evenly spaced fails} -body {
        noise::record [write "time v(xdut.out)\n0 0.6\n1e-9 0.6\n3e-9 0.6\n4e-9 0.6\n"]
    } -returnCodes error -match glob -result {*not evenly spaced*}

    # injection figures

    # a run folder with HIT pulses at the given {rise fall} times, 1.8 V logic
    proc injection_folder {pulses {end 4.5e-6} {high 0.446634}} {
        variable scratch
        set folder ${scratch}_injection
        file delete -force $folder
        file mkdir $folder
        set handle [open [file join $folder inject_noise_scalars.txt] w]
        puts $handle "charge_per_volt 61200\ninj_lo 0.42\ninj_hi $high"
        puts $handle "first_rise 2e-6\nperiod 1.2e-6\nhigh 600e-9\ninjections 2"
        close $handle
        set handle [open [file join $folder count_scalars.txt] w]
        puts $handle "vdd 1.8"
        close $handle
        set points [list 0.0 0.0]
        foreach pulse $pulses {
            lassign $pulse rise fall
            lappend points [expr {$rise - 1e-10}] 0.0 $rise 1.8 [expr {$fall - 1e-10}] 1.8 $fall 0.0
        }
        lappend points $end 0.0
        set handle [open [file join $folder inject_noise.dat] w]
        puts $handle "time v(hit) v(xdut.out)"
        foreach {time level} $points {
            puts $handle "$time $level 0.65"
        }
        close $handle
        return $folder
    }

    test injection-counts {rising, falling and extra edges are counted apart} -body {
        # rise 1 hit, a rebound after fall 1, rise 2 hit twice
        set folder [injection_folder {{2.02e-6 2.7e-6} {2.9e-6 2.95e-6} {3.22e-6 3.3e-6} {3.4e-6 3.9e-6}}]
        noise::injection_figures $folder
    } -output "inject_rise_hits = 2\ninject_fall_hits = 1\ninject_extra_edges = 1\n"

    test injection-outside {an edge in no window counts as extra} -body {
        set folder [injection_folder {{2.02e-6 2.3e-6} {3.22e-6 3.3e-6} {4.45e-6 4.46e-6}} 4.6e-6]
        noise::injection_figures $folder
    } -output "inject_rise_hits = 2\ninject_fall_hits = 0\ninject_extra_edges = 1\n"

    test injection-short-record {a record that ends before the last window fails} -body {
        noise::injection_figures [injection_folder {{2.02e-6 2.3e-6}} 4.0e-6]
    } -returnCodes error -match glob -result {*ends before the window*}

    test injection-levels {levels that the charge per volt does not ask for fail} -body {
        noise::injection_figures [injection_folder {{2.02e-6 2.3e-6}} 4.5e-6 0.45]
    } -returnCodes error -match glob -result {*INJ_HI*}

    test injection-missing {a missing record fails} -body {
        set folder [injection_folder {{2.02e-6 2.3e-6}}]
        file delete [file join $folder inject_noise.dat]
        noise::injection_figures $folder
    } -returnCodes error -match glob -result {*cannot read*}

    file delete $scratch
    file delete -force ${scratch}_injection
    cleanupTests
}
namespace delete ::noisetest

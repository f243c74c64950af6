# usage: tclsh benches/noise.tcl match|count, run by signoff from the project root

# ngspice's devices are silent in transient, so these benches add an
# equivalent series source between the detector (in) and the channel's input
# (chan) and a parallel source at chan, sized at each corner from a fit to
# the channel's own .noise.

package require Tcl 8.6
source [file join [file dirname [info script]] figures.tcl]

namespace eval noise {
    # fit band, and the bands of the comparison, in Hz
    variable fit_from 20e3
    variable fit_to 100e6
    variable low_from 50e3
    variable split 1e6
    variable high_to 100e6

    # Each source is a sum of sinusoids, log-spaced from 10 kHz to 100 MHz,
    # with phases drawn from the run's seed. trrandom
    # puts a breakpoint at every draw, which held this channel to about 20
    # solver points a draw, an hour a corner for the count.
    variable tone_from 10e3
    variable tone_to 100e6
    variable tones_per_decade 50
    variable tones_per_source 50

    # largest time step with every tone, and in the long run for the lower
    # band, whose tones stop at 10 MHz
    variable time_step 1e-9
    variable low_tone_to 10e6
    variable low_time_step 10e-9

    # Welch segments of each run, in samples, and each record's length in
    # segments
    variable high_segment 8192
    variable high_length 2
    variable low_segment 4096
    variable low_length 4
}

# spectra

# in-place radix-2 FFT of two lists of equal, power-of-two length
proc noise::fft {real imaginary} {
    set size [llength $real]
    if {$size < 2 || ($size & ($size - 1)) || [llength $imaginary] != $size} {
        error "fft: [llength $real] and [llength $imaginary] samples, not one power of two"
    }
    set swap 0
    for {set index 1} {$index < $size} {incr index} {
        set bit [expr {$size >> 1}]
        while {$swap & $bit} {
            set swap [expr {$swap ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set swap [expr {$swap | $bit}]
        if {$index < $swap} {
            set value [lindex $real $index]
            lset real $index [lindex $real $swap]
            lset real $swap $value
            set value [lindex $imaginary $index]
            lset imaginary $index [lindex $imaginary $swap]
            lset imaginary $swap $value
        }
    }
    for {set length 2} {$length <= $size} {set length [expr {2 * $length}]} {
        set half [expr {$length / 2}]
        set cosines {}
        set sines {}
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * acos(-1) * $k / $length}]
            lappend cosines [expr {cos($angle)}]
            lappend sines [expr {sin($angle)}]
        }
        for {set start 0} {$start < $size} {incr start $length} {
            for {set k 0} {$k < $half} {incr k} {
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set c [lindex $cosines $k]
                set s [lindex $sines $k]
                set xr [lindex $real $bottom]
                set xi [lindex $imaginary $bottom]
                set tr [expr {$xr * $c - $xi * $s}]
                set ti [expr {$xr * $s + $xi * $c}]
                set ur [lindex $real $top]
                set ui [lindex $imaginary $top]
                lset real $top [expr {$ur + $tr}]
                lset imaginary $top [expr {$ui + $ti}]
                lset real $bottom [expr {$ur - $tr}]
                lset imaginary $bottom [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# One-sided power density of evenly spaced samples, averaged over Hann
# windowed segments that overlap by half, each less its own mean. Returns
# the bin width and the densities of bins 1 to segment/2 - 1.
proc noise::welch {samples step segment} {
    set step [measure::number step $step]
    if {!($step > 0)} {
        error "welch: sample step $step is not positive"
    }
    set count [llength $samples]
    if {$count < $segment} {
        error "welch: $count samples, fewer than one segment of $segment"
    }
    set window {}
    set power 0.0
    for {set n 0} {$n < $segment} {incr n} {
        set weight [expr {0.5 * (1.0 - cos(2.0 * acos(-1) * $n / $segment))}]
        lappend window $weight
        set power [expr {$power + $weight * $weight}]
    }
    set half [expr {$segment / 2}]
    set sums [lrepeat $half 0.0]
    set segments 0
    for {set first 0} {$first + $segment <= $count} {incr first $half} {
        set piece [lrange $samples $first [expr {$first + $segment - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$piece] / double($segment)}]
        set real {}
        foreach value $piece weight $window {
            lappend real [expr {($value - $mean) * $weight}]
        }
        lassign [fft $real [lrepeat $segment 0.0]] real imaginary
        for {set k 1} {$k < $half} {incr k} {
            set magnitude [expr {[lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2}]
            lset sums $k [expr {[lindex $sums $k] + $magnitude}]
        }
        incr segments
    }
    set scale [expr {2.0 * $step / ($power * $segments)}]
    set densities {}
    for {set k 1} {$k < $half} {incr k} {
        lappend densities [expr {[lindex $sums $k] * $scale}]
    }
    return [list [expr {1.0 / ($step * $segment)}] $densities]
}

# Power and f^2-weighted power of a binned density from from to to. A bin
# counts when its centre lies in the band.
proc noise::bin_power {width densities from to} {
    set power 0.0
    set moment 0.0
    set index 1
    foreach density $densities {
        set frequency [expr {$index * $width}]
        if {$frequency >= $from && $frequency < $to} {
            set power [expr {$power + $density * $width}]
            set moment [expr {$moment + $frequency * $frequency * $density * $width}]
        }
        incr index
    }
    if {!($power > 0)} {
        error "bin_power: no power from $from to $to Hz"
    }
    return [list $power $moment]
}

# power density, linear in log frequency, at one frequency of a sweep
proc noise::density_at {frequencies densities frequency} {
    set index 0
    while {[lindex $frequencies $index+1] < $frequency} {
        incr index
    }
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies $index+1]
    set fraction [expr {log($frequency / $f0) / log($f1 / $f0)}]
    set s0 [lindex $densities $index]
    set s1 [lindex $densities $index+1]
    return [expr {$s0 + $fraction * ($s1 - $s0)}]
}

# Power and f^2-weighted power of a swept density from from to to, by the
# trapezoid rule on the sweep's own points and the band's edges.
proc noise::sweep_power {frequencies densities from to} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "sweep_power: [llength $frequencies] frequencies and [llength $densities] densities"
    }
    if {$from < [lindex $frequencies 0] || $to > [lindex $frequencies end] || !($from < $to)} {
        error "sweep_power: band $from to $to Hz lies outside the sweep"
    }
    set points [list [list $from [density_at $frequencies $densities $from]]]
    foreach frequency $frequencies density $densities {
        if {$frequency > $from && $frequency < $to} {
            lappend points [list $frequency $density]
        }
    }
    lappend points [list $to [density_at $frequencies $densities $to]]
    set power 0.0
    set moment 0.0
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left fa sa
        lassign $right fb sb
        set power [expr {$power + 0.5 * ($sa + $sb) * ($fb - $fa)}]
        set moment [expr {$moment + 0.5 * ($fa * $fa * $sa + $fb * $fb * $sb) * ($fb - $fa)}]
    }
    return [list $power $moment]
}

# fit of the equivalent sources

# solves a small dense system by Gaussian elimination with partial pivoting
proc noise::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "solve: singular system"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Fits the output density S(f) = |Hv|^2 (Sv + Bv/f) + |Hi|^2 (Si + Bi/f) by
# least squares on the relative error, with no term negative. Returns
# series_white, series_flicker, parallel_white, parallel_flicker and the
# largest relative error of the fit in percent.
proc noise::fit_sources {frequencies densities series parallel from to} {
    set rows {}
    foreach f $frequencies s $densities hv $series hi $parallel {
        if {$f >= $from && $f <= $to} {
            if {!($s > 0)} {
                error "fit_sources: output density $s at $f Hz is not positive"
            }
            set gv [expr {$hv * $hv}]
            set gi [expr {$hi * $hi}]
            lappend rows [list $s [list $gv [expr {$gv / $f}] $gi [expr {$gi / $f}]]]
        }
    }
    if {[llength $rows] < 8} {
        error "fit_sources: [llength $rows] points from $from to $to Hz, too few to fit four terms"
    }

    # columns scaled to a peak of 1 against the density, for the conditioning
    set scales [lrepeat 4 0.0]
    foreach row $rows {
        lassign $row s terms
        for {set k 0} {$k < 4} {incr k} {
            lset scales $k [expr {max([lindex $scales $k], [lindex $terms $k] / $s)}]
        }
    }

    set active {0 1 2 3}
    while {1} {
        set size [llength $active]
        if {$size == 0} {
            error "fit_sources: no term with a positive weight"
        }
        set matrix [lrepeat $size [lrepeat $size 0.0]]
        set vector [lrepeat $size 0.0]
        foreach row $rows {
            lassign $row s terms
            set scaled {}
            foreach k $active {
                lappend scaled [expr {[lindex $terms $k] / ($s * [lindex $scales $k])}]
            }
            for {set i 0} {$i < $size} {incr i} {
                lset vector $i [expr {[lindex $vector $i] + [lindex $scaled $i]}]
                for {set j 0} {$j < $size} {incr j} {
                    lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $scaled $i] * [lindex $scaled $j]}]
                }
            }
        }
        set solution [solve $matrix $vector]
        set worst ""
        foreach k $active value $solution {
            if {$value <= 0 && ($worst eq "" || $value < $lowest)} {
                set worst $k
                set lowest $value
            }
        }
        if {$worst eq ""} {
            break
        }
        set active [lsearch -all -inline -not -exact $active $worst]
    }

    set coefficients [lrepeat 4 0.0]
    foreach k $active value $solution {
        lset coefficients $k [expr {$value / [lindex $scales $k]}]
    }
    set error 0.0
    foreach row $rows {
        lassign $row s terms
        set model 0.0
        foreach term $terms coefficient $coefficients {
            set model [expr {$model + $term * $coefficient}]
        }
        set error [expr {max($error, abs($model / $s - 1.0))}]
    }
    lassign $coefficients series_white series_flicker parallel_white parallel_flicker
    return [dict create series_white $series_white series_flicker $series_flicker \
        parallel_white $parallel_white parallel_flicker $parallel_flicker fit_error_pct [expr {100.0 * $error}]]
}

# sources

# One-sided density of a source at f from its white and flicker parts
proc noise::density {white flicker frequency} {
    return [expr {$white + $flicker / $frequency}]
}

# Tones of both sources as lists of {frequency amplitude phase}. The power of
# a tone is its density integrated over its log bin, and its phase is drawn
# from the seed. In each bin the series tone lies a quarter of the bin up and
# the parallel tone three quarters up: at one frequency the two would add
# with one fixed phase between them, whose cross term no record length
# averages away. Amplitudes are not drawn, so the spectrum of every
# record is the fitted one, and a few hundred tones of random phase sum to a
# Gaussian within the tails that matter here. A lower tone has the same draw
# whatever the top of the set.
proc noise::tones {sources seed} {
    variable tone_from
    variable tone_to
    variable tones_per_decade
    if {![string is entier -strict $seed] || $seed < 0} {
        error "seed \"$seed\" is not a whole number"
    }
    expr {srand($seed)}
    set count [expr {int(round(log10($tone_to / $tone_from) * $tones_per_decade))}]
    set ratio [expr {pow(10.0, 1.0 / $tones_per_decade)}]
    set result [dict create]
    foreach kind {series parallel} {
        set white [dict get $sources ${kind}_white]
        set flicker [dict get $sources ${kind}_flicker]
        set list {}
        set place [expr {$kind eq "series" ? 0.25 : 0.75}]
        for {set k 0} {$k < $count} {incr k} {
            set low [expr {$tone_from * pow($ratio, $k)}]
            set frequency [expr {$low * pow($ratio, $place)}]
            set power [expr {$white * $low * ($ratio - 1.0) + $flicker * log($ratio)}]
            set phase [expr {2.0 * acos(-1) * rand()}]
            lappend list [list $frequency [expr {sqrt(2.0 * $power)}] $phase]
        }
        dict set result $kind $list
    }
    return $result
}

proc noise::tone_sum {tones} {
    set terms {}
    foreach tone $tones {
        lassign $tone frequency amplitude phase
        lappend terms [format {%.6g*cos(%.10g*time%+.6g)} $amplitude [expr {2.0 * acos(-1) * $frequency}] $phase]
    }
    return [join $terms " + "]
}

# The series source is a chain of voltage sources from chan to in, the
# parallel source a set of current sources out of chan, each of at most
# tones_per_source tones up to top. The ac test sources stay in for the fit.
# The sources rise from zero over the first microsecond. Summed at time
# zero, the tones would put a random 0.3 nA into the operating point, which
# the leakage loop then takes some 30 us to trim away.
proc noise::source_text {tones top} {
    variable tones_per_source
    set ramp 1e-6
    set text ".param noise_on=0\n"
    append text "vseriestest chan series_1 dc 0 ac 0\n"
    append text "iparalleltest chan 0 dc 0 ac 0\n"
    foreach kind {series parallel} {
        set kept {}
        foreach tone [dict get $tones $kind] {
            if {[lindex $tone 0] <= $top} {
                lappend kept $tone
            }
        }
        set groups [expr {([llength $kept] + $tones_per_source - 1) / $tones_per_source}]
        if {$kind eq "series" && $groups == 0} {
            append text "vseriesclose series_1 in dc 0\n"
        }
        for {set group 0} {$group < $groups} {incr group} {
            set first [expr {$group * $tones_per_source}]
            set sum [tone_sum [lrange $kept $first [expr {$first + $tones_per_source - 1}]]]
            set index [expr {$group + 1}]
            if {$kind eq "series"} {
                set next [expr {$index == $groups ? "in" : "series_[expr {$index + 1}]"}]
                append text "bseries$index series_$index $next v = {noise_on} * min(time / $ramp, 1) * ($sum)\n"
            } else {
                append text "bparallel$index chan 0 i = {noise_on} * min(time / $ramp, 1) * ($sum)\n"
            }
        }
    }
    return $text
}

# decks

proc noise::channel_lines {root header netlist sources} {
    return [subst -nocommands {.include $header
.include $netlist
.include $root/circuits/sweptcharge.spice
.include $root/benches/fixture.spice
.include $sources
xdut chan hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5
}]
}

# output density and the two transfer functions of the sources, all from
# 1 kHz to 1 GHz
proc noise::fit_deck {root header netlist} {
    return "sweptcharge equivalent input noise, fitted to .noise
[channel_lines $root $header $netlist noise_test.spice]
.control
noise v(xdut.out) vseriestest dec 50 1k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_fit_density.dat onoise_spectrum

alter vseriestest ac = 1
ac dec 50 1k 1g
let series_gain = real(mag(v(xdut.out)))
wrdata noise_fit_series.dat series_gain

alter vseriestest ac = 0
alter iparalleltest ac = 1
ac dec 50 1k 1g
let parallel_gain = real(mag(v(xdut.out)))
wrdata noise_fit_parallel.dat parallel_gain
.endc
.end
"
}

proc noise::fit {directory root header netlist} {
    variable fit_from
    variable fit_to
    write_text [file join $directory noise_test.spice] [source_text [dict create series {} parallel {}] 0]
    write_text [file join $directory noise_fit.spice] [fit_deck $root $header $netlist]
    spice_run $directory noise_fit.spice {noise_fit_density.dat noise_fit_series.dat noise_fit_parallel.dat}
    set density [measure::read_table [file join $directory noise_fit_density.dat] onoise_spectrum]
    set series [measure::read_table [file join $directory noise_fit_series.dat] series_gain]
    set parallel [measure::read_table [file join $directory noise_fit_parallel.dat] parallel_gain]
    set frequencies [dict get $density frequency]
    foreach table [list $series $parallel] {
        if {[dict get $table frequency] ne $frequencies} {
            error "the .ac and .noise sweeps have different frequencies"
        }
    }
    set densities {}
    foreach value [dict get $density onoise_spectrum] {
        lappend densities [expr {$value * $value}]
    }
    set sources [fit_sources $frequencies $densities [dict get $series series_gain] \
        [dict get $parallel parallel_gain] $fit_from $fit_to]
    return [list $frequencies $densities $sources]
}

# OUT at rest with the sources on, sampled evenly for the spectra. Each run
# drops its first microseconds, while the leakage loop takes up the slowest
# tones.
proc noise::match_deck {root header netlist sources step samples} {
    set start 5e-6
    set stop [expr {$start + $samples * $step}]
    set format {%.6g}
    return "sweptcharge transient noise at rest against .noise
[channel_lines $root $header $netlist $sources]
.control
save v(xdut.out)
alterparam qdet=0
alterparam noise_on=1
reset
tran [format $format $step] [format $format $stop] [format $format $start] [format $format $step]
linearize v(xdut.out)
set wr_singlescale
set wr_vecnames
wrdata noise_record.dat v(xdut.out)
.endc
.end
"
}

# evenly spaced record as a sample step and its samples
proc noise::record {path} {
    set table [measure::read_table $path v(xdut.out)]
    set time [dict get $table time]
    set step [expr {([lindex $time end] - [lindex $time 0]) / ([llength $time] - 1)}]
    foreach earlier [lrange $time 0 end-1] later [lrange $time 1 end] {
        if {abs($later - $earlier - $step) > 1e-3 * $step} {
            error "$path: samples are not evenly spaced at $earlier s"
        }
    }
    return [list $step [dict get $table v(xdut.out)]]
}

proc noise::percent_error {measured reference} {
    return [expr {100.0 * abs($measured / $reference - 1.0)}]
}

proc noise::run_setup {} {
    set directory [file normalize [environment SIGNOFF_DIR]]
    set header [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    return [list $directory [pwd] $header $netlist [header_seed $header]]
}

# the seed of the run, as signoff's header sets it for ngspice
proc noise::header_seed {header} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    set seeds [regexp -all -inline -nocase -line {^\s*\.options?\s+seed\s*=\s*(\d+)\s*$} $text]
    if {[llength $seeds] != 2} {
        error "$header sets [expr {[llength $seeds] / 2}] seeds, not one"
    }
    return [lindex $seeds 1]
}

# Power of a run's record in its band. The upper band comes from a record
# with every tone, the lower band from a longer one with tones to 10 MHz and
# a coarser step, written to its own folder.
proc noise::band_record {directory root header netlist tones top step segment length name} {
    set folder [file join $directory $name]
    file mkdir $folder
    write_text [file join $folder noise_sources.spice] [source_text $tones $top]
    write_text [file join $folder noise_match.spice] \
        [match_deck $root $header $netlist noise_sources.spice $step [expr {$length * $segment}]]
    spice_run $folder noise_match.spice noise_record.dat
    lassign [record [file join $folder noise_record.dat]] sample samples
    return [welch $samples $sample $segment]
}

proc noise::match {} {
    variable low_from
    variable split
    variable high_to
    variable high_segment
    variable high_length
    variable low_segment
    variable low_length
    variable tone_to
    variable time_step
    variable low_tone_to
    variable low_time_step
    lassign [run_setup] directory root header netlist seed
    lassign [fit $directory $root $header $netlist] frequencies densities sources
    set tones [tones $sources $seed]

    lassign [band_record $directory $root $header $netlist $tones $tone_to $time_step $high_segment $high_length high] \
        high_width high_density
    lassign [band_record $directory $root $header $netlist $tones $low_tone_to $low_time_step $low_segment $low_length low] \
        low_width low_density

    lassign [bin_power $low_width $low_density $low_from $split] low_tran low_tran_moment
    lassign [bin_power $high_width $high_density $split $high_to] high_tran high_tran_moment
    lassign [sweep_power $frequencies $densities $low_from $split] low_noise low_noise_moment
    lassign [sweep_power $frequencies $densities $split $high_to] high_noise high_noise_moment
    set total_tran [expr {$low_tran + $high_tran}]
    set total_noise [expr {$low_noise + $high_noise}]
    set f0_tran [expr {sqrt(($low_tran_moment + $high_tran_moment) / $total_tran)}]
    set f0_noise [expr {sqrt(($low_noise_moment + $high_noise_moment) / $total_noise)}]

    measure::figure rms_error_pct [percent_error [expr {sqrt($total_tran)}] [expr {sqrt($total_noise)}]]
    measure::figure low_error_pct [percent_error [expr {sqrt($low_tran)}] [expr {sqrt($low_noise)}]]
    measure::figure high_error_pct [percent_error [expr {sqrt($high_tran)}] [expr {sqrt($high_noise)}]]
    measure::figure f0_error_pct [percent_error $f0_tran $f0_noise]
    measure::figure rms_tran_mv [expr {1e3 * sqrt($total_tran)}]
    measure::figure rms_noise_mv [expr {1e3 * sqrt($total_noise)}]
    measure::figure low_tran_mv [expr {1e3 * sqrt($low_tran)}]
    measure::figure low_noise_mv [expr {1e3 * sqrt($low_noise)}]
    measure::figure high_tran_mv [expr {1e3 * sqrt($high_tran)}]
    measure::figure high_noise_mv [expr {1e3 * sqrt($high_noise)}]
    measure::figure f0_tran_mhz [expr {$f0_tran / 1e6}]
    measure::figure f0_noise_mhz [expr {$f0_noise / 1e6}]
    print_sources $sources
}

# sources as densities per root hertz, flicker at 1 MHz
proc noise::print_sources {sources} {
    measure::figure series_white_nv [expr {1e9 * sqrt([dict get $sources series_white])}]
    measure::figure series_flicker_nv [expr {1e9 * sqrt([dict get $sources series_flicker] / 1e6)}]
    measure::figure parallel_white_fa [expr {1e15 * sqrt([dict get $sources parallel_white])}]
    measure::figure parallel_flicker_fa [expr {1e15 * sqrt([dict get $sources parallel_flicker] / 1e6)}]
    measure::figure fit_error_pct [dict get $sources fit_error_pct]
}

# the count bench's pulses 2 us apart, which still leaves HIT a microsecond
# to fall, with the threshold set before the sources are on
proc noise::count_deck {root header netlist injections} {
    variable time_step
    set step [format %.6g $time_step]
    set held ""
    set save "v(xdut.out) v(chan) v(hit) i(vleak)"
    set charge ""
    set burst ""
    if {$injections} {
        set held ".include $root/benches/testmode_held.spice\n"
        append save " v(held_count)"
        set charge [injection_charge $root]
        set burst [injection_burst $step]
    }
    return "sweptcharge hit count with the channel's noise, 16 x 800 e- then 16 x 1.63 ke-
[channel_lines $root $header $netlist noise_sources.spice]$held
.control
set leakage = 1e-9
set count_input = v(chan)
set count_step = $step
set count_period = 2e-6
set count_ref_start = 36e-6
set count_end = 70e-6
save $save
source $root/benches/threshold.ngs
${charge}alterparam noise_on=1
source $root/benches/count_run.ngs
${burst}.endc
.end
"
}

# The step between the levels comes from the corner's own charge per volt,
# measured on a held copy of the core with the sources still off. The level
# is kept as a variable, since the vector goes with the plot of its run.
proc noise::injection_charge {root} {
    return "source $root/benches/testmode_charge.ngs
if \$charge_failed = 0
  echo \"charge_per_volt \$charge_per_volt\" > inject_noise_scalars.txt
end
let level_high = 0.42 + \$inj_step
set injection_high = \"\$&level_high\"
echo \"inj_lo 0.42\" >> inject_noise_scalars.txt
echo \"inj_hi \$injection_high\" >> inject_noise_scalars.txt
"
}

# 64 injections of 1.63 ke- from 2 us, 600 ns high and 600 ns low as in
# the test mode
proc noise::injection_burst {step} {
    return "alterparam qdet=0
alterparam qdet2=0
alterparam inj_hi=\$injection_high
alterparam inj_lo=0.42
alterparam tinj=2u
alterparam winj=599.5n
alterparam pinj=1.2u
alterparam ninj=64
reset
echo \"first_rise 2e-6\" >> inject_noise_scalars.txt
echo \"period 1.2e-6\" >> inject_noise_scalars.txt
echo \"high 600e-9\" >> inject_noise_scalars.txt
echo \"injections 64\" >> inject_noise_scalars.txt
tran 0.5n 80u 0 $step
wrdata inject_noise.dat v(hit) v(xdut.out)
"
}

# Rising HIT edges in the 600 ns after each INJ_EN edge. An edge after a
# falling INJ_EN edge is the rebound of the opposite charge.
proc noise::injection_figures {directory} {
    set values [scalars [file join $directory inject_noise_scalars.txt]]
    require $values {charge_per_volt inj_lo inj_hi first_rise period high injections} inject_noise_scalars.txt
    levels_check [dict get $values charge_per_volt] [dict get $values inj_lo] [dict get $values inj_hi]
    set count_values [scalars [file join $directory count_scalars.txt]]
    require $count_values vdd count_scalars.txt
    set table [measure::read_table [file join $directory inject_noise.dat] {v(hit) v(xdut.out)}]
    set t [dict get $table time]
    dict with values {}
    set rises [pulse_starts $first_rise $period $injections]
    set falls [pulse_starts [expr {$first_rise + $high}] $period $injections]
    if {[lindex $falls end] + $high > [lindex $t end]} {
        error "the injection record ends before the window of the last falling edge"
    }
    set edges [measure::crossings $t [dict get $table v(hit)] [expr {[dict get $count_values vdd] / 2.0}] rise]
    lassign [pulse_hits $edges [concat $rises $falls] $high] hits extra
    set count [llength $rises]
    measure::figure inject_rise_hits [sum [lrange $hits 0 $count-1]]
    measure::figure inject_fall_hits [sum [lrange $hits $count end]]
    measure::figure inject_extra_edges $extra
}

# The 64 injections run at ss_cold alone, where the rebound lies closest to
# the threshold, because a corner of them costs as much as the count.
proc noise::count {} {
    variable tone_to
    lassign [run_setup] directory root header netlist seed
    set injections [expr {[environment SIGNOFF_CORNER] eq "ss_cold"}]
    lassign [fit $directory $root $header $netlist] frequencies densities sources
    write_text [file join $directory noise_sources.spice] [source_text [tones $sources $seed] $tone_to]
    write_text [file join $directory count_noise.spice] [count_deck $root $header $netlist $injections]
    set outputs {count_scalars.txt count.dat}
    if {$injections} {
        lappend outputs inject_noise_scalars.txt inject_noise.dat
    }
    spice_run $directory count_noise.spice $outputs
    bench_count $directory v(chan)
    if {$injections} {
        injection_figures $directory
    }
    print_sources $sources
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [lindex $argv 0]
    if {[llength $argv] != 1 || $bench ni {match count}} {
        puts stderr "usage: tclsh benches/noise.tcl match|count"
        exit 2
    }
    if {[catch {noise::$bench} message]} {
        puts stderr "noise $bench: $message"
        exit 1
    }
}

# usage: tclsh benches/testmode.tcl, run by signoff from the project root

# An ngspice reset cannot restart a d_cosim instance, so the threshold and
# the charge per volt are measured in decks of their own before the bursts.

package require Tcl 8.6
source [file join [file dirname [info script]] figures.tcl]

# burst and tester schedule, in seconds
# The test clock runs at 20 MHz, which keeps the shortest HIT at 1.63 ke-
# (240 ns) over four clock cycles. Between the bursts the tester waits
# 200 us with the clock stopped, because the charge burst lowers the
# baseline through the leakage loop by about 200 e- and the zero-charge
# screen must start from the settled baseline.
set pulses 64
set half_period 12
set clock_period 50e-9
set reset_release 200e-9
set start_charge 2e-6
set start_width 200e-9
set burst [expr {$pulses * 2 * $half_period * $clock_period}]
set level_change [expr {$start_charge + $burst + 2e-6}]
set level_ramp 5e-6
set start_zero [expr {$level_change + 200e-6}]
set clock_restart [expr {$start_zero - 2e-6}]
set stop [expr {$start_zero + $burst + 2e-6}]
set stretch 4.5e-6
set max_step 10e-9

proc readable {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    return [file normalize $path]
}

# The sequencer is compiled from its source for every run, so that an edit
# of the RTL is never simulated from an old image. ngspice folds the case of
# sim_args, so the image goes into the run folder under a lower-case name
# and is named relative to it.
proc sequencer_image {root directory} {
    set source [readable [file join $root rtl test_sequencer.sv]]
    set name test_sequencer.vvp
    set image [file join $directory $name]
    file delete -force $image
    if {[catch {exec {*}[installed iverilog] -g2012 -o $image $source 2>@1} message]} {
        error "the test sequencer does not compile: $message"
    }
    return $name
}

proc seconds {value} {
    return [format %.9g $value]
}

proc bit_names {prefix} {
    set names {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend names $prefix$bit
    }
    return $names
}

# tester pin held at a logic level, through its source impedance
proc static_pin {node level} {
    set value [expr {$level ? "{vdd}" : 0}]
    return "v$node ${node}_drive 0 $value\nr$node ${node}_drive $node 1k\n"
}

# A failed measure keeps its old value, so each one starts from a sentinel.
proc measured {name how} {
    return "let $name = 1e30\nmeas tran $name $how\nif $name > 1e29\n  echo \"error: $name not measured\"\nend\n"
}

proc threshold_deck {root header netlist} {
    set rest [measured rest_out "avg v(xdut.out) from=100n to=290n"]
    append rest [measured rest_in "avg v(in) from=100n to=290n"]
    return [subst -nocommands {sweptcharge test mode, threshold 400 e- above the baseline
.include $header
.include $netlist
.include $root/circuits/sweptcharge.spice
.include $root/benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

.control
save v(xdut.out) v(in) v(hit)
source $root/benches/threshold.ngs
let gain = (top - \$baseline)/1630
${rest}let supply = v(vdd)[0]
echo "vdd \$&supply" > testmode_threshold.txt
echo "threshold \$threshold" >> testmode_threshold.txt
echo "gain \$&gain" >> testmode_threshold.txt
echo "baseline \$&rest_out" >> testmode_threshold.txt
echo "input \$&rest_in" >> testmode_threshold.txt
.endc
.end
}]
}

proc charge_deck {root header netlist} {
    return [subst -nocommands {sweptcharge test mode, injected charge per volt into a held input
.include $header
.include $netlist
.include $root/benches/detector.spice
.include $root/benches/testmode_held.spice
vdd vdd 0 {vdd}
.option method=gear reltol=1e-5

.control
save v(held_count)
source $root/benches/testmode_charge.ngs
if \$charge_failed = 0
  echo "charge_per_volt \$charge_per_volt" > testmode_charge.txt
end
.endc
.end
}]
}

# The record keeps every solver point, so that no HIT pulse is lost
# between print steps. Points after a breakpoint lie picoseconds apart at
# times of hundreds of microseconds, so times are written to 15 digits.
# Two short stretches are also written for plots.
proc burst_control {half} {
    global start_charge start_zero stretch
    set scalars testmode_burst.txt
    set text [measured done_charge "when v(done)=$half rise=1"]
    append text [measured done_zero "when v(done)=$half rise=2"]
    append text "echo \"done_charge \$&done_charge\" > $scalars\n"
    append text "echo \"done_zero \$&done_zero\" >> $scalars\n"

    # count 100 ns after each done, bit by bit
    foreach burst {charge zero} {
        append text "let read_$burst = done_$burst + 100n\n"
        foreach name [bit_names count] {
            append text [measured ${burst}_$name "find v($name) at=read_$burst"]
            append text "echo \"${burst}_$name \$&${burst}_$name\" >> $scalars\n"
        }
    }

    append text "\nset wr_singlescale\nset wr_vecnames\nset numdgt=14\nset record = \$curplot\n"
    foreach burst {charge zero} from [list $start_charge $start_zero] {
        set to [seconds [expr {$from + $stretch}]]
        set from [seconds $from]
        append text [subst -nocommands {
* plot stretch of the $burst burst
setplot \$record
let before = time lt $from
let first = floor(mean(before)*length(before) + 0.5)
let within = time le $to
let last = floor(mean(within)*length(within) + 0.5) - 1
setplot new
let time = {\$record}.time[{\$record}.first,{\$record}.last]
let out = {\$record}.v(xdut.out)[{\$record}.first,{\$record}.last]
let hit = {\$record}.v(hit)[{\$record}.first,{\$record}.last]
let inj_en = {\$record}.v(inj_en_seq)[{\$record}.first,{\$record}.last]
setscale time
wrdata testmode_wave_$burst.dat out hit inj_en
}]
    }
    append text "\nsetplot \$record\n"
    append text "wrdata testmode_record.dat v(inj_en_seq) v(hit) v(xdut.out)\n"
    return $text
}

# The test clock is a digital source read from a file, so that its edges
# are events of the sequencer alone. As an analog pulse source through an
# input bridge, every edge was a breakpoint of the transistor solution, and
# the edges took about half of a burst's 840 timepoints a microsecond. Two
# bursts of whole cycles, stopped while the sequencer waits between them.
proc clock_text {} {
    global clock_period level_change clock_restart stop
    set text "0 0s\n"
    set first [expr {$clock_period / 2}]
    foreach start [list $first $clock_restart] end [list $level_change $stop] {
        set cycles [expr {int(ceil(($end - $start) / $clock_period))}]
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set rise [expr {$start + $cycle * $clock_period}]
            append text "[seconds $rise] 1s\n[seconds [expr {$rise + $clock_period / 2}]] 0s\n"
        }
    }
    return $text
}

proc burst_deck {root header netlist vvp clock vdd threshold levels} {
    global pulses half_period reset_release start_charge start_width
    global level_change level_ramp start_zero stop max_step
    lassign $levels low high
    set low [format %.6f $low]
    set high [format %.6f $high]

    set pins ""
    foreach name [bit_names pulses] bit [split [format %08b $pulses] ""] {
        append pins [static_pin $name $bit]
    }
    foreach name [bit_names half_period] bit [split [format %08b $half_period] ""] {
        append pins [static_pin $name $bit]
    }

    set start_wave "0 0"
    foreach start [list $start_charge $start_zero] {
        set end [expr {$start + $start_width}]
        append start_wave " [seconds $start] 0 [seconds [expr {$start + 0.5e-9}]] {vdd}"
        append start_wave " [seconds $end] {vdd} [seconds [expr {$end + 0.5e-9}]] 0"
    }
    set largest_step [seconds $max_step]
    set release_end [seconds [expr {$reset_release + 0.5e-9}]]
    set ramp_end [seconds [expr {$level_change + $level_ramp}]]
    foreach name {reset_release level_change stop} {
        set $name [seconds [set $name]]
    }

    # d_cosim takes the module's inputs in declaration order, then its outputs
    set inputs [concat rst_n start [bit_names pulses] [bit_names half_period] hit]
    set outputs [concat inj_en busy done [bit_names count]]
    set digital_inputs {}
    foreach name $inputs {
        lappend digital_inputs d_$name
    }
    set sequencer_inputs [linsert $digital_inputs 0 d_clk]
    set digital_outputs {}
    foreach name $outputs {
        lappend digital_outputs d_$name
    }
    set readback [lrange $outputs 1 end]
    set digital_readback [lrange $digital_outputs 1 end]
    set save [list v(xdut.out) v(hit) v(inj_en_seq)]
    foreach name $readback {
        lappend save v($name)
    }
    set control [burst_control [expr {$vdd / 2.0}]]

    return [subst -nocommands {sweptcharge test mode, a burst of $pulses at 1.63 ke- and one at zero charge
.include $header
.include $netlist
.include $root/circuits/sweptcharge.spice
.include $root/benches/fixture.spice

* The later .param replaces the fixture's flat threshold.
.param vth_set=$threshold vth_end=$threshold
.param inj_lo=$low

* The sequencer drives INJ_EN and a source of its own drives INJ_HI, so the
* fixture's INJ_EN and INJ_HI sources are left unconnected.
xdut in hit vth inj_en_seq inj_hi_seq inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

* tester pins of the sequencer
aclock [d_clk] test_clock
.model test_clock d_source(input_file="$clock")
vrst_n rst_n_drive 0 pwl(0 0 $reset_release 0 $release_end {vdd})
rrst_n rst_n_drive rst_n 1k
vstart start_drive 0 pwl($start_wave)
rstart start_drive start 1k
$pins
* INJ_HI falls to INJ_LO between the bursts, slowly and while the sequencer is idle
vinjhiseq inj_hi_seq_drive 0 pwl(0 $high $level_change $high $ramp_end $low)
rinjhiseq inj_hi_seq_drive inj_hi_seq 1k

* sequencer and its bridges
atester [$inputs] [$digital_inputs] tester_input
.model tester_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
asequencer [$sequencer_inputs] [$digital_outputs] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$vvp"]

* INJ_EN is held low until the first clock edge resets the sequencer, so
* that the operating point sees a quiet injection path.
ainj_en [d_inj_en] [inj_en_level] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.5n t_fall=0.5n
rinj_en inj_en_level inj_en_seq 1k

* readback, where an unknown bit lands at mid-supply
areadback [$digital_readback] [$readback] readback
.model readback dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

.control
* XSPICE devices lower trtol to 1 unless xtrtol is set. Every other bench
* of the channel runs at the default of 7.
set xtrtol=7
save $save
tran 5n $stop 0 $largest_step
$control
.endc
.end
}]
}

proc main {} {
    global pulses half_period start_charge start_zero level_change start_width reset_release max_step
    set directory [file normalize [environment SIGNOFF_DIR]]
    set header [readable [environment SIGNOFF_HEADER]]
    set netlist [readable [environment SIGNOFF_NETLIST]]
    set root [pwd]
    cd $directory

    write_text testmode_threshold.spice [threshold_deck $root $header $netlist]
    spice_run $directory testmode_threshold.spice testmode_threshold.txt
    set threshold [scalars testmode_threshold.txt]
    require $threshold {vdd threshold gain baseline input} testmode_threshold.txt

    write_text testmode_charge.spice [charge_deck $root $header $netlist]
    spice_run $directory testmode_charge.spice testmode_charge.txt
    set charge [scalars testmode_charge.txt]
    require $charge {charge_per_volt} testmode_charge.txt
    set levels [injection_levels [dict get $charge charge_per_volt]]

    set handle [open testmode_schedule.txt w]
    foreach name {pulses half_period start_charge start_zero level_change start_width reset_release max_step} {
        puts $handle "$name [seconds [set $name]]"
    }
    puts $handle [format "inj_lo %.6f\ninj_hi %.6f" {*}$levels]
    close $handle

    set vvp [sequencer_image $root $directory]
    set clock testmode_clock.txt
    write_text $clock [clock_text]
    write_text testmode_burst.spice [burst_deck $root $header $netlist $vvp $clock \
        [dict get $threshold vdd] [dict get $threshold threshold] $levels]
    # The Icarus shim reports a time reversal where ngspice backs up past a
    # point that the sequencer has already reached. Each one is written out
    # for bench_testmode, which fails the run if an input of the sequencer
    # changed inside it.
    set number {([-+0-9.eE]+)}
    set reversals [spice_run $directory testmode_burst.spice {testmode_burst.txt testmode_record.dat} \
        "Error: time reversal \\($number->$number\\) in Icarus Shim VPI!"]
    set handle [open testmode_reversals.txt w]
    foreach {message from to} $reversals {
        puts $handle "$from $to"
    }
    close $handle
    bench_testmode $directory
}

# run as a script, not when a test sources the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "testmode: $message"
        exit 1
    }
}

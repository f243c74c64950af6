package require Tcl 8.6
package require tcltest 2.5

# sourcing defines the procedures without running the bench
source [file join [file dirname [file dirname [file normalize [info script]]]] benches testmode.tcl]

namespace eval ::testmodetest {
    namespace import ::tcltest::*

    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $project tests cases]
    variable scratch
    variable folders 0

    # scratch area, outside the work tree
    close [file tempfile scratch testmode_test]
    file delete $scratch
    file mkdir $scratch

    proc folder {} {
        variable scratch
        variable folders
        set path [file join $scratch run[incr folders]]
        file mkdir $path
        return $path
    }

    # a project root holding only the sequencer's source
    proc source_root {source} {
        set root [folder]
        file mkdir [file join $root rtl]
        if {$source ne ""} {
            file copy $source [file join $root rtl test_sequencer.sv]
        }
        return $root
    }

    # sequencer image

    test image-1.1 {compiled from rtl into the run folder, with no build folder} -body {
        variable project
        set directory [folder]
        set name [sequencer_image [source_root [file join $project rtl test_sequencer.sv]] $directory]
        set handle [open [file join $directory $name]]
        set first [gets $handle]
        close $handle
        list $name [string match "#!*vvp*" $first]
    } -result {test_sequencer.vvp 1}

    test image-1.2 {a stale image in the run folder is replaced} -body {
        variable project
        set directory [folder]
        set handle [open [file join $directory test_sequencer.vvp] w]
        puts $handle stale
        close $handle
        sequencer_image [source_root [file join $project rtl test_sequencer.sv]] $directory
        set handle [open [file join $directory test_sequencer.vvp]]
        set first [gets $handle]
        close $handle
        string match "#!*vvp*" $first
    } -result 1

    test image-1.3 {a source that does not compile} -body {
        variable cases
        set directory [folder]
        sequencer_image [source_root [file join $cases model_syntax_error.sv]] $directory
    } -returnCodes error -match glob -result {the test sequencer does not compile:*}

    test image-1.4 {no source} -body {
        sequencer_image [source_root ""] [folder]
    } -returnCodes error -match glob -result {*rtl/test_sequencer.sv: missing}

    # test clock

    # edge times in ns and levels of the clock file
    proc clock_edges {} {
        set edges {}
        foreach {time level} [regexp -all -inline {\S+} [clock_text]] {
            lappend edges [expr {round($time * 1e12) / 1000.0}] $level
        }
        return $edges
    }

    test clock-1.1 {two bursts of whole cycles around the wait} -setup {
        variable saved [list $::level_change $::clock_restart $::stop]
        set ::level_change 200e-9
        set ::clock_restart 1e-6
        set ::stop 1.12e-6
    } -body {
        clock_edges
    } -cleanup {
        lassign $saved ::level_change ::clock_restart ::stop
    } -result {0.0 0s 25.0 1s 50.0 0s 75.0 1s 100.0 0s 125.0 1s 150.0 0s 175.0 1s 200.0 0s 1000.0 1s 1025.0 0s 1050.0 1s 1075.0 0s 1100.0 1s 1125.0 0s}

    test clock-1.2 {the bench's own schedule} -body {
        set rises 0
        set previous -1
        foreach {time level} [clock_edges] {
            if {!($time > $previous)} {
                error "edge at $time ns does not follow $previous ns"
            }
            set previous $time
            incr rises [expr {$level eq "1s"}]
        }
        list $rises [expr {$previous > $::stop * 1e9}]
    } -result {3233 1}

    # burst record

    # runs the record deck of tests/cases with the bench's own control
    # lines, the bursts starting at 1 us and 6 us, and returns its folder
    proc record_folder {} {
        variable cases
        set saved [list $::start_charge $::start_zero]
        set ::start_charge 1e-6
        set ::start_zero 6e-6
        try {
            set directory [folder]
            set handle [open [file join $cases testmode_record_deck.spice]]
            set deck [read $handle]
            close $handle
            append deck ".control\nset xtrtol=7\nsave v(xdut.out) v(hit) v(inj_en_seq) v(done)"
            foreach bit {7 6 5 4 3 2 1 0} {
                append deck " v(count$bit)"
            }
            append deck "\ntran 5n 12u 0 10n\n[burst_control 0.9].endc\n.end\n"
            write_text [file join $directory record.spice] $deck
            spice_run $directory record.spice {testmode_burst.txt testmode_record.dat}
        } finally {
            lassign $saved ::start_charge ::start_zero
        }
        return $directory
    }

    # The record deck's HIT carries a 2 ns pulse, which a record resampled
    # every 5 ns would lose, and a 100 ns pulse.
    test record-1.1 {the record keeps a HIT pulse shorter than the print step} -body {
        set table [measure::read_table [file join [record_folder] testmode_record.dat] {v(inj_en_seq) v(hit) v(xdut.out)}]
        llength [measure::crossings [dict get $table time] [dict get $table v(hit)] 0.9 rise]
    } -result 2

    # Points 50 fs apart at 281 us, as the solver places them after a
    # breakpoint, need 13 digits to stay apart.
    test record-1.2 {times written to 15 digits} -body {
        set handle [open [file join [record_folder] testmode_record.dat]]
        gets $handle
        set fields [regexp -all -inline {\S+} [gets $handle]]
        close $handle
        regexp {^[-+]?[0-9]\.([0-9]+)e} [lindex $fields 0] -> fraction
        string length $fraction
    } -result 14

    file delete -force $scratch
}

tcltest::cleanupTests

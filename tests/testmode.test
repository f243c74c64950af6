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

    # burst record

    # The record deck's HIT carries a 2 ns pulse, which a record resampled
    # every 5 ns would lose, and a 100 ns pulse.
    test record-1.1 {the record keeps a HIT pulse shorter than the print step} -setup {
        variable saved [list $::start_charge $::start_zero]
        set ::start_charge 1e-6
        set ::start_zero 6e-6
    } -body {
        variable cases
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
        set table [measure::read_table [file join $directory testmode_record.dat] {v(inj_en_seq) v(hit) v(xdut.out)}]
        llength [measure::crossings [dict get $table time] [dict get $table v(hit)] 0.9 rise]
    } -cleanup {
        lassign $saved ::start_charge ::start_zero
    } -result 2

    file delete -force $scratch
}

tcltest::cleanupTests

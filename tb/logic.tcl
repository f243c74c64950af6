package require Tcl 8.6

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc logic::is_figure {line} {
    return [regexp {^\s*[A-Za-z_]\w*\s*=} $line]
}

# the count printed as name = N, which must be the last figure and printed once
proc logic::figure {text name} {
    set values {}
    set last ""
    foreach line [split $text \n] {
        if {![is_figure $line]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> key value]} {
            error "unreadable figure line '$line'"
        }
        set last $key
        if {$key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no $name printed"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    if {$last ne $name} {
        error "$name is not the last figure"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "$name is '$value', not a count"
    }
    return [scan $value %d]
}

# compile and run one top, and return what it printed
proc logic::simulate {folder top sources} {
    set image [file join $folder $top.vvp]
    set log [file join $folder $top.log]
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} message]} {
        error "$top does not compile: $message"
    }
    set failed [catch {exec vvp -n $image >& $log}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed} {
        puts stderr [string trimright $text]
        error "$top stopped with an error, see $log"
    }
    return $text
}

proc logic::run {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder

    set sequencer [file join $root rtl test_sequencer.sv]
    set model [file join $root model sweptcharge_model.sv]
    set runs [list \
        test_sequencer_tb [list [file join $root tb test_sequencer_tb.sv] $sequencer $model] failures \
        test_sequencer_reset_tb [list [file join $root tb test_sequencer_reset_tb.sv] $sequencer] unknown_outputs]

    set figures {}
    foreach {top sources name} $runs {
        set text [simulate $folder $top $sources]
        dict set figures $name [figure $text $name]
        # lines with an equals sign are left in the log, so that only the
        # checked figures below can be read as figures
        foreach line [split [string trimright $text] \n] {
            if {[string first = $line] < 0 && ![string match {*$finish called*} $line]} {
                puts $line
            }
        }
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# run as a script, not when a test sources the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::run message]} {
        puts stderr "logic: $message"
        exit 1
    }
}

package require Tcl 8.6
package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build flow]
    variable logs [file join $work logs sky130hd test_sequencer base]
}

# one number from an ORFS metrics file
# a slack with no path comes out near 1e30, which is no figure
proc flow::metric {path key} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string index [string trim $text] 0] ne "\{" || [catch {json::json2dict $text} metrics]} {
        error "$path: not a JSON object"
    }
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set value [dict get $metrics $key]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || abs($value) >= 1e29} {
        error "$path: $key is '$value', not a number"
    }
    return $value
}

proc flow::figures {report route} {
    set violations [metric $route detailedroute__route__drc_errors]
    if {![string is entier -strict $violations] || $violations < 0} {
        error "$route: detailedroute__route__drc_errors is '$violations', not a count"
    }
    return [list \
        setup_slack_ns [metric $report finish__timing__setup__ws] \
        hold_slack_ns [metric $report finish__timing__hold__ws] \
        route_violations $violations]
}

proc flow::run {} {
    variable root
    variable work
    variable logs

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            error "$name is not set to a folder"
        }
    }

    # every run starts from the RTL, so a stale result is never read
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set begin [clock seconds]
    set failed [catch {
        exec make -C $::env(FLOW_HOME) \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            FLOW_VARIANT=base WORK_HOME=$work >& $log
    }]
    set seconds [expr {[clock seconds] - $begin}]
    if {$failed} {
        set handle [open $log]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-20 end] \n]
        error "stock flow failed after $seconds s, see $log"
    }

    set report [file join $logs 6_report.json]
    set values [figures $report [file join $logs 5_2_route.json]]
    set cells [metric $report finish__design__instance__count__stdcell]
    set die [metric $report finish__design__die__area]
    puts "stock flow: $seconds s, $cells cells, die $die um2"
    foreach {name value} $values {
        puts "$name = $value"
    }
}

# run as a script, not when a test sources the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::run message]} {
        puts stderr "flow: $message"
        exit 1
    }
}

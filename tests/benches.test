package require Tcl 8.6
package require tcltest 2.5

namespace eval ::benchdecks {
    namespace import ::tcltest::*

    variable project [file dirname [file dirname [file normalize [info script]]]]

    proc read_text {path} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        return $text
    }

    # decks named by a configuration, in the order given
    proc decks {configuration} {
        variable project
        set decks {}
        foreach {match deck} [regexp -all -inline -line {^deck = "([^"]+)"} [read_text [file join $project $configuration]]] {
            if {$deck ni $decks} {
                lappend decks $deck
            }
        }
        if {![llength $decks]} {
            error "$configuration names no deck"
        }
        return $decks
    }

    # subcircuit of every instance in a deck and in the bench files it
    # includes, continuation lines joined and parameters left out
    proc instances {deck} {
        variable project
        set text [string map [list "\n+" " "] [read_text [file join $project $deck]]]
        set result {}
        foreach line [split $text \n] {
            set fields [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $fields 0]]
            if {$first eq ".include" && [string match benches/* [lindex $fields 1]]} {
                lappend result {*}[instances [string trim [lindex $fields 1] {"'}]]
            } elseif {[string match x* $first]} {
                set nodes [lsearch -all -inline -not $fields *=*]
                lappend result [list [lindex $nodes 0] [lindex $nodes end]]
            }
        }
        return $result
    }

    # Only the configuration's cells, the level above them and the kit's own
    # devices are simulated from what signoff supplies. An instance of a block
    # inside a drawn cell runs that block's schematic instead.
    proc foreign {configuration} {
        set allowed {csa_core discriminator sweptcharge}
        set found {}
        foreach deck [decks $configuration] {
            foreach instance [instances $deck] {
                lassign $instance name cell
                if {$cell ni $allowed && ![string match sky130_fd_pr__* $cell]} {
                    lappend found "$deck: $name $cell"
                }
            }
        }
        return $found
    }

    test decks-1.1 {every bench of the channel instantiates its cells or kit devices only} -body {
        foreign signoff/sweptcharge.toml
    } -result {}

    test decks-1.2 {the zero-charge injection runs on the core that signoff supplies} -body {
        lsort -unique [lmap instance [instances benches/inject_charge.spice] {lindex $instance 1}]
    } -result {csa_core}

    test decks-1.3 {an instance of a block of the core is found} -body {
        variable project
        set path [file join [tcltest::temporaryDirectory] block_deck.spice]
        set handle [open $path w]
        puts $handle "block deck\nxinj in en hi lo vdd 0\n+ injection\nxdut in out sweptcharge\n.end"
        close $handle
        instances [file join [file dirname $path] [file tail $path]]
    } -cleanup {
        file delete $path
    } -result {{xinj injection} {xdut sweptcharge}}
}

tcltest::cleanupTests

package require Tcl 8.6
package require tcltest 2.5

# sourcing defines the procedures without running the flow
source [file join [file dirname [file dirname [file normalize [info script]]]] flow flow.tcl]

namespace eval ::flowtest {
    namespace import ::tcltest::*

    variable cases [file join [file dirname [file normalize [info script]]] cases]

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    # known answers

    test flow-1.1 {setup, hold and violations each from their own key} -body {
        flow::figures [case flow_report.json] [case flow_route.json]
    } -result {setup_slack_ns 16.4074 hold_slack_ns 0.156696 route_violations 3}

    test flow-1.2 {negative slacks keep their sign} -body {
        list [flow::metric [case flow_negative.json] finish__timing__setup__ws] \
            [flow::metric [case flow_negative.json] finish__timing__hold__ws]
    } -result {-1.25 -0.031}

    # missing or garbled reports

    test flow-2.1 {a missing report fails} -body {
        flow::figures [case flow_absent.json] [case flow_route.json]
    } -returnCodes error -match glob -result {*flow_absent.json: missing}

    test flow-2.2 {a truncated report fails} -body {
        flow::figures [case flow_garbled.json] [case flow_route.json]
    } -returnCodes error -match glob -result {*not a JSON object}

    test flow-2.3 {a report that is not an object fails} -body {
        flow::metric [case flow_array.json] finish__timing__setup__ws
    } -returnCodes error -match glob -result {*not a JSON object}

    test flow-2.4 {a missing hold slack fails} -body {
        flow::figures [case flow_no_hold.json] [case flow_route.json]
    } -returnCodes error -match glob -result {*no finish__timing__hold__ws}

    test flow-2.5 {a slack given as text fails} -body {
        flow::figures [case flow_text_slack.json] [case flow_route.json]
    } -returnCodes error -match glob -result {*finish__timing__hold__ws is 'N/A', not a number}

    test flow-2.6 {the slack of an unconstrained design fails} -body {
        flow::figures [case flow_unconstrained.json] [case flow_route.json]
    } -returnCodes error -match glob -result {*finish__timing__setup__ws is '1e+30', not a number}

    test flow-2.7 {a violation count that is no integer fails} -body {
        flow::figures [case flow_report.json] [case flow_route_fraction.json]
    } -returnCodes error -match glob -result {*'2.5', not a count}

    test flow-2.8 {a missing route report fails} -body {
        flow::figures [case flow_report.json] [case flow_absent.json]
    } -returnCodes error -match glob -result {*flow_absent.json: missing}

    cleanupTests
}

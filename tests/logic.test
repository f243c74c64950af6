package require Tcl 8.6
package require tcltest 2.5

# sourcing defines the procedures without running the benches
source [file join [file dirname [file dirname [file normalize [info script]]]] tb logic.tcl]

namespace eval ::logictest {
    namespace import ::tcltest::*

    variable scratch

    # declared here so that the test bodies never write the globals of
    # tests/all.tcl, which namespace eval would otherwise find
    variable path

    # scratch folder outside the work tree
    close [file tempfile scratch logic_test]
    file delete $scratch
    file mkdir $scratch

    proc source_file {name text} {
        variable scratch
        set path [file join $scratch $name]
        set handle [open $path w]
        puts $handle $text
        close $handle
        return $path
    }

    # printed figures

    test logic-1.1 {the last figure is read} -body {
        logic::figure "case length_1\n  fail: count 2, expected 1\nfailures = 3\n" failures
    } -result 3

    test logic-1.2 {lines with an equals sign inside are no figures} -body {
        logic::figure "sweptcharge_model: cf_eff=2.751e-15 seed=1\nfailures = 0" failures
    } -result 0

    test logic-1.3 {a missing figure fails} -body {
        logic::figure "case length_1\n  pass\n" failures
    } -returnCodes error -result {no failures printed}

    test logic-1.4 {a figure that is no count fails} -body {
        logic::figure "failures = abc" failures
    } -returnCodes error -result {failures is 'abc', not a count}

    test logic-1.5 {an empty figure fails} -body {
        logic::figure "failures = " failures
    } -returnCodes error -result {failures is '', not a count}

    test logic-1.6 {a negative count fails} -body {
        logic::figure "failures = -1" failures
    } -returnCodes error -result {failures is '-1', not a count}

    test logic-1.7 {a figure printed twice fails} -body {
        logic::figure "failures = 0\nfailures = 2" failures
    } -returnCodes error -result {failures printed 2 times}

    test logic-1.8 {a figure that is not the last fails} -body {
        logic::figure "failures = 0\nunknown_outputs = 4" failures
    } -returnCodes error -result {failures is not the last figure}

    test logic-1.9 {a figure line with two values fails} -body {
        logic::figure "failures = 0 1" failures
    } -returnCodes error -result {unreadable figure line 'failures = 0 1'}

    # compile and run

    test logic-2.1 {a top that prints its figure runs} -body {
        set path [source_file good.sv "module good; initial begin \$display(\"failures = 0\"); \$finish; end endmodule"]
        logic::figure [logic::simulate $scratch good [list $path]] failures
    } -result 0

    test logic-2.2 {a source that does not compile fails} -body {
        set path [source_file broken.sv "module broken; initial begin end"]
        logic::simulate $scratch broken [list $path]
    } -returnCodes error -match glob -result {broken does not compile*}

    test logic-2.3 {a run that stops on a fatal error fails} -body {
        set path [source_file fatal.sv "module fatal; initial \$fatal(1, \"stop\"); endmodule"]
        logic::simulate $scratch fatal [list $path]
    } -returnCodes error -errorOutput * -match glob -result {fatal stopped with an error*}

    file delete -force $scratch
    cleanupTests
}

package require Tcl 8.6
package require tcltest 2.5

tcltest::configure {*}$argv

# Each file's cleanupTests must not print or reset the counts, so they add
# up over the whole run.
set tcltest::testSingleFile false

# Returns 1 when the file stops early, which counts as one failure.
proc run_file {path} {
    array set before [array get tcltest::numTests]
    set broken [catch {uplevel #0 [list source $path]} message]
    if {$broken} {
        puts "[file tail $path]: $message"
    }
    puts [format "%s: %d passed, %d failed" [file tail $path] \
        [expr {$tcltest::numTests(Passed) - $before(Passed)}] \
        [expr {$tcltest::numTests(Failed) - $before(Failed) + $broken}]]
    return $broken
}

set broken 0
set directory [file dirname [file normalize [info script]]]
foreach path [lsort [glob -nocomplain -directory $directory *.test]] {
    incr broken [run_file $path]
}

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $broken}]
set skipped $tcltest::numTests(Skipped)

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0 || $passed + $failed == 0}]

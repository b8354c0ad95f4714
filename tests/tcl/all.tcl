package require tcltest

# set by make, which runs this in an empty folder
set root $env(ROOT)
set build $env(BUILD)
source [file join $root lib ermine.tcl]
source [file join $root scripts cases.tcl]
source [file join $root tests tcl readback.tcl]

tcltest::configure -verbose {pass error} -singleproc 1
set failed [catch {
    foreach file [lsort [glob [file join $root tests tcl *.test]]] {
        source $file
    }
} message]
if {$failed} {
    puts "a test file failed to load: $message"
    exit 1
}

# make and .ci/run read this line
set passed $tcltest::numTests(Passed)
set failures $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
puts "unit tests: $passed passed, $failures failed, $skipped skipped"
if {$passed + $failures == 0} {
    puts "no test ran"
    exit 1
}
exit [expr {$failures > 0 || $skipped > 0}]

# Runs every tests/*.test in this process and prints "N passed, M failed"
package require tcltest 2
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set ::totals {0 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    # Called after each file and once more at the end with the whole run's counts: the last call stands.
    set ::totals [list $numTests(Passed) $numTests(Failed)]
}
# runAllTests only prints a file that fails to load ("Test file error"): count those here, so that they fail the run.
set ::file_errors {}
rename ::source ::tcltest_source_orig
proc ::source {args} {
    set file [lindex $args end]
    if {[string match *.test $file]} {
        if {[catch {uplevel 1 [list ::tcltest_source_orig {*}$args]} msg]} {
            lappend ::file_errors "[file tail $file]: $msg"
            return -code error $msg
        }
        return
    }
    uplevel 1 [list ::tcltest_source_orig {*}$args]
}
runAllTests
rename ::source {}
rename ::tcltest_source_orig ::source
lassign $::totals passed failed
foreach e $::file_errors { puts "file error: $e" }
puts "$passed passed, $failed failed, [llength $::file_errors] test files with errors"
exit [expr {$failed > 0 || $passed == 0 || [llength $::file_errors] > 0}]

#!/usr/bin/env tclsh
# Runs every tests/*.test file and closes with the line "N passed, N failed".
package require tcltest

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] arundo-tests-[pid]]
file mkdir $scratch
set passed 0
set failed 0
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    set child [interp create]
    $child eval [list set argv {}]
    $child eval [list set ::project_root $root]
    $child eval {package require tcltest}
    $child eval [list ::tcltest::configure -tmpdir $scratch]
    $child eval [list source $file]
    incr passed [$child eval {set ::tcltest::numTests(Passed)}]
    incr failed [$child eval {set ::tcltest::numTests(Failed)}]
    $child eval {::tcltest::cleanupTests}
    interp delete $child
}
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

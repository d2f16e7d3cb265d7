# Runs every tests/*.test and ends with "N passed, N failed"; exits 1 on any failure.

package require tcltest 2.5

# scratch files go to a folder of this run, outside the work tree
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cacsync_tcltest_[pid]]
file mkdir $scratch
tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch {*}$argv

# The hook runs inside runAllTests after the counts of every file are summed.
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}

set failures [tcltest::runAllTests]
file delete -force $scratch
lassign $::totals passed failed skipped

# A file that errors out is not counted by tcltest, so it counts as one failure here.
if {$failures && $failed == 0} {
    puts "a test file did not run to its end"
    set failed 1
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failures || $failed > 0}]

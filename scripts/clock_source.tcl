# Writes a d_source file for the sequencer's CLK and RST_N:
#   tclsh scripts/clock_source.tcl FILE RELEASE_TICK CYCLES
# CLK rises at (k + 1/2)/fclk; RST_N rises mid-tick at RELEASE_TICK/fclk, so the
# first edge that sees it high is E0 = (RELEASE_TICK + 1/2)/fclk.

set fclk 12.8e6

proc usage {} {
    puts stderr "usage: tclsh clock_source.tcl FILE RELEASE_TICK CYCLES"
    exit 1
}

if {[llength $argv] != 3} usage
lassign $argv path release cycles
if {![string is integer -strict $release] || ![string is integer -strict $cycles]
        || $release < 1 || $cycles <= $release} usage

set period [expr {1.0 / $fclk}]
set out [open $path w]
puts $out "0 0s 0s"
for {set k 0} {$k < $cycles} {incr k} {
    set rise [expr {($k + 0.5) * $period}]
    set fall [expr {($k + 1) * $period}]
    set reset_rise [expr {$k >= $release ? "1s" : "0s"}]
    set reset_fall [expr {$k + 1 >= $release ? "1s" : "0s"}]
    puts $out [format "%.9e 1s %s" $rise $reset_rise]
    puts $out [format "%.9e 0s %s" $fall $reset_fall]
}
close $out

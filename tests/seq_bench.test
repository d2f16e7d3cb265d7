# Tests of the Icarus bench runner: the result lines and the exit of each tool

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases seq_bench]
source [file join $scripts cacsync_runs.tcl]

set work [makeDirectory seq_bench_work]
set names {failures checked_clocks}

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "CACSYNC"} {
        return "unexpected error: $message"
    }
    return $message
}

proc results {name} {
    set path [file join $::cases $name]
    cacsync::bench_results [cacsync::read_text $path] $::names $path
}

# result lines

test results-1 {a passing log} -body {
    results good.log
} -result {failures 0 checked_clocks 1024}

test results-2 {failures and their messages} -body {
    results failing.log
} -result {failures 2 checked_clocks 1024}

test results-3 {a missing result fails, never reads as zero} -body {
    failure {results missing.log}
} -match glob -result {*missing.log: no result checked_clocks}

test results-4 {a value that is not a count fails} -body {
    list [failure {results unknown_value.log}] [failure {results negative.log}] \
        [failure {results fraction.log}]
} -match glob -result {{*line 1: unparsed result 'result failures = x'} {*line 1: unparsed result 'result failures = -1'} {*line 1: unparsed result 'result failures = 0.5'}}

test results-5 {a result given twice fails} -body {
    failure {results twice.log}
} -match glob -result {*line 3: failures given twice}

test results-6 {a result the runner does not expect fails} -body {
    failure {results unexpected.log}
} -match glob -result {*line 3: unexpected result checked_ticks}

test results-7 {a result line in another form fails} -body {
    failure {results spacing.log}
} -match glob -result {*line 1: unparsed result 'result failures=0'}

test results-8 {an error line from the simulator fails the run} -body {
    failure {results error_line.log}
} -match glob -result {*line 3: ERROR: *out of range}

test results-9 {an empty log fails} -body {
    failure {cacsync::bench_results "" $names empty}
} -result {empty: no result failures}

# tools

test run-1 {a tool that exits non-zero fails, with its last lines} -body {
    set log [file join $work exit.log]
    failure {cacsync::run_logged $log {sh -c {echo compiled; echo "syntax error" >&2; exit 2}}}
} -match glob -result "sh failed (exit 2), see *exit.log:\n  compiled\n  syntax error"

test run-2 {a tool that ends cleanly leaves its output in the log} -body {
    set log [file join $work clean.log]
    cacsync::run_logged $log {sh -c {echo out; echo err >&2}}
    cacsync::read_text $log
} -result "out\nerr\n"

test run-3 {a missing tool fails} -body {
    failure {cacsync::run_logged [file join $work none.log] {cacsync_no_such_tool}}
} -match glob -result {cacsync_no_such_tool failed (couldn't execute*}

test run-4 {the runner takes at most one directory} -body {
    exec [info nameofexecutable] [file join $scripts seq_bench.tcl] a b
} -returnCodes error -result {seq_bench.tcl: usage: seq_bench.tcl [DIR]}

test run-5 {without a directory the runner needs SIGNOFF_DIR} -body {
    exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $scripts seq_bench.tcl]
} -returnCodes error -result {seq_bench.tcl: SIGNOFF_DIR is not set; run this from a signoff command bench}

removeDirectory seq_bench_work
cleanupTests

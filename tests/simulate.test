# Tests of the deck handling behind the command benches

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set decks [file join $here cases decks]
source [file join $scripts cacsync_runs.tcl]

proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "CACSYNC"} {
        return "unexpected error: $message"
    }
    return $message
}

# include expansion

test expand-1 {includes are inlined, title, .lib and .end dropped} -body {
    set text [cacsync::expand_deck [file join $decks top.sp]]
    list [string match "*R1 in out 1k*" $text] [string match "*title line*" $text] \
        [string match "*.lib*" $text] [string match "*.end*" $text] \
        [expr {[string first theta+ [string map {" " ""} $text]] > 0}]
} -result {1 0 0 0 1}

test expand-4 {an include through a variable is left to ngspice} -body {
    set text [cacsync::expand_deck [file join $decks top.sp]]
    regexp -line -inline {^\.include \$PDK_ROOT.*$} $text
} -result {{.include $PDK_ROOT/kit/cells.spice}}

test expand-5 {a cell's netlist under build/ is dropped, since the bench's netlist holds it} -body {
    set text [cacsync::expand_deck [file join $decks top.sp]]
    list [string match "*build/xschem*" $text] [string match "*R1 in out 1k*" $text]
} -result {0 1}

test expand-2 {a deck that includes itself fails} -body {
    failure {cacsync::expand_deck [file join $decks loop.sp]}
} -match glob -result {includes nested too deep*}

test expand-3 {a missing include fails} -body {
    failure {cacsync::expand_deck [file join $decks nothere.sp]}
} -match glob -result {no such file*}

# parameters

test parameter-1 {one value is replaced, the rest of the line kept} -body {
    set text [cacsync::expand_deck [file join $decks top.sp]]
    set text [cacsync::set_parameter $text fin 300k]
    set text [cacsync::set_parameter $text pol -1]
    lindex [regexp -inline -line {^\.param amp.*$} $text] 0
} -result {.param amp=1.0 fin=300k theta=30 pol=-1}

test parameter-2 {a name that only ends like another is not touched} -body {
    set text ".param xamp=3 amp=1.0"
    cacsync::set_parameter $text amp 0.1
} -result {.param xamp=3 amp=0.1}

test parameter-3 {a braced expression is replaced whole} -body {
    cacsync::set_parameter ".param phase={theta + 90} k=2" phase 45
} -result {.param phase=45 k=2}

test parameter-4 {an unknown parameter fails} -body {
    failure {cacsync::set_parameter ".param amp=1.0" gain 2}
} -match glob -result {parameter gain is defined in 0 .param lines*}

test parameter-5 {a parameter defined twice fails} -body {
    set text [cacsync::read_text [file join $decks twice.sp]]
    failure {cacsync::set_parameter $text amp 3}
} -match glob -result {parameter amp is defined in 2 .param lines*}

test parameter-6 {a value with a space fails} -body {
    failure {cacsync::set_parameter ".param amp=1.0" amp "1 2"}
} -match glob -result {bad value for amp*}

# solver options

test option-1 {reltol is replaced in the .options line, the rest kept} -body {
    cacsync::set_option ".param reltol=5\n.options klu reltol=1e-3 xtrtol=7" reltol 1e-4
} -result ".param reltol=5\n.options klu reltol=1e-4 xtrtol=7"

test option-2 {an option that no .options line sets fails} -body {
    failure {cacsync::set_option ".options klu reltol=1e-3" abstol 1e-15}
} -match glob -result {option abstol is set in 0 .options lines*}

test option-3 {a name that is not a solver option fails} -body {
    failure {cacsync::set_option ".options klu reltol=1e-3" klu 1}
} -match glob -result {not a solver option*}

test option-4 {a value that is not a positive number fails} -body {
    failure {cacsync::set_option ".options reltol=1e-3" reltol -1e-4}
} -match glob -result {bad value for reltol*}

# logs

test log-1 {a clean log with warnings passes} -body {
    cacsync::check_log [file join $decks good.log]
} -result 0

test log-2 {an aborted transient fails} -body {
    failure {cacsync::check_log [file join $decks aborted.log]}
} -match glob -result {*Timestep too small*}

test log-3 {a failed measurement fails} -body {
    failure {cacsync::check_log [file join $decks measure.log]}
} -match glob -result {*failed}

test log-4 {a sequencer image that d_cosim could not open fails} -body {
    failure {cacsync::check_log [file join $decks cosim.log]}
} -match glob -result {*Unable to open*}

test log-5 {a missing log fails} -body {
    failure {cacsync::check_log [file join $decks none.log]}
} -match glob -result {no such file*}

test log-6 {time reversal lines of the Icarus shim alone pass, and are counted} -body {
    cacsync::check_log [file join $decks reversal.log]
} -result 2

test log-7 {time reversal does not hide a real failure after it} -body {
    failure {cacsync::check_log [file join $decks reversal_abort.log]}
} -match glob -result {*Timestep too small*}

# entry script

test simulate-1 {outside a command bench it fails} -body {
    set code [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] \
                         [file join $scripts simulate.tcl] benches/detect.sp ref 2>@1} output]
    list $code [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

# The runner with a stand-in for ngspice that prints a stored log. These cases need the
# sequencer image that make builds first, and fail without it.
set sequencer_cases [file join $here cases sequencer]

proc run_runner {log args} {
    set directory [makeDirectory runner]
    file copy -force [file join $::here cases decks good.log] [file join $directory header.spice]
    set channel [open [file join $directory cells.spice] w]
    puts $channel "* no cells"
    close $channel
    set code [catch {exec env PATH=$::sequencer_cases:$::env(PATH) FAKE_LOG=$log \
                         SIGNOFF_DIR=$directory SIGNOFF_HEADER=[file join $directory header.spice] \
                         SIGNOFF_NETLIST=[file join $directory cells.spice] \
                         [info nameofexecutable] [file join $::scripts simulate.tcl] {*}$args \
                         2>@1} output]
    list $code $output $directory
}

test sequencer-1 {a sequencer run gets no switch probes and counts reversal lines} -body {
    lassign [run_runner [file join $decks reversal.log] -sequencer \
                 [file join $sequencer_cases seq.sp] cosim] code output directory
    set deck [cacsync::read_text [file join $directory cosim run.sp]]
    list $code $output [string match "*sequence.dat*" $deck] [string match "*wrdata seq.dat*" $deck]
} -cleanup {
    removeDirectory runner
} -result {0 {reversal_lines = 2} 0 1}

test sequencer-2 {a sequencer run whose log shows an abort fails} -body {
    lassign [run_runner [file join $decks aborted.log] -sequencer \
                 [file join $sequencer_cases seq.sp] cosim] code output
    list $code [string match "*Timestep too small*" $output]
} -cleanup {
    removeDirectory runner
} -result {1 1}

test sequencer-3 {without -sequencer the same deck is probed and judged} -body {
    lassign [run_runner [file join $decks reversal.log] \
                 [file join $sequencer_cases seq.sp] cosim] code output directory
    set deck [cacsync::read_text [file join $directory cosim run.sp]]
    list $code [string match "*wrdata sequence.dat*" $deck]
} -cleanup {
    removeDirectory runner
} -result {1 1}

cleanupTests

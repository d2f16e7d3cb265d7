# Deck handling for command benches that run ngspice more than once

source [file join [file dirname [info script]] cacsync_measure.tcl]

namespace eval cacsync {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc cacsync::read_text {path} {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc cacsync::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this from a signoff command bench"
    }
    return $env($name)
}

# Inlines every .include of PATH, each relative to the file that names it, and drops the
# title line of the top deck. A path that starts with a variable ($PDK_ROOT) is left to
# ngspice, which expands it.
proc cacsync::expand_deck {path {depth 0}} {
    if {$depth > 8} {
        fail "includes nested too deep at $path"
    }
    set lines [split [read_text $path] \n]
    if {$depth == 0} {
        set lines [lrange $lines 1 end]
    }
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]
                && [string index $name 0] ne "\$"} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend out "* from [file tail $name]" [expand_deck $name [expr {$depth + 1}]]
        } elseif {[regexp -nocase {^\s*\.(lib|end)\M} $line]} {
            continue
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Gives NAME the value VALUE in the one .param line of TEXT that defines it.
proc cacsync::set_parameter {text name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail "not a parameter name: '$name'"
    }
    if {$value eq "" || [regexp {\s} $value]} {
        fail "bad value for $name: '$value'"
    }
    set lines [split $text \n]
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s} $line]
                && [regexp "(^|\\s)${name}\\s*=" $line]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        fail "parameter $name is defined in [llength $found] .param lines, expected 1"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    regsub "((^|\\s)${name}\\s*=\\s*)(\\{\[^\}\]*\\}|\\S+)" $line "\\1$value" line
    return [join [lreplace $lines $index $index $line] \n]
}

# A run is void if ngspice stopped early, failed a measurement or lost its sequencer.
proc cacsync::check_log {path} {
    set text [read_text $path]

    # The Icarus shim reports "time reversal" when ngspice rejects a step that ended on a CLK
    # edge. The shim keeps its state, and a run with three of these gave the same I and Q to
    # five digits as one without, so the line alone does not void a run.
    regsub -all -line {^Error: time reversal \([^)]*\) in Icarus Shim VPI!$} $text {} text
    foreach pattern {
        {Timestep too small} {simulation\(s\) aborted} {^\s*Error\M} {Unable to open}
        {=\s+failed} {insertnumber: fails}
    } {
        if {[regexp -line -nocase -- $pattern $text line]} {
            fail "$path: [string trim $line]"
        }
    }
}

# Deck handling for command benches that run ngspice more than once

source [file join [file dirname [info script]] cacsync_sequence.tcl]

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
# ngspice, which expands it. Corner libraries and the cells' own netlists under build/ are
# dropped, because the header and the bench's netlist give them at the run's corner.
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
            if {[regexp {(^|/)build/(xschem|extracted)/[^/]+\.spice$} $name]} {
                continue
            }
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

# Gives the solver option NAME (reltol, abstol, vntol, chgtol, trtol, xtrtol) the value VALUE in
# the one .options line of TEXT that sets it, for convergence runs at a tighter tolerance.
proc cacsync::set_option {text name value} {
    if {$name ni {reltol abstol vntol chgtol trtol xtrtol}} {
        fail "not a solver option: '$name'"
    }
    if {![is_decimal $value] || $value <= 0} {
        fail "bad value for $name: '$value'"
    }
    set lines [split $text \n]
    set found [lsearch -all -regexp -nocase $lines "^\\s*\\.options\\s.*(^|\\s)${name}\\s*="]
    if {[llength $found] != 1} {
        fail "option $name is set in [llength $found] .options lines, expected 1"
    }
    set index [lindex $found 0]
    set line [lindex $lines $index]
    regsub -nocase "((^|\\s)${name}\\s*=\\s*)\\S+" $line "\\1$value" line
    return [join [lreplace $lines $index $index $line] \n]
}

# A run is void if ngspice stopped early, failed a measurement or lost its sequencer.
# Returns the count of the Icarus shim's time-reversal lines, which alone do not void it.
proc cacsync::check_log {path} {
    set text [read_text $path]
    set reversal {^Error: time reversal \([^)]*\) in Icarus Shim VPI!$}
    set reversals [regsub -all -line $reversal $text {} text]
    foreach pattern {
        {Timestep too small} {simulation\(s\) aborted} {^[ \t]*Error\M} {Unable to open}
        {=\s+failed} {insertnumber: fails}
    } {
        if {[regexp -line -nocase -indices -- $pattern $text where]} {
            set from [expr {[string last \n $text [lindex $where 0]] + 1}]
            set to [string first \n $text [lindex $where 0]]
            if {$to < 0} {
                set to [string length $text]
            }
            fail "$path: [string trim [string range $text $from $to-1]]"
        }
    }
    return $reversals
}

# Switch sequence of a whole-detector run

namespace eval cacsync {
    # reset ticks checked before E0
    variable reset_ticks 4
}

# Driver outputs of the cacsync top level, in phase_lines order.
proc cacsync::switch_nodes {} {
    variable phase_lines
    lmap line $phase_lines {string cat "v(xdut." [string tolower $line] ")"}
}

# Adds the switch-sequence probes to the one control section of TEXT: the driver outputs are
# saved and written to sequence.dat, and the CLK timing (te0, tclk) and VDD are printed.
proc cacsync::add_sequence_probes {text} {
    set lines [split $text \n]
    set controls [lsearch -all -regexp $lines {^\s*\.control\s*$}]
    set ends [lsearch -all -regexp $lines {^\s*\.endc\s*$}]
    if {[llength $controls] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $controls 0]} {
        fail "the deck needs exactly one .control section"
    }
    set nodes [join [switch_nodes] " "]
    set control [lindex $controls 0]
    set end [lindex $ends 0]
    set before [lrange $lines 0 $control-1]
    set body [lrange $lines $control+1 $end-1]
    set after [lrange $lines $end+1 end]
    return [join [concat $before \
        [list ".csparam sequence_e0=\{te0\} sequence_tclk=\{tclk\} sequence_level=\{vdd/2\}" \
              .control "save $nodes"] \
        $body \
        [list "wrdata sequence.dat $nodes" "print sequence_e0 sequence_tclk sequence_level" .endc] \
        $after] \n]
}

# The one value of NAME that the deck printed ("NAME = VALUE") in the log TEXT.
proc cacsync::printed_value {text name path} {
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $values] != 2} {
        fail "$path: [expr {[llength $values] / 2}] lines give $name, expected 1"
    }
    return [number "$path: $name" [lindex $values 1]]
}

# Judges the run in DIRECTORY: its log, then the switch sequence that reached the circuit.
# Returns the figures reversal_lines and clk_to_sample_ns.
proc cacsync::judge_run {directory} {
    variable reset_ticks
    set log [file join $directory run.log]
    set reversals [check_log $log]
    set text [read_text $log]
    set e0 [printed_value $text sequence_e0 $log]
    set period [printed_value $text sequence_tclk $log]
    set level [printed_value $text sequence_level $log]
    if {$period <= 0.0 || $level <= 0.0} {
        fail "$log: sequence timing is not positive"
    }

    set result [switch_sequence_check [file join $directory sequence.dat] $e0 $period $level \
                    [expr {-$reset_ticks}]]
    set errors [dict get $result errors]
    if {$errors > 0} {
        set shown [join [lrange [dict get $result messages] 0 9] "\n  "]
        fail "$directory: $errors errors in the switch sequence, $reversals time-reversal lines:\n  $shown"
    }
    return [list reversal_lines $reversals \
                 clk_to_sample_ns [expr {1e9 * [dict get $result clk_to_sample]}]]
}

# Icarus testbenches

# Runs COMMAND (a list) with its output in LOG. A non-zero exit or a kill fails, with the
# last lines of the log.
proc cacsync::run_logged {log command} {
    if {[catch {exec {*}$command < /dev/null > $log 2>@1} message options]} {
        set tail ""
        if {[file isfile $log]} {
            set tail [join [lrange [split [string trim [read_text $log]] \n] end-4 end] "\n  "]
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit [lindex $code 2]"
        }
        fail "[file tail [lindex $command 0]] failed ($message), see $log:\n  $tail"
    }
}

# The result lines ("result NAME = COUNT") of a testbench log TEXT, as a dict. Every name
# in NAMES must come exactly once and no other, and a line that Icarus marks as an error
# fails the run.
proc cacsync::bench_results {text names path} {
    set results {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^\s*(ERROR|FATAL|Error|error|Fatal)\M} $line]} {
            fail "$path: line $line_number: $line"
        }
        if {![regexp {^\s*result\M} $line]} {
            continue
        }
        if {![regexp {^result ([a-z_]+) = (0|[1-9][0-9]{0,8})$} $line -> name value]} {
            fail "$path: line $line_number: unparsed result '$line'"
        }
        if {$name ni $names} {
            fail "$path: line $line_number: unexpected result $name"
        }
        if {[dict exists $results $name]} {
            fail "$path: line $line_number: $name given twice"
        }
        dict set results $name $value
    }
    foreach name $names {
        if {![dict exists $results $name]} {
            fail "$path: no result $name"
        }
    }
    return $results
}

# Compiles SOURCES (relative to the project's root) with top TOP into DIRECTORY, runs it with
# PLUSARGS and returns the results NAMES. The bench's own messages go to stderr.
proc cacsync::icarus_bench {directory top sources plusargs names} {
    variable root
    set image [file join $directory $top.vvp]
    set sources [lmap source $sources {file join $root $source}]
    file delete $image
    run_logged [file join $directory $top.build.log] [list iverilog -g2012 -o $image -s $top {*}$sources]

    set log [file join $directory $top.log]
    run_logged $log [list vvp -N $image {*}$plusargs]
    set text [read_text $log]
    set results [bench_results $text $names $log]
    foreach line [split $text \n] {
        if {[string match "*_tb: *" $line]} {
            puts stderr $line
        }
    }
    return $results
}

# Tests that every typed copy of the detector's timing agrees with benches/detector.inc

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

namespace eval timing {
    # every file that the check reads, relative to the project's root
    variable files {
        benches/detector.inc benches/detect.sp benches/supply.sp benches/startup.sp
        benches/seq_cosim.sp benches/ota_settle.sp benches/integrator_swing.sp benches/dump_spike.sp
        signoff/cacsync.toml signoff/detector_benches.toml signoff/block_benches.toml
        benches/characterisation.toml benches/crossings.toml benches/convergence.toml
        benches/level.toml benches/theta.toml benches/ideal_cd.toml Makefile
        tb/cacsync_model_tb.sv tb/cacsync_seq_tb.sv tb/cacsync_reset_tb.sv flow/cacsync_seq.sdc
        scripts/cacsync_measure.tcl scripts/clock_source.tcl scripts/model.tcl
        scripts/cacsync_model.tcl scripts/datasheet_plots.tcl
    }

    # configurations whose command lines read windows, and the benches that must hold one
    variable windowed {
        signoff/cacsync.toml {tones supply model}
        signoff/detector_benches.toml {detect linearity}
        signoff/block_benches.toml {ota_settle}
        benches/characterisation.toml {input_high input_low linearity_high linearity_low}
        benches/crossings.toml {}
        benches/convergence.toml {detect_tight tones_tight linearity_tight supply_tight}
        benches/level.toml {linearity_converged linearity_converged_chgtol}
        benches/theta.toml {theta_0 theta_22 theta_45 theta_67 theta_90 theta_0_coarse
            theta_22_coarse theta_45_coarse theta_67_coarse theta_90_coarse theta_0_half
            theta_22_half theta_45_half theta_67_half theta_90_half}
        benches/ideal_cd.toml {ideal_cd_0 ideal_cd_22 ideal_cd_45 ideal_cd_67 ideal_cd_90
            linearity_ideal_cd}
    }

    # window arguments of the measurement scripts: the index of the start and of the period
    # count, and whether the start must lie on the sampling grid
    variable scripts {
        detect {1 2 grid} tones {1 2 grid} linearity {1 2 grid} model {1 2 grid}
        supply {1 2 free}
    }

    variable problems {}
    variable compared 0
}

# Reading

proc timing::file_text {root path} {
    set full [file join $root $path]
    if {![file isfile $full]} {
        error "no such file: $path"
    }
    set channel [open $full r]
    set text [read $channel]
    close $channel
    return $text
}

# A SPICE number with its scale suffix (12.8meg, 78.125n, 2e-6).
proc timing::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} \
              $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {double($mantissa) * $scale}]
}

# The .param definitions of a deck, as a dict of name and the text of its value.
proc timing::parameters {text path} {
    set joined [regsub -all {\n\+} $text " "]
    set result {}
    foreach line [split $joined \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\{[^\}]*\}|\S+)} $body] {
            set name [string tolower $name]
            if {[dict exists $result $name]} {
                error "$path: parameter $name is defined twice"
            }
            dict set result $name $value
        }
    }
    return $result
}

# The value of parameter NAME, its braced expression evaluated over the other parameters.
proc timing::evaluate {parameters name path {depth 0}} {
    if {$depth > 20} {
        error "$path: parameter $name refers to itself"
    }
    if {![dict exists $parameters $name]} {
        error "$path: no parameter $name"
    }
    set value [dict get $parameters $name]
    if {![regexp {^\{(.*)\}$} $value -> expression]} {
        if {[catch {spice_number $value} number]} {
            error "$path: parameter $name is $number"
        }
        return $number
    }
    set tokens {(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[A-Za-z]*|[A-Za-z_]\w*|[^\sA-Za-z0-9_.]+}
    set terms {}
    foreach token [regexp -all -inline $tokens $expression] {
        if {[regexp {^[\d.]} $token]} {
            lappend terms ([spice_number $token])
        } elseif {[regexp {^[A-Za-z_]} $token]} {
            lappend terms ([evaluate $parameters [string tolower $token] $path [expr {$depth + 1}]])
        } else {
            lappend terms $token
        }
    }
    if {[catch {expr [join $terms " "]} number]} {
        error "$path: cannot evaluate $name = $value: $number"
    }
    return [expr {double($number)}]
}

# The timing of the whole-detector deck at ROOT, for NSLOTS sample clocks where given.
proc timing::home {root {nslots ""}} {
    set path benches/detector.inc
    set parameters [parameters [file_text $root $path] $path]
    if {$nslots ne ""} {
        dict set parameters nslots $nslots
    }
    set home {}
    foreach name {fclk tclk nrst tick0 nslots tslot te0 t0 tstop} {
        dict set home $name [evaluate $parameters $name $path]
    }
    foreach name {nrst tick0 nslots} {
        set value [dict get $home $name]
        if {$value != round($value) || $value < 1} {
            error "$path: $name is not a whole number: $value"
        }
        dict set home $name [expr {int(round($value))}]
    }
    if {abs([dict get $home tclk] * [dict get $home fclk] - 1.0) > 1e-12} {
        error "$path: tclk is not 1/fclk"
    }
    dict set home lo [expr {8 * [dict get $home tslot]}]
    return $home
}

# Comparing

proc timing::same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

proc timing::compare {where what value expected {note ""}} {
    variable problems
    variable compared
    incr compared
    if {![same $value $expected]} {
        set message [format "%s: %s is %.10g, expected %.10g" $where $what $value $expected]
        if {$note ne ""} {
            append message " ($note)"
        }
        lappend problems $message
    }
}

proc timing::complain {message} {
    variable problems
    lappend problems $message
}

# The one match of PATTERN in TEXT, as the list of its groups.
proc timing::find {text pattern path what} {
    set matches [regexp -all -inline -line -- $pattern $text]
    set groups [expr {[lindex [regexp -about -- $pattern] 0] + 1}]
    if {[llength $matches] != $groups} {
        error "$path: [expr {[llength $matches] / $groups}] copies of $what found, expected 1"
    }
    return [lrange $matches 1 end]
}

# Every match of PATTERN in TEXT, as lists of its groups. At least one must be found.
proc timing::find_all {text pattern path what} {
    set matches [regexp -all -inline -line -- $pattern $text]
    set groups [expr {[lindex [regexp -about -- $pattern] 0] + 1}]
    if {[llength $matches] == 0} {
        error "$path: no copy of $what found"
    }
    set result {}
    for {set k 0} {$k < [llength $matches]} {incr k $groups} {
        lappend result [lrange $matches $k+1 [expr {$k + $groups - 1}]]
    }
    return $result
}

# A plain decimal, as the Tcl scripts take their arguments.
proc timing::decimal {text path} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "$path: not a number: '$text'"
    }
    return [expr {double($text)}]
}

# Command lines

# The command lines of every [[bench]] of a configuration, as a list of name and text.
proc timing::commands {text path} {
    set result {}
    set name ""
    set lines [split $text \n]
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[regexp {^\s*\[\[} $line]} {
            set name ""
        }
        regexp {^name\s*=\s*"([^"]*)"} $line -> name
        if {[regexp {^(command|post)\s*=\s*"""(.*)$} $line -> - rest]} {
            set command $rest
            while {[string first {"""} $command] < 0} {
                incr k
                if {$k >= [llength $lines]} {
                    error "$path: unterminated command in bench $name"
                }
                append command \n [lindex $lines $k]
            }
            lappend result $name [string range $command 0 [string first {"""} $command]-1]
        } elseif {[regexp {^(command|post)\s*=\s*"([^"]*)"\s*$} $line -> - command]} {
            lappend result $name $command
        }
    }
    return $result
}

# Checks the windows of one command line of bench NAME in configuration PATH. Returns the
# count of windows and the record length of each of its runs on detector.inc, in sample clocks.
proc timing::check_command {root path name command home} {
    variable scripts
    set where "$path, bench $name"
    set steps [lmap step [split [regsub -all {\\\n} $command " "] &] {
        regexp -all -inline {\S+} $step
    }]
    set steps [lsearch -all -inline -not -exact $steps {}]

    # whole-detector runs on detector.inc and their lengths
    set records {}
    set windows 0
    foreach step $steps {
        if {[lrange $step 0 1] ne {tclsh scripts/simulate.tcl}} {
            continue
        }
        set arguments [lrange $step 2 end]
        if {[string match -* [lindex $arguments 0]]} {
            continue
        }
        lassign $arguments deck run
        if {![regexp -line {^\.include\s+detector\.inc\s*$} [file_text $root $deck]]} {
            continue
        }
        set nslots [dict get $home nslots]
        foreach argument [lrange $arguments 2 end] {
            regexp {^nslots=(\d+)$} $argument -> nslots
        }
        dict set records $run $nslots
    }

    foreach step $steps {
        if {![regexp {^scripts/(\w+)\.tcl$} [lindex $step 1] -> script]} {
            continue
        }
        set arguments [lrange $step 2 end]
        if {$script eq "settle"} {
            check_settle_window $root $where {*}[lrange $arguments 1 2]
            incr windows
            continue
        }
        if {![dict exists $scripts $script]} {
            continue
        }
        incr windows
        lassign [dict get $scripts $script] start_index periods_index kind
        set start [decimal [lindex $arguments $start_index] $where]
        set periods [lindex $arguments $periods_index]
        if {![string is integer -strict $periods] || $periods < 1} {
            error "$where: $script.tcl period count '$periods' is not a whole number"
        }
        if {[dict size $records] == 0} {
            error "$where: $script.tcl reads a window but no run on detector.inc was found"
        }
        check_window $root $where $script.tcl $start $periods $kind $records
        if {$script eq "model"} {
            set clocks [lindex $arguments 3]
            if {![dict exists $records detect]} {
                error "$where: model.tcl reads the run detect, which was not found"
            }
            compare $where "model.tcl CLOCKS" [decimal $clocks $where] [dict get $records detect]
        }
    }
    return [list $windows $records]
}

# A window of PERIODS LO periods from START must lie inside every record of RECORDS (run and
# sample clocks), and where KIND is grid it starts on t0 + k sample clocks.
proc timing::check_window {root where script start periods kind records} {
    variable compared
    set home [home $root]
    set t0 [dict get $home t0]
    set tslot [dict get $home tslot]
    set clocks [expr {($start - $t0) / $tslot}]
    incr compared
    if {$clocks < -1e-6} {
        complain [format "%s: %s window starts at %.10g, before t0 (%.10g)" \
                      $where $script $start $t0]
    } elseif {$kind eq "grid" && abs($clocks - round($clocks)) > 1e-6} {
        complain [format "%s: %s window starts at %.10g, %s" $where $script $start \
                      [format "which is not t0 (%.10g) plus whole sample clocks" $t0]]
    }
    set stop [expr {$start + $periods * [dict get $home lo]}]
    dict for {run nslots} $records {
        incr compared
        set tstop [dict get [home $root $nslots] tstop]
        if {$stop > $tstop * (1 + 1e-12)} {
            complain [format "%s: %s window ends at %.10g, after the end of the %s record (%.10g)" \
                          $where $script $stop $run $tstop]
        }
    }
}

# The OTA settling window must start at the dump and end before DCI opens, 8 ticks later.
proc timing::check_settle_window {root where start stop} {
    variable compared
    set path benches/ota_settle.sp
    set parameters [parameters [file_text $root $path] $path]
    set tdump [evaluate $parameters tdump $path]
    set tick [evaluate $parameters tick $path]
    set start [decimal $start $where]
    set stop [decimal $stop $where]
    compare $where "the settling window's start" $start $tdump
    incr compared
    if {$stop <= $tdump || $stop > $tdump + 8 * $tick} {
        complain [format "%s: the settling window ends at %.10g, outside the dump (%.10g to %.10g)" \
                      $where $stop $tdump [expr {$tdump + 8 * $tick}]]
    }
}

# The checks

# Compares every copy under ROOT with the deck. Returns the list of disagreements; a file or
# a copy that is missing raises an error.
proc timing::disagreements {root} {
    variable problems {}
    variable compared 0
    variable windowed
    set home [home $root]
    set tclk [dict get $home tclk]
    set tslot [dict get $home tslot]

    # window starts in the command lines
    set longest [dict get $home nslots]
    set found {}
    dict for {path benches} $windowed {
        set commands [commands [file_text $root $path] $path]
        foreach {name command} $commands {
            lassign [check_command $root $path $name $command $home] windows records
            if {$windows > 0} {
                lappend found $path/$name
            }
            foreach nslots [dict values $records] {
                set longest [expr {max($longest, $nslots)}]
            }
        }
        foreach name $benches {
            if {"$path/$name" ni $found} {
                error "$path: bench $name has no window on its command line"
            }
        }
    }

    # CLK and RST_N event files
    set path Makefile
    set text [file_text $root $path]
    lassign [find $text {^build/bench/clock_detect\.txt:.*\n\ttclsh \S+ \S+ (\S+) (\S+)$} $path \
                 "the detect bench's RST_N tick"] release cycles
    set release [decimal $release $path]
    set cycles [decimal $cycles $path]
    compare "$path, clock_detect.txt" "the RST_N release tick" $release [dict get $home nrst]
    set tstop [dict get [home $root $longest] tstop]
    incr compared
    if {$cycles * $tclk < $tstop} {
        complain [format "%s, clock_detect.txt: %d CLK cycles end before the longest run (%s)" \
                      $path [expr {int($cycles)}] [format "%d sample clocks, %.10g s" $longest $tstop]]
    }

    # the startup deck's own timing
    set startup benches/startup.sp
    set parameters [parameters [file_text $root $startup] $startup]
    foreach name {fclk tick0 tslot} {
        compare $startup $name [evaluate $parameters $name $startup] [dict get $home $name]
    }
    compare $startup "t0 - te0" \
        [expr {[evaluate $parameters t0 $startup] - [evaluate $parameters te0 $startup]}] \
        [expr {[dict get $home t0] - [dict get $home te0]}]
    compare $startup rst_release [evaluate $parameters rst_release $startup] \
        [expr {[evaluate $parameters tlast $startup] + [evaluate $parameters tslot $startup]}] \
        "one sample clock after the last ramp"
    lassign [find $text {^build/bench/clock_startup\.txt:.*\n\ttclsh \S+ \S+ (\S+) (\S+)$} $path \
                 "the startup bench's RST_N tick"] release cycles
    set release [decimal $release $path]
    set cycles [decimal $cycles $path]
    compare "$path, clock_startup.txt" "the RST_N release tick" $release \
        [evaluate $parameters nrst $startup]
    set tstop [evaluate $parameters tstop $startup]
    incr compared
    if {$cycles * [evaluate $parameters tclk $startup] < $tstop} {
        complain [format "%s, clock_startup.txt: %d CLK cycles end before the startup run (%.10g s)" \
                      $path [expr {int($cycles)}] $tstop]
    }

    # testbenches and the flow
    set path tb/cacsync_model_tb.sv
    set text [file_text $root $path]
    foreach {name expected scale} [list TICK $tclk 1e-12 NRST [dict get $home nrst] 1 \
                                       TICK0 [dict get $home tick0] 1] {
        lassign [find $text "^\\s*localparam\\s+(?:real|int)\\s+$name\\s*=\\s*(\[^;\]+);" $path \
                     "localparam $name"] value
        compare $path $name [expr {[decimal [string trim $value] $path] * $scale}] $expected
    }
    foreach path {tb/cacsync_seq_tb.sv tb/cacsync_reset_tb.sv} {
        lassign [find [file_text $root $path] {^\s*localparam\s+int\s+TICK\s*=\s*(\d+);} $path \
                     "localparam TICK"] value
        compare $path "TICK (ps)" [expr {$value * 1e-12}] $tclk
    }
    set path flow/cacsync_seq.sdc
    lassign [find [file_text $root $path] {^set clk_period (\S+)$} $path clk_period] value
    compare $path "clk_period (ns)" [expr {[decimal $value $path] * 1e-9}] $tclk

    # block and sequencer decks
    set path benches/seq_cosim.sp
    set parameters [parameters [file_text $root $path] $path]
    compare $path fclk [evaluate $parameters fclk $path] [dict get $home fclk]
    set path benches/ota_settle.sp
    set parameters [parameters [file_text $root $path] $path]
    compare $path tick [evaluate $parameters tick $path] $tclk
    compare $path slot [evaluate $parameters slot $path] $tslot
    set path benches/integrator_swing.sp
    set parameters [parameters [file_text $root $path] $path]
    compare $path tick [evaluate $parameters tick $path] $tclk
    compare $path slot [evaluate $parameters slot $path] $tslot
    set path benches/dump_spike.sp
    set parameters [parameters [file_text $root $path] $path]
    compare $path tick [evaluate $parameters tick $path] $tclk
    compare $path slot [evaluate $parameters slot $path] $tslot

    # scripts
    set path scripts/cacsync_measure.tcl
    lassign [find [file_text $root $path] {^\s*variable lo_period (\S+)$} $path lo_period] value
    compare $path lo_period [decimal $value $path] [dict get $home lo]
    set path scripts/clock_source.tcl
    lassign [find [file_text $root $path] {^set fclk (\S+)$} $path fclk] value
    compare $path fclk [decimal $value $path] [dict get $home fclk]
    set path scripts/model.tcl
    foreach match [find_all [file_text $root $path] {model_settle_clocks \* ([0-9.eE+-]+)} $path \
                       "the sample-clock period"] {
        compare $path "the sample-clock period" [decimal [lindex $match 0] $path] $tslot
    }
    set path scripts/cacsync_model.tcl
    set pattern {settling_constants \S+ ([0-9.eE+-]+) ([0-9.eE+-]+)\]}
    foreach match [find_all [file_text $root $path] $pattern $path "the settling window"] {
        check_settle_window $root $path {*}$match
    }
    set path scripts/datasheet_plots.tcl
    set text [file_text $root $path]
    set pattern {settle_time \$times \$values ([0-9.eE+-]+) ([0-9.eE+-]+)\]}
    foreach match [find_all $text $pattern $path "the settling window"] {
        check_settle_window $root $path {*}$match
    }
    set pattern {(settled_iq|settled_amplitude) (?:\[[^\]]*\]|\S+) ([0-9.eE+-]+) (\d+)}
    foreach match [find_all $text $pattern $path "a detector window"] {
        lassign $match reader start periods
        check_window $root $path $reader [decimal $start $path] $periods grid \
            [list longest $longest]
    }
    return $problems
}

# The project's files copied into a fresh folder NAME under the test's temporary folder.
proc timing::copy {name} {
    variable files
    set folder [makeDirectory $name]
    foreach path $files {
        file mkdir [file join $folder [file dirname $path]]
        file copy -force [file join $::root $path] [file join $folder $path]
    }
    return $folder
}

# Replaces the one occurrence of FROM in PATH under FOLDER by TO.
proc timing::edit {folder path from to} {
    set full [file join $folder $path]
    set text [file_text $folder $path]
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text $at+1] >= 0} {
        error "$path: '$from' does not occur exactly once"
    }
    set channel [open $full w]
    puts -nonewline $channel [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    close $channel
}

# The disagreements of a copy of the project with PATH edited from FROM to TO.
proc timing::changed {name path from to} {
    set folder [copy $name]
    edit $folder $path $from $to
    disagreements $folder
}

# reading the deck

test timing-1 {SPICE numbers with their scale suffixes} -body {
    lmap text {12.8meg 5Meg 78.125n 1.25u 10uF 2e-6 26 1k 3.3} {
        format %.10g [timing::spice_number $text]
    }
} -result {12800000 5000000 7.8125e-08 1.25e-06 1e-05 2e-06 26 1000 3.3}

test timing-2 {a number with a second point fails} -body {
    timing::spice_number 1.2.5
} -returnCodes error -result {not a number: '1.2.5'}

test timing-3 {t0 and the record's end from a deck written here} -body {
    set folder [makeDirectory deck]
    file mkdir [file join $folder benches]
    set channel [open [file join $folder benches detector.inc] w]
    puts $channel "* timing\n.param fclk=12.8meg tclk={1/fclk} nrst=26 tick0=14"
    puts $channel ".param te0={(nrst+0.5)*tclk} t0={te0+tick0*tclk}"
    puts $channel ".param tslot={16*tclk} nslots=27\n+ tstop={te0+nslots*tslot}"
    close $channel
    set home [timing::home $folder]
    lmap value [list [dict get $home nrst] [dict get $home tick0] [dict get $home te0] \
                    [dict get $home t0] [dict get $home tslot] [dict get $home lo] \
                    [dict get $home tstop] [dict get [timing::home $folder 33] tstop]] {
        format %.10g $value
    }
} -result {26 14 2.0703125e-06 3.1640625e-06 1.25e-06 1e-05 3.58203125e-05 4.33203125e-05}

test timing-4 {a deck whose reset tick is not a number fails} -body {
    set folder [makeDirectory garbled_deck]
    file mkdir [file join $folder benches]
    set channel [open [file join $folder benches detector.inc] w]
    puts $channel ".param fclk=12.8meg tclk={1/fclk} nrst=2x6 tick0=14"
    close $channel
    timing::home $folder
} -returnCodes error -result {benches/detector.inc: parameter nrst is not a number: '2x6'}

# the project

# 131 comparisons: the windows of every configuration's command lines (each start, its end
# against every run it reads, the model's record length and the settling window), the
# Makefile and the startup deck, the testbenches and the flow, the block and sequencer decks
# and the scripts.

test timing-5 {every copy in the project agrees with the deck} -body {
    list [timing::disagreements $root] $timing::compared
} -result {{} 131}

# disagreeing copies

test timing-6 {a window start one tick off the sampling grid} -body {
    timing::changed window signoff/detector_benches.toml \
        {detect.dat 5.6640625e-6 3} {detect.dat 5.7421875e-6 3}
} -result {{signoff/detector_benches.toml, bench detect: detect.tcl window starts at 5.7421875e-06, which is not t0 (3.1640625e-06) plus whole sample clocks}}

test timing-7 {the supply window past the end of its record} -body {
    timing::changed supply signoff/cacsync.toml {supply.dat 15.6e-6 2} {supply.dat 16.6e-6 2}
} -result {{signoff/cacsync.toml, bench supply: supply.tcl window ends at 3.66e-05, after the end of the supply record (3.58203125e-05)}}

test timing-8 {a linearity record too short for its window} -body {
    timing::changed records signoff/detector_benches.toml {lo amp=0.1 theta=0 reltol=1e-4} \
        {lo amp=0.1 theta=0 nslots=20 reltol=1e-4}
} -result {{signoff/detector_benches.toml, bench linearity: linearity.tcl window ends at 3.56640625e-05, after the end of the lo record (2.70703125e-05)}}

test timing-9 {the model bench's record length} -body {
    timing::changed clocks signoff/cacsync.toml {5.6640625e-6 3 27} {5.6640625e-6 3 33}
} -result {{signoff/cacsync.toml, bench model: model.tcl CLOCKS is 33, expected 27}}

test timing-10 {the reset tick of the model's testbench} -body {
    timing::changed testbench tb/cacsync_model_tb.sv {NRST = 26;} {NRST = 27;}
} -result {{tb/cacsync_model_tb.sv: NRST is 27, expected 26}}

test timing-11 {the tick of the sequencer's testbench} -body {
    timing::changed tick tb/cacsync_seq_tb.sv {TICK = 78125;} {TICK = 78000;}
} -result {{tb/cacsync_seq_tb.sv: TICK (ps) is 7.8e-08, expected 7.8125e-08}}

test timing-12 {the detect bench's RST_N tick in the Makefile} -body {
    timing::changed makefile Makefile {$< $@ 26 1400} {$< $@ 27 1400}
} -result {{Makefile, clock_detect.txt: the RST_N release tick is 27, expected 26}}

test timing-13 {too few CLK cycles for the detector's records} -body {
    timing::changed cycles Makefile {$< $@ 26 1400} {$< $@ 26 400}
} -result {{Makefile, clock_detect.txt: 400 CLK cycles end before the longest run (27 sample clocks, 3.58203125e-05 s)}}

test timing-14 {the LO period of the measurement scripts} -body {
    timing::changed lo scripts/cacsync_measure.tcl {variable lo_period 10e-6} {variable lo_period 20e-6}
} -result {{scripts/cacsync_measure.tcl: lo_period is 2e-05, expected 1e-05}}

test timing-15 {the sample-clock period of the model script} -body {
    timing::changed sample scripts/model.tcl {* 1.25e-6} {* 2.5e-6}
} -result {{scripts/model.tcl: the sample-clock period is 2.5e-06, expected 1.25e-06}}

test timing-16 {the startup deck's reset tick against its event file and its ramps} -body {
    timing::changed startup benches/startup.sp {nrst=400} {nrst=401}
} -result {{benches/startup.sp: rst_release is 3.1328125e-05, expected 3.125e-05 (one sample clock after the last ramp)} {Makefile, clock_startup.txt: the RST_N release tick is 400, expected 401}}

test timing-17 {the settling window of the model's parameters} -body {
    timing::changed settle scripts/cacsync_model.tcl {2e-6 2.62e-6} {2e-6 2.7e-6}
} -result {{scripts/cacsync_model.tcl: the settling window ends at 2.7e-06, outside the dump (2e-06 to 2.625e-06)}}

test timing-18 {a deck with another reset tick disagrees with every copy of it} -body {
    timing::changed deck benches/detector.inc {nrst=26} {nrst=27}
} -result {{signoff/cacsync.toml, bench tones: tones.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {signoff/cacsync.toml, bench model: model.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {signoff/detector_benches.toml, bench detect: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {signoff/detector_benches.toml, bench linearity: linearity.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/characterisation.toml, bench input_high: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/characterisation.toml, bench input_low: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/characterisation.toml, bench linearity_high: linearity.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/characterisation.toml, bench linearity_low: linearity.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/convergence.toml, bench detect_tight: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/convergence.toml, bench tones_tight: tones.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/convergence.toml, bench linearity_tight: linearity.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/level.toml, bench linearity_converged: linearity.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/level.toml, bench linearity_converged_chgtol: linearity.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_0: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_22: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_45: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_67: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_90: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_0_coarse: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_22_coarse: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_45_coarse: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_67_coarse: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_90_coarse: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_0_half: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_22_half: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_45_half: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_67_half: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/theta.toml, bench theta_90_half: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/ideal_cd.toml, bench ideal_cd_0: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/ideal_cd.toml, bench ideal_cd_22: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/ideal_cd.toml, bench ideal_cd_45: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/ideal_cd.toml, bench ideal_cd_67: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/ideal_cd.toml, bench ideal_cd_90: detect.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {benches/ideal_cd.toml, bench linearity_ideal_cd: linearity.tcl window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {Makefile, clock_detect.txt: the RST_N release tick is 26, expected 27} {tb/cacsync_model_tb.sv: NRST is 26, expected 27} {scripts/datasheet_plots.tcl: settled_iq window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {scripts/datasheet_plots.tcl: settled_amplitude window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks} {scripts/datasheet_plots.tcl: settled_amplitude window starts at 5.6640625e-06, which is not t0 (3.2421875e-06) plus whole sample clocks}}

# copies that cannot be checked

test timing-19 {a missing testbench fails} -body {
    set folder [timing::copy missing]
    file delete [file join $folder tb cacsync_model_tb.sv]
    timing::disagreements $folder
} -returnCodes error -result {no such file: tb/cacsync_model_tb.sv}

test timing-20 {a testbench without its reset tick fails} -body {
    set folder [timing::copy no_nrst]
    timing::edit $folder tb/cacsync_model_tb.sv {localparam int  NRST = 26;} {}
    timing::disagreements $folder
} -returnCodes error -result {tb/cacsync_model_tb.sv: 0 copies of localparam NRST found, expected 1}

test timing-21 {a bench that lost its window fails} -body {
    set folder [timing::copy no_window]
    timing::edit $folder signoff/detector_benches.toml \
        {&& tclsh scripts/detect.tcl $SIGNOFF_DIR/detect/detect.dat} {&& true}
    timing::disagreements $folder
} -returnCodes error -result {signoff/detector_benches.toml: bench detect has no window on its command line}

test timing-22 {a Makefile without the detect bench's event file fails} -body {
    set folder [timing::copy no_rule]
    timing::edit $folder Makefile {build/bench/clock_detect.txt: scripts} {build/bench/clocks.txt: scripts}
    timing::disagreements $folder
} -returnCodes error -result {Makefile: 0 copies of the detect bench's RST_N tick found, expected 1}

test timing-23 {a window start that is not a number fails} -body {
    set folder [timing::copy garbled_window]
    timing::edit $folder signoff/cacsync.toml {tones.tcl $SIGNOFF_DIR 5.6640625e-6} {tones.tcl $SIGNOFF_DIR 5.66e-6us}
    timing::disagreements $folder
} -returnCodes error -result {signoff/cacsync.toml, bench tones: not a number: '5.66e-6us'}

cleanupTests

# mixer_core extraction with merged switch fingers (Magic, batch)

set gds [file normalize build/layout/mixer_core.gds]
set schematic [file normalize build/xschem/mixer_core.spice]
set outdir build/extracted
file mkdir $outdir
cd $outdir
crashbackups stop
drc off

# ports in the schematic's order
set file [open $schematic]
set ports {}
while {[gets $file line] >= 0} {
    if {[regexp {^\*\*\.subckt mixer_core (.*)$} $line -> ports]} break
}
close $file
if {$ports eq ""} {error "no mixer_core subcircuit in $schematic"}

gds read $gds
if {[cellname list exists mixer_core] eq 0} {error "no mixer_core in $gds"}
cellname rename mixer_core mixer_core_drawn

# The device generators label every finger's terminals, and once flattened
# those labels can name the plate nets instead of the top cell's labels.
# Drop them first.
foreach cell [cellname list allcells] {
    if {$cell eq "mixer_core_drawn" || [string match (* $cell]} continue
    load $cell
    select top cell
    erase labels
}

# flat copy, as the signoff extraction sees it
load mixer_core_drawn
select top cell
flatten mixer_core
load mixer_core
select top cell
set index 1
foreach net $ports {
    findlabel $net
    port index $index
    incr index
}

extract do local
extract no resistance
extract do aliases
extract all

# Conservative merging joins only fingers of equal w and l, which gives one
# instance per switch with m=17 or m=12, as in the schematic.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o raw.spice

# port order check
set file [open raw.spice]
set text [string trimright [read $file] \n]
close $file
regexp {\n\.subckt mixer_core ([^\n]*(\n\+[^\n]*)*)} $text -> header
set found [lsearch -all -inline -not -exact [regexp -all -inline {\S+} $header] +]
if {$found ne [regexp -all -inline {\S+} $ports]} {error "ports differ from the schematic: $found"}

# Magic writes the coupling capacitors in hash order, with their nodes either
# way round, which changes from run to run and moves charge_ratio by some ppm.
# Sort them so that every run simulates the same netlist.
set body {}
set couplings {}
foreach line [lrange [split $text \n] 1 end] {
    if {[regexp {^C\d+ (\S+) (\S+) (.*)$} $line -> one two rest]} {
        lappend couplings "[lsort [list $one $two]] $rest"
    } elseif {[string match .ends* $line]} {
        set index 0
        foreach rest [lsort $couplings] {
            lappend body "C$index $rest"
            incr index
        }
        lappend body $line
    } else {
        lappend body $line
    }
}

# own title line in place of Magic's
set file [open mixer_core.spice w]
puts $file "* mixer_core, extracted by Magic from build/layout/mixer_core.gds with layout/extract.tcl, parallel fingers merged"
puts $file [join $body \n]
close $file
file delete raw.spice
quit -noprompt

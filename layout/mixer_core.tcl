# mixer_core layout: common-centroid cap_cmim array with its switches (Magic, batch)

set outdir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $outdir
cd $outdir

# start from an empty cell, never from a .mag left by an earlier run
file delete -force mixer_core.mag mixer_core.gds
drc off
snap internal
load mixer_core -silent
select top cell
units microns

# drawing helpers, all in microns on the 5 nm grid
proc grid {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack between metal levels (6 is TopMetal1, 7 TopMetal2)
set viaSize {0 0.3 0.3 0.3 0.3 0.7 2.0}
proc stack {x y from to} {
    global viaSize
    set low [expr {min($from, $to)}]
    set high [expr {max($from, $to)}]
    for {set level $low} {$level <= $high} {incr level} {
        set pad 0.4
        if {$level == 5 && $high > 5} {set pad 0.9}
        if {$level >= 6} {set pad 2.0}
        square m$level $x $y $pad
        if {$level < $high} {square via$level $x $y [lindex $viaSize $level]}
    }
}

# horizontal and vertical wires of a given width
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# bus bookkeeping: every bus is a vertical Metal4 line spanning its taps
proc bus_tap {net y} {
    global busSpan
    lappend busSpan($net) $y
}

# ---------------------------------------------------------------------------
# capacitor array

# Rows from bottom to top. A and B are bank C1 (P, N), a and b bank C2 (P, N),
# d a dummy. Each row holds one bank side only, under its own top-plate strap,
# so that no strap passes over another net's plates and no P strap runs beside
# an N strap. P and N rows alternate, and the rows of each bank side are placed
# about the middle of the array.
set arrayMap {
    AAdAAA
    BBBBBB
    aaaaaa
    bbbbbb
    BBBBBB
    AAAAAA
    bbbbbb
    aaaaaa
    AAAAAA
    BBBdBB
}
array set bankNet {A 1P B 1N a 2P b 2N}

set pitchX 7.8
set rows [llength $arrayMap]
set cols [string length [lindex $arrayMap 0]]

# Unit geometry around its centre: 6 x 6 MIM and a Metal5 plate with a tab
# for the bottom-plate via, which keeps 0.81 um from the MIM (MIM.i).
# Odd rows have the tab above, even rows below, so that tabs face tabs and
# top-plate straps face straps. No strap then runs beside another row's tab,
# and C1 meets C2 only where tabs face each other.
set plateW 3.6
set plateMargin 3.6
set plateTab 5.2
set bottomTrack 4.1
set tabGap 0.4
set strapGap 8.0

proc tab_side {row} {expr {$row % 2 == 0 ? -1 : 1}}

set y 0.0
for {set row -1} {$row <= $rows} {incr row} {
    set rowY($row) $y
    if {[tab_side $row] > 0} {
        set y [expr {$y + 2 * $plateTab + $tabGap}]
    } else {
        set y [expr {$y + $strapGap}]
    }
}

proc unit_centre {row col} {
    global pitchX rowY
    list [expr {$col * $pitchX}] $rowY($row)
}

# plate extent below and above the centre
proc plate_span {row} {
    global plateMargin plateTab
    if {[tab_side $row] > 0} {
        return [list [expr {-$plateMargin}] $plateTab]
    }
    list [expr {-$plateTab}] $plateMargin
}

proc draw_unit {row x y} {
    global plateW
    lassign [plate_span $row] below above
    rect m5 [expr {$x - $plateW}] [expr {$y + $below}] [expr {$x + $plateW}] [expr {$y + $above}]
    square mimcap $x $y 6.0
    square mimcc $x $y 5.6
    square m6 $x $y 5.6
}

# label grid with the dummy ring around it
proc cell_kind {row col} {
    global arrayMap rows cols
    if {$row < 0 || $col < 0 || $row >= $rows || $col >= $cols} {return d}
    string index [lindex $arrayMap $row] $col
}

for {set row -1} {$row <= $rows} {incr row} {
    for {set col -1} {$col <= $cols} {incr col} {
        lassign [unit_centre $row $col] x y
        draw_unit $row $x $y
    }
}

# dummies: plates joined in Metal5, tops in TopMetal1
for {set row -1} {$row <= $rows} {incr row} {
    for {set col -1} {$col <= $cols} {incr col} {
        if {[cell_kind $row $col] ne "d"} continue
        lassign [unit_centre $row $col] x y
        lassign [plate_span $row] below above
        if {[cell_kind $row [expr {$col + 1}]] eq "d" && $col < $cols} {
            rect m5 [expr {$x + $plateW}] [expr {$y + $below}] [expr {$x + $pitchX - $plateW}] [expr {$y + $above}]
            rect m6 [expr {$x + 2.8}] [expr {$y - 1.0}] [expr {$x + $pitchX - 2.8}] [expr {$y + 1.0}]
        }
        if {[cell_kind [expr {$row + 1}] $col] eq "d" && $row < $rows} {
            set yNext $rowY([expr {$row + 1}])
            set belowNext [lindex [plate_span [expr {$row + 1}]] 0]
            rect m5 [expr {$x - $plateW}] [expr {$y + $above}] [expr {$x + $plateW}] [expr {$yNext + $belowNext}]
            rect m6 [expr {$x - 1.0}] [expr {$y + 2.8}] [expr {$x + 1.0}] [expr {$yNext - 2.8}]
        }
    }
}

# dummy top plates shorted to their bottom plates outside the ring, away from any MIM contact
lassign [unit_centre -1 -1] ringX ringY
rect m5 [expr {$ringX - 6.6}] [expr {$ringY - 1.0}] [expr {$ringX - $plateW}] [expr {$ringY + 1.0}]
rect m6 [expr {$ringX - 6.6}] [expr {$ringY - 1.0}] [expr {$ringX - 2.8}] [expr {$ringY + 1.0}]
square via5 [expr {$ringX - 5.9}] $ringY 0.7

set ringWest [expr {$ringX - $plateW}]
lassign [unit_centre -1 $cols] ringEastX
set ringEast [expr {$ringEastX + $plateW}]

# Per row: the TopMetal2 strap joining the top plates and the Metal3 track
# joining the bottom plates. The strap starts over the ring, so that every
# unit has it across both of its gaps.
set rightBusX0 [expr {$ringEast + 4.0}]
set leftTransX [expr {$ringWest - 1.2}]
set topRuns {}
set bottomRuns {}
for {set row 0} {$row < $rows} {incr row} {
    set line [lindex $arrayMap $row]
    set kind [string index [string map {d ""} $line] 0]
    lassign [unit_centre $row 0] x y
    set yBottom [expr {$y + [tab_side $row] * $bottomTrack}]
    for {set col 0} {$col < $cols} {incr col} {
        if {[string index $line $col] ne $kind} continue
        lassign [unit_centre $row $col] x
        square via6 $x $y 2.0
        stack $x $yBottom 3 5
    }
    lassign [unit_centre $row [string last $kind $line]] xLast
    lappend topRuns [list $bankNet($kind) [expr {$ringX - 1.0}] $y]
    lappend bottomRuns [list $bankNet($kind) [expr {$xLast + 0.2}] $yBottom]
}

# ---------------------------------------------------------------------------
# switches

# One multi-finger device: gates joined by the generator's Metal1 strap,
# drains strapped in Metal2 on the gate side, sources on the other side, and
# a thick-oxide tap on the far end. Every terminal leaves towards the bus
# channel (dir +1 east, -1 west) as a Metal2 line, the tap as a Metal3 line.
# The gate line runs outside the drain strap, from a via beyond the far end
# contact. A flipped device (flip -1) has its gate side below.
set pitchFinger 0.83
proc device {name type w nf xChannel yFloor dir flip} {
    global pitchFinger
    if {$flip > 0} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    set params [list w $w l 0.45 nf $nf m 1 conn_gates 1 {*}$contacts \
        viasrc 100 viadrn 100 viagate 0 guard 0]
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_$type $name {*}$params

    # move the device so that its end contact sits 1.2 um short of the channel edge
    findlabel $name/D0
    lassign [box values] x0 yc
    set xLast [expr {$x0 + $nf * $pitchFinger}]
    if {$dir > 0} {
        set shift [expr {$xChannel - 1.2 - $xLast}]
    } else {
        set shift [expr {$xChannel + 1.2 - $x0}]
    }
    select cell $name
    if {$shift >= 0} {move e [grid $shift]um} else {move w [grid [expr {-$shift}]]um}

    # then up, so that its lowest line keeps 1 um from everything below
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    findlabel $name/G
    lassign [box values] xg yg
    set lowest [expr {min($by1, $yg + 1.2 * $flip - 0.15, $yc - $flip * ($w / 2.0 + 0.55) - 0.15)}]
    select cell $name
    move n [grid [expr {$yFloor + 1.0 - $lowest}]]um
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    findlabel $name/D0
    lassign [box values] x0 yc
    findlabel $name/G
    lassign [box values] xg yg
    set xLast [expr {$x0 + $nf * $pitchFinger}]
    select clear

    set yDrain [expr {$yg + $flip * 0.6}]
    set yGateLine [expr {$yDrain + $flip * 0.6}]
    set ySource [expr {$yc - $flip * ($w / 2.0 + 0.55)}]

    # drain and source straps
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitchFinger}]
        if {$w < 0.5} {
            # the generator's Metal1 on a narrow contact is below the minimum area (M1.d)
            rect m1 [expr {$x - 0.15}] [expr {$yc - $flip * 0.3}] [expr {$x + 0.15}] [expr {$yc + $flip * 0.1}]
        }
        if {$k % 2 == 0} {
            vwire m2 $x $yc [expr {$yDrain + $flip * 0.15}] 0.26
        } else {
            vwire m2 $x [expr {$ySource - $flip * 0.15}] $yc 0.26
        }
    }
    hwire m2 [expr {$x0 - 0.13}] [expr {$xLast + 0.13}] $yDrain 0.3
    hwire m2 [expr {$x0 - 0.13}] [expr {$xLast + 0.13}] $ySource 0.3

    if {$dir > 0} {
        set xGate [expr {$x0 - 0.8}]
        set xTap [expr {$x0 - 1.6}]
        set xEdge [expr {$xLast + 0.13}]
    } else {
        set xGate [expr {$xLast + 0.8}]
        set xTap [expr {$xLast + 1.6}]
        set xEdge [expr {$x0 - 0.13}]
    }
    hwire m1 $xg $xGate $yg 0.16
    stack $xGate $yg 1 2
    vwire m2 $xGate [expr {$yg - $flip * 0.2}] [expr {$yGateLine + $flip * 0.15}] 0.3

    # tap beside the far end contact
    set tapH [expr {max($w, 0.5)}]
    if {$type eq "hv_nmos"} {
        rect hvptap [expr {$xTap - 0.25}] [expr {$yc - $tapH / 2 - 0.07}] [expr {$xTap + 0.25}] [expr {$yc + $tapH / 2 + 0.07}]
        rect hvptapc [expr {$xTap - 0.18}] [expr {$yc - $tapH / 2}] [expr {$xTap + 0.18}] [expr {$yc + $tapH / 2}]
    } else {
        rect hvntap [expr {$xTap - 0.25}] [expr {$yc - $tapH / 2 - 0.07}] [expr {$xTap + 0.25}] [expr {$yc + $tapH / 2 + 0.07}]
        rect hvntapc [expr {$xTap - 0.18}] [expr {$yc - $tapH / 2}] [expr {$xTap + 0.18}] [expr {$yc + $tapH / 2}]
        set wellBottom [expr {min($by1, $yc - $tapH / 2 - 0.8)}]
        set wellTop [expr {max($by2, $yc + $tapH / 2 + 0.8)}]
        if {$dir > 0} {
            rect nwell [expr {$xTap - 0.9}] $wellBottom [expr {$bx1 + 0.5}] $wellTop
        } else {
            rect nwell [expr {$bx2 - 0.5}] $wellBottom [expr {$xTap + 0.9}] $wellTop
        }
    }
    stack $xTap $yc 1 3

    set lines [list $yGateLine $ySource]
    set top [expr {max($by2, [tcl::mathfunc::max {*}$lines] + 0.15)}]
    set bottom [expr {min($by1, [tcl::mathfunc::min {*}$lines] - 0.15)}]
    return [list $bottom $top $yDrain $yGateLine $ySource $yc $xEdge $xGate $xTap]
}

# Connect one terminal line from the device edge to its bus.
proc to_bus {net xFrom y layer} {
    global busX
    set xBus $busX($net)
    hwire $layer $xFrom $xBus $y 0.3
    stack $xBus $y [string index $layer 1] 4
    bus_tap $net $y
}

# bus channels: left (bottom plates, inputs, phases) and right (top plates, summing)
set leftBuses {BOTTOM2N BOTTOM2P BOTTOM1N BOTTOM1P VCM INN INP B2B B2 SN2B SN2 SP2B SP2 B1B B1 SN1B SN1 SP1B SP1 VSS VDD}
# On the right every top-plate line crosses each phase bus once and no phase
# line crosses a top-plate bus, so P and N see the same clock coupling.
# The plate and summing buses are a mirror about VCMI, P to N, between two
# grounded shields, so that each bank's P and N buses see the same coupling
# to the other bank's P and N buses. Any imbalance there turns the plates'
# common-mode step, which follows the input's distance from VCM, into offset.
set rightBuses {SHIELDW TOP1P TOP2P SUMP VCMI SUMN TOP2N TOP1N SHIELDE T1 D1 T2 D2 VSSR}
set busPitch 0.9
set x [expr {$leftTransX - 1.6}]
foreach net $leftBuses {
    set busX($net) $x
    set x [expr {$x - $busPitch}]
}
set leftChannelEdge [expr {$x + $busPitch - 1.0}]
set x $rightBusX0
foreach net $rightBuses {
    set busX($net) $x
    set x [expr {$x + $busPitch}]
}
set rightChannelEdge [expr {$x - $busPitch + 1.0}]

# left column, bottom to top: per bank and side the input gates and the bottom-plate switches
set leftDevices {}
foreach bank {1 2} nf {17 12} {
    foreach side {P N} same {INP INN} other {INN INP} {
        set bottom BOTTOM$bank$side
        lappend leftDevices \
            [list MSN$bank${side}S hv_nmos 0.6 $nf $same SP$bank $bottom VSS] \
            [list MSP$bank${side}S hv_pmos 1.5 $nf $bottom SP${bank}B $same VDD] \
            [list MSN$bank${side}C hv_nmos 0.6 $nf $other SN$bank $bottom VSS] \
            [list MSP$bank${side}C hv_pmos 1.5 $nf $bottom SN${bank}B $other VDD] \
            [list MBN$bank$side hv_nmos 0.4 $nf $bottom B$bank VCM VSS] \
            [list MBP$bank$side hv_pmos 1.0 $nf VCM B${bank}B $bottom VDD]
    }
}

# Right column: top-plate and dump switches, P and N mirrored about the middle.
# The top plate takes the source strap, away from the gate line, and every
# dump switch is flipped, so that gate lines face gate lines and top-plate
# lines face top-plate lines.
set rightDevices {}
foreach {bank side sum} {1 P SUMP 2 P SUMP 2 N SUMN 1 N SUMN} {
    set nf [expr {$bank == 1 ? 17 : 12}]
    set top TOP$bank$side
    lappend rightDevices \
        [list MT$bank$side hv_nmos 0.4 $nf VCMI T$bank $top VSSR 1] \
        [list MD$bank$side hv_nmos 0.4 $nf $sum D$bank $top VSSR -1]
}

proc place_column {devices xChannel yStart dir} {
    set y $yStart
    foreach dev $devices {
        lassign $dev name type w nf drain gate source bulk flip
        if {$flip eq ""} {set flip 1}
        lassign [device $name $type $w $nf $xChannel $y $dir $flip] \
            bottom top yDrain yGate ySource yTap xEdge xGate xTap
        to_bus $drain $xEdge $yDrain m2
        to_bus $gate $xGate $yGate m2
        to_bus $source $xEdge $ySource m2
        to_bus $bulk $xTap $yTap m3
        set y $top
    }
    return $y
}

set arrayBottom [expr {$rowY(-1) + [lindex [plate_span -1] 0]}]
set arrayTop [expr {$rowY($rows) + [lindex [plate_span $rows] 1]}]
set leftHeight [expr {[llength $leftDevices] * 5.0}]
place_column $leftDevices $leftChannelEdge [expr {($arrayBottom + $arrayTop - $leftHeight) / 2.0}] 1]
set rightHeight [expr {[llength $rightDevices] * 4.0}]
place_column $rightDevices $rightChannelEdge [expr {($arrayBottom + $arrayTop - $rightHeight) / 2.0}] -1

# array tracks to their buses
foreach run $topRuns {
    lassign $run bank xStart y
    set net TOP$bank
    hwire m7 $xStart [expr {$busX($net) + 1.0}] $y 2.0
    stack $busX($net) $y 7 4
    bus_tap $net $y
}
foreach run $bottomRuns {
    lassign $run bank xStart y
    set net BOTTOM$bank
    hwire m3 $leftTransX $xStart $y 0.3
    stack $leftTransX $y 3 5
    hwire m5 $busX($net) $leftTransX $y 0.3
    stack $busX($net) $y 5 4
    bus_tap $net $y
}

# dummy ring to VSS on both sides; this also joins the two VSS buses
hwire m5 $busX(VSS) [expr {$ringX - 6.6}] $ringY 0.4
stack $busX(VSS) $ringY 5 4
bus_tap VSS $ringY
hwire m5 $ringEast $busX(VSSR) $ringY 0.4
stack $busX(VSSR) $ringY 5 4
bus_tap VSSR $ringY

# The plate buses share one span, VCMI covers both summing buses, and the
# shields run from the ring's ground line past the plate buses, so that
# mirrored pairs run beside each other over equal lengths.
set plateSpan {}
foreach net {TOP1P TOP2P TOP1N TOP2N} {
    set plateSpan [concat $plateSpan $busSpan($net)]
}
set plateSpan [lsort -real $plateSpan]
foreach net {TOP1P TOP2P TOP1N TOP2N} {
    lappend busSpan($net) [lindex $plateSpan 0] [lindex $plateSpan end]
}
lappend busSpan(VCMI) {*}$busSpan(SUMP) {*}$busSpan(SUMN)
foreach net {SHIELDW SHIELDE} {
    stack $busX($net) $ringY 5 4
    lappend busSpan($net) $ringY [lindex $plateSpan end]
}

# buses
foreach net [concat $leftBuses $rightBuses] {
    set ys [lsort -real $busSpan($net)]
    vwire m4 $busX($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.4
}

# ports on their buses, in the schematic's order
set ports {INP INN VCM VCMI SUMP SUMN SP1 SP1B SN1 SN1B T1 D1 B1 B1B SP2 SP2B SN2 SN2B T2 D2 B2 B2B VDD VSS}
set index 1
foreach net $ports {
    set ys [lsort -real $busSpan($net)]
    set y [lindex $ys end]
    box values [grid [expr {$busX($net) - 0.2}]]um [grid [expr {$y - 0.2}]]um \
        [grid [expr {$busX($net) + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c m4
    select area label
    port make $index
    select clear
    incr index
}

# plain labels on the plate buses, so that extracted netlists keep the schematic's names
foreach net {TOP1P TOP2P TOP1N TOP2N BOTTOM1P BOTTOM2P BOTTOM1N BOTTOM2N} {
    set y [lindex [lsort -real $busSpan($net)] end]
    box values [grid [expr {$busX($net) - 0.2}]]um [grid [expr {$y - 0.2}]]um \
        [grid [expr {$busX($net) + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c m4
}

select top cell
puts "mixer_core size [box width] x [box height] um"
gds write mixer_core.gds
quit -noprompt

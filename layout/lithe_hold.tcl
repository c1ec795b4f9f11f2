# Draws the LITHE hold core, lithe_hold, and its LEF abstract with the kit's generators

crashbackups stop
drc off
load lithe_hold
box 0 0 0 0

proc place {name cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc via {bottom top x y} {
    global vias
    if {![info exists vias($bottom,$top)]} {
        set vias($bottom,$top) [magic::gencell_makecell sg13g2::via metalbot $bottom metaltop $top]
    }
    getcell $vias($bottom,$top) child 0 0 parent ${x}um ${y}um
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 {use analog} {class inout}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    port use $use
    port class $class
}

source [file join [file dirname [info script]] cover.tcl]

# Outline
# TopMetal2 strips of 4.6 um at a 7 um pitch shield the whole core, and they set its frame.
# Solid TopMetal2 over 30 um wide fails Slt.c, and 4.6 um in 7 keeps the shield under
# TM2.d's 70 %. The outline keeps 5 um around the frame, TopMetal2's largest spacing to a
# neighbour (TM2.bR), which is more than any other layer's. The pins leave at the bottom
# edge.
set frame(west) -87.8
set frame(east) 87.8
set frame(south) -4.6
set shield(strip) 4.6
set shield(pitch) 7.0
set shield(count) 27
set frame(north) [expr {$frame(south) + $shield(count) * $shield(pitch) - $shield(pitch) + $shield(strip)}]
foreach side {west south east north} way {-1 -1 1 1} {
    set outline($side) [expr {$frame($side) + $way * 5.0}]
}

# Fill blocking
# NoMetFiller keeps every metal's fill out, and Activ:nofill and GatPoly:nofill keep out
# active and poly fill. These two stay inside the frame, so that no neighbour's merge with
# them past GFil.i's 400 um by 400 um. The per-metal nofill layers are not used: Magic reads them back
# as tiles on the metal planes, which hide the wiring's coupling from the extraction.
foreach layer {obsactive obspoly} {
    tech unlock $layer
    rect $layer $frame(west) $frame(south) $frame(east) $frame(north)
}
rect fillblock $outline(west) $outline(south) $outline(east) $outline(north)

# Switches
# The pMOS share one n-well on GUARD left of the centre line and the nMOS mirror them on
# the right, so S2's halves face each other with the same gate wiring. Neighbours share a
# side of their guard rings.
# Every poly contact sits 0.55 um off the channel's axis. The generator's own 0.22 um from
# the gate is the low-voltage figure and breaks M1.b, and equal rings make the contacts of
# a shared side coincide.
set pitch 1.85
set half 2.0
set contact 0.55
set switches {
    xs1p sg13_hv_pmos 0.5 2 S1B VBGF MID
    xgp  sg13_hv_pmos 0.5 1 GB MID GUARD
    xs2p sg13_hv_pmos 0.3 0 S2B MID HOLD
    xs2n sg13_hv_nmos 0.3 0 S2 HOLD MID
    xgn  sg13_hv_nmos 0.5 1 G GUARD MID
    xs1n sg13_hv_nmos 0.5 2 S1 MID VBGF
}
foreach {name type w step gate left right} $switches {
    set side [expr {$type eq "sg13_hv_pmos" ? -1 : 1}]
    set x($name) [expr {$side * ($half + $step * $pitch)}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l 0.45 guard 1 doports 0 \
        gate_to_polycont [expr {$contact - $w / 2}]]
    place $name $cell $x($name) 0
}

# The nofill layers stay off the switch row, since Magic reads Activ:nofill back over the
# devices' active and poly and cuts their gates off, and GatPoly:nofill hides the gates'
# coupling. AFil.c and GFil.d keep fill out of the row anyway. The generators lock the
# types again.
box values [expr {$x(xs1p) - 1.9}]um -1.9um [expr {$x(xs1n) + 1.9}]um 1.9um
foreach layer {obsactive obspoly} {
    tech unlock $layer
    erase $layer
}

# Gates
# Both poly contacts are kept, since the generator's implant is short of the HV rules
# where one is left off. The upper one only gets enough metal2 for its area.
foreach {name type w step gate left right} $switches {
    set gx1 [expr {$x($name) - 0.115}]
    set gx2 [expr {$x($name) + 0.115}]
    rect metal2 $gx1 [expr {$contact - 0.145}] $gx2 [expr {$contact + 0.5}]
    rect metal2 $gx1 $outline(south) $gx2 [expr {0.145 - $contact}]
}

# Sources and drains
# Each terminal rises to metal3 and drops to its metal4 bus below the switches. Its
# metal2 pad, and the metal1 pads of the narrow S2, are grown to their minimum areas.
set bus(MID) -2.2
set bus(GUARD) -3.0
set bus(VBGF) -3.8
foreach {name type w step gate left right} $switches {
    foreach net [list $left $right] way {-1 1} {
        set tx [expr {$x($name) + 0.415 * $way}]
        if {$w < 0.5} {
            rect metal1 [expr {$tx - 0.15}] -0.165 [expr {$tx + 0.15}] 0.165
        }
        if {$net eq "HOLD"} continue
        rect metal2 [expr {$tx - 0.1 * $way}] -0.145 [expr {$tx + 0.4 * $way}] 0.145
        via metal2 metal3 $tx 0
        rect metal3 [expr {$tx - 0.1}] $bus($net) [expr {$tx + 0.1}] 0
        via metal3 metal4 $tx $bus($net)
        lappend reach($net) $tx
    }
}
foreach net {MID GUARD VBGF} {
    set west [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}]
    set east [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
    rect metal4 $west [expr {$bus($net) - 0.2}] $east [expr {$bus($net) + 0.2}]
}

# G's pMOS source onto the GUARD ring
rect metal1 [expr {$x(xgp) + 0.4}] -0.1 [expr {$x(xgp) + 1.0}] 0.1

# Hold capacitor
# The generator's plates end 84.9 um and its tabs 85.2 um from the array's centre. The
# metal5 VSS ring meets the bottom plates' edges, since a gap under 0.6 um fails M5.f.
# The TopMetal1 bar that joins the top plates' tabs keeps 1.64 um clear of their pads.
set array [magic::gencell_makecell sg13g2::cap_cmim w 40.8 l 40.8 nx 4 ny 4 doports 0]
set centre 90.2
place xch $array 0 $centre
set bottom [expr {$centre - 84.9}]
set top [expr {$centre + 84.9}]
rect metal5 $frame(west) 3.0 $frame(east) $bottom
rect metal5 $frame(west) $top $frame(east) [expr {$top + 2.0}]
rect metal5 $frame(west) 3.0 -84.9 [expr {$top + 2.0}]
rect metal5 84.9 3.0 $frame(east) [expr {$top + 2.0}]
rect metal6 -84.1 2.4 84.1 4.4
foreach column {-63.9 -21.3 21.3 63.9} {
    rect metal6 [expr {$column - 0.82}] 4.4 [expr {$column + 0.82}] [expr {$centre - 85.2}]
}

# HOLD
# A short metal2 bar joins S2's drains between two GUARD lines, and a stack takes it
# straight up to the top plates.
rect metal2 -1.685 -0.145 1.685 0.145
via metal2 metal6 0 0
rect metal6 -0.82 0 0.82 4.4
foreach y {0.92 -0.92} {
    via metal1 metal2 -1.075 $y
}
rect metal2 -1.22 0.775 1.22 1.065
rect metal2 -1.22 -1.065 -0.4 -0.775
rect metal2 0.4 -1.065 1.22 -0.775

# HOLD to the bottom edge
# The lower GUARD line opens into two flanks that follow HOLD down to the edge, and a
# metal3 GUARD strip covers it where the metal4 buses cross.
rect metal2 -0.1 $outline(south) 0.1 0
foreach side {-1 1} {
    rect metal2 [expr {$side * 0.4}] $outline(south) [expr {$side * 0.6}] -0.775
    via metal2 metal3 [expr {$side * 0.5}] -1.6
    via metal2 metal3 [expr {$side * 0.5}] -4.2
}
rect metal3 -0.75 $frame(south) 0.75 -1.3
via metal3 metal4 0 $bus(GUARD)

# VSS from the nMOS rings up to the capacitor ring
# The stack's own metal2 pad is under the minimum area.
set east [expr {$x(xs1n) + 0.9}]
rect metal1 $east -0.1 7.9 0.1
via metal1 metal5 7.6 0
rect metal2 7.3 -0.145 7.9 0.145
rect metal5 7.3 0 7.9 3.0

# VSS ring and shield
# The TopMetal1 ring keeps 1.64 um clear of the top plates and of HOLD's strap, so a
# TopMetal1 wire beside the cell sees VSS. It meets the metal5 ring and the shield's
# strips at the sides.
rect metal6 $frame(west) $frame(south) [expr {$frame(west) + 2.0}] $frame(north)
rect metal6 [expr {$frame(east) - 2.0}] $frame(south) $frame(east) $frame(north)
rect metal6 $frame(west) $frame(south) $frame(east) [expr {$frame(south) + 2.0}]
rect metal6 $frame(west) [expr {$frame(north) - 2.0}] $frame(east) $frame(north)
rect metal7 $frame(west) $frame(south) [expr {$frame(west) + 2.0}] $frame(north)
rect metal7 [expr {$frame(east) - 2.0}] $frame(south) $frame(east) $frame(north)
for {set k 0} {$k < $shield(count)} {incr k} {
    set y [expr {$frame(south) + $k * $shield(pitch)}]
    set gap [expr {$y + ($shield(pitch) + $shield(strip)) / 2}]
    rect metal7 $frame(west) $y $frame(east) [expr {$y + $shield(strip)}]
    foreach side [list [expr {$frame(west) + 1.0}] [expr {$frame(east) - 1.0}]] {
        via metal6 metal7 $side [expr {$y + $shield(strip) / 2}]
        if {$gap > 4.0 && $gap < $top} {
            via metal5 metal6 $side $gap
        }
    }
}

# Ports
# VBGF drops from its bus, and MID goes on down S1's riser. GUARD leaves on its flanks
# beside HOLD, so that the chip's wiring can guard HOLD on.
set riser [expr {$x(xs1p) + 0.415}]
rect metal4 -6.3 $outline(south) -5.9 $bus(VBGF)
rect metal3 [expr {$riser - 0.1}] $outline(south) [expr {$riser + 0.1}] $bus(MID)
set edge $outline(south)
set label [expr {$edge + 0.3}]
pin VBGF metal4 -6.3 $edge -5.9 $label
pin MID metal3 [expr {$riser - 0.1}] $edge [expr {$riser + 0.1}] $label
pin HOLD metal2 -0.1 $edge 0.1 $label
foreach side {-1 1} {
    pin GUARD metal2 [expr {$side * 0.4}] $edge [expr {$side * 0.6}] $label
}
foreach {name type w step gate left right} $switches {
    pin $gate metal2 [expr {$x($name) - 0.115}] $edge [expr {$x($name) + 0.115}] $label signal input
}
set vss [list $outline(west) 100.0 $frame(west) 102.0]
rect metal6 {*}$vss
pin VSS metal6 {*}$vss ground

select top cell
gds write lithe_hold.gds

# Abstract
# lef write -hide obstructs each layer over the extent of what is drawn on it, so every
# metal is drawn across the whole cell as an obstruction, once the GDS is written.
foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {
    set holes [expr {$layer eq "obsm6" ? [list $vss] : {}}]
    cover $layer $outline(west) $outline(south) $outline(east) $outline(north) $holes
}
lef write lithe_hold -hide
quit -noprompt

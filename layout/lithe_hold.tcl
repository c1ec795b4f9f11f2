# Draws the LITHE hold core, lithe_hold, into lithe_hold.gds with the kit's generators

crashbackups stop
drc off
load lithe_hold
box 0 0 0 0

proc place {name cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc via {bottom top x y} {
    getcell [magic::gencell_makecell sg13g2::via metalbot $bottom metaltop $top] child 0 0 parent ${x}um ${y}um
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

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

# Gates
# Both poly contacts are kept, since the generator's implant is short of the HV rules
# where one is left off. The upper one only gets enough metal2 for its area.
foreach {name type w step gate left right} $switches {
    set gx1 [expr {$x($name) - 0.115}]
    set gx2 [expr {$x($name) + 0.115}]
    rect metal2 $gx1 [expr {$contact - 0.145}] $gx2 [expr {$contact + 0.5}]
    rect metal2 $gx1 -4.6 $gx2 [expr {0.145 - $contact}]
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
rect metal5 -86.9 3.0 86.9 $bottom
rect metal5 -86.9 $top 86.9 [expr {$top + 2.0}]
rect metal5 -86.9 3.0 -84.9 [expr {$top + 2.0}]
rect metal5 84.9 3.0 86.9 [expr {$top + 2.0}]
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
    rect metal2 -1.22 [expr {$y - 0.145}] 1.22 [expr {$y + 0.145}]
}

# VSS from the nMOS rings up to the capacitor ring
# The stack's own metal2 pad is under the minimum area.
set east [expr {$x(xs1n) + 0.9}]
rect metal1 $east -0.1 7.9 0.1
via metal1 metal5 7.6 0
rect metal2 7.3 -0.145 7.9 0.145
rect metal5 7.3 0 7.9 3.0

# Ports
pin VBGF metal4 -6.3 -4.0 -5.9 -3.6
pin MID metal4 -5.4 -2.4 -5.0 -2.0
pin HOLD metal6 -0.82 2.0 0.82 3.0
pin GUARD metal4 -3.6 -3.2 -3.2 -2.8
foreach {name type w step gate left right} $switches {
    pin $gate metal2 [expr {$x($name) - 0.115}] -4.6 [expr {$x($name) + 0.115}] -4.3
}
pin VSS metal5 -86.9 100.0 -84.9 102.0

select top cell
gds write lithe_hold.gds
quit -noprompt

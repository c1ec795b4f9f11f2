# Draws the LITHE bandgap core, lithe_bandgap, and its LEF abstract with the kit's generators

crashbackups stop
drc off

# The kit's own npn13G2 cell, since Magic's npn generator gives GDS that the kit's deck
# refuses. readonly keeps its layers as drawn.
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load lithe_bandgap
box 0 0 0 0

proc snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc place {name cell x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    if {$name ne ""} {identify $name}
}

proc stack {bottom top x y {orient vertical}} {
    global vias
    if {![info exists vias($bottom,$top,$orient)]} {
        set vias($bottom,$top,$orient) [magic::gencell_makecell sg13g2::via metalbot $bottom \
            metaltop $top orient $orient]
    }
    place "" $vias($bottom,$top,$orient) $x $y
}

proc cut {layer below above x y} {
    rect $below [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $above [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

source [file join [file dirname [info script]] cover.tcl]

# Wiring
# Every terminal ends in a metal3 pin that a stub takes straight to its net's metal4 track in
# a channel. Metal5 risers join a net's tracks across channels and reach the ports at the
# bottom edge. Tracks of the arrays are fixed: a riser meets them only inside their span.
proc pin {net x y channel} {
    global pins
    lappend pins($channel) [list $net $x $y]
}

proc channel {name edge way} {
    global pins tracks
    set nets [lsort -unique [lmap item $pins($name) {lindex $item 0}]]
    set k 0
    foreach net $nets {
        set level($net) [expr {$edge + $way * (0.5 + $k * 0.8)}]
        incr k
    }
    foreach item $pins($name) {
        lassign $item net x y
        lappend reach($net) $x
        if {$y eq ""} continue
        rect metal3 [expr {$x - 0.1}] [expr {min($y, $level($net))}] [expr {$x + 0.1}] [expr {max($y, $level($net))}]
        stack metal3 metal4 $x $level($net)
    }
    foreach net $nets {
        set x1 [tcl::mathfunc::min {*}$reach($net)]
        set x2 [tcl::mathfunc::max {*}$reach($net)]
        rect metal4 [expr {$x1 - 0.2}] [expr {$level($net) - 0.15}] [expr {$x2 + 0.2}] [expr {$level($net) + 0.15}]
        lappend tracks($net) [list free $level($net) $x1 $x2]
    }
    return [expr {$edge + $way * (0.5 + $k * 0.8)}]
}

proc fixed {net x1 y1 x2 y2} {
    global tracks
    lappend tracks($net) [list fixed [expr {($y1 + $y2) / 2.0}] $x1 $x2]
}

proc riser {net x {top ""}} {
    global tracks spans
    set levels {}
    foreach track $tracks($net) {
        lassign $track kind level x1 x2
        if {$kind eq "fixed"} {
            if {$x < $x1 + 0.3 || $x > $x2 - 0.3} continue
        } else {
            rect metal4 [expr {min($x1, $x) - 0.2}] [expr {$level - 0.15}] [expr {max($x2, $x) + 0.2}] [expr {$level + 0.15}]
        }
        stack metal4 metal5 $x $level
        lappend levels $level
    }
    if {$top ne ""} {lappend levels $top}
    set spans($net,$x) [lsort -real $levels]
    rect metal5 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$levels] - 0.145}] [expr {$x + 0.1}] \
        [expr {[tcl::mathfunc::max {*}$levels] + 0.145}]
}

proc terminal {net layer x1 y1 x2 y2 {use analog}} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
    port use $use
    port class inout
}

# Transistors
# Each device has its own guard ring, with metal on its sides only, so the gate leaves through
# the ring's bottom (or top) side. Every source and drain finger, the gate and the ring's left
# side get a pin of their own.
proc mos {name type w l nf x y drain gate source bulk channel {gatechannel ""}} {
    if {$gatechannel eq ""} {set gatechannel $channel}
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 1 conn_gates 1 \
        viagate 0 gtc 0 gbc 0 full_metal 0 doports 0]
    place $name $cell $x $y
    set pitch [expr {$l + 0.38}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set fx [expr {$first + $k * $pitch}]
        stack metal2 metal3 $fx [expr {$bottom + 0.3}]
        pin [expr {$k % 2 ? $source : $drain}] $fx [expr {$bottom + 0.3}] $channel
    }
    set side [expr {$gatechannel eq $channel ? -1 : 1}]
    set gx [expr {$first + $pitch / 2.0}]
    set bar [expr {$y + $side * ($w / 2.0 + 0.14)}]
    set gy [expr {$y + $side * ($w / 2.0 + 1.0)}]
    rect metal1 [expr {$gx - 0.1}] [expr {min($bar, $gy)}] [expr {$gx + 0.1}] [expr {max($bar, $gy)}]
    stack metal1 metal3 $gx $gy
    pin $gate $gx $gy $gatechannel
    stack metal1 metal3 [expr {$first - 0.51}] [expr {$bottom - 0.15}]
    pin $bulk [expr {$first - 0.51}] [expr {$bottom - 0.15}] $channel
}

# devices side by side from x, centred on y, each {name type w l nf drain gate source bulk}
proc row {x y channel devices {gatechannel ""}} {
    foreach device $devices {
        lassign $device name type w l nf drain gate source bulk
        set half [expr {$nf * ($l + 0.38) / 2.0 + ($type eq "sg13_hv_pmos" ? 1.28 : 0.93)}]
        set x [expr {$x + $half}]
        mos $name $type $w $l $nf $x $y $drain $gate $source $bulk $channel $gatechannel
        set x [expr {$x + $half}]
    }
    return $x
}

# Resistors
# Equal strips of a serpentine sit at poly space and are joined head to head on metal1, so
# both ends come out at the bottom.
proc serpentine {x y width length count first last channel} {
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length nx 1 guard 0 bar 0 vias 0 \
        doports 0]
    set pitch [expr {$width + 0.18}]
    set centre [expr {$y + $length / 2.0 + 0.43}]
    set head [expr {$length / 2.0 + 0.24}]
    for {set k 0} {$k < $count} {incr k} {
        set sx [expr {$x + $width / 2.0 + $k * $pitch}]
        place "" $cell $sx $centre
        if {$k < $count - 1} {
            set hy [expr {$k % 2 ? $centre - $head : $centre + $head}]
            rect metal1 [expr {$sx - $width / 2.0 + 0.02}] [expr {$hy - 0.145}] \
                [expr {$sx + $pitch + $width / 2.0 - 0.02}] [expr {$hy + 0.145}]
        }
    }
    set last_x [expr {$x + $width / 2.0 + ($count - 1) * $pitch}]
    foreach net [list $first $last] sx [list [expr {$x + $width / 2.0}] $last_x] {
        stack metal1 metal3 $sx [expr {$centre - $head}]
        pin $net $sx [expr {$centre - $head}] $channel
    }
    return [expr {$x + $count * $pitch - 0.18}]
}

# strips in series through the columns of one group, from first to last net
proc chain {group length first last prefix} {
    global columns
    set count [llength [lsearch -all -exact $columns $group]]
    set nets [list $first]
    for {set k 1} {$k < $count} {incr k} {lappend nets $prefix$k}
    lappend nets $last
    set strips {}
    for {set k 0} {$k < $count} {incr k} {
        set low [lindex $nets $k]
        set high [lindex $nets [expr {$k + 1}]]
        if {$k % 2} {lappend strips [list $length $low $high]} else {lappend strips [list $length $high $low]}
    }
    return $strips
}

# Strip array
# Strips stand side by side on one centre line at one gap, so that every strip has the same
# surroundings: poly space (Gat.b) where all are equal, 0.4 um where lengths differ (Sal.d).
# The inner heads of a column of two stacked strips come out beside them. Each head takes a
# metal3 stub to its net's metal4 track above or below the array, VSS outermost over the p+
# ring, and a net with heads on both sides is joined on metal5 at the right. The 0.5 um
# heads get a taller metal2 pad for M2.d. Returns the tracks by net and the bounding box.
proc strips {x0 y0 width gap entries} {
    set inner [expr {$width / 2.0 - 0.3}]
    set columns {}
    foreach entry $entries {
        if {[lindex $entry 0] eq "stack"} {
            lassign [lindex $entry 1] upper top1 bottom1
            lassign [lindex $entry 2] lower top2 bottom2
            set high [snap [expr {($lower + 0.86 + 0.3) / 2.0}]]
            set low [snap [expr {$high - ($upper + 0.86) / 2.0 - 0.3 - ($lower + 0.86) / 2.0}]]
            lappend columns [list [list $upper $top1 $bottom1 $high upper] \
                [list $lower $top2 $bottom2 $low lower]]
        } else {
            lassign $entry length top bottom
            lappend columns [list [list $length $top $bottom 0 single]]
        }
    }

    # columns and heads
    set tallest 0
    set x [expr {$x0 + 0.95 - $width - $gap}]
    set heads {}
    foreach column $columns {
        set low 0
        set high 0
        foreach strip $column {
            lassign $strip length top bottom offset
            set low [expr {min($low, $offset - $length / 2.0 - 0.43)}]
            set high [expr {max($high, $offset + $length / 2.0 + 0.43)}]
        }
        set tallest [expr {max($tallest, $high - $low)}]
        set x [expr {$x + $width + $gap}]
        set xc [snap [expr {$x + $width / 2.0}]]
        foreach strip $column {
            lassign $strip length top bottom offset kind
            set half [expr {$length / 2.0 + 0.24}]
            set tx [expr {$kind eq "lower" ? $xc + $inner : $xc}]
            set bx [expr {$kind eq "upper" ? $xc - $inner : $xc}]
            lappend heads [list $tx [expr {$offset + $half}] $top top $xc $length $offset]
            lappend heads [list $bx [expr {$offset - $half}] $bottom bottom $xc $length $offset]
        }
    }
    set x1 [expr {$x + $width + 0.95}]
    set left [expr {$x0 + 0.18}]
    set right [expr {$x1 - 0.18}]

    # tracks, VSS outermost
    set nets(top) {VSS}
    set nets(bottom) {VSS}
    foreach head $heads {
        lassign $head hx hy net side
        if {$net ni $nets($side)} {lappend nets($side) $net}
    }
    set ring(bottom) [expr {$y0 + 0.18}]
    set floor [expr {$ring(bottom) + ([llength $nets(bottom)] - 1) * 0.51 + 0.65}]
    set centre [snap [expr {max($floor, $ring(bottom) + 0.77) + $tallest / 2.0}]]
    set roof [expr {$centre + $tallest / 2.0}]
    set ring(top) [snap [expr {max($roof + 0.65 + ([llength $nets(top)] - 1) * 0.51, $roof + 0.77)}]]
    foreach side {top bottom} step {-0.51 0.51} {
        set k 0
        foreach net $nets($side) {
            set level($side,$net) [snap [expr {$ring($side) + $k * $step}]]
            incr k
        }
    }

    # strips and stubs
    foreach head $heads {
        lassign $head hx hy net side xc length offset
        if {$side eq "top"} {
            if {![info exists made($length)]} {
                set made($length) [magic::gencell_makecell sg13g2::rppd w $width l $length \
                    nx 1 guard 0 bar 0 doports 0]
            }
            place "" $made($length) $xc [expr {$centre + $offset}]
        }
    }
    foreach head $heads {
        lassign $head hx hy net side xc
        set hy [expr {$centre + $hy}]
        set ty $level($side,$net)
        rect metal2 [expr {$xc - $width / 2.0 + 0.07}] [expr {$hy - 0.21}] \
            [expr {$xc + $width / 2.0 - 0.07}] [expr {$hy + 0.21}]
        stack metal2 metal3 $hx $hy default
        stack metal3 metal4 $hx $ty default
        rect metal3 [expr {$hx - 0.1}] [expr {min($hy, $ty) - 0.145}] [expr {$hx + 0.1}] \
            [expr {max($hy, $ty) + 0.145}]
    }
    set result {}
    foreach side {top bottom} {
        foreach net $nets($side) {
            set r [list [snap $left] [snap [expr {$level($side,$net) - 0.15}]] [snap $right] \
                [snap [expr {$level($side,$net) + 0.15}]]]
            rect metal4 {*}$r
            dict lappend result $net $r
        }
    }
    set k 0
    foreach net $nets(top) {
        if {$net eq "VSS" || $net ni $nets(bottom)} continue
        set xm [expr {$right - 0.6 - $k * 0.51}]
        stack metal4 metal5 $xm $level(bottom,$net) default
        stack metal4 metal5 $xm $level(top,$net) default
        rect metal5 [expr {$xm - 0.1}] [expr {$level(bottom,$net) - 0.145}] [expr {$xm + 0.1}] \
            [expr {$level(top,$net) + 0.145}]
        incr k
    }

    # p+ ring
    set sides [list [list $left $ring(bottom) $right $ring(bottom)] \
        [list $left $ring(top) $right $ring(top)] [list $left $ring(bottom) $left $ring(top)] \
        [list $right $ring(bottom) $right $ring(top)]]
    foreach layer {psd psc metal1} grow {0.15 0.08 0.15} {
        foreach band $sides {
            lassign $band bx1 by1 bx2 by2
            rect $layer [expr {$bx1 - $grow}] [expr {$by1 - $grow}] [expr {$bx2 + $grow}] \
                [expr {$by2 + $grow}]
        }
    }
    foreach xr [list $left $right] {
        foreach yr [list $ring(bottom) $ring(top)] {
            stack metal1 metal4 $xr $yr default
        }
    }
    dict set result bbox [list [snap $x0] [snap $y0] [snap $x1] [snap [expr {$ring(top) + 0.18}]]]
    return $result
}

# Floor plan
# From the bottom: the ports and the switches' channel, the npn array, the resistor array and
# the trim switches, the input pair, the pMOS bias rows, the nMOS rows, then the passive band
# with the divider, RZ, Rs and the Miller capacitor.
set width 250.0
set base 14.0
set band 15.0

# Links between arrays whose tracks no free channel joins
foreach {net x channel} {top 24.0 passive top 68.0 passive c 12.0 base c 66.0 base} {
    pin $net $x "" $channel
}

# npn array
# Sixty-four units of the kit's cell abut at its own pitch. The outer ring are dummies with
# every terminal on VSS, and Q1's four units are the middle two by two. A metal1 strap joins
# each unit's base to its collector. Active units rise from the collector strap to metal3
# lines that drop to the a and c bars on metal4 below the array, and each column's emitters
# share a metal2 line down to the VSS bar. The cell's own p+ ring has no contacts, so a ring
# of ours ties the substrate.
set npn(x) 2.0
foreach net {VSS a c} k {0 1 2} {
    set bar($net) [expr {$band + $k * 2.2}]
    rect metal4 $npn(x) $bar($net) [expr {$npn(x) + 55.8}] [expr {$bar($net) + 1.6}]
    fixed $net $npn(x) $bar($net) [expr {$npn(x) + 55.8}] [expr {$bar($net) + 1.6}]
}
set ring(x1) $npn(x)
set ring(y1) [expr {$band + 6.6}]
set ring(x2) [expr {$npn(x) + 55.8}]
set ring(y2) [expr {$ring(y1) + 59.08}]
set units(x) [expr {$ring(x1) + 1.1}]
set units(y) [expr {$ring(y1) + 1.1}]
for {set row 0} {$row < 8} {incr row} {
    for {set col 0} {$col < 8} {incr col} {
        set x [expr {$units(x) + ($col + 0.5) * 6.7}]
        set y [expr {$units(y) + $row * 7.11 + 3.33}]
        place "" npn13G2 $x $y
        rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.92}] [expr {$y + 1.25}]
        if {$row in {0 7} || $col in {0 7}} {
            cut via1 metal1 metal2 [expr {$x + 0.76}] $y
            continue
        }
        set xv [expr {$x + ($row in {3 4} && $col in {3 4} ? -1.8 : 1.8)}]
        rect metal1 [expr {min($xv, $x)}] [expr {$y + 1.01}] [expr {max($xv, $x)}] [expr {$y + 1.25}]
        cut via1 metal1 metal2 $xv [expr {$y + 1.13}]
        cut via2 metal2 metal3 $xv [expr {$y + 1.13}]
    }
}
for {set col 0} {$col < 8} {incr col} {
    set x [expr {$units(x) + ($col + 0.5) * 6.7}]
    if {$col in {1 2 3 4 5 6}} {
        set lines {c 1.8 6}
        if {$col in {3 4}} {lappend lines a -1.8 4}
        foreach {net side rows} $lines {
            set xt [expr {$x + $side}]
            rect metal3 [expr {$xt - 0.3}] $bar($net) [expr {$xt + 0.3}] \
                [expr {$units(y) + $rows * 7.11 + 4.66}]
            cut via3 metal3 metal4 $xt [expr {$bar($net) + 0.8}]
        }
    }
    rect metal2 [expr {$x - 0.3}] $band [expr {$x + 0.3}] $ring(y2)
    cut via2 metal2 metal3 $x [expr {$band + 0.8}]
    cut via3 metal3 metal4 $x [expr {$band + 0.8}]
    cut via1 metal1 metal2 $x [expr {$ring(y1) + 0.3}]
    cut via1 metal1 metal2 $x [expr {$ring(y2) - 0.3}]
}
set sides [list [list $ring(x1) $ring(y1) $ring(x2) [expr {$ring(y1) + 0.6}]] \
    [list $ring(x1) [expr {$ring(y2) - 0.6}] $ring(x2) $ring(y2)] \
    [list $ring(x1) $ring(y1) [expr {$ring(x1) + 0.6}] $ring(y2)] \
    [list [expr {$ring(x2) - 0.6}] $ring(y1) $ring(x2) $ring(y2)]]
foreach layer {psd metal1} {
    foreach side $sides {rect $layer {*}$side}
}
foreach side $sides {
    lassign $side x1 y1 x2 y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
set npn(top) $ring(y2)

# Core resistor array
# R1, both halves of R2 and the trim segments, each centred on the middle column. The last
# two trim segments of each half share a column. Segments 2, 1 and 0 of both halves stand
# two columns each side of the middle R1 strip, which puts both halves' centroids within
# 0.05 um of the centre (layout/strips.py).
set columns {R2B R2A B5 A5 R1 B4 A4 R2B R2A B5 A5 B3 A3 R2B R2A R1 B5 A5 R2B R2A B4 A4 R1 B5
    A5 R2B R2A A10 B2 R1 A2 B10 R2A R2B A5 B5 R1 A4 B4 R2A R2B A5 B5 R1 R2A R2B A3 B3 A5 B5 R2A
    R2B A4 B4 R1 A5 B5 R2A R2B}
foreach {group length first last prefix} {
    R1 59.45 b c r1_  R2A 59.45 top ta5 r2a_  R2B 59.45 top tb5 r2b_
    A5 59.53 ta5 ta4 ra5_  B5 59.53 tb5 tb4 rb5_  A4 59.61 ta4 ta3 ra4_  B4 59.61 tb4 tb3 rb4_
    A3 59.76 ta3 ta2 ra3_  B3 59.76 tb3 tb2 rb3_  A2 60.07 ta2 ta1 -  B2 60.07 tb2 tb1 -
} {
    set queue($group) [chain $group $length $first $last $prefix]
}
set queue(A10) [list [list stack {30.21 ta1 ta0} {15.28 ta0 a}]]
set queue(B10) [list [list stack {30.21 tb1 tb0} {15.28 tb0 b}]]
set strips [list {59.45 VSS VSS}]
foreach group $columns {
    lappend strips [lindex $queue($group) 0]
    set queue($group) [lrange $queue($group) 1 end]
}
lappend strips {59.45 VSS VSS}
set result [strips 60.0 $band 2.0 0.40 $strips]
dict for {net rects} $result {
    if {$net eq "bbox"} {set core [lindex $rects]; continue}
    foreach r $rects {fixed $net {*}$r}
}
set top_a [lindex $core 3]

# Trim switches, gates up to their own channel
set devices {}
foreach side {a b} {
    foreach k {5 4 3 2 1 0} {
        set low [expr {$k ? "t$side[expr {$k - 1}]" : $side}]
        lappend devices [list xs$side$k sg13_hv_nmos 12 0.45 2 t$side$k TRIMB$k $low VSS]
    }
}
set y [expr {$band + 7.5}]
set right [row [expr {[lindex $core 2] + 2.0}] $y base $devices switchgate]
channel switchgate [expr {$y + 7.5}] 1
channel base $base -1
set bandtop [expr {max($top_a, $npn(top))}]

# Input pair
# XM1 (A, gate b) and XM2 (B, gate a) are six units each, common-centroid over four rows.
set y [expr {$bandtop + 1.0}]
foreach k {0 1 2 3} pattern {ABA BAB BAB ABA} {
    set devices {}
    foreach unit [split $pattern ""] index {0 1 2} {
        if {$unit eq "A"} {
            lappend devices [list xm1_$k$index sg13_hv_pmos 10 15 5 d1 b tail VDD]
        } else {
            lappend devices [list xm2_$k$index sg13_hv_pmos 10 15 5 x a tail VDD]
        }
    }
    set edge [expr {$y + 5.3}]
    set y [expr {$edge + 6.86}]
    row 2.0 $y pair$k $devices
    channel pair$k [expr {$edge}] -1
    set y [expr {$y + 6.36}]
}

# pMOS bias rows
foreach k {0 1} devices {
    {{xmt sg13_hv_pmos 2 8 15 tail pb VDD VDD} {xm7a sg13_hv_pmos 2 8 15 VBG pb VDD VDD}}
    {{xm7b sg13_hv_pmos 2 8 15 VBG pb VDD VDD} {xm7c sg13_hv_pmos 2 8 15 VBG pb VDD VDD}}
} {
    set edge [expr {$y + 3.7}]
    set y [expr {$edge + 2.86}]
    row 2.0 $y bias$k $devices
    channel bias$k $edge -1
    set y [expr {$y + 2.36}]
}
set edge [expr {$y + 6.1}]
set y [expr {$edge + 2.86}]
row 2.0 $y small {
    {xmpb sg13_hv_pmos 2 8 1 pb pb VDD VDD}
    {xmpbd sg13_hv_pmos 2 8 1 pbd pbd VDD VDD}
    {xmpbs sg13_hv_pmos 1 1 1 IB ENB pb VDD}
    {xmpbsd sg13_hv_pmos 1 1 1 IB EN pbd VDD}
    {xmpboff sg13_hv_pmos 1 1 1 pb EN VDD VDD}
    {xmsup sg13_hv_pmos 1 16 1 su pb VDD VDD}
}
channel small $edge -1
set y [expr {$y + 2.36}]

# nMOS rows
# The mirror halves are ABBA over two rows.
foreach k {0 1} devices {
    {{xm3a sg13_hv_nmos 5.3 96 1 d1 d1 VSS VSS} {xm4a sg13_hv_nmos 5.3 96 1 x d1 VSS VSS}}
    {{xm4b sg13_hv_nmos 5.3 96 1 x d1 VSS VSS} {xm3b sg13_hv_nmos 5.3 96 1 d1 d1 VSS VSS}}
} {
    set edge [expr {$y + 3.4}]
    set y [expr {$edge + 4.0}]
    row 2.0 $y mirror$k $devices
    channel mirror$k $edge -1
    set y [expr {$y + 3.7}]
}
set edge [expr {$y + 4.6}]
set y [expr {$edge + 4.5}]
row 2.0 $y misc {
    {xm6 sg13_hv_nmos 6.1 24 1 VBG x VSS VSS}
    {xmsd sg13_hv_nmos 1 40 1 su VBG VSS VSS}
    {xmsu sg13_hv_nmos 1 1 1 x su VSS VSS}
    {xmsuoff sg13_hv_nmos 1 1 1 su ENB VSS VSS}
    {xmoffx sg13_hv_nmos 1 1 1 x ENB VSS VSS}
    {xmoff sg13_hv_nmos 2 1 1 VBG ENB VSS VSS}
}
channel misc $edge -1
set y [expr {$y + 4.1}]

# Passive band
# The divider's Ra strips are spread through Rb's so that the ratio holds.
set band [expr {$y + 3.4}]
set columns {}
for {set k 0} {$k < 38} {incr k} {
    lappend columns [expr {$k in {3 11 18 26 34} ? "RA" : "RB"}]
}
set queue(RA) [chain RA 59.85 VBG top da_]
set queue(RB) [chain RB 59.85 top VSS db_]
set strips [list {59.85 VSS VSS}]
foreach group $columns {
    lappend strips [lindex $queue($group) 0]
    set queue($group) [lrange $queue($group) 1 end]
}
lappend strips {59.85 VSS VSS}
set result [strips 2.0 $band 0.5 0.18 $strips]
dict for {net rects} $result {
    if {$net eq "bbox"} {set divider $rects; continue}
    foreach r $rects {fixed $net {*}$r}
}
set x [serpentine [expr {[lindex $divider 2] + 3.0}] $band 0.5 65.3 12 VBG ccz passive]
set x [serpentine [expr {$x + 3.0}] $band 0.5 97.5 120 VBG VBGF passive]

# Miller capacitor
# Its bottom plate (x) meets a metal5 riser, and a TopMetal1 strap takes the top plate (ccz)
# out to a TopVia1 beside it.
set cap [magic::gencell_makecell sg13g2::cap_cmim w 45 l 45 doports 0]
set cc(x) [expr {$x + 8.0 + 23.1}]
set cc(y) [expr {$band + 23.1}]
place xcc $cap $cc(x) $cc(y)
set ccz(x) [expr {$cc(x) - 23.1 - 2.5}]
rect metal6 [expr {$ccz(x) - 0.9}] [expr {$cc(y) - 0.9}] [expr {$cc(x)}] [expr {$cc(y) + 0.9}]
stack metal5 metal6 $ccz(x) $cc(y)
channel passive [expr {$band - 0.4}] -1

# Risers
# Over the npn array, over the core resistor array, then the nets of the free channels, the
# trim lines over their switches, and over the divider.
foreach {net x} {
    a 10.0 c 12.0 VSS 14.0
    a 64.0 c 66.0 top 68.0 b 70.0 ta0 72.0 ta1 73.0 ta2 74.0 ta3 75.0 ta4 76.0 ta5 77.0
    tb0 78.0 tb1 79.0 tb2 80.0 tb3 81.0 tb4 82.0 tb5 83.0 VSS 85.0
    tail 88.0 d1 89.0 pb 90.0 su 92.0 x 93.0
    VBG 20.0 top 24.0 VSS 26.0
} {
    riser $net $x
}
riser x [expr {$cc(x) - 10.0}] $cc(y)
riser ccz $ccz(x) $cc(y)

# Outline
# Every layer keeps 2 um inside the outline, more than its largest spacing to a neighbour
# (NW.b1's 1.8 um between wells of different nets, TM1.b's 1.64 um), and TopMetal2 keeps
# 5 um (TM2.bR). Only the ports reach the edge.
units microns
select top cell
lassign [box values] west south east north
units internal
set margin 2.0
set outline(west) [expr {floor($west) - $margin}]
set outline(south) [expr {floor(min($south, 0.0)) - $margin}]
set outline(east) [expr {ceil($east) + $margin}]
set outline(north) [expr {ceil($north) + $margin}]

# Supply straps
# VSS and VDD come in on TopMetal2 straps across the whole width, at the bottom, so that the
# chip can feed them from either side.
set strap(VSS) [expr {$outline(south) + 5.0}]
set strap(VDD) [expr {$outline(south) + 12.0}]
foreach net {VSS VDD} use {ground power} {
    set straps($net) [list $outline(west) $strap($net) $outline(east) [expr {$strap($net) + 4.6}]]
    terminal $net metal7 {*}$straps($net) $use
}

# Signal ports
# Each riser runs down to the bottom edge, the ports 2 um or more apart.
set ports {EN 99.0 ENB 101.0 IB 103.0 VBGF 105.0 VBG 22.0}
for {set k 0} {$k < 6} {incr k} {
    lappend ports TRIMB$k [expr {$right - 12.0 - 2.0 * $k}]
}
foreach {net x} $ports {
    riser $net $x [expr {$outline(south) + 0.145}]
    terminal $net metal5 [expr {$x - 0.1}] $outline(south) [expr {$x + 0.1}] [expr {$outline(south) + 0.3}]
}

# Shield
# A VSS lid of TopMetal1 strips, 3.8 um at a 5.44 um pitch (under TM1.d's 70 %), covers the
# cell but for the Miller capacitor, whose top plate is on TopMetal1: no TopMetal1 wire fits
# between the strips, and every metal5 riser of VBG, VBGF, x, a and b lies under them.
# TopMetal2 strips of 4.6 um at a 7 um pitch cover everything above it, as over the hold
# core. One strip sits on the VDD riser and gives the VDD strap its own piece. Metal5 VSS
# risers and the straps ground the lid.
set lid(pitch) 5.44
set lid(half) 1.9
set keep [list [expr {$ccz(x) - 0.9 - 1.64}] [expr {$cc(y) - 23.1 - 1.64}] \
    [expr {$cc(x) + 23.1 + 1.64}] [expr {$cc(y) + 23.1 + 1.64}]]
set cuts [list $keep [list 95.0 [expr {$strap(VDD) - 1.64}] 95.0 [expr {$strap(VDD) + 6.24}]]]
set bands {}
for {set y [expr {$strap(VSS) + 14.0}]} {$y + 4.6 <= $outline(north) - 5.0} {set y [expr {$y + 7.0}]} {
    rect metal7 [expr {$outline(west) + 5.0}] $y [expr {$outline(east) - 5.0}] [expr {$y + 4.6}]
    lappend bands $y
}
set bands [linsert $bands 0 $strap(VSS)]
set first [expr {int(ceil(($outline(west) + $margin + $lid(half) - 95.0) / $lid(pitch)))}]
for {set k $first} {95.0 + $k * $lid(pitch) + $lid(half) <= $outline(east) - $margin} {incr k} {
    set x [expr {95.0 + $k * $lid(pitch)}]
    set pieces [list [list [expr {$outline(south) + $margin}] [expr {$outline(north) - $margin}]]]
    foreach cut $cuts {
        lassign $cut x1 y1 x2 y2
        if {$x + $lid(half) <= $x1 || $x - $lid(half) >= $x2} continue
        set kept {}
        foreach piece $pieces {
            lassign $piece low high
            if {$y1 - $low >= 1.64} {lappend kept [list $low [expr {min($high, $y1)}]]}
            if {$high - $y2 >= 1.64} {lappend kept [list [expr {max($low, $y2)}] $high]}
        }
        set pieces $kept
    }
    foreach piece $pieces {
        lassign $piece low high
        rect metal6 [expr {$x - $lid(half)}] $low [expr {$x + $lid(half)}] $high
        set over {}
        foreach y $bands {
            if {$y >= $low + 0.5 && $y + 4.6 <= $high - 0.5} {lappend over $y}
        }
        if {$over eq ""} {error "a lid piece at $x meets no TopMetal2 strip"}
        foreach y [lmap {y next third} $over {set y}] {
            stack metal6 metal7 $x [expr {$y + 2.3}]
        }
    }
}
rect metal6 [expr {95.0 - $lid(half)}] $strap(VDD) [expr {95.0 + $lid(half)}] [expr {$strap(VDD) + 4.6}]
riser VDD 95.0 [expr {$strap(VDD) + 2.3}]
stack metal5 metal7 95.0 [expr {$strap(VDD) + 2.3}]
foreach x {14.0 85.0} {
    set off [expr {$x - 95.0 - round(($x - 95.0) / $lid(pitch)) * $lid(pitch)}]
    if {abs($off) > $lid(half) - 0.63} {error "VSS riser at $x is not under the lid"}
    lassign $spans(VSS,$x) low next
    stack metal5 metal6 $x [expr {($low + $next) / 2.0}]
}

# NoMetFiller keeps the chip's metal fill off the matched arrays.
rect fillblock $outline(west) $outline(south) $outline(east) $outline(north)

select top cell
gds write lithe_bandgap.gds

# Abstract
# lef write -hide obstructs each layer over the extent of what is drawn on it, so every
# metal is drawn across the whole cell as an obstruction, once the GDS is written.
foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {
    set holes [expr {$layer eq "obsm7" ? [list $straps(VSS) $straps(VDD)] : {}}]
    cover $layer $outline(west) $outline(south) $outline(east) $outline(north) $holes
}
lef write lithe_bandgap -hide
quit -noprompt

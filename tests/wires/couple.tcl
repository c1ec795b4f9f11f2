# Extracts a copy of lithe_hold with one test wire, AGGR, and its coupling into HOLD

crashbackups stop
drc off
gds read $env(WIRE_GDS)
load lithe_hold
flatten lithe_hold_wire
load lithe_hold_wire
select top cell
lassign [box values] west south east north

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Cases
# tm2_across runs over the upper middle row of units, and on the shielded core it lands
# on the shield. tm2_channel clears the shield within 2 um of that wire, as a router that
# ignored the obstruction would have to. The beside cases run along the west edge, 1.7 um
# out on TopMetal1 and 2 um out on TopMetal2. Every wire is 2 um wide and reaches 10 um
# past the cell.
set row 111.5
switch $env(WIRE_CASE) {
    tm2_across {
        set wire [list metal7 [expr {$west - 10}] [expr {$row - 1}] [expr {$east + 10}] [expr {$row + 1}]]
    }
    tm2_channel {
        box values ${west}um [expr {$row - 3}]um ${east}um [expr {$row + 3}]um
        erase metal7
        erase via6
        set wire [list metal7 [expr {$west - 10}] [expr {$row - 1}] [expr {$east + 10}] [expr {$row + 1}]]
    }
    tm2_beside {
        set wire [list metal7 [expr {$west - 4}] [expr {$south - 10}] [expr {$west - 2}] [expr {$north + 10}]]
    }
    tm1_beside {
        set wire [list metal6 [expr {$west - 3.7}] [expr {$south - 10}] [expr {$west - 1.7}] [expr {$north + 10}]]
    }
    none {
        set wire {}
    }
}
if {$wire ne ""} {
    rect {*}$wire
    label AGGR c [lindex $wire 0]
}

extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $env(WIRE_CASE).spice
quit -noprompt

# Extracts a flat copy of a drawn core with one test wire, AGGR, for its couplings

crashbackups stop
drc off
gds read $env(WIRE_GDS)
set cell $env(WIRE_CELL)
load $cell
flatten ${cell}_wire
load ${cell}_wire
select top cell
lassign [box values] west south east north

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Clears the shield within its spacing of a wire, as a router that ignored the obstruction
# would have to, with the vias that hang from it
proc clear {layer x1 y1 x2 y2 space} {
    box values [expr {$x1 - $space}]um [expr {$y1 - $space}]um [expr {$x2 + $space}]um [expr {$y2 + $space}]um
    erase $layer
    erase via6
    if {$layer eq "metal6"} {erase via5}
}

# Inner nets named where their metal5 risers stand, as WIRE_LABELS lists them (NET X Y)
foreach {net x y} $env(WIRE_LABELS) {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c metal5
}

# Cases
# Every wire is 2 um wide and reaches 10 um past the cell.
# lithe_hold: tm2_across runs over the upper middle row of units, and on the shielded core it
# lands on the shield. tm2_channel clears the shield within 2 um of that wire. The beside
# cases run along the west edge, 1.7 um out on TopMetal1 and 2 um out on TopMetal2.
# lithe_bandgap: tm1_vbgf, tm1_vbg and tm1_x run down the risers of VBGF, VBG and x (x = 105,
# 22 and 93 um) and tm1_pair down the middle of the input pair (x = 121.2 um), each the cell's
# full height; their channel cases clear the TopMetal1 lid within 1.64 um. tm1_west runs
# 1.64 um out from the west edge.
set row 111.5
set full [list [expr {$south - 10}] [expr {$north + 10}]]
switch $env(WIRE_CASE) {
    tm2_across {
        set wire [list metal7 [expr {$west - 10}] [expr {$row - 1}] [expr {$east + 10}] [expr {$row + 1}]]
    }
    tm2_channel {
        clear metal7 $west [expr {$row - 1}] $east [expr {$row + 1}] 2.0
        set wire [list metal7 [expr {$west - 10}] [expr {$row - 1}] [expr {$east + 10}] [expr {$row + 1}]]
    }
    tm2_beside {
        set wire [list metal7 [expr {$west - 4}] [lindex $full 0] [expr {$west - 2}] [lindex $full 1]]
    }
    tm1_beside {
        set wire [list metal6 [expr {$west - 3.7}] [lindex $full 0] [expr {$west - 1.7}] [lindex $full 1]]
    }
    tm1_vbgf - tm1_vbg - tm1_x - tm1_pair - tm1_vbgf_channel - tm1_vbg_channel - tm1_x_channel -
    tm1_pair_channel {
        set along {tm1_vbgf 105.0 tm1_vbg 22.0 tm1_x 93.0 tm1_pair 121.2}
        set x [dict get $along [regsub {_channel$} $env(WIRE_CASE) ""]]
        set wire [list metal6 [expr {$x - 1}] [lindex $full 0] [expr {$x + 1}] [lindex $full 1]]
        if {[string match *_channel $env(WIRE_CASE)]} {
            clear metal6 [expr {$x - 1}] $south [expr {$x + 1}] $north 1.64
        }
    }
    tm1_west {
        set wire [list metal6 [expr {$west - 3.64}] [lindex $full 0] [expr {$west - 1.64}] [lindex $full 1]]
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

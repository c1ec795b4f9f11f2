# Paints an obstruction layer over the outline but for the given pins: the kit's paint table
# turns TopMetal1 and TopMetal2 under obsm6 and obsm7 into obstruction, which would take
# their pins with it.
proc cover {layer west south east north {pins {}}} {
    tech unlock $layer
    set ys [list $south $north]
    foreach pin $pins {lappend ys [lindex $pin 1] [lindex $pin 3]}
    set ys [lsort -real -unique $ys]
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        set x $west
        foreach pin [lsort -real -index 0 $pins] {
            lassign $pin px1 py1 px2 py2
            if {$py1 >= $y2 || $py2 <= $y1} continue
            if {$px1 > $x} {rect $layer $x $y1 $px1 $y2}
            set x $px2
        }
        if {$x < $east} {rect $layer $x $y1 $east $y2}
    }
}

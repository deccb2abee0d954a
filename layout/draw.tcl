# Wire and via procs shared by the layout scripts; coordinates in um.

proc um {value} { return "${value}um" }

# PAINT A RECTANGLE
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# STRAIGHT WIRE OF GIVEN WIDTH, horizontal or vertical, centred on the line
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire from ($x1 $y1) to ($x2 $y2) is not straight"
    }
}

# VIA STACK centred on (x, y), from one routing layer up to another
# Each cut is drawn as a square contact of its layer's least size with both metals around it.
proc vias {from to x y} {
    set order {locali metal1 metal2 metal3 metal4 metal5}
    set cuts  {mcon via1 via2 via3 via4}
    set sizes {0.34 0.32 0.38 0.38 1.26}
    set pads  {0.46 0.44 0.50 0.70 1.70}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    if {$first < 0 || $last < 0 || $first >= $last} {
        error "no via stack from $from to $to"
    }
    for {set index $first} {$index < $last} {incr index} {
        set pad [expr {[lindex $pads $index] / 2.0}]
        rect [lindex $order $index] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect [lindex $order [expr {$index + 1}]] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        set half [expr {[lindex $sizes $index] / 2.0}]
        rect [lindex $cuts $index] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# PORT LABEL on a drawn shape of the top cell
proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

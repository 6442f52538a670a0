# SIZES
# Every drawn size comes from this table. Values are total width, length and finger count of
# the schematic device (cells/ota.sch, cells/cmfb.sch, cells/quad_in.sch, cells/quad_out.sch).
array set size {
    quad_in   {10.2 10 1}
    quad_out  {4 10 1}
}

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
set grid 0.005

# GEOMETRY HELPERS
proc ongrid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [ongrid [expr {min($x1, $x2)}]]
    set xb [ongrid [expr {max($x1, $x2)}]]
    set ya [ongrid [expr {min($y1, $y2)}]]
    set yb [ongrid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# horizontal and vertical wires, given by their centre line
proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack from metal lower to metal upper at one point, with 0.4 um pads on every layer
proc stack {x y lower upper} {
    for {set level $lower} {$level <= $upper} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# DEVICES
# A device is a cell drawn by the kit's generator, centred on its own origin.
proc device {type args} {
    set parameters [dict merge [sg13g2::${type}_defaults] $args]
    set name ${type}_[magic::get_gencell_hash $parameters]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
        load $name
        sg13g2::${type}_draw $parameters
        property library sg13g2
        property gencell $type
        property parameters $parameters
        load core
    }
    return $name
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# strip k of a finger array at x0 with pitch p and n fingers
proc strip {x0 pitch fingers k} {
    return [expr {$x0 + ($k - $fingers / 2.0) * $pitch}]
}

proc gate {x0 pitch fingers k} {
    return [expr {$x0 + ($k + 0.5 - $fingers / 2.0) * $pitch}]
}

# substrate or well tap ring with a 0.4 um Metal1 overlay, centre line given
proc ring {kind x1 y1 x2 y2} {
    global sg13g2::ruleset
    if {$kind eq "p"} {
        set types {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    } else {
        set types {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.62}
    }
    set parameters [dict merge $sg13g2::ruleset $types {diff_width 0.4}]
    set width [ongrid [expr {$x2 - $x1}]]
    set height [ongrid [expr {$y2 - $y1}]]
    set name ring_${kind}_[string map {. p} ${width}x${height}]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
        load $name
        box values 0 0 0 0
        units internal
        sg13g2::guard_ring $width $height $parameters
        units microns
        load core
    }
    place $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    hwire m1 $y1 $x1 $x2
    hwire m1 $y2 $x1 $x2
    vwire m1 $x1 $y1 $y2
    vwire m1 $x2 $y1 $y2
}

# QUAD
# Two rows of two devices sharing the y strip, with the a devices on one diagonal and the b
# devices on the other, so a linear gradient in x or y cancels in a - b. A dummy of the same
# size closes each row end. Returns the ends of its M3 lines at the left and right edges.
proc quad {name x0 y0 width length} {
    set pitch [expr {$length + 0.38}]
    set row [expr {$width / 2.0 + 0.22 + 1.5}]
    set pad [expr {$width / 2.0 + 0.22}]
    set dummy_x [expr {1.5 * $pitch + 1.3}]
    set ring_x [expr {$dummy_x + $pitch / 2.0 + 1.4}]
    set ring_y [expr {$row + $pad + 1.6}]
    set edge [expr {$ring_x + 1.0}]

    set pair [device sg13_hv_nmos w $width l $length nf 2 guard 0 doports 0]
    set single [device sg13_hv_nmos w $width l $length nf 1 guard 0 doports 0]
    place $pair $x0 [expr {$y0 + $row}]
    place $pair $x0 [expr {$y0 - $row}]
    foreach side {-1 1} {
        foreach level {-1 1} {
            place $single [expr {$x0 + $side * $dummy_x}] [expr {$y0 + $level * $row}]
        }
    }
    ring p [expr {$x0 - $ring_x}] [expr {$y0 - $ring_y}] [expr {$x0 + $ring_x}] [expr {$y0 + $ring_y}]

    # strips and gates
    set left [strip $x0 $pitch 2 0]
    set middle [strip $x0 $pitch 2 1]
    set right [strip $x0 $pitch 2 2]
    set gate_p [gate $x0 $pitch 2 0]
    set gate_m [gate $x0 $pitch 2 1]
    set top [expr {$y0 + $row}]
    set bottom [expr {$y0 - $row}]

    # a and b: top row a left and b right, bottom row the other way round
    hwire m3 [expr {$top + 2}] $left [expr {$x0 - $edge}]
    stack $left [expr {$top + 2}] 2 3
    hwire m3 [expr {$top - 2}] $right [expr {$x0 + $edge}]
    stack $right [expr {$top - 2}] 2 3
    hwire m3 [expr {$bottom + 2}] $right [expr {$x0 - $edge}]
    stack $right [expr {$bottom + 2}] 2 3
    hwire m3 [expr {$bottom - 2}] $left [expr {$x0 + $edge}]
    stack $left [expr {$bottom - 2}] 2 3

    # y strips
    hwire m3 $top $middle [expr {$x0 - $edge}]
    stack $middle $top 2 3
    hwire m3 $bottom $middle [expr {$x0 + $edge}]
    stack $middle $bottom 2 3

    # gates, joined between the rows
    foreach x [list $gate_p $gate_m] {
        vwire m2 $x [expr {$top - $pad}] [expr {$bottom + $pad}]
    }
    hwire m3 [expr {$y0 + 0.5}] $gate_p [expr {$x0 - $edge}]
    stack $gate_p [expr {$y0 + 0.5}] 2 3
    hwire m3 [expr {$y0 - 0.5}] $gate_m [expr {$x0 + $edge}]
    stack $gate_m [expr {$y0 - 0.5}] 2 3

    # dummies to the ring
    foreach side {-1 1} {
        set x [expr {$x0 + $side * $dummy_x}]
        set outer [expr {$x0 + $side * $ring_x}]
        foreach level {-1 1} {
            set y [expr {$y0 + $level * ($row + 4)}]
            hwire m3 $y [expr {$x - $side * $pitch / 2.0}] $outer
            stack [expr {$x - $pitch / 2.0}] $y 2 3
            stack [expr {$x + $pitch / 2.0}] $y 2 3
            stack $outer $y 1 3
            set gate_y [expr {$y0 + $level * ($row + $pad)}]
            vwire m3 $x $y $gate_y
            stack $x $gate_y 2 3
        }
    }

    set west [expr {$x0 - $edge}]
    set east [expr {$x0 + $edge}]
    return [dict create \
        a [list [list $west [expr {$top + 2}]] [list $west [expr {$bottom + 2}]]] \
        b [list [list $east [expr {$top - 2}]] [list $east [expr {$bottom - 2}]]] \
        yp [list [list $west $top]] ym [list [list $east $bottom]] \
        gp [list [list $west [expr {$y0 + 0.5}]]] gm [list [list $east [expr {$y0 - 0.5}]]] \
        vss [list [list [expr {$x0 - $ring_x}] [expr {$y0 + $ring_y}]]] \
        width [expr {2 * $edge}] height [expr {2 * ($ring_y + 0.5)}]]
}

# LABELS
proc pin {net layer x y} {
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net c $layer
    port make
}

# CORE
cellname create core
load core
units microns

lassign $size(quad_in) width length fingers
set qi [quad quad_in 0 0 $width $length]
dict for {net points} $qi {
    if {$net in {width height}} continue
    lassign [lindex $points 0] x y
    pin $net [expr {$net eq "vss" ? "m1" : "m3"}] $x $y
}

# every A line of a quad to its trunk
foreach net {a b} {
    set points [dict get $qi $net]
    set x [lindex $points 0 0]
    set trunk [expr {$x + ($net eq "a" ? -1.0 : 1.0)}]
    foreach point $points {
        hwire m3 [lindex $point 1] $x $trunk
        stack $trunk [lindex $point 1] 3 4
    }
    vwire m4 $trunk [lindex $points 0 1] [lindex $points 1 1]
}

gds write $out/core.gds
quit -noprompt

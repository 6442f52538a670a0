# SIZES
# Total width, length and drawn finger count of every device, from the schematics of ota,
# cmfb, quad_in and quad_out. A device that shares an array takes its finger width from here
# too, and the array stops the script when its fingers disagree.
array set size {
    qi          {10.2 10 1}
    qo          {4 10 1}
    ota.MI1     {800 0.5 40}
    ota.MI2     {800 0.5 40}
    ota.MP1     {272 4 16}
    ota.MP2     {56 4 14}
    ota.MP3     {56 4 14}
    ota.MP0     {8 4 2}
    ota.MP4     {8 4 2}
    ota.MP5     {4 1 1}
    ota.MP6     {28 1 4}
    ota.MP7     {28 1 4}
    ota.MN1     {60 2 12}
    ota.MN2     {60 2 12}
    ota.MN3     {40 1 4}
    ota.MN4     {40 1 4}
    ota.MB1     {4 2 4}
    ota.MB3     {10 1 1}
    ota.MB4     {2 2 2}
    ota.MB5     {4 1 1}
    ota.MB6     {1.6 5 1}
    ota.MD2     {1 1 1}
    ota.MD3     {1 1 1}
    ota.MD4     {1 2 1}
    ota.MD5     {1 2 1}
    ota.C1      {32 32}
    ota.C2      {32 32}
    cmfb.MB1    {4 4 4}
    cmfb.MB2    {4 4 4}
    cmfb.MB3    {10 1 1}
    cmfb.MP0    {8 4 2}
    cmfb.MP1    {16 4 4}
    cmfb.MP2    {16 4 4}
    cmfb.MA     {2 4 2}
    cmfb.MB     {2 4 2}
    cmfb.MC     {2 4 2}
    cmfb.MD     {2 4 2}
    cmfb.MN1    {4 4 4}
    cmfb.MN2    {4 4 4}
    cmfb.MD1    {1 1 1}
}

# PORTS AND TRUNKS
# Every net runs on its own vertical Metal4 trunk east of the device column, and every
# connection reaches its trunk on a horizontal Metal3 line. A and B, outp and outm, fbp and
# fbm sit on neighbouring trunks so that each pair is wired alike.
set ports {vdda vss vcm xgp xgm yp ym zgp zgm outp outm fbp fbm ib_ota ib_cmfb en trimp trimm vmid}
set nets {vdda vss a b outp outm fbp fbm trimp trimm cmc tail pp pm vbp vbn nbs nc1 nc2
    xgp xgm yp ym zgp zgm vcm vmid en ib_ota ib_cmfb cnbs cvbp nf t1 t2}
set column 82.0
set trunk_pitch 1.4
set index 0
foreach net $nets {
    set trunk($net) [expr {$column + 3.0 + $index * $trunk_pitch}]
    set taps($net) {}
    incr index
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

# wires given by their centre line
proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack between two of Metal1 to Metal5, 0.4 um pads
proc stack {x y lower upper} {
    for {set level $lower} {$level <= $upper} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# a Metal3 line from x to the net's trunk
proc tap {net x y} {
    global trunk taps
    hwire m3 $y $x $trunk($net)
    stack $trunk($net) $y 3 4
    lappend taps($net) $y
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

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

proc strip {x0 pitch fingers k} {
    return [expr {$x0 + ($k - $fingers / 2.0) * $pitch}]
}

proc gate {x0 pitch fingers k} {
    return [expr {$x0 + ($k + 0.5 - $fingers / 2.0) * $pitch}]
}

# tap ring with a 0.4 um Metal1 overlay on its centre line; an n ring also gets its well
proc ring {kind x1 y1 x2 y2} {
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
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.85}] [expr {$y1 - 0.85}] [expr {$x2 + 0.85}] [expr {$y2 + 0.85}]
    }
}

# COLUMN
# Blocks are stacked from the bottom of the column, 3 um apart ring to ring.
set cursor 0.0

proc finger_width {names} {
    global size
    set widths {}
    foreach name $names {
        lassign $size($name) width length fingers
        lappend widths [expr {double($width) / $fingers}] $length
    }
    set first [lrange $widths 0 1]
    foreach {width length} $widths {
        if {abs($width - [lindex $first 0]) > 1e-6 || $length != [lindex $first 1]} {
            error "devices $names do not share one finger size"
        }
    }
    return $first
}

# One row of finger arrays from the kit's generator, each array in its own tap ring and with
# every finger wired on its own. A segment is {fingers body}, where fingers is a list of
# {gate left right} nets; a strip between two fingers must carry the same net on both. Gates
# reach Metal3 lines above the arrays on Metal2, strips reach lines below them, and each line
# runs east to its trunk. Each ring is tied to its segment's body, and a finger with every
# terminal on the body (a dummy) has its gate tied to the top of the ring on Metal2.
# In a row of several segments every line starts at the west end of the row, so that the two
# nets of a pair get lines of the same length. order, if given, sets the strip lines from the
# array down. Where the segments have bodies of their own, each body must be a strip net, and
# each ring is tied to the line of its body. With shared set, the arrays stand 0.6 um apart in
# one ring.
proc row {kind names segments {order {}} {shared 0}} {
    global cursor column
    lassign [finger_width $names] width length
    set pitch [expr {$length + 0.38}]
    set type [expr {$kind eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set gap [expr {$kind eq "n" ? 2.0 : 3.0}]
    set split [expr {[llength $segments] > 1}]

    # nets of the row
    set gate_nets {}
    set strip_nets {}
    set bodies {}
    set all_strips {}
    foreach segment $segments {
        lassign $segment fingers body
        set strips [list [lindex $fingers 0 1]]
        for {set k 0} {$k < [llength $fingers]} {incr k} {
            lassign [lindex $fingers $k] gate_net left right
            if {[lindex $strips end] ne $left} {
                error "array $names: finger $k starts on $left after [lindex $strips end]"
            }
            lappend strips $right
            if {$gate_net eq $body && $left eq $body && $right eq $body} continue
            if {$gate_net ni $gate_nets} {lappend gate_nets $gate_net}
        }
        foreach net $strips {
            if {$net ni $strip_nets} {lappend strip_nets $net}
        }
        if {$body ni $bodies} {lappend bodies $body}
        lappend all_strips $strips
    }
    if {[llength $order] > 0} {
        if {[lsort $order] ne [lsort $strip_nets]} {error "array $names: strip order $order for $strip_nets"}
        set strip_nets $order
    }
    set own_bodies [expr {$split && [llength $bodies] > 1}]
    foreach body $bodies {
        if {$own_bodies && $body ni $strip_nets} {error "array $names: body $body is on no strip"}
    }

    # vertical budget
    set below [expr {0.8 * ([llength $strip_nets] + 1)}]
    set above [expr {0.22 + 0.8 * ([llength $gate_nets] + 1)}]
    set ring_bottom [expr {$cursor + 2.0}]
    set y0 [expr {$ring_bottom + $below + $width / 2.0}]
    set ring_top [expr {$y0 + $width / 2.0 + $above}]
    set pad [expr {$y0 + $width / 2.0 + 0.22}]
    set edge [expr {$y0 - $width / 2.0 + 0.1}]

    # arrays and rings, west to east
    set ring_kind [expr {$kind eq "n" ? "p" : "n"}]
    set ring_left 0.5
    set left [expr {$ring_left + 1.0}]
    set centres {}
    set rights {}
    foreach segment $segments {
        lassign $segment fingers body
        set count [llength $fingers]
        set span [expr {$count * $pitch + 0.3}]
        set cell [device $type w $width l $length nf $count guard 0 doports 0 conn_gates 0 topc 1 botc 0]
        place $cell [expr {$left + $span / 2.0}] $y0
        lappend centres [expr {$left + $span / 2.0}]
        set ring_right [expr {$left + $span + 1.0}]
        if {$shared} {
            set left [expr {$left + $span + 0.6}]
        } else {
            ring $ring_kind $ring_left $ring_bottom $ring_right $ring_top
            lappend rights $ring_right
            set ring_left [expr {$ring_right + $gap}]
            set left [expr {$ring_left + 1.0}]
        }
    }
    if {$shared} {
        ring $ring_kind $ring_left $ring_bottom $ring_right $ring_top
        lappend rights $ring_right
    }
    if {$ring_right > $column} {error "array $names is [format %.1f $ring_right] um wide"}
    set west [strip [lindex $centres 0] $pitch [llength [lindex $segments 0 0]] 0]

    # bodies and dummy gates
    for {set index 0} {$index < [llength $rights]} {incr index} {
        set ring_right [lindex $rights $index]
        set body [lindex $segments $index 1]
        if {$own_bodies} {
            stack $ring_right [expr {$y0 - $width / 2.0 - 0.8 * ([lsearch $strip_nets $body] + 1)}] 1 3
        } else {
            stack $ring_right $ring_top 1 3
            tap $body $ring_right $ring_top
        }
    }
    foreach segment $segments x0 $centres {
        lassign $segment fingers body
        set count [llength $fingers]
        for {set k 0} {$k < $count} {incr k} {
            if {[lindex $fingers $k] ne [list $body $body $body]} continue
            set x [gate $x0 $pitch $count $k]
            vwire m2 $x $pad $ring_top 0.26
            stack $x $ring_top 1 2
        }
    }

    # gates
    foreach net $gate_nets {
        set line [expr {$pad + 0.8 * ([lsearch $gate_nets $net] + 1)}]
        set first ""
        foreach segment $segments x0 $centres {
            set fingers [lindex $segment 0]
            set count [llength $fingers]
            for {set k 0} {$k < $count} {incr k} {
                if {[lindex $fingers $k 0] ne $net} continue
                set x [gate $x0 $pitch $count $k]
                if {$first eq ""} {set first $x}
                vwire m2 $x $pad $line 0.26
                stack $x $line 2 3
            }
        }
        tap $net [expr {$split ? $west : $first}] $line
    }

    # strips
    foreach net $strip_nets {
        set line [expr {$y0 - $width / 2.0 - 0.8 * ([lsearch $strip_nets $net] + 1)}]
        set first ""
        foreach segment $segments x0 $centres strips $all_strips {
            set count [llength [lindex $segment 0]]
            for {set k 0} {$k <= $count} {incr k} {
                if {[lindex $strips $k] ne $net} continue
                set x [strip $x0 $pitch $count $k]
                if {$first eq ""} {set first $x}
                vwire m2 $x $edge $line 0.26
                stack $x $line 2 3
            }
        }
        tap $net [expr {$split ? $west : $first}] $line
    }

    set cursor [expr {$ring_top + 2.5}]
}

# one array in one ring
proc bank {kind names fingers body} {
    row $kind $names [list [list $fingers $body]]
}

# a dummy finger at each end, every terminal on the rail that the ends of the bank sit on
proc dummies {rail fingers} {
    set dummy [list $rail $rail $rail]
    return [list $dummy {*}$fingers $dummy]
}

# two fingers sharing their drain
proc pair {gate source drain} {
    return [list [list $gate $source $drain] [list $gate $drain $source]]
}

# fingers of a pattern of units, each unit {gate drain}, all on one source
proc unit_fingers {source pattern} {
    set fingers {}
    foreach unit $pattern {
        lappend fingers {*}[pair [lindex $unit 0] $source [lindex $unit 1]]
    }
    return $fingers
}

# one device in one array, nf fingers
proc single {kind name gate_net drain source body} {
    global size
    set fingers {}
    set count [lindex $size($name) 2]
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2 == 0} {
            lappend fingers [list $gate_net $drain $source]
        } else {
            lappend fingers [list $gate_net $source $drain]
        }
    }
    bank $kind [list $name] $fingers $body
}

# QUAD
# Two rows of two devices sharing the y strip, with the a devices on one diagonal and the b
# devices on the other, so a linear gradient in x or y cancels in a - b. A dummy of the same
# size closes each row end, and every line leaves the quad to the east.
proc quad {name gp gm yp ym} {
    global size cursor
    lassign $size($name) width length
    set pitch [expr {$length + 0.38}]
    set row [expr {$width / 2.0 + 0.22 + 1.5}]
    set pad [expr {$width / 2.0 + 0.22}]
    set dummy_x [expr {1.5 * $pitch + 1.3}]
    set ring_x [expr {$dummy_x + $pitch / 2.0 + 1.4}]
    set ring_y [expr {$row + $pad + 1.6}]
    set reach [expr {$width / 2.0 - 0.6}]
    set inner [expr {$reach / 3.0}]
    set x0 [expr {$ring_x + 0.5}]
    set y0 [expr {$cursor + 2.0 + $ring_y}]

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
    stack [expr {$x0 + $ring_x}] [expr {$y0 + $ring_y}] 1 3
    tap vss [expr {$x0 + $ring_x}] [expr {$y0 + $ring_y}]

    set left [strip $x0 $pitch 2 0]
    set middle [strip $x0 $pitch 2 1]
    set right [strip $x0 $pitch 2 2]
    set gate_p [gate $x0 $pitch 2 0]
    set gate_m [gate $x0 $pitch 2 1]
    set top [expr {$y0 + $row}]
    set bottom [expr {$y0 - $row}]

    # a and b: top row a left and b right, bottom row the other way round
    # The dummy lines take the outermost places, since their gate risers cross everything above.
    foreach {net x y} [list a $left [expr {$top + $inner}] b $right [expr {$top - $reach}] \
            a $right [expr {$bottom + $reach}] b $left [expr {$bottom - $inner}] \
            $yp $middle [expr {$top - $inner}] $ym $middle [expr {$bottom + $inner}]] {
        stack $x $y 2 3
        tap $net $x $y
    }

    # gates, joined between the rows
    foreach {net x y} [list $gp $gate_p [expr {$y0 + 0.5}] $gm $gate_m [expr {$y0 - 0.5}]] {
        vwire m2 $x [expr {$top - $pad}] [expr {$bottom + $pad}]
        stack $x $y 2 3
        tap $net $x $y
    }

    # dummies to the ring
    foreach side {-1 1} {
        set x [expr {$x0 + $side * $dummy_x}]
        set outer [expr {$x0 + $side * $ring_x}]
        foreach level {-1 1} {
            set y [expr {$y0 + $level * ($row + $reach)}]
            hwire m3 $y [expr {$x - $side * $pitch / 2.0}] $outer
            stack [expr {$x - $pitch / 2.0}] $y 2 3
            stack [expr {$x + $pitch / 2.0}] $y 2 3
            stack $outer $y 1 3
            set gate_y [expr {$y0 + $level * ($row + $pad)}]
            vwire m3 $x $y $gate_y
            stack $x $gate_y 2 3
        }
    }
    set cursor [expr {$y0 + $ring_y + 2.5}]
}

# MILLER CAPACITORS
# Top plates (outp, outm) leave upwards on TopMetal1, bottom plates (cmc) on Metal5.
proc capacitors {} {
    global size cursor
    lassign $size(ota.C1) width length
    set cell [device cap_cmim w $width l $length doports 0]
    set half [expr {$width / 2.0 + 0.6}]
    set y0 [expr {$cursor + 1.5 + $half}]
    foreach {name net x rise} [list C1 outp [expr {1.5 + $half}] 1.6 C2 outm [expr {4.5 + 3 * $half}] 3.2] {
        place $cell $x $y0
        set y [expr {$y0 - $half + 1.0}]
        stack $x $y 3 5
        tap cmc $x $y
        set y [expr {$y0 + $half + $rise}]
        rect metal6 [expr {$x - 1.0}] [expr {$y0 + $half - 3.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        stack $x $y 3 5
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        tap $net $x $y
    }
    set cursor [expr {$y0 + $half + 6.0}]
}

# CORE
cellname create core
load core
units microns

# quads: quad_in from the x gates and y, quad_out from the z gates with fbm on its op side
quad qi xgp xgm yp ym
quad qo zgp zgm fbm fbp

# input pair, ABBA in units of two fingers
set pattern {}
for {set k 0} {$k < 10} {incr k} {
    lappend pattern {a trimm} {b trimp} {b trimp} {a trimm}
}
bank p {ota.MI1 ota.MI2} [dummies tail [unit_fingers tail $pattern]] tail

# PMOS current sources on vbp
single p ota.MP1 vbp tail vdda vdda
# branch sources in two rows, one the mirror of the other
bank p {ota.MP2 ota.MP3} [dummies vdda [unit_fingers vdda {{vbp pp} {vbp pm} {vbp pp} {vbp pm} {vbp pp} {vbp pm} {vbp pp}}]] vdda
bank p {ota.MP2 ota.MP3} [dummies vdda [unit_fingers vdda {{vbp pm} {vbp pp} {vbp pm} {vbp pp} {vbp pm} {vbp pp} {vbp pm}}]] vdda

# vbp diode and its copy, ABBA on one diffusion between dummies of their own
# The fingers keep the 4 um of the branch sources, so the mirror ratio holds. Both ends are
# then vbp, and the dummies stand apart from the array.
set dummy {{vdda vdda vdda}}
row p {ota.MP0 ota.MP4} [list [list $dummy vdda] [list {{vbp vbp vdda} {vbp vdda nc2} {vbp nc2 vdda} {vbp vdda vbp}} vdda] [list $dummy vdda]] {} 1

# output PMOS cascodes, ABBA of units in wells of their own
set units {}
foreach {drain source} {outp pp outm pm outm pm outp pp} {
    lappend units [list [pair vmid $drain $source] $source]
}
row p {ota.MP6 ota.MP7} $units {pp outp outm pm}
single p ota.MP5 vmid vbn nc2 nc2

capacitors

# folding sinks ABBA, then the NMOS cascodes
set pattern {}
for {set k 0} {$k < 3} {incr k} {
    lappend pattern {cmc trimp} {cmc trimm} {cmc trimm} {cmc trimp}
}
bank n {ota.MN1 ota.MN2} [dummies vss [unit_fingers vss $pattern]] vss

# NMOS cascodes, ABBA of units in diffusions of their own
set units {}
foreach {drain source} {outp trimp outm trimm outm trimm outp trimp} {
    lappend units [list [pair vbn $drain $source] vss]
}
row n {ota.MN3 ota.MN4} $units {trimp outp outm trimm}

# OTA bias and disable pull-downs, MB4 between the halves of MB1
bank n {ota.MB1 ota.MB4} [dummies nbs [unit_fingers nbs {{ib_ota ib_ota} {ib_ota nc1} {ib_ota ib_ota}}]] vss
single n ota.MB3 en nbs vss vss
single n ota.MB5 vmid vbp nc1 vss
single n ota.MB6 vbn vbn vss vss
single n ota.MD2 nbs vbn vss vss
single n ota.MD3 nbs cmc vss vss
single n ota.MD4 nbs outp vss vss
single n ota.MD5 nbs outm vss vss

# CMFB, its mirrors ABBA in units of two
bank n {cmfb.MB1 cmfb.MB2} [dummies cnbs [unit_fingers cnbs {{ib_cmfb ib_cmfb} {ib_cmfb cvbp} {ib_cmfb cvbp} {ib_cmfb ib_cmfb}}]] vss
single n cmfb.MB3 en cnbs vss vss
bank p {cmfb.MP1 cmfb.MP2 cmfb.MP0} [dummies vdda [unit_fingers vdda {{cvbp t1} {cvbp t2} {cvbp cvbp} {cvbp t2} {cvbp t1}}]] vdda
bank p {cmfb.MA cmfb.MB} [dummies t1 [unit_fingers t1 {{fbp nf} {vcm cmc}}]] t1
bank p {cmfb.MC cmfb.MD} [dummies t2 [unit_fingers t2 {{fbm nf} {vcm cmc}}]] t2
bank n {cmfb.MN1 cmfb.MN2} [dummies vss [unit_fingers vss {{nf nf} {nf cmc} {nf cmc} {nf nf}}]] vss
single n cmfb.MD1 cnbs cmc vss vss

# TRUNKS AND PORT LABELS
set top $cursor
foreach net $nets {
    if {[llength $taps($net)] == 0} {error "net $net has no connection"}
    set low [tcl::mathfunc::min {*}$taps($net)]
    set high [expr {$net in $ports ? $top : [tcl::mathfunc::max {*}$taps($net)]}]
    vwire m4 $trunk($net) $low $high 0.6
    if {$net in $ports} {
        box values [ongrid [expr {$trunk($net) - 0.2}]]um [ongrid [expr {$top - 0.2}]]um \
            [ongrid [expr {$trunk($net) + 0.2}]]um [ongrid [expr {$top + 0.2}]]um
        label $net c m4
        port make
    }
}

gds write $out/core.gds
quit -noprompt

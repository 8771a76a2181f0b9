namespace eval draw {
    namespace export *
    variable grid 0.005   ;# internal unit under "snap internal", in um
    variable pitch 0.83   ;# res_high_po_0p35 segment pitch drawn by the generator
    variable metals {locali metal1 metal2 metal3 metal4}
    variable cuts {mcon via1 via2 via3}
    variable margins {1 0.06 2 0.07 3 0.09}   ;# via1 to via3 inside their metals
}

# SHAPES

proc draw::grid {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::um {value} {
    return [grid $value]um
}

# The edit box in um
proc draw::current_box {} {
    variable grid
    return [lmap value [box values] {expr {$value * $grid}}]
}

proc draw::area {x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
}

proc draw::rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

proc draw::via {layer x0 y0 x1 y1 inset} {
    rect $layer [expr {min($x0, $x1) + $inset}] [expr {min($y0, $y1) + $inset}] \
        [expr {max($x0, $x1) - $inset}] [expr {max($y0, $y1) - $inset}]
}

# P-well opening in the n-well over one device
proc draw::hole {x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    erase nwell
    paint pwell
}

# Metal levels lo..hi (0 li, 1 met1 ... 4 met4) on one rectangle. The cuts between them
# are inset by "inset" when it is given, otherwise by the margin of each via.
proc draw::stack {x0 y0 x1 y1 lo hi {inset ""}} {
    variable metals
    variable cuts
    variable margins
    for {set level $lo} {$level <= $hi} {incr level} {
        rect [lindex $metals $level] $x0 $y0 $x1 $y1
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set margin [expr {$inset eq "" ? [dict get $margins $level] : $inset}]
        via [lindex $cuts $level] $x0 $y0 $x1 $y1 $margin
    }
}

proc draw::label_port {name layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Rectangle of metal labelled as a port
proc draw::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label_port $name $layer $x0 $y0 $x1 $y1
}

# CORE FRAME

# Deep n-well edge to edge and n-well over the whole gap between two neighbouring leaf outlines,
# whose n-well rings straddle their deep n-wells' edges 0.4 um inside, so the deep n-wells merge
# and no p-well island is left in the gap
proc draw::merge_wells {left right} {
    lassign $left lx0 ly0 lx1 ly1
    lassign $right rx0 ry0 rx1 ry1
    set y0 [expr {max($ly0, $ry0)}]
    set y1 [expr {min($ly1, $ry1)}]
    rect nwell [expr {$lx1 - 1.5}] $y0 [expr {$rx0 + 1.5}] $y1
    rect dnwell [expr {$lx1 - 0.4}] [expr {$y0 + 0.4}] [expr {$rx0 + 0.4}] [expr {$y1 - 0.4}]
}

# Outline of a row of leaves from the origin, and outside it the bus tracks above and below and
# then the tap ring. Returns the leaves' box and the outer box.
proc draw::core_frame {extents tracks bus_pitch ring_clear ring_width} {
    set x0 0.0
    set x1 0.0
    set y0 0.0
    set y1 0.0
    foreach box $extents {
        lassign $box lx0 ly0 lx1 ly1
        set x1 [expr {max($x1, $lx1)}]
        set y0 [expr {min($y0, $ly0)}]
        set y1 [expr {max($y1, $ly1)}]
    }
    set top [expr {[dict get $tracks top] * $bus_pitch + $ring_clear}]
    set bottom [expr {[dict get $tracks bottom] * $bus_pitch + $ring_clear}]
    return [dict create leaves [list $x0 $y0 $x1 $y1] \
        outer [list [expr {$x0 - $ring_clear - $ring_width}] [expr {$y0 - $bottom - $ring_width}] \
        [expr {$x1 + $ring_clear + $ring_width}] [expr {$y1 + $top + $ring_width}]]]
}

# P-tap ring on met1 of the given width inside an outline
proc draw::tap_ring {x0 y0 x1 y1 width} {
    set sides [list \
        $x0 $y0 $x1 [expr {$y0 + $width}] \
        $x0 [expr {$y1 - $width}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $width}] $y1 \
        [expr {$x1 - $width}] $y0 $x1 $y1]
    foreach {a b c d} $sides {
        rect psd $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
        via psc $a $b $c $d 0.3
        via mcon $a $b $c $d 0.3
    }
}

# A leaf's met3 port (its label rectangle) rises or falls to its met2 bus at y and drops onto it
# through one via2, so no two met3 risers cross. Given a pin name, the port runs on to the edge of
# the outline instead and is labelled there. Returns the port's x span.
proc draw::bus_riser {port side y bus_width outline {pin ""}} {
    lassign $port x0 y0 x1 y1
    lassign $outline ox0 oy0 ox1 oy1
    if {$pin ne ""} {
        set edge [expr {$side eq "top" ? $oy1 : $oy0}]
        set from [expr {$side eq "top" ? $y1 : $y0}]
        rect metal3 $x0 $from $x1 $edge
        set cap [expr {$side eq "top" ? $edge - 1.0 : $edge + 1.0}]
        pin $pin metal3 $x0 $cap $x1 $edge
        return [list $x0 $x1]
    }
    if {$side eq "top"} {
        rect metal3 $x0 $y1 $x1 [expr {$y + $bus_width}]
    } else {
        rect metal3 $x0 $y $x1 $y0
    }
    via via2 $x0 $y $x1 [expr {$y + $bus_width}] 0.1
    return [list $x0 $x1]
}

# An RF port of the line rises on a met5 pad from the met4 line (y -3 to 3) to the top edge at
# "top", through a via4 over the line's end from vx0 to vx1.
proc draw::line_rise {name x0 x1 vx0 vx1 top} {
    rect metal5 $x0 -3.0 $x1 3.0
    via via4 $vx0 -3.0 $vx1 3.0 0.6
    pin $name metal5 $x0 3.0 $x1 $top
}

# The y of a met2 bus on a track above or below the leaves of a core frame
proc draw::bus_y {frame side track bus_width bus_pitch} {
    lassign [dict get $frame leaves] lx0 ly0 lx1 ly1
    if {$side eq "top"} {
        return [expr {$ly1 + 1.0 + $track * $bus_pitch}]
    }
    return [expr {$ly0 - 1.0 - $bus_width - $track * $bus_pitch}]
}

# A met2 bus at y across the x spans of its risers. A pin's left edge px puts a met3 pad from the
# bus to the outline's top edge, labelled there with the bus's name.
proc draw::bus_line {name y xs bus_width outline {px ""} {pin_width 1.6}} {
    lassign $outline ox0 oy0 ox1 oy1
    if {$px ne ""} {
        lappend xs $px [expr {$px + $pin_width}]
        rect metal3 $px $y [expr {$px + $pin_width}] $oy1
        via via2 $px $y [expr {$px + $pin_width}] [expr {$y + $bus_width}] 0.1
        pin $name metal3 $px [expr {$oy1 - 1.0}] [expr {$px + $pin_width}] $oy1
    }
    rect metal2 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] [expr {$y + $bus_width}]
}

# CELLS

# Outline of a cell and the rectangles of the named labels, in um. Read them before a parent
# holds the cell: findlabel in a reloaded child leaves the box where it was.
proc draw::read_cell {cell names} {
    load $cell
    select top cell
    set outline [current_box]
    set labels [dict create]
    foreach name $names {
        box 0 0 0 0
        findlabel $name
        set found [current_box]
        if {[lindex $found 0] == [lindex $found 2]} {
            error "$cell has no label $name"
        }
        dict set labels $name $found
    }
    return [list $outline $labels]
}

# Kit generator cell, renamed so that every leaf owns its devices
proc draw::device {cell type args} {
    box values 0 0 0 0
    magic::gencell sky130::$type mt_generated {*}$args
    set generated [instance list celldef mt_generated]
    select cell mt_generated
    delete
    cellname rename $generated $cell
}

# Instance with its origin on (x, y), upside down for orientation "v"
proc draw::place {cell inst x y {orientation ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    set placed [getcell $cell {*}$orientation child 0 0 parent [um $x] [um $y]]
    select cell $placed
    identify $inst
    select clear
}

# Generator serpentine of nx segments, l tall each, centred on (x, y).
# Terminal A is the bottom head of the left segment, B the top head of
# the right one, and "v" flips them. Puts met1 on both heads and returns them.
proc draw::snake {cell inst x y nx l {flip ""}} {
    variable pitch
    place $cell $inst $x $y $flip
    set xa [expr {$x - ($nx - 1) / 2.0 * $pitch}]
    set xb [expr {$x + ($nx - 1) / 2.0 * $pitch}]
    set low [expr {$y - $l / 2.0}]
    set high [expr {$y + $l / 2.0 - 2.16}]
    if {$flip eq "v"} {
        lassign [list $high $low] low high
    }
    set heads {}
    foreach xc [list $xa $xb] y0 [list $low $high] {
        rect mcon [expr {$xc - 0.095}] [expr {$y0 + 0.085}] [expr {$xc + 0.095}] [expr {$y0 + 2.07}]
        rect metal1 [expr {$xc - 0.125}] [expr {$y0 + 0.025}] [expr {$xc + 0.125}] [expr {$y0 + 2.13}]
        lappend heads [list [expr {$xc - 0.125}] [expr {$y0 + 0.025}] [expr {$xc + 0.125}] [expr {$y0 + 2.13}]]
    }
    return $heads
}

# DEEP N-WELL AND PADS

# Deep n-well with its n-well ring, n-taps and met1 ring on VDNW
proc draw::well_ring {width ybot ytop} {
    rect nwell 0 $ybot $width $ytop
    rect dnwell 0.4 [expr {$ybot + 0.4}] [expr {$width - 0.4}] [expr {$ytop - 0.4}]
    foreach {layer a b} {nsd 0.55 1.25 nsc 0.7 1.1 locali 0.6 1.2 mcon 0.7 1.1 metal1 0.55 1.25} {
        rect $layer $a [expr {$ybot + $a}] [expr {$width - $a}] [expr {$ybot + $b}]
        rect $layer $a [expr {$ytop - $b}] [expr {$width - $a}] [expr {$ytop - $a}]
        rect $layer $a [expr {$ybot + $a}] $b [expr {$ytop - $a}]
        rect $layer [expr {$width - $b}] [expr {$ybot + $a}] [expr {$width - $a}] [expr {$ytop - $a}]
    }
}

# Met3 port pad on the top or bottom edge, with a met1-met3 stack just
# inside the met1 ring. Returns the stack box for the route to reach.
proc draw::edge_pad {name x edge side} {
    set s [expr {$side eq "top" ? -1 : 1}]
    set inner [expr {$edge + $s * 2.9}]
    set via [expr {$edge + $s * 2.0}]
    rect metal3 $x $edge [expr {$x + 1.6}] $inner
    stack $x $via [expr {$x + 1.6}] $inner 1 3
    label_port $name metal3 $x $edge [expr {$x + 1.6}] $via
    return [list $x [expr {min($via, $inner)}] [expr {$x + 1.6}] [expr {max($via, $inner)}]]
}

# Met3 pad on the VDNW met1 ring itself
proc draw::ring_pad {name x edge side} {
    set s [expr {$side eq "top" ? -1 : 1}]
    set inner [expr {$edge + $s * 1.6}]
    rect metal3 $x $edge [expr {$x + 1.6}] $inner
    stack $x [expr {$edge + $s * 0.55}] [expr {$x + 1.6}] [expr {$edge + $s * 1.25}] 1 3
    label_port $name metal3 $x $edge [expr {$x + 1.6}] $inner
}

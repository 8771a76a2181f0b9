set layout_dir [file dirname [file normalize [info script]]]
foreach part {draw mt_term mt_series mt_shunt} {
    source [file join $layout_dir $part.tcl]
}

namespace eval mt_core {
    namespace import ::draw::*
    variable leaves {mt_term mt_series mt_shunt1 mt_shunt2}
    variable gaps {2.0 2.0 8.0}   ;# after each leaf but the last; RFA and RFB part in the third
    variable ring_clear 3.0       ;# deep n-well's n-well edge to the VSS tap ring
    variable ring_width 1.5
    variable bus_width 1.0
    variable bus_pitch 2.0
    variable tracks {top 3 bottom 2}
    # The macro's driver and well bias sit above the core's left part, clear of RFA, so the buses
    # they feed come out on the top edge right under their pads. Left edges of the pin pads:
    variable pin_x {GT 66.98 VDNW 2.575 VPW 5.575}
    variable leaf_box
    variable leaf_x
    variable leaf_labels
    variable ports {
        mt_term {RFI VSST GT VPW VDNW PW1 PW2}
        mt_series {RFI RFA GS VPW VDNW PW1}
        mt_shunt1 {RFA VSS GT VPW VDNW PWA1 PWA2 PWB1 PWB2}
        mt_shunt2 {RFB VSS GT VPW VDNW PWA1 PWA2 PWB1 PWB2}
    }
}

# DRAWING

# Label rectangle of a leaf, in the core's um. Magic finds the first label of a name; the shunt
# leaves are mirrored about the line, so their other side is the same rectangle mirrored.
proc mt_core::leaf_label {leaf name {side ""}} {
    variable leaf_labels
    variable leaf_x
    if {![dict exists $leaf_labels $leaf $name]} {
        error "$leaf has no label $name"
    }
    lassign [dict get $leaf_labels $leaf $name] x0 y0 x1 y1
    if {($side eq "top" && $y0 < 0) || ($side eq "bottom" && $y1 > 0)} {
        lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
    }
    set dx [dict get $leaf_x $leaf]
    return [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
}

# LEAVES

proc mt_core::draw_leaves {} {
    mt_term::draw
    mt_series::draw
    mt_shunt1
    mt_shunt2
}

proc mt_core::place_leaves {} {
    variable leaves
    variable gaps
    variable leaf_box
    variable leaf_x
    variable leaf_labels
    variable ports
    set leaf_box [dict create]
    set leaf_x [dict create]
    set leaf_labels [dict create]

    foreach leaf $leaves {
        lassign [read_cell $leaf [dict get $ports $leaf]] outline labels
        dict set leaf_box $leaf $outline
        dict set leaf_labels $leaf $labels
    }

    load mt_core
    set x 0.0
    foreach leaf $leaves gap [concat $gaps 0] {
        dict set leaf_x $leaf $x
        place $leaf X[string toupper [string range $leaf 3 end]] $x 0
        set x [expr {$x + [lindex [dict get $leaf_box $leaf] 2] + $gap}]
    }
}

proc mt_core::extent {leaf} {
    variable leaf_box
    variable leaf_x
    lassign [dict get $leaf_box $leaf] x0 y0 x1 y1
    set dx [dict get $leaf_x $leaf]
    return [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1]
}

# ONE DEEP N-WELL
proc mt_core::join_wells {} {
    variable leaves
    foreach left [lrange $leaves 0 end-1] right [lrange $leaves 1 end] {
        merge_wells [extent $left] [extent $right]
    }
}

# FRAME
proc mt_core::frame {} {
    variable leaves
    variable ring_clear
    variable ring_width
    variable bus_pitch
    variable tracks
    variable frame
    set frame [core_frame [lmap leaf $leaves {extent $leaf}] $tracks $bus_pitch $ring_clear $ring_width]
}

# VSS RING
# A p-tap ring outside the deep n-well is the core's only substrate contact.
proc mt_core::draw_ring {} {
    variable frame
    variable ring_width
    lassign [dict get $frame outer] x0 y0 x1 y1
    set w $ring_width
    tap_ring $x0 $y0 $x1 $y1 $w
}

# RF LINE
proc mt_core::draw_line {} {
    variable frame
    lassign [dict get $frame outer] ox0 oy0 ox1 oy1
    lassign [extent mt_term] tx0 ty0 tx1 ty1
    lassign [extent mt_series] sx0 sy0 sx1 sy1
    lassign [extent mt_shunt1] ax0 ay0 ax1 ay1
    lassign [extent mt_shunt2] bx0 by0 bx1 by1

    rect metal4 $tx1 -3.0 $sx0 3.0
    rect metal4 $sx1 -3.0 $ax0 3.0
    pin RFI metal4 $ox0 -3.0 [expr {$tx0 + 1.0}] 3.0

    # RFA rises on met5 in the gap before shunt 2, to the top edge; RFB ends at the right edge
    line_rise RFA [expr {$ax1 - 3.2}] [expr {$ax1 + 3.0}] [expr {$ax1 - 3.2}] $ax1 $oy1
    pin RFB metal4 [expr {$bx1 - 1.0}] -3.0 $ox1 3.0
}

# BUSES
proc mt_core::riser {leaf name side y {pin ""}} {
    variable bus_width
    variable frame
    return [bus_riser [leaf_label $leaf $name $side] $side $y $bus_width [dict get $frame outer] $pin]
}

# A top bus named in pin_x runs on to its pin, a met3 pad that rises from the bus to the top edge.
proc mt_core::bus {name side track users} {
    variable frame
    variable bus_width
    variable bus_pitch
    variable pin_x
    set y [bus_y $frame $side $track $bus_width $bus_pitch]
    set xs {}
    foreach leaf $users {
        lappend xs {*}[riser $leaf $name $side $y]
    }
    set px ""
    if {$side eq "top" && [dict exists $pin_x $name]} {
        set px [dict get $pin_x $name]
    }
    bus_line $name $y $xs $bus_width [dict get $frame outer] $px
}

proc mt_core::draw_buses {} {
    # GT, VDNW and VPW above, VPW and VDNW below; the shunt leaves join each pair
    bus GT top 0 {mt_term mt_shunt1 mt_shunt2}
    bus VDNW top 1 {mt_term mt_shunt1 mt_shunt2}
    bus VPW top 2 {mt_shunt1 mt_shunt2}
    bus VPW bottom 0 {mt_term mt_series mt_shunt1 mt_shunt2}
    bus VDNW bottom 1 {mt_series mt_shunt1 mt_shunt2}

    # ports of one leaf
    riser mt_series GS top 0 GS
    riser mt_series PW1 bottom 0 PWS
    riser mt_term PW1 bottom 0 PWT1
    riser mt_term PW2 bottom 0 PWT2
    foreach leaf {mt_shunt1 mt_shunt2} section {1 2} {
        riser $leaf PWA1 top 0 PW${section}A1
        riser $leaf PWA2 top 0 PW${section}A2
        riser $leaf PWB1 bottom 0 PW${section}B1
        riser $leaf PWB2 bottom 0 PW${section}B2
    }
}

# RETURNS
# Each shunt's VSS plates reach the ring through met4 straps and a via stack onto its met1. VSST
# leaves the termination on its own met4 strap to the left edge and crosses the ring above its met1.
proc mt_core::draw_returns {} {
    variable frame
    variable ring_width
    lassign [dict get $frame outer] ox0 oy0 ox1 oy1
    foreach leaf {mt_shunt1 mt_shunt2} {
        lassign [extent $leaf] x0 y0 x1 y1
        foreach {from to} [list $y1 $oy1 $y0 $oy0] {
            rect metal4 [expr {$x0 + 8.0}] $from [expr {$x1 - 8.0}] $to
            set ring [expr {$to > 0 ? $to - $ring_width : $to + $ring_width}]
            stack [expr {$x0 + 8.0}] $ring [expr {$x1 - 8.0}] $to 1 4 0.3
        }
    }
    lassign [leaf_label mt_term VSST] x0 y0 x1 y1
    rect metal4 $ox0 $y0 $x0 $y1
    pin VSST metal4 $ox0 $y0 [expr {$ox0 + 1.0}] $y1
    lassign [extent mt_shunt1] x0 y0 x1 y1
    pin VSS metal4 [expr {$x0 + 8.0}] [expr {$oy1 - 1.0}] [expr {$x1 - 8.0}] $oy1
}

# CORE
set saved_snap [snap]
snap internal
mt_core::draw_leaves
mt_core::place_leaves
mt_core::frame
mt_core::join_wells
mt_core::draw_ring
mt_core::draw_line
mt_core::draw_buses
mt_core::draw_returns
select top cell
snap $saved_snap

writeall force
gds write mt_core.gds
puts "mt_core layout written"
quit -noprompt

set layout_dir [file dirname [file normalize [info script]]]
foreach part {draw mt_term mt_series mt_shunt} {
    source [file join $layout_dir $part.tcl]
}

namespace eval mt_core_spdt {
    namespace import ::draw::*
    # Instances from left to right: arm 1 is arm 2 mirrored about the termination
    variable row {
        XSHUNT2_1 mt_shunt2 1
        XSHUNT1_1 mt_shunt1 1
        XSERIES_1 mt_series 1
        XTERM mt_term 0
        XSERIES_2 mt_series 0
        XSHUNT1_2 mt_shunt1 0
        XSHUNT2_2 mt_shunt2 0
    }
    variable gaps {8.0 2.0 2.0 2.0 2.0 8.0}   ;# RFA and RFB part in the outer two
    variable ring_clear 3.0
    variable ring_width 1.5
    variable bus_width 1.0
    variable bus_pitch 2.0
    variable tracks {top 3 bottom 2}
    variable pin_width 1.6
    variable ports {
        mt_term {RFI VSST GT VPW VDNW PW1 PW2}
        mt_series {RFI RFA GS VPW VDNW PW1}
        mt_shunt1 {RFA VSS GT VPW VDNW PWA1 PWA2 PWB1 PWB2}
        mt_shunt2 {RFB VSS GT VPW VDNW PWA1 PWA2 PWB1 PWB2}
    }
    variable leaf_box
    variable leaf_labels
    variable placed
    variable frame
}

# DRAWING

# Outline of an instance in the core's um
proc mt_core_spdt::extent {inst} {
    variable placed
    return [dict get $placed $inst box]
}

# Label rectangle of an instance's leaf in the core's um. The shunt leaves' arm B is arm A
# mirrored about the line, and a mirrored instance turns x around its own outline.
proc mt_core_spdt::leaf_label {inst name {side ""}} {
    variable placed
    variable leaf_labels
    set leaf [dict get $placed $inst leaf]
    if {![dict exists $leaf_labels $leaf $name]} {
        error "$leaf has no label $name"
    }
    lassign [dict get $leaf_labels $leaf $name] x0 y0 x1 y1
    if {($side eq "top" && $y0 < 0) || ($side eq "bottom" && $y1 > 0)} {
        lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
    }
    lassign [extent $inst] ex0 ey0 ex1 ey1
    if {[dict get $placed $inst mirrored]} {
        return [list [expr {$ex1 - $x1}] $y0 [expr {$ex1 - $x0}] $y1]
    }
    return [list [expr {$ex0 + $x0}] $y0 [expr {$ex0 + $x1}] $y1]
}

# Left edge of a pin that lies at "offset" from an instance's own left edge, mirrored with it
proc mt_core_spdt::inside {inst offset {width 0.0}} {
    variable placed
    lassign [extent $inst] x0 y0 x1 y1
    if {[dict get $placed $inst mirrored]} {
        return [expr {$x1 - $offset - $width}]
    }
    return [expr {$x0 + $offset}]
}

# LEAVES

proc mt_core_spdt::draw_leaves {} {
    mt_term::draw
    mt_series::draw
    mt_shunt1
    mt_shunt2
}

proc mt_core_spdt::place_leaves {} {
    variable row
    variable gaps
    variable ports
    variable leaf_box
    variable leaf_labels
    variable placed
    set leaf_box [dict create]
    set leaf_labels [dict create]
    set placed [dict create]

    dict for {leaf names} $ports {
        lassign [read_cell $leaf $names] outline labels
        dict set leaf_box $leaf $outline
        dict set leaf_labels $leaf $labels
    }

    load mt_core_spdt
    set x 0.0
    foreach {inst leaf mirrored} $row gap [concat $gaps 0] {
        lassign [dict get $leaf_box $leaf] bx0 by0 bx1 by1
        set width [expr {$bx1 - $bx0}]
        if {$mirrored} {
            place $leaf $inst [expr {$x + $width}] 0 h
        } else {
            place $leaf $inst $x 0
        }
        dict set placed $inst [dict create leaf $leaf mirrored $mirrored \
            box [list $x $by0 [expr {$x + $width}] $by1]]
        set x [expr {$x + $width + $gap}]
    }
}

# ONE DEEP N-WELL
proc mt_core_spdt::join_wells {} {
    variable row
    set insts [lmap {inst leaf mirrored} $row {set inst}]
    foreach left [lrange $insts 0 end-1] right [lrange $insts 1 end] {
        merge_wells [extent $left] [extent $right]
    }
}

# FRAME
proc mt_core_spdt::frame {} {
    variable placed
    variable ring_clear
    variable ring_width
    variable bus_pitch
    variable tracks
    variable frame
    set frame [core_frame [lmap {inst data} $placed {dict get $data box}] $tracks $bus_pitch $ring_clear $ring_width]
}

# VSS RING
# The p-tap ring outside the deep n-well is the core's only substrate contact.
proc mt_core_spdt::draw_ring {} {
    variable frame
    variable ring_width
    lassign [dict get $frame outer] x0 y0 x1 y1
    set w $ring_width
    tap_ring $x0 $y0 $x1 $y1 $w

    # VSS pin on the top side, over the termination's right part
    set px [inside XTERM 34.0]
    stack $px [expr {$y1 - $w}] [expr {$px + 6.0}] $y1 1 4 0.3
    pin VSS metal4 $px [expr {$y1 - $w}] [expr {$px + 6.0}] $y1
}

# RF LINE
# RFI leaves the termination downwards on met5. Each arm's RFA rises on met5 in the gap before
# its second shunt section, and RFB ends at the core's side, as in mt_core.
proc mt_core_spdt::draw_line {} {
    variable frame
    lassign [dict get $frame outer] ox0 oy0 ox1 oy1
    lassign [extent XTERM] tx0 ty0 tx1 ty1

    set rfi_x [inside XTERM 23.0]
    rect metal5 $rfi_x $oy0 [expr {$rfi_x + 6.0}] 3.0
    via via4 $rfi_x -3.0 [expr {$rfi_x + 6.0}] 3.0 0.6
    pin RFI metal5 $rfi_x $oy0 [expr {$rfi_x + 6.0}] [expr {$oy0 + 1.0}]

    foreach arm {1 2} {
        lassign [extent XSERIES_$arm] sx0 sy0 sx1 sy1
        lassign [extent XSHUNT1_$arm] ax0 ay0 ax1 ay1
        lassign [extent XSHUNT2_$arm] bx0 by0 bx1 by1
        if {$arm == 1} {
            rect metal4 $sx1 -3.0 $tx0 3.0
            rect metal4 $ax1 -3.0 $sx0 3.0
            line_rise RFA1 [expr {$ax0 - 3.0}] [expr {$ax0 + 3.2}] $ax0 [expr {$ax0 + 3.2}] $oy1
            pin RFB1 metal4 $ox0 -3.0 [expr {$bx0 + 1.0}] 3.0
        } else {
            rect metal4 $tx1 -3.0 $sx0 3.0
            rect metal4 $sx1 -3.0 $ax0 3.0
            line_rise RFA2 [expr {$ax1 - 3.2}] [expr {$ax1 + 3.0}] [expr {$ax1 - 3.2}] $ax1 $oy1
            pin RFB2 metal4 [expr {$bx1 - 1.0}] -3.0 $ox1 3.0
        }
    }
}

# BUSES
proc mt_core_spdt::riser {inst name side y {pin ""}} {
    variable bus_width
    variable frame
    return [bus_riser [leaf_label $inst $name $side] $side $y $bus_width [dict get $frame outer] $pin]
}

# Bus "name" on a track joins the ports "port" of the instances in "users". A pin left edge
# "px" puts a met3 pad from the top bus to the top edge.
proc mt_core_spdt::bus {name port side track users {px ""}} {
    variable frame
    variable bus_width
    variable bus_pitch
    variable pin_width
    set y [bus_y $frame $side $track $bus_width $bus_pitch]
    set xs {}
    foreach inst $users {
        lappend xs {*}[riser $inst $port $side $y]
    }
    bus_line $name $y $xs $bus_width [dict get $frame outer] $px $pin_width
}

proc mt_core_spdt::draw_buses {} {
    variable pin_width
    set shunts {XSHUNT2_1 XSHUNT1_1 XSHUNT1_2 XSHUNT2_2}

    # Gate buses of the two arms share the lowest top track, each pinned above its series device
    foreach arm {1 2} {
        set px [inside XSERIES_$arm 23.78 $pin_width]
        bus GT$arm GT top 0 [list XSHUNT1_$arm XSHUNT2_$arm] $px
        riser XSERIES_$arm GS top 0 GS$arm
    }
    riser XTERM GT top 0 GTT

    # Wells above and below, pinned above the termination's left part
    bus VDNW VDNW top 1 [list XTERM {*}$shunts] [inside XTERM 10.0]
    bus VPW VPW top 2 $shunts [inside XTERM 13.0]
    bus VPW VPW bottom 0 [list XTERM XSERIES_1 XSERIES_2 {*}$shunts]
    bus VDNW VDNW bottom 1 [list XSERIES_1 XSERIES_2 {*}$shunts]

    # P-well ports
    riser XTERM PW1 bottom 0 PWT1
    riser XTERM PW2 bottom 0 PWT2
    foreach arm {1 2} {
        riser XSERIES_$arm PW1 bottom 0 PWS_$arm
        foreach section {1 2} {
            set inst XSHUNT${section}_$arm
            riser $inst PWA1 top 0 PW${section}A1_$arm
            riser $inst PWA2 top 0 PW${section}A2_$arm
            riser $inst PWB1 bottom 0 PW${section}B1_$arm
            riser $inst PWB2 bottom 0 PW${section}B2_$arm
        }
    }
}

# RETURNS
# Each arm's four shunt plates join on met4 in the gap between its two sections, which no RF
# metal crosses, and a met4 strap over the first section carries the arm's return across the
# ring to its pin without touching it. Only the short top bridge lies under the RFA riser.
# VSST rises from the termination's top strap to its own pin in the same way.
proc mt_core_spdt::draw_returns {} {
    variable frame
    lassign [dict get $frame outer] ox0 oy0 ox1 oy1
    foreach arm {1 2} {
        lassign [extent XSHUNT1_$arm] ax0 ay0 ax1 ay1
        lassign [extent XSHUNT2_$arm] bx0 by0 bx1 by1
        if {$arm == 1} {
            set outer $bx1
            set inner $ax0
            set dir 1
        } else {
            set outer $bx0
            set inner $ax1
            set dir -1
        }
        set plate $by1
        set spine [expr {$inner - $dir * 3.6}]
        rect metal4 $outer -$plate $inner -7.5
        rect metal4 $outer 7.5 $spine $plate
        rect metal4 $spine 7.5 $inner 10.5
        rect metal4 [expr {$outer + $dir * 1.0}] -7.5 $spine 7.5

        rect metal4 [expr {$ax0 + 8.0}] $ay1 [expr {$ax1 - 8.0}] $oy1
        pin VSS$arm metal4 [expr {$ax0 + 8.0}] [expr {$oy1 - 1.0}] [expr {$ax1 - 8.0}] $oy1
    }

    lassign [leaf_label XTERM VSST] x0 y0 x1 y1
    set vx [inside XTERM 2.0]
    rect metal4 $vx $y0 [expr {$vx + 6.0}] $oy1
    pin VSST metal4 $vx [expr {$oy1 - 1.0}] [expr {$vx + 6.0}] $oy1
}

# CORE
set saved_snap [snap]
snap internal
mt_core_spdt::draw_leaves
mt_core_spdt::place_leaves
mt_core_spdt::frame
mt_core_spdt::join_wells
mt_core_spdt::draw_ring
mt_core_spdt::draw_line
mt_core_spdt::draw_buses
mt_core_spdt::draw_returns
select top cell
snap $saved_snap

writeall force
gds write mt_core_spdt.gds
puts "mt_core_spdt layout written"
quit -noprompt

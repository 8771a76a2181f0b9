namespace eval mt_shunt {
    namespace import ::draw::grid ::draw::um ::draw::device
    variable side 1
    variable gap 1.8    ;# between resistors, so their rpm markers are 0.84 um apart
}

# GEOMETRY

# Arm coordinates: x across the leaf, v away from the line. Arm B is arm A
# mirrored about y = 0, so every shape goes through the current side.
proc mt_shunt::area {x0 v0 x1 v1} {
    variable side
    ::draw::area $x0 [expr {$side * $v0}] $x1 [expr {$side * $v1}]
}

proc mt_shunt::rect {layer x0 v0 x1 v1} {
    area $x0 $v0 $x1 $v1
    paint $layer
}

# Cuts 0.1 um inside the metal on every level
proc mt_shunt::stack {x0 v0 x1 v1 from to} {
    variable side
    ::draw::stack $x0 [expr {$side * $v0}] $x1 [expr {$side * $v1}] $from $to 0.1
}

proc mt_shunt::pad {x v from to} {
    stack [expr {$x - 0.26}] [expr {$v - 0.26}] [expr {$x + 0.26}] [expr {$v + 0.26}] $from $to
}

proc mt_shunt::label_rect {name layer x0 v0 x1 v1} {
    rect $layer $x0 $v0 $x1 $v1
    label $name c $layer
}

# DEVICES

proc mt_shunt::place {cell name x v flip} {
    variable side
    set y [expr {$side * $v}]
    select clear
    getcell $cell child 0 0 parent [um $x] [um $y]
    if {$flip != ($side < 0)} {
        upsidedown
    }
    identify $name
    select clear
}

# Magic extracts a snake of nx segments of length l as one resistor of
# nx (l + 0.13) - 4.29 um, so l is chosen to give the schematic's length.
# Keep l on a 0.01 um grid: an odd 5 nm step adds 0.0875 um per segment.
proc mt_shunt::segment {length nx} {
    return [format %.2f [expr {round((($length + 4.29) / $nx - 0.13) * 100) / 100.0}]]
}

proc mt_shunt::snake_width {nx} {
    variable ::draw::pitch
    return [expr {$pitch * $nx - 0.48}]
}

# End contact of a snake centred at (x, v): "first" or "last", flipped or not
proc mt_shunt::contact {x v nx l flip which} {
    set half [expr {[snake_width $nx] / 2.0}]
    if {$which eq "first"} {
        set x0 [expr {$x - $half}]
        set high 0
    } else {
        set x0 [expr {$x + $half - 0.35}]
        set high [expr {$nx % 2}]
    }
    if {$high != $flip} {
        set v0 [expr {$v + $l / 2.0 - 2.16}]
    } else {
        set v0 [expr {$v - $l / 2.0}]
    }
    return [list $x0 $v0 [expr {$x0 + 0.35}] [expr {$v0 + 2.16}]]
}

# Li over an end contact and a pad up to level "to", 0.35 um from its outer end
proc mt_shunt::tap {x v nx l flip which to} {
    lassign [contact $x $v $nx $l $flip $which] x0 v0 x1 v1
    rect locali $x0 $v0 $x1 $v1
    set outer [expr {($v0 + $v1) / 2.0 > $v ? $v1 - 0.35 : $v0 + 0.35}]
    set center [expr {$x0 + 0.175}]
    pad $center $outer 0 $to
    return [list $center $outer]
}

# ARM

# One arm: RF node -> M1 -> MID -> M2 -> VSS, gate resistors at the gate
# contacts, bleed resistors beside them, p-well resistors in the field above.
proc mt_shunt::arm {leaf arm plan} {
    variable gap
    dict with plan {}

    set hx [expr {0.24 * $nf + 0.835}]
    set xc [expr {$xd0 + $hx}]
    set xgv [expr {$xd0 + 2 * $hx + 0.3}]
    set rg_w [snake_width $rg_nx]
    set rd_w [snake_width $rd_nx]
    set rb_w [snake_width $rb_nx]
    set xg [expr {$xgv + 1.0 + $rg_w / 2.0}]
    set xr [expr {$xgv + 1.0 + $rg_w + $gap + $rd_w / 2.0}]
    set xrd_end [expr {$xr + $rd_w / 2.0}]

    set rows [list \
        1 $vc1 $v_rf0 $v_rf1 $vm0 $vm1 $x_pw1 \
        2 $vc2 $vm0 $vm1 $vs0 $vs1 $x_pw2]
    foreach {row vc low0 low1 up0 up1 x_wire} $rows {
        place ${leaf}_nfet M$arm$row $xc $vc 0

        # source and drain strips down to the lower bar, up to the upper bar
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * 0.48}]
            if {$k % 2 == 0} {
                rect metal1 [expr {$xs - 0.115}] [expr {$low1 - 0.5}] [expr {$xs + 0.115}] [expr {$vc - 2.5}]
            } else {
                rect metal1 [expr {$xs - 0.115}] [expr {$vc + 2.5}] [expr {$xs + 0.115}] [expr {$up0 + 0.5}]
            }
        }

        # gate contacts alternate top and bottom; join each row in li and
        # bring it out on met2 between the strips that leave on that side
        set first [expr {$xc - ($nf - 1) * 0.24}]
        set last [expr {$xc + ($nf - 1) * 0.24}]
        set x_top [expr {$xc + ($nf / 2.0 - 2) * 0.48}]
        set x_bottom [expr {$xc + ($nf / 2.0 - 1) * 0.48}]
        rect locali [expr {$first + 0.48 - 0.165}] [expr {$vc + 2.69}] [expr {$last + 0.165}] [expr {$vc + 2.86}]
        rect locali [expr {$first - 0.165}] [expr {$vc - 2.86}] [expr {$x_bottom + 0.165}] [expr {$vc - 2.69}]
        foreach {xp dir} [list $x_top 1 $x_bottom -1] {
            set vp [expr {$vc + $dir * 2.775}]
            set va [expr {$vc + $dir * 2.64}]
            set vb [expr {$vc + $dir * 2.96}]
            rect mcon [expr {$xp - 0.085}] [expr {$vp - 0.085}] [expr {$xp + 0.085}] [expr {$vp + 0.085}]
            rect metal1 [expr {$xp - 0.16}] $va [expr {$xp + 0.16}] $vb
            rect metal2 [expr {$xp - 0.16}] $va [expr {$xgv + 0.4}] $vb
            rect via1 [expr {$xp - 0.13}] [expr {$va + $dir * 0.03}] [expr {$xp + 0.13}] [expr {$vb - $dir * 0.03}]
        }
        rect metal2 $xgv [expr {$vc - 2.96}] [expr {$xgv + 0.4}] [expr {$vc + 2.96}]

        # gate resistor: GA at its left end, GT at its right end
        place ${leaf}_rg RG$arm$row $xg $vc 0
        lassign [tap $xg $vc $rg_nx $rg_l 0 first 2] x v
        rect metal2 $xgv [expr {$v - 0.26}] $x [expr {$v + 0.26}]
        lassign [tap $xg $vc $rg_nx $rg_l 0 last 2] x v
        rect metal2 $x [expr {$v - 0.26}] [expr {$x_gt + 0.6}] [expr {$v + 0.26}]
        rect metal3 $x_gt [expr {$v - 0.3}] [expr {$x_gt + 0.6}] [expr {$v + 0.3}]
        rect via2 [expr {$x_gt + 0.1}] [expr {$v - 0.2}] [expr {$x_gt + 0.5}] [expr {$v + 0.2}]

        # bleed resistor: lower net at its left end, upper net at its right end
        place ${leaf}_rd RD$arm$row $xr $vc 0
        lassign [tap $xr $vc $rd_nx $rd_l 0 first 1] x v
        rect metal1 [expr {$x - 0.26}] [expr {$low1 - 0.5}] [expr {$x + 0.26}] $v
        lassign [tap $xr $vc $rd_nx $rd_l 0 last 1] x v
        rect metal1 [expr {$x - 0.26}] $v [expr {$x + 0.26}] [expr {$up0 + 0.5}]

        # p-tap ring to its p-well wire
        set vp0 [expr {$vc - 0.3}]
        set vp1 [expr {$vc + 0.3}]
        rect mcon [expr {$xd0 + 0.18}] [expr {$vc - 0.085}] [expr {$xd0 + 0.35}] [expr {$vc + 0.085}]
        rect metal1 $x_wire $vp0 [expr {$xd0 + 0.41}] $vp1
        stack $x_wire $vp0 [expr {$x_wire + 0.6}] $vp1 1 3
        rect metal3 $x_wire $vp0 [expr {$x_wire + 0.6}] $height

        # nwell fence around the p-well
        area [expr {$xd0}] [expr {$vc - 3.55}] [expr {$xd0 + 2 * $hx}] [expr {$vc + 3.55}]
        erase nwell
    }

    # bars: RF under the line, MID between the rows, VSS above
    set x_first [expr {$xc - $nf * 0.24 - 0.115}]
    set x_last [expr {$xc + $nf * 0.24 + 0.115}]
    set x_u [expr {$x_first + 0.48}]
    rect metal1 $x_first $v_rf0 [expr {$xr - $rd_w / 2.0 + 0.45}] $v_rf1
    stack $x_first $v_rf0 $x_last $v_rf1 1 4
    rect metal1 $x_first $vm0 $xrd_end $vm1
    rect metal1 $x_u $vs0 $xrd_end $vs1
    stack $x_u $vs0 [expr {$x_last - 0.48}] $vs1 1 4

    # p-well resistors: PW at the left end, VPW at the right end
    set vf [expr {$vf0 + $rb_l / 2.0}]
    set x1 [expr {$xd0 + $rb_w / 2.0}]
    set x2 [expr {$x1 + $rb_w + $gap}]
    place ${leaf}_rb RB${arm}1 $x1 $vf 1
    place ${leaf}_rb RB${arm}2 $x2 $vf 1
    set vf1 [expr {$vf0 + $rb_l}]
    set v_pw2 [expr {$vf1 + 0.8}]
    set v_vpw [expr {$vf1 + 1.9}]

    lassign [tap $x1 $vf $rb_nx $rb_l 1 first 2] x v
    rect metal2 $x_pw1 [expr {$v - 0.26}] $x [expr {$v + 0.26}]
    rect via2 [expr {$x_pw1 + 0.1}] [expr {$v - 0.2}] [expr {$x_pw1 + 0.5}] [expr {$v + 0.2}]

    lassign [tap $x2 $vf $rb_nx $rb_l 1 first 1] x v
    rect metal1 [expr {$x - 0.26}] $v [expr {$x + 0.26}] $v_pw2
    pad $x $v_pw2 1 2
    rect metal2 $x_pw2 [expr {$v_pw2 - 0.26}] $x [expr {$v_pw2 + 0.26}]
    rect via2 [expr {$x_pw2 + 0.1}] [expr {$v_pw2 - 0.2}] [expr {$x_pw2 + 0.5}] [expr {$v_pw2 + 0.2}]

    foreach xb [list $x1 $x2] {
        lassign [tap $xb $vf $rb_nx $rb_l 1 last 1] x v
        rect metal1 [expr {$x - 0.26}] $v [expr {$x + 0.26}] $v_vpw
        pad $x $v_vpw 1 2
    }
    lassign [contact $x1 $vf $rb_nx $rb_l 1 last] x0
    rect metal2 $x0 [expr {$v_vpw - 0.26}] [expr {$x_vpw + 0.6}] [expr {$v_vpw + 0.26}]
    rect via2 [expr {$x_vpw + 0.1}] [expr {$v_vpw - 0.2}] [expr {$x_vpw + 0.5}] [expr {$v_vpw + 0.2}]

    # ports on the outer edge
    set edge [expr {$height - 2.0}]
    label_rect PW${arm}1 metal3 [expr {$x_pw1 - 0.45}] $edge [expr {$x_pw1 + 1.05}] $height
    label_rect PW${arm}2 metal3 [expr {$x_pw2 - 0.45}] $edge [expr {$x_pw2 + 1.05}] $height
    label_rect GT metal3 [expr {$x_gt - 0.45}] $edge [expr {$x_gt + 1.05}] $height
    label_rect VPW metal3 [expr {$x_vpw - 0.45}] $edge [expr {$x_vpw + 1.05}] $height
    set x_dnw [expr {$x_pw2 + 1.5}]
    label_rect VDNW metal3 $x_dnw $edge [expr {$x_dnw + 1.5}] $height
    stack $x_dnw [expr {$height - 0.75}] [expr {$x_dnw + 1.5}] [expr {$height - 0.05}] 1 3

    # VSS return from the upper bar to the outer edge
    label_rect VSS metal4 0 [expr {$v_rf1 + 4.3}] $width $height
}

# LEAF

# Draws one shunt section as cell "leaf". RF strap on y = 0, left edge x = 0.
proc mt_shunt::draw {leaf node nf rg_length rg_nx rd_length rd_nx rb_length rb_nx} {
    variable side
    variable gap
    set saved_box [box values]
    set rg_l [segment $rg_length $rg_nx]
    set rd_l [segment $rd_length $rd_nx]
    set rb_l [segment $rb_length $rb_nx]

    load $leaf -silent
    device ${leaf}_nfet sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $nf guard 1 viagate 0
    device ${leaf}_rg sky130_fd_pr__res_high_po_0p35 l $rg_l nx $rg_nx snake 1 guard 0
    device ${leaf}_rd sky130_fd_pr__res_high_po_0p35 l $rd_l nx $rd_nx snake 1 guard 0
    device ${leaf}_rb sky130_fd_pr__res_high_po_0p35 l $rb_l nx $rb_nx snake 1 guard 0

    # floor plan in arm coordinates
    set hx [expr {0.24 * $nf + 0.835}]
    set x_pw1 1.3
    set x_pw2 3.25
    set xd0 4.6
    set xch [expr {$xd0 + 2 * $hx + 0.3 + 1.0 + [snake_width $rg_nx] + $gap + [snake_width $rd_nx] + 1.0}]
    set x_gt [expr {$xch + 0.45}]
    set x_vpw [expr {$xch + 2.45}]
    set width [grid [expr {$xch + 5.1}]]
    set v_rf0 2.2
    set v_rf1 3.2
    set vc1 [expr {$v_rf1 + 3.7}]
    set vm0 [expr {$vc1 + 3.55}]
    set vm1 [expr {$vm0 + 1.4}]
    set vc2 [expr {$vm1 + 3.55}]
    set vs0 [expr {$vc2 + 3.7}]
    set vs1 [expr {$vs0 + 1.0}]
    set vf0 [expr {$vs1 + 1.0}]
    set height [grid [expr {$vf0 + $rb_l + 3.6}]]
    set plan [dict create nf $nf rg_nx $rg_nx rg_l $rg_l rd_nx $rd_nx rd_l $rd_l \
        rb_nx $rb_nx rb_l $rb_l x_pw1 $x_pw1 x_pw2 $x_pw2 xd0 $xd0 x_gt $x_gt \
        x_vpw $x_vpw width $width height $height v_rf0 $v_rf0 v_rf1 $v_rf1 \
        vc1 $vc1 vm0 $vm0 vm1 $vm1 vc2 $vc2 vs0 $vs0 vs1 $vs1 vf0 $vf0]

    # deep n-well with its n-well ring and n-tap ring, n-well everywhere else
    set side 1
    area 0.4 [expr {0.4 - $height}] [expr {$width - 0.4}] [expr {$height - 0.4}]
    sky130::deep_nwell_draw
    paint nwell
    foreach {x0 y0 x1 y1} [list 0.285 [expr {0.7 - $height}] 0.455 [expr {$height - 0.7}] \
            [expr {$width - 0.455}] [expr {0.7 - $height}] [expr {$width - 0.285}] [expr {$height - 0.7}] \
            0.7 [expr {-$height + 0.285}] [expr {$width - 0.7}] [expr {-$height + 0.455}] \
            0.7 [expr {$height - 0.455}] [expr {$width - 0.7}] [expr {$height - 0.285}]] {
        rect metal1 [expr {$x0 - 0.06}] [expr {$y0 - 0.06}] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}]
        rect mcon $x0 $y0 $x1 $y1
    }
    rect metal1 0.225 [expr {0.225 - $height}] [expr {$width - 0.225}] [expr {0.515 - $height}]
    rect metal1 0.225 [expr {$height - 0.515}] [expr {$width - 0.225}] [expr {$height - 0.225}]
    rect metal1 0.225 [expr {0.225 - $height}] 0.515 [expr {$height - 0.225}]
    rect metal1 [expr {$width - 0.515}] [expr {0.225 - $height}] [expr {$width - 0.225}] [expr {$height - 0.225}]

    # GT and VPW cross the line in narrow met3
    rect metal3 $x_gt [expr {-$height}] [expr {$x_gt + 0.6}] $height
    rect metal3 $x_vpw [expr {-$height}] [expr {$x_vpw + 0.6}] $height

    foreach arm {A B} sign {1 -1} {
        set side $sign
        arm $leaf $arm $plan
    }
    set side 1

    label_rect $node metal4 0 -3.5 $width 3.5
    select clear
    box values {*}$saved_box
    return [list $width $height $rg_l $rd_l $rb_l]
}

proc mt_shunt1 {} {
    # 60 um in 12 fingers, resistor lengths as in the schematic
    return [mt_shunt::draw mt_shunt1 RFA 12 74.22 12 99.27 15 917.57 18]
}

proc mt_shunt2 {} {
    # 120 um in 24 fingers
    return [mt_shunt::draw mt_shunt2 RFB 24 36.64 6 99.27 15 458.32 18]
}

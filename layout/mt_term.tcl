namespace eval mt_term {
    namespace import ::draw::*
}

# TERMINATION LEAF

proc mt_term::draw {} {
    set oldunits [units]
    set oldsnap [snap]
    snap internal
    load mt_term -force
    select top cell

    set width 41.0
    set ybot -23.7
    set ytop 27.0
    set xm 10.5       ;# centre of the stack
    set ym1 10.5      ;# M1, T to MID
    set ym2 20.0      ;# M2, MID to VSST
    set xr 20.3       ;# centre of the termination row
    set yr 2.3
    set pitch5 6.21   ;# res_high_po_5p73 segment pitch

    # Generated devices
    device mt_term_nfet sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 32 guard 1 viagl 100
    # RT1-RT4 with a dummy at each end
    device mt_term_rt sky130_fd_pr__res_high_po_5p73 l 1.5 nx 6 guard 0
    # Serpentines extract as one resistor of nx * l - 4.16 + 0.13 (nx - 1) um:
    # 27.24, 343.47 and 99.31 um against the schematic's 27.25, 343.51 and 99.27.
    device mt_term_rg sky130_fd_pr__res_high_po_0p35 l 10.38 nx 3 snake 1 guard 0
    device mt_term_rb sky130_fd_pr__res_high_po_0p35 l 16.43 nx 21 snake 1 guard 0
    device mt_term_rd sky130_fd_pr__res_high_po_0p35 l 14.67 nx 7 snake 1 guard 0

    well_ring $width $ybot $ytop

    # RFI strap and termination row
    rect metal4 0 -3.0 $width 3.0
    label_port RFI metal4 0 -3.0 1.0 3.0
    place mt_term_rt RT $xr $yr
    for {set i 0} {$i < 6} {incr i} {
        set xc [expr {$xr + ($i - 2.5) * $pitch5}]
        if {$i == 0 || $i == 5} {
            # Dummies tied to VDNW at both ends, so LVS drops them
            set xe [expr {$i == 0 ? 0.55 : $width - 0.55}]
            foreach y0 {-0.47 3.055} {
                rect metal1 [expr {min($xe, $xc)}] $y0 [expr {max($xe, $xc)}] [expr {$y0 + 2.015}]
            }
        } else {
            stack [expr {$xc - 2.6}] -0.4 [expr {$xc + 2.6}] 1.45 1 4
            stack [expr {$xc - 2.6}] 3.2 [expr {$xc + 2.6}] 4.95 1 2
        }
    }

    # T bar from the row to the drains of M1
    set t_right [expr {$xr + 1.5 * $pitch5 + 2.845}]
    rect metal1 [expr {$xr - 1.5 * $pitch5 - 2.845}] 3.055 $t_right 5.07
    rect metal2 [expr {$xm - 8.0}] 3.055 $t_right 6.4

    # Stack of two devices
    # Odd columns leave upwards and even ones downwards on met2.
    foreach inst {M1 M2} ym [list $ym1 $ym2] {
        hole [expr {$xm - 8.515}] [expr {$ym - 3.55}] [expr {$xm + 8.515}] [expr {$ym + 3.55}]
        place mt_term_nfet $inst $xm $ym
        for {set k 0} {$k <= 32} {incr k} {
            set xc [expr {$xm + ($k - 16) * 0.48}]
            if {$k % 2} {
                rect metal1 [expr {$xc - 0.13}] [expr {$ym + 0.3}] [expr {$xc + 0.13}] [expr {$ym + 2.5}]
                rect via1 [expr {$xc - 0.13}] [expr {$ym + 0.35}] [expr {$xc + 0.13}] [expr {$ym + 2.4}]
                rect metal2 [expr {$xc - 0.145}] [expr {$ym + 0.3}] [expr {$xc + 0.145}] [expr {$ym + 5.5}]
            } else {
                rect metal1 [expr {$xc - 0.13}] [expr {$ym - 2.5}] [expr {$xc + 0.13}] [expr {$ym - 0.3}]
                rect via1 [expr {$xc - 0.13}] [expr {$ym - 2.4}] [expr {$xc + 0.13}] [expr {$ym - 0.35}]
                rect metal2 [expr {$xc - 0.145}] [expr {$ym - 4.1}] [expr {$xc + 0.145}] [expr {$ym - 0.3}]
            }
        }
        rect metal1 [expr {$xm - 7.105}] [expr {$ym + 2.66}] [expr {$xm + 9.5}] [expr {$ym + 2.89}]
        rect metal1 [expr {$xm - 7.585}] [expr {$ym - 2.89}] [expr {$xm + 9.5}] [expr {$ym - 2.66}]
    }

    # MID bar between the devices, and VSST strap on the top edge
    rect metal2 [expr {$xm - 7.9}] 14.6 [expr {$xm + 8.7}] 16.0
    stack [expr {$xm - 7.9}] 24.0 [expr {$xm + 7.9}] 25.5 2 4
    rect metal4 0 24.0 $width $ytop
    label_port VSST metal4 0 24.0 1.0 $ytop

    # Gate resistors at the gate contacts, joined to GT
    set xg [expr {$xm + 10.5}]
    lassign [snake mt_term_rg RG1 $xg 11.0 3 10.38] gate1 drive1
    rect metal1 [expr {$xm + 9.0}] [lindex $gate1 1] [expr {$xm + 9.5}] [expr {$ym1 + 2.89}]
    rect metal1 [expr {$xm + 9.0}] [lindex $gate1 1] [lindex $gate1 2] [lindex $gate1 3]
    lassign [snake mt_term_rg RG2 [expr {$xg + 2.5}] 18.0 3 10.38 v] gate2 drive2
    rect metal1 [expr {$xm + 9.0}] [expr {$ym2 - 2.89}] [expr {$xm + 9.5}] [expr {$ym2 + 2.89}]
    rect metal1 [expr {$xm + 9.0}] 21.1 [lindex $gate2 2] 22.0
    set pad [edge_pad GT [expr {$xm + 13.6}] $ytop top]
    rect metal1 [lindex $drive1 0] 14.1 [expr {$xm + 14.7}] 14.9
    rect metal1 [expr {$xm + 14.2}] 14.1 [expr {$xm + 14.7}] [lindex $pad 3]

    # Bleed resistors: RD1 from T to MID, RD2 from MID to VSST
    set yd 14.4       ;# keeps the rpm of RD clear of the termination row
    lassign [snake mt_term_rd RD1 28.665 $yd 7 14.67] t1 mid1
    lassign [snake mt_term_rd RD2 35.3 $yd 7 14.67 v] mid2 vsst
    rect metal1 [lindex $t1 0] 4.5 [lindex $t1 2] [lindex $t1 3]
    stack [expr {[lindex $mid1 0] - 0.08}] 19.6 [expr {[lindex $mid1 2] + 0.08}] 20.6 1 2
    stack [expr {[lindex $mid2 0] - 0.08}] 19.6 [expr {[lindex $mid2 2] + 0.08}] 20.6 1 2
    rect metal2 [expr {$xm + 8.1}] 14.6 [expr {$xm + 8.7}] 20.6
    rect metal2 [expr {$xm + 8.1}] 19.6 [expr {[lindex $mid2 2] + 0.08}] 20.6
    set yv [expr {[lindex $vsst 1] + 0.1}]
    stack [expr {[lindex $vsst 0] - 0.08}] $yv [expr {[lindex $vsst 2] + 0.08}] [expr {$yv + 1.0}] 1 2
    rect metal2 [lindex $vsst 0] $yv 38.8 [expr {$yv + 1.0}]
    rect metal2 38.2 $yv 38.8 25.5
    stack 38.2 24.2 38.8 25.5 2 4

    # P-well resistors below the line, each from its tap ring to VPW
    set ycb -12.215
    set xb2 29.9
    lassign [snake mt_term_rb RB1 10.8 $ycb 21 16.43 v] well1 return1
    lassign [snake mt_term_rb RB2 $xb2 $ycb 21 16.43 v] well2 return2
    set x2 [expr {$xb2 - 8.3}]   ;# left segment of RB2

    # PW1: tap ring of M1, down to RB1 and the bottom edge
    rect metal1 1.4 [expr {$ym1 - 3.2}] [expr {$xm - 8.135}] [expr {$ym1 - 2.2}]
    stack 1.4 [expr {$ym1 - 3.2}] 1.95 [expr {$ym1 - 2.2}] 1 3
    rect metal1 1.4 [lindex $well1 1] [lindex $well1 2] -4.1
    stack 1.4 [lindex $well1 1] 1.95 -4.1 1 3
    rect metal3 1.4 $ybot 1.95 [expr {$ym1 - 2.2}]
    rect metal3 1.4 $ybot 3.0 [expr {$ybot + 1.6}]
    label_port PW1 metal3 1.4 $ybot 3.0 [expr {$ybot + 1.6}]

    # PW2: tap ring of M2, past PW1 to RB2 and the bottom edge
    rect metal1 1.4 [expr {$ym2 - 3.2}] [expr {$xm - 8.135}] [expr {$ym2 - 2.2}]
    stack 1.4 [expr {$ym2 - 3.2}] 1.95 [expr {$ym2 - 2.2}] 1 3
    rect metal3 1.4 9.0 1.95 [expr {$ym2 - 2.2}]
    rect metal3 1.4 9.0 2.85 9.6
    rect metal3 2.3 -4.4 2.85 9.6
    rect metal3 2.3 -4.4 [expr {$x2 - 0.2}] -3.6
    rect metal1 [expr {$x2 - 0.75}] [lindex $well2 1] [lindex $well2 2] [lindex $well2 3]
    stack [expr {$x2 - 0.75}] [lindex $well2 1] [expr {$x2 - 0.2}] -3.6 1 3
    rect metal3 [expr {$x2 - 1.8}] $ybot [expr {$x2 - 0.2}] -3.6
    label_port PW2 metal3 [expr {$x2 - 1.8}] $ybot [expr {$x2 - 0.2}] [expr {$ybot + 1.6}]

    # VPW: both RB returns to the bottom edge
    foreach r [list $return1 $return2] {
        stack [expr {[lindex $r 0] - 0.08}] [lindex $r 1] [expr {[lindex $r 2] + 0.08}] [lindex $r 3] 1 2
    }
    rect metal2 [expr {[lindex $return1 0] - 0.05}] [lindex $return1 1] [expr {[lindex $return2 2] + 0.05}] [expr {[lindex $return1 1] + 0.8}]
    set pad [edge_pad VPW 30.0 $ybot bottom]
    rect metal2 30.0 [lindex $pad 1] 31.6 [lindex $return1 1]

    ring_pad VDNW 30.0 $ytop top

    select top cell
    snap $oldsnap
    units {*}$oldunits
}

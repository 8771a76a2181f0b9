namespace eval mt_series {
    namespace import ::draw::*
}

# SERIES LEAF

proc mt_series::draw {} {
    set oldunits [units]
    set oldsnap [snap]
    snap internal
    load mt_series -force
    select top cell

    set nf 24
    set xd 13.1       ;# device centre
    set half [expr {0.24 * $nf}]   ;# finger pitch 0.48 um
    set width 27.2
    set ybot -32.8
    set ytop 21.5
    set rfi_x 1.6     ;# left side of the RFI riser
    set rfa_x [expr {$xd + $half + 0.92}]

    # Generated devices
    device mt_series_nfet sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $nf guard 1 viagl 100 viasrc -50 viadrn +50
    # Serpentines extract as one resistor of nx * l - 4.16 + 0.13 (nx - 1) um,
    # which gives 36.66 um and 458.34 um against the schematic's 36.64 and 458.32.
    device mt_series_rg sky130_fd_pr__res_high_po_0p35 l 8.06 nx 5 snake 1 guard 0
    device mt_series_rb sky130_fd_pr__res_high_po_0p35 l 21.90 nx 21 snake 1 guard 0

    well_ring $width $ybot $ytop
    hole [expr {$xd - $half - 0.835}] -3.55 [expr {$xd + $half + 0.835}] 3.55
    place mt_series_nfet M1 $xd 0

    # Source and drain fingers
    # Odd columns (RFI) leave upwards and even ones (RFA) downwards on met2.
    # The generator puts met1 on the upper half of the RFI columns and the
    # lower half of the RFA columns only (viasrc -50, viadrn +50), so no met1
    # faces across a gap. li alone carries the other half of each finger,
    # an estimated 1 ohm a side, and at 32 fingers the RFI-RFA coupling fell
    # from 23.6 fF with met1 on 80% of each finger to 15.0 fF.
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$xd + ($k - $nf / 2) * 0.48}]
        if {$k % 2} {
            rect metal1 [expr {$xc - 0.13}] 0.3 [expr {$xc + 0.13}] 2.5
            rect via1 [expr {$xc - 0.13}] 0.35 [expr {$xc + 0.13}] 2.4
            rect metal2 [expr {$xc - 0.145}] 0.3 [expr {$xc + 0.145}] 5.2
        } else {
            rect metal1 [expr {$xc - 0.13}] -2.5 [expr {$xc + 0.13}] -0.3
            rect via1 [expr {$xc - 0.13}] -2.4 [expr {$xc + 0.13}] -0.35
            rect metal2 [expr {$xc - 0.145}] -5.2 [expr {$xc + 0.145}] -0.3
        }
    }

    # RFI comb and strap
    set comb [expr {$half + 0.22}]
    stack [expr {$xd - $comb}] 3.8 [expr {$xd + $comb}] 5.2 2 4
    rect metal4 $rfi_x 3.8 [expr {$xd + $comb}] 6.8
    rect metal4 $rfi_x -3.0 [expr {$rfi_x + 3.0}] 6.8
    rect metal4 0 -3.0 [expr {$rfi_x + 3.0}] 3.0
    label_port RFI metal4 0 -3.0 1.0 3.0

    # RFA comb and strap
    stack [expr {$xd - $comb}] -5.2 [expr {$xd + $comb}] -3.8 2 4
    rect metal4 [expr {$xd - $comb}] -6.8 [expr {$rfa_x + 3.0}] -3.8
    rect metal4 $rfa_x -6.8 [expr {$rfa_x + 3.0}] 3.0
    rect metal4 $rfa_x -3.0 $width 3.0
    label_port RFA metal4 [expr {$width - 1.0}] -3.0 $width 3.0

    # Gate strips and RG1 at the gate contact
    set strap [expr {$xd + $half + 1.82}]
    rect metal1 [expr {$xd - $half + 0.575}] 2.66 $strap 2.89
    rect metal1 [expr {$xd - $half + 0.095}] -2.89 $strap -2.66
    lassign [snake mt_series_rg RG1 [expr {$xd + $half + 3.82}] 12.7 5 8.06] gate drive
    rect metal1 [expr {$strap - 0.5}] -2.89 $strap [lindex $gate 3]
    rect metal1 [expr {$strap - 0.5}] [lindex $gate 1] [lindex $gate 2] [lindex $gate 3]
    set pad [edge_pad GS [expr {$xd + $half + 1.12}] $ytop top]
    rect metal1 [lindex $drive 0] [lindex $drive 1] [lindex $drive 2] [lindex $pad 3]
    rect metal1 [expr {$xd + $half + 1.12}] [lindex $pad 1] [lindex $drive 2] [lindex $pad 3]

    # RB1 below the device, from the tap ring to VPW; its first segment lies under the ring's left side
    set ring_x [expr {$xd - $half - 0.57}]
    lassign [snake mt_series_rb RB1 [expr {$ring_x + 8.25}] -18.45 21 21.90 v] well return
    rect metal1 [expr {$ring_x - 0.115}] [lindex $well 1] [expr {$ring_x + 0.115}] -3.0
    set pad [edge_pad VPW [expr {[lindex $return 0] - 0.8}] $ybot bottom]
    rect metal1 [lindex $return 0] [lindex $pad 1] [lindex $return 2] [lindex $return 3]

    # PW1 port, down the left side of RB1
    set pad [edge_pad PW1 [expr {$xd - 10.4}] $ybot bottom]
    rect metal1 [expr {$xd - 9.4}] [lindex $well 1] [expr {$ring_x + 0.115}] [lindex $well 3]
    rect metal1 [expr {$xd - 9.4}] [lindex $pad 1] [expr {$xd - 8.8}] [lindex $well 3]

    ring_pad VDNW [expr {$xd - 1.0}] $ybot bottom

    select top cell
    snap $oldsnap
    units {*}$oldunits
}

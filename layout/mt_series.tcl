# Series switch of the RF core: one interdigitated nfet on the line, drawn in um.

namespace eval mt_series {
    variable pitch 0.83   ;# res_high_po_0p35 segment pitch drawn by the generator
}

# DRAWING HELPERS

proc mt_series::um {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc mt_series::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc mt_series::hole {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase nwell
    paint pwell
}

# Metals lo..hi on one rectangle, with the vias between them inset
proc mt_series::stack {x1 y1 x2 y2 lo hi} {
    set inset {1 0.06 2 0.07 3 0.09}
    for {set m $lo} {$m <= $hi} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
    for {set m $lo} {$m < $hi} {incr m} {
        set d [dict get $inset $m]
        rect via$m [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

proc mt_series::label_port {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Kit generator cell, renamed so that every leaf owns its devices
proc mt_series::device {cell type args} {
    box values 0 0 0 0
    magic::gencell sky130::$type mt_generated {*}$args
    set generated [instance list celldef mt_generated]
    select cell mt_generated
    delete
    cellname rename $generated $cell
}

proc mt_series::place {cell inst x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    set placed [getcell $cell child 0 0 parent [um $x] [um $y]]
    select cell $placed
    identify $inst
    select clear
}

# Generator serpentine of nx segments, l tall each, centred on (x, y).
# Terminal A is the bottom head of the left segment, B the top head of
# the right one; "v" flips them.  Puts met1 on both heads and returns them.
proc mt_series::snake {cell inst x y nx l {flip ""}} {
    variable pitch
    if {$flip eq "v"} {
        set placed [getcell $cell v child 0 0 parent [um $x] [um $y]]
    } else {
        set placed [getcell $cell child 0 0 parent [um $x] [um $y]]
    }
    select cell $placed
    identify $inst
    select clear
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

# Deep n-well with its n-well ring, n-taps and met1 ring on VDNW
proc mt_series::well_ring {width ybot ytop} {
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
# inside the met1 ring.  Returns the stack box for the route to reach.
proc mt_series::edge_pad {name x edge side} {
    set s [expr {$side eq "top" ? -1 : 1}]
    set outer $edge
    set inner [expr {$edge + $s * 2.9}]
    set via [expr {$edge + $s * 2.0}]
    rect metal3 $x [expr {min($outer, $inner)}] [expr {$x + 1.6}] [expr {max($outer, $inner)}]
    stack $x [expr {min($via, $inner)}] [expr {$x + 1.6}] [expr {max($via, $inner)}] 1 3
    label_port $name metal3 $x [expr {min($outer, $via)}] [expr {$x + 1.6}] [expr {max($outer, $via)}]
    return [list $x [expr {min($via, $inner)}] [expr {$x + 1.6}] [expr {max($via, $inner)}]]
}

# Met3 pad on the VDNW met1 ring itself
proc mt_series::ring_pad {name x edge side} {
    set s [expr {$side eq "top" ? -1 : 1}]
    set inner [expr {$edge + $s * 1.6}]
    rect metal3 $x [expr {min($edge, $inner)}] [expr {$x + 1.6}] [expr {max($edge, $inner)}]
    set a [expr {$edge + $s * 0.55}]
    set b [expr {$edge + $s * 1.25}]
    stack $x [expr {min($a, $b)}] [expr {$x + 1.6}] [expr {max($a, $b)}] 1 3
    label_port $name metal3 $x [expr {min($edge, $inner)}] [expr {$x + 1.6}] [expr {max($edge, $inner)}]
}

# SERIES LEAF

proc mt_series::draw {} {
    set oldunits [units]
    set oldsnap [snap]
    snap internal
    load mt_series -force
    select top cell

    set xd 13.1       ;# device centre
    set width 27.2
    set ybot -27.3
    set ytop 21.5
    set rfi_x 1.6     ;# left side of the RFI riser
    set rfa_x [expr {$xd + 8.6}]

    # Generated devices
    device mt_series_nfet sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 32 guard 1 viagl 100 viasrc -50 viadrn +50
    # Serpentines extract as one resistor of nx * l - 4.16 + 0.13 (nx - 1) um,
    # which gives 27.24 um and 343.47 um against the schematic's 27.25 and 343.51.
    device mt_series_rg sky130_fd_pr__res_high_po_0p35 l 10.38 nx 3 snake 1 guard 0
    device mt_series_rb sky130_fd_pr__res_high_po_0p35 l 16.43 nx 21 snake 1 guard 0

    well_ring $width $ybot $ytop
    hole [expr {$xd - 8.515}] -3.55 [expr {$xd + 8.515}] 3.55
    place mt_series_nfet M1 $xd 0

    # Source and drain fingers
    # Odd columns (RFI) leave upwards and even ones (RFA) downwards on met2.
    # The generator puts met1 on the upper half of the RFI columns and the
    # lower half of the RFA columns only (viasrc -50, viadrn +50), so no met1
    # faces across a gap.  li alone carries the other half of each finger,
    # which adds roughly 1 ohm a side but halves the RFI-RFA coupling.
    for {set k 0} {$k <= 32} {incr k} {
        set xc [expr {$xd + ($k - 16) * 0.48}]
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
    stack [expr {$xd - 7.9}] 3.8 [expr {$xd + 7.9}] 5.2 2 4
    rect metal4 $rfi_x 3.8 [expr {$xd + 7.9}] 6.8
    rect metal4 $rfi_x -3.0 [expr {$rfi_x + 3.0}] 6.8
    rect metal4 0 -3.0 [expr {$rfi_x + 3.0}] 3.0
    label_port RFI metal4 0 -3.0 1.0 3.0

    # RFA comb and strap
    stack [expr {$xd - 7.9}] -5.2 [expr {$xd + 7.9}] -3.8 2 4
    rect metal4 [expr {$xd - 7.9}] -6.8 [expr {$rfa_x + 3.0}] -3.8
    rect metal4 $rfa_x -6.8 [expr {$rfa_x + 3.0}] 3.0
    rect metal4 $rfa_x -3.0 $width 3.0
    label_port RFA metal4 [expr {$width - 1.0}] -3.0 $width 3.0

    # Gate strips and RG1 at the gate contact
    rect metal1 [expr {$xd - 7.105}] 2.66 [expr {$xd + 9.5}] 2.89
    rect metal1 [expr {$xd - 7.585}] -2.89 [expr {$xd + 9.5}] -2.66
    lassign [snake mt_series_rg RG1 [expr {$xd + 10.5}] 12.7 3 10.38] gate drive
    rect metal1 [expr {$xd + 9.0}] -2.89 [expr {$xd + 9.5}] [lindex $gate 3]
    rect metal1 [expr {$xd + 9.0}] [lindex $gate 1] [lindex $gate 2] [lindex $gate 3]
    set pad [edge_pad GS [expr {$xd + 8.0}] $ytop top]
    rect metal1 [lindex $drive 0] [lindex $drive 1] [lindex $drive 2] [lindex $pad 3]
    rect metal1 [expr {$xd + 8.0}] [lindex $pad 1] [lindex $drive 2] [lindex $pad 3]

    # RB1 below the device, from the tap ring to VPW
    lassign [snake mt_series_rb RB1 $xd -15.715 21 16.43 v] well return
    rect metal1 [expr {$xd - 8.365}] [lindex $well 1] [expr {$xd - 8.135}] -3.0
    set pad [edge_pad VPW [expr {$xd + 7.5}] $ybot bottom]
    rect metal1 [lindex $return 0] [lindex $pad 1] [lindex $return 2] [lindex $return 3]

    # PW1 port, down the left side of RB1
    set pad [edge_pad PW1 [expr {$xd - 10.4}] $ybot bottom]
    rect metal1 [expr {$xd - 9.4}] [lindex $well 1] [expr {$xd - 8.135}] [lindex $well 3]
    rect metal1 [expr {$xd - 9.4}] [lindex $pad 1] [expr {$xd - 8.8}] [lindex $well 3]

    ring_pad VDNW [expr {$xd - 1.0}] $ybot bottom

    select top cell
    snap $oldsnap
    units {*}$oldunits
}

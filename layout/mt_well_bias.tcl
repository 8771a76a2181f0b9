source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval mt_well_bias {
    namespace import ::draw::*
    variable mim_width 31.86    ;# generated 30 by 30 um MIM, bottom plate and its contact strip
    variable mim_height 30.4
    variable mim_base 2.2       ;# bottom plates above the pads, 1.34 um from capm (capm.11)
    variable ring_half 1.42     ;# two-segment serpentine with its guard ring, centre to p-well edge
    variable strap 0.52         ;# VDD strap over the rings' top side
}

# Magic extracts a serpentine of nx segments of length l as one resistor of
# nx (l + 0.13) - 4.29 um, so l is chosen to give the schematic's length.
proc mt_well_bias::segment {length nx} {
    return [format %.2f [expr {round((($length + 4.29) / $nx - 0.13) * 100) / 100.0}]]
}

# HEADS
# A serpentine placed with orientation 90 runs along x with both end contacts
# at its left end, 2.16 um long, one in each segment (centred at y +- 0.415).
proc mt_well_bias::head {x0 yc} {
    rect mcon [expr {$x0 + 0.085}] [expr {$yc - 0.095}] [expr {$x0 + 2.07}] [expr {$yc + 0.095}]
    rect metal1 [expr {$x0 + 0.025}] [expr {$yc - 0.125}] [expr {$x0 + 2.13}] [expr {$yc + 0.125}]
}

proc mt_well_bias::pad {x y to} {
    stack [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}] 1 $to 0.1
}

# DEVICES
proc mt_well_bias::draw {} {
    variable mim_width
    variable mim_height
    variable mim_base
    variable ring_half
    variable strap

    set rn_l [segment 99.27 2]
    set rp_l [segment 9.09 2]
    load mt_well_bias -silent
    device mt_well_bias_rn sky130_fd_pr__res_high_po_0p35 l $rn_l nx 2 snake 1
    device mt_well_bias_rp sky130_fd_pr__res_high_po_0p35 l $rp_l nx 2 snake 1
    device mt_well_bias_mim sky130_fd_pr__cap_mim_m3_1 w 30 l 30

    set width [expr {2 * $mim_width}]
    set mim_top [expr {$mim_base + $mim_height}]
    set yc [expr {$mim_base + $mim_height / 2.0}]
    set yr [expr {$mim_top + $ring_half}]
    set height [expr {$yr + $ring_half}]

    # Capacitors side by side, bottom plates abutting
    place mt_well_bias_mim CN [expr {$mim_width / 2.0}] $yc
    place mt_well_bias_mim CP [expr {1.5 * $mim_width}] $yc

    # Resistors along the top, their guard rings side by side. Sharing one ring side would
    # bring the two rpm layers closer than 0.84 um (rpm.2).
    set xn [expr {$rn_l / 2.0 + 0.83}]
    set xp [expr {2 * $xn + $rp_l / 2.0 + 0.83}]
    place mt_well_bias_rn RN $xn $yr 90
    place mt_well_bias_rp RP $xp $yr 90
    set rn_x [expr {$xn - $rn_l / 2.0}]
    set rp_x [expr {$xp - $rp_l / 2.0}]
    set upper [expr {$yr + 0.415}]
    set lower [expr {$yr - 0.415}]

    # STRAPS AND PADS
    rect metal1 0 [expr {$height - $strap}] $width $height
    rect metal1 0 0 $width 0.8

    # Bottom plates reach the VSS strap on met3 either side of the pads
    foreach {x0 x1} [list 0 6.6 12.4 $width] {
        stack $x0 0 $x1 0.8 1 3
        rect metal3 $x0 0 $x1 [expr {$mim_base + 0.2}]
    }
    foreach x {7.2 10.2} {
        stack $x 0 [expr {$x + 1.6}] 1.0 3 4
    }

    # VDNW: CN's top plate down to its pad
    rect metal4 7.2 0 8.8 [expr {$mim_base + 0.9}]

    # VPW: CP's top plate under CN to its pad
    rect metal4 10.2 0 35.0 1.0
    rect metal4 33.0 0 35.0 [expr {$mim_base + 0.9}]

    # RN: VDD on its lower head, rising inside the ring, VDNW on its upper head.
    # Met3 of the VDNW stack on the lower head would come within 1.34 um of CN's capm (capm.11).
    head $rn_x $lower
    rect metal1 0.4 [expr {$lower - 0.125}] [expr {$rn_x + 0.1}] [expr {$lower + 0.125}]
    rect metal1 0.4 [expr {$lower - 0.125}] 0.62 $height
    head $rn_x $upper
    set x [expr {$rn_x + 1.77}]
    pad $x $upper 4
    rect metal4 [expr {$x - 0.26}] [expr {$mim_top - 0.8}] [expr {$x + 0.26}] [expr {$upper + 0.26}]

    # RP: VSS on its lower head, tied to both guard rings and down to CP's bottom plate
    head $rp_x $lower
    set rn_ring [expr {2 * $xn - 0.35}]
    set rp_ring [expr {$rp_x - 0.65}]
    rect metal1 [expr {$rn_ring - 0.06}] [expr {$lower - 0.125}] [expr {$rp_x + 0.1}] [expr {$lower + 0.125}]
    foreach x [list $rn_ring $rp_ring] {
        rect mcon $x [expr {$lower - 0.085}] [expr {$x + 0.17}] [expr {$lower + 0.085}]
    }
    set x [expr {$rp_x + 0.34}]
    pad $x $lower 3
    rect metal3 [expr {$x - 0.26}] [expr {$mim_top - 0.5}] [expr {$x + 0.26}] [expr {$lower + 0.26}]

    # RP: VPW on its upper head, down to CP's top plate
    head $rp_x $upper
    set x [expr {$rp_x + 1.79}]
    pad $x $upper 4
    rect metal4 [expr {$x - 0.26}] [expr {$mim_top - 0.8}] [expr {$x + 0.26}] [expr {$upper + 0.26}]

    # PORTS
    label_port VDD metal1 0 [expr {$height - $strap}] $width $height
    label_port VSS metal1 0 0 $width 0.8
    label_port VDNW metal3 7.2 0 8.8 1.0
    label_port VPW metal3 10.2 0 11.8 1.0
}

set saved_snap [snap]
snap internal
mt_well_bias::draw
select top cell
puts "mt_well_bias bbox [draw::current_box]"
snap $saved_snap

writeall force
gds write mt_well_bias.gds
puts "mt_well_bias layout written"
quit -noprompt

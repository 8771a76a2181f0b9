set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir draw.tcl]

namespace eval mt_driver {
    namespace import ::draw::*
    variable width 22.1
    # Other nets keep 0.28 um from the VSS strap, so that the level above may join it into
    # wide metal (met1.3b).
    variable strap 0.8
    variable ndiff_top 2.1     ;# NMOS diffusions end here, so their gate contacts line up
    variable pdiff_bottom 3.8  ;# PMOS diffusions start here
    variable well_bottom 3.3   ;# down to the wells that the generator draws round the PMOS
    variable well_right 5.75
    variable pad_width 1.6
    variable pad_left {EN 1.2 GS 1.2 GT 5.2}   ;# the macro lands on these met3 pads
    # The generator centres each device's outline, so with a gate contact on one side only
    # the channel sits off the origin by these amounts (towards the side without one).
    variable nmos_offset -0.155
    variable pmos_offset 0.18

    # Inverter columns: gate x, PMOS and NMOS widths, output net
    variable columns {
        1 0.65 0.84 0.42 ENB
        2 2.10 2 1 GS
        3 3.55 0.84 0.42 X3
        4 5.00 2 1 GT
    }
    # Gate input of each column after the first
    variable inputs {2 ENB 3 ENB 4 X3}
    variable tracks {ENB 2.75 X3 3.2}   ;# met2 track centres between the NMOS and PMOS rows

    # Pull-down chain MK1 (EN) to MK8 (VSS), 15 um gates along x, and the cell as tall as
    # the chain needs
    variable chain_count 8
    variable chain_x 14.0
    variable chain_bottom 1.3
    variable chain_pitch 1.2
    variable en_track [expr {$chain_bottom + ($chain_count - 1) * $chain_pitch}]   ;# level with MK1
    variable height [expr {$en_track + 1.2}]
}

# SHAPES

proc mt_driver::cut1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mt_driver::cut2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip under a strap, its contacts 0.1 um inside the diffusion
proc mt_driver::tap {diff cut x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    via $cut $x0 $y0 $x1 $y1 0.1
    via mcon $x0 $y0 $x1 $y1 0.1
}

proc mt_driver::gate_x {index} {
    variable columns
    foreach {column x wp wn net} $columns {
        if {$column == $index} {
            return $x
        }
    }
    error "no column $index"
}

# Centre of the output bar that drives a net
proc mt_driver::output_x {net} {
    variable columns
    foreach {column x wp wn output} $columns {
        if {$output eq $net} {
            return [expr {$x + 0.45}]
        }
    }
    error "no column drives $net"
}

# DEVICES

proc mt_driver::draw_devices {} {
    variable columns
    variable ndiff_top
    variable pdiff_bottom
    variable chain_count
    variable chain_x
    variable chain_bottom
    variable chain_pitch
    variable nmos_offset
    variable pmos_offset

    load mt_driver -force

    # PMOS gate contacts face down and NMOS ones up, into the gap between the rows
    device mt_driver_p084 sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
    device mt_driver_p200 sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
    device mt_driver_n042 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    device mt_driver_n100 sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
    device mt_driver_long sky130_fd_pr__nfet_01v8 w 0.42 l 15 nf 1 guard 0 topc 1 botc 0

    foreach {column x wp wn net} $columns {
        set p [format %03d [expr {round($wp * 100)}]]
        set n [format %03d [expr {round($wn * 100)}]]
        place mt_driver_p$p MP$column $x [expr {$pdiff_bottom + $wp / 2.0 - $pmos_offset}]
        place mt_driver_n$n MN$column $x [expr {$ndiff_top - $wn / 2.0 - $nmos_offset}]
    }
    for {set k 1} {$k <= $chain_count} {incr k} {
        set y [expr {$chain_bottom + ($chain_count - $k) * $chain_pitch}]
        place mt_driver_long MK$k $chain_x [expr {$y - $nmos_offset}]
    }
}

# STRAPS AND TAPS

proc mt_driver::draw_straps {} {
    variable width
    variable height
    variable strap
    variable well_bottom
    variable well_right
    rect metal1 0 0 $width $strap
    rect metal1 0 [expr {$height - $strap}] $width $height
    tap psd psc 0.2 0.2 [expr {$width - 0.2}] 0.6
    rect nwell 0 $well_bottom $well_right $height
    tap nsd nsc 0.25 [expr {$height - 0.6}] [expr {$well_right - 0.25}] [expr {$height - 0.2}]
}

# INVERTERS
# Sources run straight to the straps. The output bar joins both drains 0.15 um clear of the
# gate contacts, and the gate bar joins the two gate contacts.
proc mt_driver::draw_inverters {} {
    variable columns
    variable height
    variable strap
    variable ndiff_top
    variable pdiff_bottom
    foreach {column x wp wn net} $columns {
        set nb [expr {$ndiff_top - $wn}]
        set nc [expr {$ndiff_top - $wn / 2.0}]
        set pc [expr {$pdiff_bottom + $wp / 2.0}]
        set pt [expr {$pdiff_bottom + $wp}]
        rect metal1 [expr {$x - 0.335}] [expr {$strap / 2.0}] [expr {$x - 0.105}] $nc
        rect metal1 [expr {$x - 0.335}] $pc [expr {$x - 0.105}] [expr {$height - $strap / 2.0}]
        rect metal1 [expr {$x + 0.3}] $nb [expr {$x + 0.6}] $pt
        rect metal1 [expr {$x - 0.145}] [expr {$ndiff_top + 0.16}] [expr {$x + 0.145}] [expr {$pdiff_bottom - 0.16}]
    }
}

# One met2 track for each inner net, from its driver's output bar to the gate bars it feeds
proc mt_driver::draw_inputs {} {
    variable inputs
    variable tracks
    dict for {net y} $tracks {
        set xs [list [output_x $net]]
        foreach {column input} $inputs {
            if {$input eq $net} {
                lappend xs [gate_x $column]
            }
        }
        if {[llength $xs] < 2} {
            continue
        }
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        rect metal2 [expr {$x0 - 0.16}] [expr {$y - 0.15}] [expr {$x1 + 0.16}] [expr {$y + 0.15}]
        foreach xv $xs {
            cut1 $xv $y
        }
    }
}

# PULL-DOWN CHAIN
# MK1 sits under the VDD strap and the last device above the VSS strap. Links alternate ends,
# 0.16 um clear of the next device's gate strip, and a spine joins every gate strip to VDD.
proc mt_driver::draw_chain {} {
    variable chain_count
    variable chain_x
    variable chain_bottom
    variable chain_pitch
    variable height
    variable strap
    set right [expr {$chain_x + 7.64}]
    set left [expr {$chain_x - 7.94}]
    for {set k 1} {$k <= $chain_count} {incr k} {
        set y [expr {$chain_bottom + ($chain_count - $k) * $chain_pitch}]
        set x [expr {$k % 2 ? $right : $left}]
        set y0 [expr {$k < $chain_count ? $y - $chain_pitch - 0.21 : $strap / 2.0}]
        rect metal1 $x $y0 [expr {$x + 0.3}] [expr {$y + 0.21}]
    }
    rect metal1 [expr {$chain_x - 0.2}] [expr {$chain_bottom + 0.37}] [expr {$chain_x + 0.2}] \
        [expr {$height - $strap / 2.0}]
}

# PINS

proc mt_driver::pad {name x0 y0 y1} {
    variable pad_width
    rect metal3 $x0 $y0 [expr {$x0 + $pad_width}] $y1
    label_port $name metal3 $x0 $y0 [expr {$x0 + $pad_width}] $y1
}

# EN drops from its pad onto a met2 track to MK1, and down to the first gate bar beside the
# X3 track. GS and GT rise from their pads onto the NMOS drains of their inverters.
proc mt_driver::draw_pins {} {
    variable width
    variable height
    variable strap
    variable tracks
    variable en_track
    variable chain_x
    variable pad_width
    variable pad_left
    set x1 [gate_x 1]
    set land [dict get $tracks X3]
    set mk1 [expr {$chain_x - 7.9}]
    rect metal2 [expr {$x1 - 0.15}] [expr {$land - 0.2}] [expr {$x1 + 0.15}] [expr {$en_track + 0.15}]
    rect metal2 [expr {$x1 - 0.15}] [expr {$en_track - 0.15}] [expr {$mk1 + 0.16}] [expr {$en_track + 0.15}]
    cut1 $x1 $land
    rect metal1 [expr {$chain_x - 8.2}] [expr {$en_track - 0.21}] [expr {$chain_x - 7.6}] [expr {$en_track + 0.21}]
    cut1 $mk1 $en_track
    set x0 [dict get $pad_left EN]
    cut2 [expr {$x0 + $pad_width / 2.0}] $en_track
    pad EN $x0 [expr {$en_track - 0.2}] $height

    foreach net {GS GT} {
        set x [output_x $net]
        set y 1.55
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        cut1 $x $y
        cut2 $x $y
        pad $net [dict get $pad_left $net] 0 1.8
    }

    label_port VDD metal1 0 [expr {$height - $strap}] $width $height
    label_port VSS metal1 0 0 $width $strap
}

# DRIVER
set saved_snap [snap]
snap internal
mt_driver::draw_devices
mt_driver::draw_straps
mt_driver::draw_inverters
mt_driver::draw_inputs
mt_driver::draw_chain
mt_driver::draw_pins
select top cell
snap $saved_snap

writeall force
gds write mt_driver.gds
puts "mt_driver layout written"
quit -noprompt

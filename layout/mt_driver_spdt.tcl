set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir draw.tcl]

namespace eval mt_driver_spdt {
    namespace import ::draw::*
    variable strap 0.8
    variable pitch 1.45        ;# column pitch
    variable ndiff_top 6.1     ;# NMOS diffusions end here, so their gate contacts line up
    variable track_pitch 0.45  ;# met2 tracks between the NMOS and PMOS rows
    variable pad_width 1.6
    # The generator centres each device's outline, so with a gate contact on one side only
    # the channel sits off the origin by these amounts (towards the side without one).
    variable nmos_offset -0.155
    variable pmos_offset 0.18

    # Columns from left to right. Each has one gate net, a PMOS and an NMOS below it ("-" where
    # there is none), and each device's width and its left and right terminal nets. Left terminals
    # reach the straps, or the right terminal of the NMOS before them in a series stack. Each MR
    # replica capacitor is four 5 um devices, one column each.
    variable columns {
        -    MR1A REPLICA1 -    -   -        5    VSS     VSS
        -    MR1B REPLICA1 -    -   -        5    VSS     VSS
        -    MR1C REPLICA1 -    -   -        5    VSS     VSS
        -    MR1D REPLICA1 -    -   -        5    VSS     VSS
        MPE1 MNE1 REPLICA1 0.84 VDD OPEN1    4    VSS     OPEN1
        MP1  MN1  SEL      0.84 VDD SELB     0.42 VSS     SELB
        MPC1 MNC1 OPEN2    0.84 VDD DRIVE1B  1.26 VSS     STACK1B
        MPB1 MNB1 SELB     0.84 VDD DRIVE1B  1.26 STACK1B STACK1A
        MPA1 MNA1 EN       0.84 VDD DRIVE1B  1.26 STACK1A DRIVE1B
        MPS1 MNS1 DRIVE1B  2    VDD GS1      1    VSS     GS1
        MPD1 MND1 DRIVE1B  0.84 VDD DRIVE1   0.42 VSS     DRIVE1
        MPT1 MNT1 DRIVE1   2    VDD GT1      1    VSS     GT1
        MPTB MNTB DRIVE2B  0.84 VDD TERMB    0.84 VSS     TERMS
        MPTA MNTA DRIVE1B  0.84 VDD TERMB    0.84 TERMS   TERMB
        MPTT MNTT TERMB    2    VDD GTT      1    VSS     GTT
        MPC2 MNC2 OPEN1    0.84 VDD DRIVE2B  1.26 VSS     STACK2B
        MPB2 MNB2 SEL      0.84 VDD DRIVE2B  1.26 STACK2B STACK2A
        MPA2 MNA2 EN       0.84 VDD DRIVE2B  1.26 STACK2A DRIVE2B
        MPS2 MNS2 DRIVE2B  2    VDD GS2      1    VSS     GS2
        MPD2 MND2 DRIVE2B  0.84 VDD DRIVE2   0.42 VSS     DRIVE2
        MPT2 MNT2 DRIVE2   2    VDD GT2      1    VSS     GT2
        MPE2 MNE2 REPLICA2 0.84 VDD OPEN2    4    VSS     OPEN2
        -    MR2A REPLICA2 -    -   -        5    VSS     VSS
        -    MR2B REPLICA2 -    -   -        5    VSS     VSS
        -    MR2C REPLICA2 -    -   -        5    VSS     VSS
        -    MR2D REPLICA2 -    -   -        5    VSS     VSS
    }
    variable outputs {GS1 GT1 GTT GS2 GT2}   ;# met3 pads on the bottom edge, over their drains

    # Pull-down chains of eight 15 um gates, MK1 on the pin and MK8 on VSS
    variable chains {MKE EN 8.8 MKS SEL 25.8}   ;# prefix, pin, centre x
    variable chain_bottom 1.3

    # Replica resistors, 32 segments each. The head next to the replica capacitor is REPLICA.
    variable replica_nx 32
    variable replicas {RR1 GS1 REPLICA1 RR2 REPLICA2 GS2}   ;# resistor, left head, right head
}

# SHAPES

proc mt_driver_spdt::cut1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mt_driver_spdt::cut2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Met1 to met3 at one point
proc mt_driver_spdt::riser {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut1 $x $y
    cut2 $x $y
}

# Tap strip under a strap, its contacts 0.1 um inside the diffusion
proc mt_driver_spdt::tap {diff cut x0 y0 x1 y1} {
    rect $diff $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    via $cut $x0 $y0 $x1 $y1 0.1
    via mcon $x0 $y0 $x1 $y1 0.1
}

proc mt_driver_spdt::supply {net} {
    return [expr {$net in {VDD VSS}}]
}

# Magic extracts a serpentine of nx segments of length l as one resistor of
# nx (l + 0.13) - 4.29 um, so l is chosen to give the schematic's length.
proc mt_driver_spdt::segment {length nx} {
    return [format %.2f [expr {round((($length + 4.29) / $nx - 0.13) * 100) / 100.0}]]
}

# FLOORPLAN

proc mt_driver_spdt::column_x {index} {
    variable logic_x
    variable pitch
    return [expr {$logic_x + $index * $pitch}]
}

# From left to right: the chains, RR1, the columns and RR2
proc mt_driver_spdt::plan_x {} {
    variable chains
    variable replica_nx
    variable columns
    variable logic_x
    variable replica_x
    variable width
    variable length [segment 366.4 $replica_nx]
    variable half_span [expr {($replica_nx - 1) / 2.0 * $::draw::pitch}]
    # The guard ring's lower side lies on the VSS tap strip
    variable replica_y [expr {$length / 2.0 + 1.08}]
    set ring_half [expr {$half_span + 1.005}]   ;# to the edge of the ring's p-well
    set chain_end [expr {[lindex $chains end] + 7.94}]
    set first [expr {$chain_end + 1.2 + $ring_half}]
    set logic_x [expr {$first + $ring_half + 1.5}]
    set last [column_x [expr {[llength $columns] / 9 - 1}]]
    set second [expr {$last + 0.6 + 1.2 + $ring_half}]
    set replica_x [list $first $second]
    set width [expr {$second + $ring_half + 0.3}]
}

# The x of every point where a net meets its track
proc mt_driver_spdt::collect_pins {} {
    variable columns
    variable replicas
    variable half_span
    variable chains
    variable replica_x
    set pins [dict create]
    set index 0
    foreach {pname nname gate wp pleft pright wn nleft nright} $columns {
        set x [column_x $index]
        dict lappend pins $gate $x
        if {$pname ne "-" && ![supply $pright]} {
            dict lappend pins $pright [expr {$x + 0.45}]
        }
        if {$pname eq "-" && ![supply $nright]} {
            error "$nname: an NMOS alone has no way to the tracks from $nright"
        }
        incr index
    }
    foreach {name left right} $replicas xc $replica_x {
        dict lappend pins $left [expr {$xc - $half_span}]
        dict lappend pins $right [expr {$xc + $half_span}]
    }
    foreach {prefix pin xc} $chains {
        dict lappend pins $pin [expr {$xc - 7.9}]
    }
    return $pins
}

# Tracks by the left-edge rule: each net with two pins or more takes the lowest track that
# is free over its span.
proc mt_driver_spdt::assign_tracks {pins} {
    set spans {}
    dict for {net xs} $pins {
        if {[llength $xs] < 2} {
            continue
        }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    set tracks [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x0 x1
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.8 <= $x0} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends 0
        }
        lset ends $chosen $x1
        dict set tracks $net $chosen
    }
    return [list $tracks [llength $ends]]
}

proc mt_driver_spdt::track_y {net} {
    variable tracks
    variable ndiff_top
    variable track_pitch
    return [expr {$ndiff_top + 0.6 + [dict get $tracks $net] * $track_pitch}]
}

proc mt_driver_spdt::plan {} {
    variable ndiff_top
    variable track_pitch
    variable pins
    variable tracks
    variable pdiff_bottom
    variable height
    variable chain_bottom
    variable chain_pitch
    plan_x
    set pins [collect_pins]
    lassign [assign_tracks $pins] tracks count
    set pdiff_bottom [expr {$ndiff_top + 0.6 + ($count - 1) * $track_pitch + 0.6}]
    set height [expr {$pdiff_bottom + 3.5}]
    puts "mt_driver_spdt tracks $count: $tracks"

    # MK1 above the tracks, so that its pad's riser clears them
    set chain_pitch [format %.2f [expr {($pdiff_bottom + 0.3 - $chain_bottom) / 7.0}]]
    if {$chain_pitch < 1.2} {
        error "chain pitch $chain_pitch under 1.2 um: too few tracks to lift MK1 clear of them"
    }
}

# DEVICES

proc mt_driver_spdt::device_name {type width} {
    return [format "mt_driver_spdt_%s%03d" $type [expr {round($width * 100)}]]
}

proc mt_driver_spdt::draw_devices {} {
    variable columns
    variable ndiff_top
    variable pdiff_bottom
    variable nmos_offset
    variable pmos_offset
    variable chains
    variable chain_bottom
    variable chain_pitch
    variable replicas
    variable replica_nx
    variable replica_x
    variable replica_y
    variable length

    load mt_driver_spdt -force

    # PMOS gate contacts face down and NMOS ones up, into the channel between the rows
    set made {}
    foreach {pname nname gate wp pleft pright wn nleft nright} $columns {
        if {$pname ne "-" && [device_name p $wp] ni $made} {
            device [device_name p $wp] sky130_fd_pr__pfet_01v8 w $wp l 0.15 nf 1 guard 0 topc 0 botc 1
            lappend made [device_name p $wp]
        }
        if {[device_name n $wn] ni $made} {
            device [device_name n $wn] sky130_fd_pr__nfet_01v8 w $wn l 0.15 nf 1 guard 0 topc 1 botc 0
            lappend made [device_name n $wn]
        }
    }
    device mt_driver_spdt_long sky130_fd_pr__nfet_01v8 w 0.42 l 15 nf 1 guard 0 topc 1 botc 0
    device mt_driver_spdt_replica sky130_fd_pr__res_high_po_0p35 l $length nx $replica_nx snake 1

    set index 0
    foreach {pname nname gate wp pleft pright wn nleft nright} $columns {
        set x [column_x $index]
        if {$pname ne "-"} {
            place [device_name p $wp] $pname $x [expr {$pdiff_bottom + $wp / 2.0 - $pmos_offset}]
        }
        place [device_name n $wn] $nname $x [expr {$ndiff_top - $wn / 2.0 - $nmos_offset}]
        incr index
    }
    foreach {prefix pin xc} $chains {
        for {set k 1} {$k <= 8} {incr k} {
            set y [expr {$chain_bottom + (8 - $k) * $chain_pitch}]
            place mt_driver_spdt_long $prefix$k $xc [expr {$y - $nmos_offset}]
        }
    }
    foreach {name left right} $replicas xc $replica_x {
        place mt_driver_spdt_replica $name $xc $replica_y
    }
}

# STRAPS AND TAPS

proc mt_driver_spdt::draw_straps {} {
    variable width
    variable height
    variable strap
    variable pdiff_bottom
    variable columns
    variable replica_x
    variable half_span
    rect metal1 0 0 $width $strap
    rect metal1 0 [expr {$height - $strap}] $width $height

    # The resistors' guard rings join the VSS tap strip, which has no contacts of its own
    # there, since they would merge with the rings' into shapes that are not rectangles.
    tap psd psc 0.2 0.2 [expr {$width - 0.2}] 0.6
    foreach xc $replica_x {
        set reach [expr {$half_span + 1.2}]
        area [expr {$xc - $reach}] 0.2 [expr {$xc + $reach}] 0.6
        erase psc
        paint psd
        paint locali
        via mcon [expr {$xc - $reach}] 0.2 [expr {$xc + $reach}] 0.6 0.1
    }

    # One n-well over the PMOS row
    set xs {}
    set index 0
    foreach {pname nname gate wp pleft pright wn nleft nright} $columns {
        if {$pname ne "-"} {
            lappend xs [column_x $index]
        }
        incr index
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.75}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.95}]
    rect nwell $left [expr {$pdiff_bottom - 0.5}] $right $height
    tap nsd nsc [expr {$left + 0.25}] [expr {$height - 0.6}] [expr {$right - 0.25}] [expr {$height - 0.2}]
}

# COLUMNS
# Sources on a supply run straight to their strap. Drains on one net share a bar 0.15 um clear of
# the gate bar, which joins the two gate contacts. A PMOS drain alone drops to its track, and
# an NMOS drain inside a stack is joined to the next device's left terminal.
proc mt_driver_spdt::draw_columns {} {
    variable columns
    variable height
    variable strap
    variable ndiff_top
    variable pdiff_bottom
    variable tracks
    set index 0
    set previous ""
    foreach {pname nname gate wp pleft pright wn nleft nright} $columns {
        set x [column_x $index]
        set nb [expr {$ndiff_top - $wn}]
        set nc [expr {$ndiff_top - $wn / 2.0}]

        # Gate bar
        set top [expr {$pdiff_bottom - 0.16}]
        if {$pname eq "-"} {
            set top [expr {[track_y $gate] + 0.2}]
        }
        rect metal1 [expr {$x - 0.145}] [expr {$ndiff_top + 0.16}] [expr {$x + 0.145}] $top
        if {[dict exists $tracks $gate]} {
            cut1 $x [track_y $gate]
        }

        # NMOS terminals
        if {$nleft eq "VSS"} {
            rect metal1 [expr {$x - 0.335}] [expr {$strap / 2.0}] [expr {$x - 0.105}] $nc
        } elseif {$previous ne "" && $nleft eq [lindex $previous 1]} {
            set bottom [expr {$ndiff_top - min($wn, [lindex $previous 2])}]
            rect metal1 [expr {[lindex $previous 0] + 0.105}] $bottom [expr {$x - 0.105}] $ndiff_top
        } else {
            error "$nname: left terminal $nleft is neither VSS nor the drain before it"
        }
        if {$nright eq "VSS"} {
            rect metal1 [expr {$x + 0.105}] [expr {$strap / 2.0}] [expr {$x + 0.335}] $nc
        }
        set previous [list $x $nright $wn]

        # PMOS terminals
        if {$pname ne "-"} {
            set pc [expr {$pdiff_bottom + $wp / 2.0}]
            set pt [expr {$pdiff_bottom + $wp}]
            if {$pleft ne "VDD"} {
                error "$pname: left terminal $pleft is not VDD"
            }
            rect metal1 [expr {$x - 0.335}] $pc [expr {$x - 0.105}] [expr {$height - $strap / 2.0}]
            if {$pright eq $nright} {
                rect metal1 [expr {$x + 0.3}] $nb [expr {$x + 0.6}] $pt
            } elseif {[dict exists $tracks $pright]} {
                rect metal1 [expr {$x + 0.3}] [expr {[track_y $pright] - 0.2}] [expr {$x + 0.6}] $pt
            }
            if {[dict exists $tracks $pright]} {
                cut1 [expr {$x + 0.45}] [track_y $pright]
            }
        }
        incr index
    }
}

# TRACKS

proc mt_driver_spdt::draw_tracks {} {
    variable pins
    variable tracks
    dict for {net xs} $pins {
        if {![dict exists $tracks $net]} {
            continue
        }
        set y [track_y $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    }
}

# PULL-DOWN CHAINS
# MK1 sits above the tracks and MK8 above the VSS strap. Links alternate ends, 0.16 um clear of
# the next device's gate strip, and a spine joins every gate strip to VDD. MK1 and MK8 both
# end on the left: MK1 on its pin's pad, MK8 on VSS.
proc mt_driver_spdt::draw_chains {} {
    variable chains
    variable chain_bottom
    variable chain_pitch
    variable height
    variable strap
    variable pad_width
    foreach {prefix pin xc} $chains {
        set right [expr {$xc + 7.64}]
        set left [expr {$xc - 7.94}]
        for {set k 1} {$k < 8} {incr k} {
            set y [expr {$chain_bottom + (8 - $k) * $chain_pitch}]
            set x [expr {$k % 2 ? $right : $left}]
            rect metal1 $x [expr {$y - $chain_pitch - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
        }
        rect metal1 $left [expr {$strap / 2.0}] [expr {$left + 0.3}] [expr {$chain_bottom + 0.21}]
        rect metal1 [expr {$xc - 0.2}] [expr {$chain_bottom + 0.37}] [expr {$xc + 0.2}] \
            [expr {$height - $strap / 2.0}]

        # Pin pad from the top edge over MK1's free end, down to the pin's track
        set top [expr {$chain_bottom + 7 * $chain_pitch}]
        set xp [expr {$xc - 7.9}]
        rect metal1 [expr {$xc - 8.2}] [expr {$top - 0.21}] [expr {$xc - 7.6}] [expr {$top + 0.21}]
        riser $xp $top
        set y [track_y $pin]
        cut2 $xp $y
        set x0 [expr {$xp - $pad_width / 2.0}]
        rect metal3 $x0 [expr {$y - 0.3}] [expr {$x0 + $pad_width}] $height
        label_port $pin metal3 $x0 [expr {$height - 1.0}] [expr {$x0 + $pad_width}] $height
    }
}

# REPLICA RESISTORS
# Both heads of an even serpentine lie at its lower end. Each rises on met1 over its own
# segment to its net's track.
proc mt_driver_spdt::draw_replicas {} {
    variable replicas
    variable half_span
    variable replica_y
    variable length
    variable replica_x
    set low [expr {$replica_y - $length / 2.0}]
    foreach {name left right} $replicas xc $replica_x {
        foreach x [list [expr {$xc - $half_span}] [expr {$xc + $half_span}]] net [list $left $right] {
            rect mcon [expr {$x - 0.095}] [expr {$low + 0.085}] [expr {$x + 0.095}] [expr {$low + 2.07}]
            rect metal1 [expr {$x - 0.125}] [expr {$low + 0.025}] [expr {$x + 0.125}] [expr {$low + 2.13}]
            set y [track_y $net]
            rect metal1 [expr {$x - 0.15}] [expr {$low + 1.5}] [expr {$x + 0.15}] [expr {$y + 0.2}]
            cut1 $x $y
        }
    }
}

# PINS
# Each output rises from its pad onto the NMOS drain of its inverter. VDD and VSS are the straps.
proc mt_driver_spdt::draw_pins {} {
    variable columns
    variable outputs
    variable ndiff_top
    variable pad_width
    variable width
    variable height
    variable strap
    set index 0
    foreach {pname nname gate wp pleft pright wn nleft nright} $columns {
        if {$nright in $outputs} {
            set x [expr {[column_x $index] + 0.45}]
            set y [expr {$ndiff_top - $wn / 2.0}]
            riser $x $y
            set x0 [expr {$x - $pad_width / 2.0}]
            rect metal3 $x0 0 [expr {$x0 + $pad_width}] [expr {$y + 0.3}]
            label_port $nright metal3 $x0 0 [expr {$x0 + $pad_width}] 1.0
        }
        incr index
    }
    label_port VDD metal1 0 [expr {$height - $strap}] $width $height
    label_port VSS metal1 0 0 $width $strap
}

# DRIVER
set saved_snap [snap]
snap internal
mt_driver_spdt::plan
mt_driver_spdt::draw_devices
mt_driver_spdt::draw_straps
mt_driver_spdt::draw_columns
mt_driver_spdt::draw_tracks
mt_driver_spdt::draw_chains
mt_driver_spdt::draw_replicas
mt_driver_spdt::draw_pins
select top cell
puts "mt_driver_spdt bbox [draw::current_box]"
snap $saved_snap

writeall force
gds write mt_driver_spdt.gds
puts "mt_driver_spdt layout written"
quit -noprompt

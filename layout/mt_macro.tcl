set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir draw.tcl]

namespace eval mt_macro {
    namespace import ::draw::*
    variable gap 2.0               ;# core's top edge to the driver and well bias
    variable cell_gap 1.5          ;# well bias to driver
    variable line_clearance 20.0   ;# buses and MIMs to the RF line
    variable ports {
        mt_core {RFI RFA RFB GS GT VDNW VPW VSS VSST PWS PWT1 PWT2
                 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2}
        mt_driver {EN GS GT VDD VSS}
        mt_well_bias {VDD VSS VDNW VPW}
    }
    variable outline
    variable labels
    variable offset
}

# CELLS
# Each drawn cell is read from its own build folder, before mt_macro exists.
proc mt_macro::read_cells {} {
    variable ports
    variable outline
    variable labels
    set outline [dict create]
    set labels [dict create]
    foreach cell [dict keys $ports] {
        addpath ../$cell
        lassign [read_cell $cell [dict get $ports $cell]] cell_outline cell_labels
        dict set outline $cell $cell_outline
        dict set labels $cell $cell_labels
    }
}

# Label rectangle of a placed cell, in the macro's um
proc mt_macro::at {cell name} {
    variable labels
    variable offset
    lassign [dict get $labels $cell $name] x0 y0 x1 y1
    lassign [dict get $offset $cell] dx dy
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc mt_macro::extent {cell} {
    variable outline
    variable offset
    lassign [dict get $outline $cell] x0 y0 x1 y1
    lassign [dict get $offset $cell] dx dy
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc mt_macro::centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

# PLACEMENT
# The well bias sits over the core's VDNW pin and the driver over its GS pin, both just above
# the core, so each pad of theirs lands right over the core's pin of the same bus.
proc mt_macro::place_cells {} {
    variable outline
    variable labels
    variable offset
    variable gap
    variable cell_gap
    variable line_clearance
    lassign [dict get $outline mt_core] cx0 cy0 cx1 cy1
    set offset [dict create mt_core {0 0}]

    foreach {cell name} {mt_well_bias VDNW mt_driver GS} {
        lassign [dict get $outline $cell] x0 y0 x1 y1
        set dx [expr {[centre [at mt_core $name]] - [centre [dict get $labels $cell $name]]}]
        dict set offset $cell [list [grid $dx] [grid [expr {$cy1 + $gap - $y0}]]]
    }

    foreach {cell name} {mt_driver GS mt_driver GT mt_well_bias VDNW mt_well_bias VPW} {
        if {abs([centre [at $cell $name]] - [centre [at mt_core $name]]) > 0.001} {
            error "$cell $name does not land on the core's $name pin"
        }
    }
    if {[lindex [extent mt_driver] 0] < [lindex [extent mt_well_bias] 2] + $cell_gap} {
        error "mt_driver overlaps mt_well_bias"
    }
    if {[lindex [extent mt_driver] 2] > [lindex [at mt_core RFA] 0] - $line_clearance} {
        error "mt_driver lies within $line_clearance um of RFA"
    }

    load mt_macro
    dict for {cell position} $offset {
        place $cell X[string toupper [string range $cell 3 end]] {*}$position
    }
}

# BUSES
# GS, GT, VDNW and VPW drop on met3 from each pad to the core's pin below it.
proc mt_macro::draw_buses {} {
    foreach {cell name} {mt_driver GS mt_driver GT mt_well_bias VDNW mt_well_bias VPW} {
        lassign [at mt_core $name] x0 y0 x1 y1
        lassign [at $cell $name] px0 py0 px1 py1
        rect metal3 $x0 [expr {$y1 - 1.0}] $x1 [expr {$py0 + 1.0}]
    }
}

# STRAPS
# VSS: met1 fingers across the gap, from the core's top ring to the bottom straps of the driver
# and well bias, and a stack up to its met4 pin at the left edge. A solid strap there would join
# ring and straps into wide metal, whose spacing rule (met1.3b) the driver's wiring breaks.
# VDD: the driver's top strap rises between the two cells to the well bias's. VSST keeps the
# core's own strap and pin.
proc mt_macro::draw_straps {} {
    lassign [extent mt_core] cx0 cy0 cx1 cy1
    lassign [extent mt_well_bias] wx0 wy0 wx1 wy1
    lassign [extent mt_driver] dx0 dy0 dx1 dy1
    set bottom [expr {min($wy0, $dy0)}]
    for {set x $cx0} {$x + 2.0 <= $dx1} {set x [expr {$x + 8.0}]} {
        rect metal1 $x [expr {$cy1 - 1.0}] [expr {$x + 2.0}] [expr {$bottom + 0.3}]
    }
    stack $cx0 [expr {$cy1 - 1.0}] [expr {$cx0 + 1.5}] $bottom 1 4

    if {$dy1 > $wy1} {
        error "mt_driver is taller than mt_well_bias"
    }
    set x0 [expr {$wx1 + 0.5}]
    set x1 [expr {$dx0 - 0.5}]
    rect metal1 $x0 [expr {$dy1 - 0.5}] [expr {$dx0 + 0.5}] $dy1
    rect metal1 $x0 [expr {$dy1 - 0.5}] $x1 $wy1
    rect metal1 [expr {$wx1 - 0.5}] [expr {$wy1 - 0.5}] $x1 $wy1
    return $wy1
}

# PINS
proc mt_macro::draw_pins {top} {
    lassign [extent mt_core] cx0 cy0 cx1 cy1
    lassign [extent mt_well_bias] wx0 wy0 wx1 wy1

    label_port RF_IN metal4 {*}[at mt_core RFI]
    label_port RFA metal5 {*}[at mt_core RFA]
    label_port RFB metal4 {*}[at mt_core RFB]

    lassign [at mt_driver EN] x0 y0 x1 y1
    rect metal3 $x0 $y0 $x1 $top
    label_port EN metal3 $x0 [expr {$top - 1.0}] $x1 $top
    label_port VDD metal1 $wx0 [expr {$top - 0.5}] [expr {$wx0 + 1.0}] $top
    label_port VSS metal4 $cx0 [expr {$cy1 - 1.0}] [expr {$cx0 + 1.5}] $wy0
    label_port VSST metal4 {*}[at mt_core VSST]
    label_port VDNW metal3 {*}[at mt_core VDNW]
    foreach name {PWS PWT1 PWT2 PW1A1 PW1A2 PW1B1 PW1B2 PW2A1 PW2A2 PW2B1 PW2B2} {
        label_port $name metal3 {*}[at mt_core $name]
    }
}

# MACRO
set saved_snap [snap]
snap internal
mt_macro::read_cells
mt_macro::place_cells
mt_macro::draw_buses
mt_macro::draw_pins [mt_macro::draw_straps]
select top cell
snap $saved_snap

save mt_macro
gds write mt_macro.gds
puts "mt_macro layout written"
quit -noprompt

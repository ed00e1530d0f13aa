# Core layout

source [file join [file dirname [info script]] draw.tcl]

namespace eval core {
    variable pitch 4.55
    variable columns 16
    variable array_right [expr {4.55 * 16}]
    variable dummy_bottom 43.50
    variable foot -11.77

    # Column frame: met2 lines and the periphery's met3 strobes
    variable vdda_x 1.00
    variable vss_x 2.95
    variable q_x 0.34
    variable dl_x 0.80
    variable strobes {WDEN -2.00 WPRE_B -6.17 PRE_B -6.80 SAE -9.37}
    variable vdd_rail -6.67
    variable vss_rail -0.31

    # Decoder side: its VDD met2 line is met at this height, clear of the strobes, and
    # joined to the VDD rail down the keep-out
    variable decoder_vdd_y -4.00
    variable keep_out_x -0.20

    # VDDA strap on met3 over the dummy tile, where the array has no met3
    variable vdda_strap {44.00 44.40}
}

# Find a port label in a cell: its layer and box in the cell's own frame
proc core::pin {cell name} {
    ::magic::load $cell -silent
    ::magic::select clear
    ::magic::box values 0 0 0 0
    ::magic::findlabel $name
    ::magic::select area labels
    set found [::magic::setlabel text]
    set layer [lindex [::magic::setlabel layer] end]
    set bounds [::magic::box values]
    ::magic::select clear
    ::magic::load core -silent
    if {$name ni $found} {
        error "core.tcl: $cell has no label $name"
    }
    return [list $layer {*}$bounds]
}

# A placed cell's bounding box in the core's frame
proc core::bounds {name} {
    ::magic::select cell $name
    set bounds [::magic::box values]
    ::magic::select clear
    return $bounds
}

# Stop if two horizontal met3 lines 0.30 wide (pads 0.33) come closer than the 0.30 spacing
proc core::apart {what y1 y2} {
    if {abs($y1 - $y2) < 0.63} {
        error "core.tcl: $what are [format %.3f [expr {abs($y1 - $y2)}]] um apart"
    }
}

# Place a cell with its origin at (x, y)
proc core::place {cell x y name} {
    draw::box $x $y $x $y
    ::magic::getcell $cell child 0 0
    ::magic::identify $name
}

# Via from met2 to met3, with both metals' pads
proc core::via2 {x y} {
    draw::cut via2 $x $y 0.28
    draw::paint m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    draw::cut m3 $x $y 0.33
}

# Via from met1 to met2, with both metals' pads
proc core::via1 {x y} {
    draw::cut via1 $x $y 0.26
    draw::paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::paint m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# A placed cell's met2 or met3 pin in the core's frame, brought up to met3 at its label's
# centre, or at the height given
proc core::pin_at {cell name dx dy {at {}}} {
    lassign [core::pin $cell $name] layer x1 y1 x2 y2
    set x [expr {$dx + ($x1 + $x2) / 2.0}]
    set y [expr {$at eq {} ? $dy + ($y1 + $y2) / 2.0 : $at}]
    switch $layer {
        metal2 { core::via2 $x $y }
        metal3 {}
        default { error "core.tcl: the pin $name of $cell is on $layer, not on met2 or met3" }
    }
    return [list $x $y]
}

# A met3 wire 0.30 wide through a list of points, each step horizontal or vertical
proc core::path {points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        draw::paint m3 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
                       [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
    }
}

proc core::draw {} {
    variable pitch
    variable columns
    variable array_right
    variable dummy_bottom
    variable foot
    variable vdda_x
    variable vss_x
    variable q_x
    variable dl_x
    variable strobes
    variable vdd_rail
    variable decoder_vdd_y
    variable keep_out_x
    variable vss_rail
    variable vdda_strap

    # Start from an empty cell
    draw::new core

    # Place the columns, bit 0 next to the row drivers
    for {set bit 0} {$bit < $columns} {incr bit} {
        core::place column [expr {$pitch * $bit}] 0 column_$bit
    }

    # Place the decoder in the core's frame and the detector past bit 15
    core::place decoder 0 0 decoder_0
    core::place detector $array_right $dummy_bottom detector_0
    set left [lindex [core::bounds decoder_0] 0]
    set detector_right [lindex [core::bounds detector_0] 2]

    # Run the strobes over the decoder to the left edge
    foreach {name y} $strobes {
        draw::paint m3 $left [expr {$y - 0.15}] 0.30 [expr {$y + 0.15}]
        draw::label $name metal3 [expr {$left + 0.05}] [expr {$y - 0.10}] [expr {$left + 0.45}] [expr {$y + 0.10}]
    }

    # Strap every column's VDDA line on met3 across the dummy tile
    lassign $vdda_strap low high
    set middle [expr {($low + $high) / 2.0}]
    draw::paint m3 $left $low $array_right $high
    for {set bit 0} {$bit < $columns} {incr bit} {
        core::via2 [expr {$pitch * $bit + $vdda_x}] $middle
    }
    draw::label VDDA metal3 [expr {$left + 0.05}] [expr {$low + 0.05}] [expr {$left + 0.45}] [expr {$high - 0.05}]

    # Join the detector's VSS to bit 15's VSS line
    lassign [core::pin_at detector VSS $array_right $dummy_bottom] x vss_y
    set line [expr {$pitch * ($columns - 1) + $vss_x}]
    core::path [list $x $vss_y $line $vss_y]
    core::via2 $line $vss_y

    # Return ROWS_LOW from the foot of the detector over row 14 to the left edge
    lassign [core::pin_at detector ROWS_LOW $array_right $dummy_bottom] rows_low_x y
    core::apart "ROWS_LOW's line and the VDDA strap" $y $middle
    core::apart "ROWS_LOW's line and the detector's VSS join" $y $vss_y
    core::path [list $rows_low_x $y [expr {$left + 0.15}] $y]
    draw::label ROWS_LOW metal3 [expr {$left + 0.05}] [expr {$y - 0.10}] [expr {$left + 0.45}] [expr {$y + 0.10}]

    # Bring the periphery's VDD rail out past bit 15 and up the detector's right edge to its
    # VDD pin, so that the route crosses neither ROWS_LOW nor VSS
    set riser [expr {$detector_right - 0.30}]
    lassign [core::pin_at detector VDD $array_right $dummy_bottom] x y
    if {$riser - $rows_low_x < 0.62} {
        error "core.tcl: no room for VDD between the detector's ROWS_LOW pin and its right edge"
    }
    core::path [list $x $y $riser $y $riser $vdd_rail]
    core::via2 $riser $vdd_rail
    core::via1 $riser $vdd_rail
    draw::paint m1 [expr {$array_right - 0.10}] [expr {$vdd_rail - 0.13}] $riser [expr {$vdd_rail + 0.13}]

    # Join the decoder's VDD line to the periphery's VDD rail: on met3 across the decoder below
    # its VDD label, then on met2 down the keep-out at x = 0
    lassign [core::pin decoder VDD] layer x1 y1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    core::via2 $x $decoder_vdd_y
    core::path [list $x $decoder_vdd_y $keep_out_x $decoder_vdd_y]
    core::via2 $keep_out_x $decoder_vdd_y
    draw::paint m2 [expr {$keep_out_x - 0.07}] $vdd_rail [expr {$keep_out_x + 0.07}] $decoder_vdd_y
    core::via1 $keep_out_x $vdd_rail
    draw::paint m1 $keep_out_x [expr {$vdd_rail - 0.13}] 0.10 [expr {$vdd_rail + 0.13}]

    # Label the address inputs where the decoder has them, at its left edge
    foreach name {AL3 AL2 AL1 AL0} {
        lassign [core::pin decoder $name] layer x1 y1 x2 y2
        draw::label $name $layer $x1 $y1 $x2 $y2
    }

    # Bring the enables out to the left edge on met3. Their met2 lines all start at the
    # decoder's foot, so the vias climb 0.65 from one line to the next to keep the met3 apart.
    set step 0
    foreach name {FBEN WWLEN RWLEN} {
        lassign [core::pin decoder $name] layer x1 y1 x2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$y1 + 0.185 + 0.65 * $step}]
        foreach {strobe strobe_y} $strobes {
            core::apart "$name's line and $strobe" $y $strobe_y
        }
        core::via2 $x $y
        core::path [list $x $y [expr {$left + 0.15}] $y]
        draw::label $name metal3 [expr {$left + 0.05}] [expr {$y - 0.10}] [expr {$left + 0.45}] [expr {$y + 0.10}]
        incr step
    }

    # Label each column's DL and Q at its foot
    for {set bit 0} {$bit < $columns} {incr bit} {
        foreach {name x} [list Q $q_x DL $dl_x] {
            set x [expr {$pitch * $bit + $x}]
            draw::label $name$bit metal2 [expr {$x - 0.05}] [expr {$foot + 0.05}] [expr {$x + 0.05}] [expr {$foot + 0.35}]
        }
    }

    # Label the supplies on bit 0's periphery rails
    draw::label VDD metal1 0.05 [expr {$vdd_rail - 0.10}] 0.45 [expr {$vdd_rail + 0.10}]
    draw::label VSS metal1 0.05 [expr {$vss_rail - 0.16}] 0.45 [expr {$vss_rail + 0.16}]
}

# Build and write
::magic::units microns
::magic::snap internal

# Read the placed cells from build/layout alone. Magic searches the current directory ahead of
# a path added with addpath, so it would place a stray column.mag from the project's root.
::magic::path search build/layout
core::draw
::magic::select top cell
::magic::gds write build/layout/core.gds
::magic::quit -noprompt

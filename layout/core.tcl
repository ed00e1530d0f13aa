# Core layout

source [file join [file dirname [info script]] draw.tcl]

namespace eval core {
    variable pitch 4.55
    variable columns 16
    variable array_right [expr {4.55 * 16}]
    variable dummy_bottom 43.50
    variable tile_top 46.20
    variable foot -11.77

    # Column frame: met2 lines and the periphery's met3 strobes
    variable vdda_x 1.00
    variable vss_x 2.95
    variable q_x 0.34
    variable dl_x 0.80
    variable strobes {WDEN -2.00 WPRE_B -6.17 PRE_B -6.80 SAE -9.37}

    # Met3 lines across the top, clear of the dummy tile's poly (up to 46.395)
    variable vdda_strap {46.45 46.75}
    variable rows_low_line {47.07 47.37}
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

# Bring a met2 or met3 pin of a placed cell to (x, y) on met3: a vertical run from the pin's
# centre, then a horizontal one, each 0.30 wide
proc core::pin_to {pin dx dy x y} {
    lassign $pin layer x1 y1 x2 y2
    set px [expr {$dx + ($x1 + $x2) / 2.0}]
    set py [expr {$dy + ($y1 + $y2) / 2.0}]
    switch $layer {
        metal2 { core::via2 $px $py }
        metal3 {}
        default { error "core.tcl: a pin on $layer, not on met2 or met3" }
    }
    draw::paint m3 [expr {$px - 0.15}] [expr {min($py, $y) - 0.15}] [expr {$px + 0.15}] [expr {max($py, $y) + 0.15}]
    draw::paint m3 [expr {min($px, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($px, $x) + 0.15}] [expr {$y + 0.15}]
}

proc core::draw {} {
    variable pitch
    variable columns
    variable array_right
    variable dummy_bottom
    variable tile_top
    variable foot
    variable vdda_x
    variable vss_x
    variable q_x
    variable dl_x
    variable strobes
    variable vdda_strap
    variable rows_low_line

    # Start from an empty cell, never from a core.mag that Magic finds on its path
    ::magic::cellname create core
    ::magic::load core -silent

    # Place the columns, bit 0 next to the row drivers
    for {set bit 0} {$bit < $columns} {incr bit} {
        core::place column [expr {$pitch * $bit}] 0 column_$bit
    }

    # Place the decoder in the core's frame and the detector past bit 15
    core::place decoder 0 0 decoder_0
    core::place detector $array_right $dummy_bottom detector_0
    ::magic::select cell decoder_0
    set left [lindex [::magic::box values] 0]
    ::magic::select clear

    # Run the strobes over the decoder to the left edge
    foreach {name y} $strobes {
        draw::paint m3 $left [expr {$y - 0.15}] 0.30 [expr {$y + 0.15}]
        draw::label $name metal3 [expr {$left + 0.05}] [expr {$y - 0.10}] [expr {$left + 0.45}] [expr {$y + 0.10}]
    }

    # Strap every column's VDDA line on met3 across the top
    lassign $vdda_strap low high
    set middle [expr {($low + $high) / 2.0}]
    draw::paint m3 $left $low $array_right $high
    for {set bit 0} {$bit < $columns} {incr bit} {
        set x [expr {$pitch * $bit + $vdda_x}]
        draw::paint m2 [expr {$x - 0.13}] [expr {$tile_top - 0.10}] [expr {$x + 0.13}] $middle
        core::via2 $x $middle
    }
    draw::label VDDA metal3 [expr {$left + 0.05}] [expr {$low + 0.05}] [expr {$left + 0.45}] [expr {$high - 0.05}]

    # Return ROWS_LOW from the detector to the left edge
    lassign $rows_low_line low high
    set y [expr {($low + $high) / 2.0}]
    core::pin_to [core::pin detector ROWS_LOW] $array_right $dummy_bottom $left $y
    draw::label ROWS_LOW metal3 [expr {$left + 0.05}] [expr {$y - 0.10}] [expr {$left + 0.45}] [expr {$y + 0.10}]

    # Join the detector's VSS to bit 15's VSS line over the dummy tile
    set vss [core::pin detector VSS]
    set y [expr {$dummy_bottom + ([lindex $vss 2] + [lindex $vss 4]) / 2.0}]
    set x [expr {$pitch * ($columns - 1) + $vss_x}]
    core::pin_to $vss $array_right $dummy_bottom $x $y
    core::via2 $x $y

    # Label the decoder's inputs where it has them
    foreach name {AL3 AL2 AL1 AL0 RWLEN WWLEN FBEN} {
        lassign [core::pin decoder $name] layer x1 y1 x2 y2
        draw::label $name $layer $x1 $y1 $x2 $y2
    }

    # Label each column's DL and Q at its foot
    for {set bit 0} {$bit < $columns} {incr bit} {
        foreach {name x} [list Q $q_x DL $dl_x] {
            set x [expr {$pitch * $bit + $x}]
            draw::label $name$bit metal2 [expr {$x - 0.05}] [expr {$foot + 0.05}] [expr {$x + 0.05}] [expr {$foot + 0.35}]
        }
    }

    # Label the supplies on bit 0's periphery rails
    draw::label VDD metal1 0.05 -6.77 0.45 -6.57
    draw::label VSS metal1 0.05 -0.47 0.45 -0.15
}

# Build and write
::magic::units microns
::magic::snap internal
::magic::addpath build/layout
core::draw
::magic::select top cell
::magic::gds write build/layout/core.gds
::magic::quit -noprompt

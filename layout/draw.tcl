# Drawing procedures
# Shared by column.tcl, rows.tcl and core.tcl. Coordinates are in um, rounded to the
# 5 nm grid; corners may come in either order.

namespace eval draw {}

# Start a cell empty and make it the edit cell. A cell created first is never read from a
# .mag that Magic finds on its search path, such as a stray one in the project's root.
proc draw::new {cell} {
    if {[cellname list exists $cell] ne "0"} {
        error "draw.tcl: the cell $cell is drawn twice"
    }
    cellname create $cell
    load $cell -silent
}

proc draw::box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    ::magic::box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc draw::paint {layer x1 y1 x2 y2} {
    draw::box $x1 $y1 $x2 $y2
    ::magic::paint $layer
}

proc draw::erase {layer x1 y1 x2 y2} {
    draw::box $x1 $y1 $x2 $y2
    ::magic::erase $layer
}

# A square of side size centred on (x, y): a contact cut, or a pad
proc draw::cut {layer x y size} {
    set half [expr {$size / 2.0}]
    draw::paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::label {name layer x1 y1 x2 y2} {
    draw::box $x1 $y1 $x2 $y2
    ::magic::label $name c $layer
}

# Generate one device into a cell of its own with the kit's generator, and record where its
# gate lies: offset from the cell's lower left corner, and the gate's length
proc draw::device {cell kind params} {
    global draw_gate
    set parent [cellname list self]
    draw::new $cell
    set saved [lindex [units] 0]
    units internal
    set p [sky130::${kind}_defaults]
    foreach {key value} $params { dict set p $key $value }
    sky130::${kind}_draw $p
    units microns

    # Find the gate in the cell
    select top cell
    set bounds [::magic::box values]
    select clear
    if {[string match *pfet* $kind]} {
        select area pfet
    } elseif {[string match *lvt* $kind]} {
        select area nfetlvt
    } else {
        select area nfet
    }
    set gate [select bbox]
    select clear
    set draw_gate($cell) [list [expr {[lindex $gate 0] - [lindex $bounds 0]}] \
                               [expr {[lindex $gate 1] - [lindex $bounds 1]}] \
                               [expr {[lindex $gate 2] - [lindex $gate 0]}]]
    units $saved
    if {$parent ni [list "" "(UNNAMED)" $cell]} { load $parent -silent }
}

# Place a device cell with its gate centred on x and its gate's bottom edge at y
proc draw::place {cell x y} {
    global draw_gate
    lassign $draw_gate($cell) dx dy length
    set left [expr {$x - $length / 2.0 - $dx}]
    set bottom [expr {$y - $dy}]
    draw::box $left $bottom $left $bottom
    getcell $cell
}

# Draw one device flattened into the edit cell, its gate centred on x and its diffusion from
# y up: no guard ring, no gate contacts, li on the diffusion contacts only
proc draw::flat_device {kind w l x y} {
    set params [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    draw::device draw_flat $kind $params
    draw::place draw_flat $x $y
    flatten -doinplace
    select clear
    cellname delete draw_flat
}

# Row periphery layout

source [file join [file dirname [info script]] draw.tcl]

# Levels of a row tile (um, from its bottom; the tile's right edge is x = 0). N diffusions
# stand on 0.34 and P diffusions hang from 2.52, so a tile's n-well (to 2.70) keeps 0.34 from
# the N row of the tile above. The word lines leave at the bitcell's offsets: RWL 0.07..0.30,
# FB 0.44..0.67, WWL 0.81..1.04.
namespace eval row {
    variable nb 0.34
    variable pt 2.52
    variable tfb 0.61
    variable twl 0.95
    variable tp1 1.66
    variable tp2 2.05
}

# ------------------------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------------------------
proc row::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    draw::paint $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                       [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

proc row::li {x y1 y2} {
    draw::paint li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc row::nfet {x w l {bottom {}}} {
    variable nb
    if {$bottom eq {}} {set bottom $nb}
    draw::flat_device sky130_fd_pr__nfet_01v8 $w $l $x $bottom
}

proc row::pfet {x w l} {
    variable pt
    draw::flat_device sky130_fd_pr__pfet_01v8 $w $l $x [expr {$pt - $w}]
}

# Square an N contact column on x. NMOS fingers at the PMOS pitch (0.49) leave the generator's
# contacts 0.05 apart, so the column is redrawn whole; low keeps only its lower licon.
proc row::ncol {x w {bottom {}} {low 0}} {
    variable nb
    if {$bottom eq {}} {set bottom $nb}
    set top [expr {$bottom + $w}]
    draw::erase ndc [expr {$x - 0.15}] [expr {$bottom - 0.03}] [expr {$x + 0.15}] [expr {$top + 0.03}]
    draw::erase li [expr {$x - 0.15}] [expr {$bottom - 0.03}] [expr {$x + 0.15}] [expr {$top + 0.03}]
    draw::paint ndiff [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] $top
    if {$low} {
        set ctop [expr {$bottom + 0.23}]; set ltop [expr {$bottom + 0.31}]
    } else {
        set ctop [expr {$top - 0.06}]; set ltop [expr {$top + 0.02}]
    }
    draw::paint ndc [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] $ctop
    draw::paint li [expr {$x - 0.085}] [expr {$bottom - 0.02}] [expr {$x + 0.085}] $ltop
}

# Gate contact: h lies along x (0.33 by 0.27 of poly), v along y
proc row::pad {x y {orient h}} {
    if {$orient eq "h"} {set a 0.165; set b 0.135} else {set a 0.135; set b 0.165}
    draw::paint poly [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    draw::cut pc $x $y 0.17
    if {$orient eq "h"} {set a 0.165; set b 0.085} else {set a 0.085; set b 0.165}
    draw::paint li [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

proc row::mcon {x y {orient h}} {
    draw::cut mcon $x $y 0.17
    if {$orient eq "h"} {set a 0.145; set b 0.115} else {set a 0.115; set b 0.145}
    draw::paint m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

proc row::via {x y {orient h}} {
    draw::cut via1 $x $y 0.26
    if {$orient eq "h"} {set a 0.16; set b 0.13} else {set a 0.13; set b 0.16}
    foreach layer {m1 m2} {
        draw::paint $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    }
}

# Source taps: li down to the VSS rail, or a cut up to the VDD rail
proc row::to_vss {xs} {
    foreach x $xs {
        row::li $x 0.10 0.40
        draw::cut mcon $x 0.185 0.17
    }
}

proc row::to_vdd {xs} {
    foreach x $xs { draw::cut mcon $x 2.445 0.17 }
}

proc row::place {cell x y {name {}}} {
    draw::box $x $y $x $y
    getcell $cell child 0 0
    if {$name ne {}} { identify $name }
}

# ------------------------------------------------------------------------------------------------
# Row driver tile (rowdrv)
# ------------------------------------------------------------------------------------------------
# The drivers sit at the right, the NAND gates and the select in the middle and at the left;
# stages pass signals by li across the gap where they are neighbours. Contact columns of the
# drivers lie on x = -1.625 - 0.49 j. The PMOS must end by -1.48 (n-well by -1.30, away from the
# bitcell's), so the RWL driver's NMOS stands in the n-only strip to the right of its PMOS.
proc row::X {j} { return [expr {-1.625 - 0.49 * $j}] }
proc row::G {j} { return [expr {-1.625 - 0.49 * $j - 0.245}] }

proc row::drivers {} {
    set x0 [row::X 0]; set xm1 [row::X -1]; set xm2 [row::X -2]

    # Place the RWL driver (N 2 x 0.5, P 3 x 1.0) and the WWL driver (N 4 x 0.625, P 3 x 1.0)
    foreach j {-2 -1} { row::nfet [row::G $j] 0.5 0.15 }
    foreach j {0 1 2} { row::pfet [row::G $j] 1.0 0.2 }
    foreach j {3 4 5 6} { row::nfet [row::G $j] 0.625 0.15 }
    foreach j {3 4 5} { row::pfet [row::G $j] 1.0 0.2 }
    foreach j {-2 0} { row::ncol [row::X $j] 0.5 }
    row::ncol $xm1 0.5 {} 1
    foreach j {3 4 5 6 7} { row::ncol [row::X $j] 0.625 }

    # Join RWL: N drains through the gap, P drains on the upper strap
    row::li $x0 0.84 1.52
    row::mcon $x0 2.05; row::mcon [row::X 2] 2.05
    row::wire m1 0.14 $x0 2.05 [row::X 2] 2.05
    row::li $xm2 0.10 1.12
    draw::paint li $x0 0.95 $xm2 1.12
    draw::cut mcon $xm2 0.185 0.17
    draw::paint m1 [expr {$xm2 - 0.145}] 0.07 0 0.30

    # Join rwlb's gates on one bar; its pad sits in the n-only strip, fed on met2
    foreach j {-2 -1} { draw::paint poly [expr {[row::G $j] - 0.075}] 0.84 [expr {[row::G $j] + 0.075}] 1.33 }
    foreach j {0 1 2} { draw::paint poly [expr {[row::G $j] - 0.1}] 1.18 [expr {[row::G $j] + 0.1}] 1.52 }
    draw::paint poly [expr {[row::G 2] - 0.1}] 1.18 [expr {[row::G -2] + 0.075}] 1.33
    draw::paint poly [expr {$xm1 - 0.135}] 1.18 [expr {$xm1 + 0.135}] 1.42
    row::pad $xm1 1.42
    row::mcon $xm1 1.42
    row::via $xm1 1.42
    draw::paint m2 [expr {$xm1 - 0.16}] 1.29 [expr {$xm1 + 0.16}] 1.77
    draw::paint m2 -7.67 1.63 $xm1 1.77

    # Join WWL's drains and carry WWL on met2 over the RWL driver to its stub
    foreach j {4 6} { row::li [row::X $j] 0.965 1.52; row::mcon [row::X $j] 0.925 }
    row::wire m1 0.23 [row::X 4] 0.925 [row::X 6] 0.925
    row::via [row::X 4] 0.925
    draw::paint m2 [row::X 4] 0.93 -0.6 1.07
    row::via -0.6 1.0
    draw::paint m1 -0.76 0.81 0 1.04

    # Join wwlb's gates on one bar, its pad past the last N finger, fed on met2
    foreach j {3 4 5} {
        draw::paint poly [expr {[row::G $j] - 0.075}] 0.965 [expr {[row::G $j] + 0.075}] 1.315
        draw::paint poly [expr {[row::G $j] - 0.1}] 1.045 [expr {[row::G $j] + 0.1}] 1.52
    }
    draw::paint poly [expr {[row::G 6] - 0.075}] 0.965 [expr {[row::G 6] + 0.075}] 1.315
    draw::paint poly [expr {[row::X 7] - 0.165}] 1.045 [expr {[row::G 3] + 0.1}] 1.315
    draw::paint poly [expr {[row::X 7] - 0.165}] 1.165 [expr {[row::X 7] + 0.165}] 1.435
    row::pad [row::X 7] 1.30
    row::mcon [row::X 7] 1.30
    row::via [row::X 7] 1.30
    draw::paint m2 -7.26 1.23 [row::X 7] 1.37

    row::to_vss [list $xm1 [row::X 3] [row::X 5] [row::X 7]]
    row::to_vdd [list [row::X 1] [row::X 3] [row::X 5]]
}

proc row::fb_chain {} {
    # Place the FB driver (N 2 x 0.6, P 2 x 0.5)
    set f0 -6.595; set f1 -6.105; set f2 -5.615
    set g0 [expr {$f0 + 0.245}]; set g1 [expr {$f1 + 0.245}]
    foreach g [list $g0 $g1] { row::nfet $g 0.6 0.15; row::pfet $g 0.5 0.2 }
    foreach x [list $f0 $f1 $f2] { row::ncol $x 0.6 }
    row::li $f1 0.94 2.02

    # Join fbx's gates, pad at the first source
    foreach g [list $g0 $g1] {
        draw::paint poly [expr {$g - 0.075}] 0.94 [expr {$g + 0.075}] 1.245
        draw::paint poly [expr {$g - 0.1}] 1.095 [expr {$g + 0.1}] 2.02
    }
    draw::paint poly [expr {$f0 - 0.165}] 1.095 [expr {$g1 + 0.075}] 1.245
    row::pad $f0 1.23

    # Carry FB on met2 to its stub; its via stays clear of the RWL and WWL stubs
    row::mcon $f1 0.70; row::via $f1 0.70
    draw::paint m2 [expr {$f1 - 0.07}] 0.485 [expr {$f1 + 0.07}] 0.70
    row::wire m2 0.14 $f1 0.555 -1.1 0.555
    row::via -1.1 0.605
    draw::paint m1 -1.26 0.44 0 0.67

    # Place the inverter of fbb (N 0.42 at L 0.3, P 0.84) and bridge fbx to the driver's pad
    row::nfet -7.45 0.42 0.3
    row::pfet -7.45 0.84 0.2
    draw::paint li -7.29 0.76 -7.07 1.68
    draw::paint li -7.29 1.145 [expr {$f0 + 0.165}] 1.315
    draw::paint poly -7.91 1.225 -7.3 1.495
    draw::paint poly -7.6 0.76 -7.3 1.495
    draw::paint poly -7.55 1.225 -7.35 1.68
    row::pad -7.745 1.36

    row::to_vss [list $f0 $f2 -7.745]
    row::to_vdd [list $f0 $f2 -7.695]
}

proc row::nands {} {
    variable tfb; variable twl

    # Lift rwlb and wwlb to met2 over the fbx inverter (rwlb first, so the risers do not cross)
    row::via -7.6 $tfb
    row::wire m2 0.14 -7.6 $tfb -7.6 1.70
    row::via -7.1 $twl
    draw::paint m2 -7.26 0.82 -6.94 1.37

    # Place the FB NAND: N fbb|FBEN|nf1|sel|VSS, P fbb|FBEN|VDD|sel|fbb (0.64)
    set a0 -9.285; set a1 -8.795; set a2 -8.305
    set ag0 [expr {$a0 + 0.245}]; set ag1 [expr {$a1 + 0.245}]
    foreach g [list $ag0 $ag1] {
        row::nfet $g 0.64 0.15; row::pfet $g 0.64 0.2
        draw::paint poly [expr {$g - 0.075}] 0.98 [expr {$g + 0.075}] 1.88
        draw::paint poly [expr {$g - 0.1}] 1.215 [expr {$g + 0.1}] 1.88
    }
    foreach x [list $a0 $a1 $a2] { row::ncol $x 0.64 }
    row::li $a0 0.98 1.88

    # Contact FBEN left of the NAND, where the FBEN line drops onto it
    set fben [expr {$a0 - 0.49}]
    draw::paint poly $fben 1.215 [expr {$ag0 + 0.075}] 1.365
    row::pad $fben 1.29
    row::mcon $fben 1.29; row::via $fben 1.29

    # Contact sel on its gate, up to the sel track
    row::pad $ag1 1.35 v
    row::mcon $ag1 1.35 v
    draw::paint m1 [expr {$ag1 - 0.115}] 1.205 [expr {$ag1 + 0.115}] 1.73

    # Strap fbb's P drains and drop it onto the inverter's pad
    set riser -8.025
    foreach x [list $a0 $a2] { row::mcon $x 2.05 }
    row::wire m1 0.14 $a0 2.05 $riser 2.05
    row::wire m1 0.14 $riser 2.05 $riser 1.36
    draw::paint m1 [expr {$a2 - 0.145}] 1.935 [expr {$riser + 0.07}] 2.165
    row::mcon $riser 1.36 v
    draw::paint li [expr {$riser - 0.085}] 1.275 -7.745 1.445

    # Place the WWL NAND: N VSS|sel|nw1|WWLEN|wwlb (1.0), P five 0.5 um fingers
    # The series NMOS stand whole (1.0 um), so its PMOS are short and the n-well steps up
    # to 1.70 over this NAND and the next.
    set b {}
    for {set i 0} {$i < 6} {incr i} { lappend b [expr {-12.86 + 0.49 * $i}] }
    for {set i 0} {$i < 5} {incr i} {
        set g [expr {[lindex $b $i] + 0.245}]
        row::pfet $g 0.5 0.2
        draw::paint poly [expr {$g - 0.1}] 1.42 [expr {$g + 0.1}] 2.02
    }
    foreach i {1 2} {
        set g [expr {[lindex $b $i] + 0.245}]
        row::nfet $g 1.0 0.15
        draw::paint poly [expr {$g - 0.075}] 1.34 [expr {$g + 0.075}] 1.57
    }
    foreach i {1 2 3} { row::ncol [lindex $b $i] 1.0 }
    row::li [lindex $b 3] 1.34 2.02
    draw::paint poly [expr {[lindex $b 0] + 0.145}] 1.42 [expr {[lindex $b 1] + 0.345}] 1.57
    draw::paint poly [expr {[lindex $b 2] + 0.145}] 1.42 [expr {[lindex $b 4] + 0.345}] 1.57

    # Contact sel at the first column, WWLEN at the fifth, under its line
    row::pad [lindex $b 0] 1.35
    draw::paint poly [expr {[lindex $b 0] - 0.165}] 1.35 [expr {[lindex $b 0] + 0.165}] 1.57
    row::mcon [lindex $b 0] 1.35
    draw::paint m1 [expr {[lindex $b 0] - 0.145}] 1.235 [expr {[lindex $b 0] + 0.145}] 1.73
    row::pad [lindex $b 4] 1.29
    draw::paint poly [expr {[lindex $b 4] - 0.165}] 1.29 [expr {[lindex $b 4] + 0.165}] 1.57
    row::mcon [lindex $b 4] 1.29; row::via [lindex $b 4] 1.29

    # Strap wwlb's P drains; send wwlb right on the upper track
    foreach i {1 3 5} { row::mcon [lindex $b $i] 2.05; row::li [lindex $b $i] 1.965 2.0 }
    row::wire m1 0.14 [lindex $b 1] 2.05 [lindex $b 5] 2.05
    row::mcon [lindex $b 3] $twl
    row::wire m1 0.14 [lindex $b 3] $twl -7.1 $twl

    # Place the RWL NAND: N VSS|sel|nr1|RWLEN|rwlb (0.84), P four 0.5 um fingers
    set c {}
    for {set i 0} {$i < 5} {incr i} { lappend c [expr {-15.38 + 0.49 * $i}] }
    for {set i 0} {$i < 4} {incr i} {
        set g [expr {[lindex $c $i] + 0.245}]
        row::pfet $g 0.5 0.2
        draw::paint poly [expr {$g - 0.1}] 1.42 [expr {$g + 0.1}] 2.02
    }
    foreach i {1 2} {
        set g [expr {[lindex $c $i] + 0.245}]
        row::nfet $g 0.84 0.15
        draw::paint poly [expr {$g - 0.075}] 1.18 [expr {$g + 0.075}] 1.57
    }
    foreach i {1 2 3} { row::ncol [lindex $c $i] 0.84 }
    row::li [lindex $c 1] 1.18 2.02
    draw::paint poly [expr {[lindex $c 0] + 0.145}] 1.42 [expr {[lindex $c 1] + 0.345}] 1.57
    draw::paint poly [expr {[lindex $c 2] + 0.145}] 1.42 [expr {[lindex $c 3] + 0.345}] 1.57

    # Contact RWLEN at the first column, under its line, and sel at the last
    row::pad [lindex $c 0] 1.31
    draw::paint poly [expr {[lindex $c 0] - 0.165}] 1.31 [expr {[lindex $c 0] + 0.165}] 1.57
    row::mcon [lindex $c 0] 1.31; row::via [lindex $c 0] 1.31
    row::pad [lindex $c 4] 1.31
    draw::paint poly [expr {[lindex $c 4] - 0.165}] 1.31 [expr {[lindex $c 4] + 0.165}] 1.57
    row::mcon [lindex $c 4] 1.31
    draw::paint m1 [expr {[lindex $c 4] - 0.145}] 1.195 [expr {[lindex $c 4] + 0.145}] 1.73

    # Strap rwlb's P drains; send rwlb right on the lower track
    foreach i {1 3} { row::mcon [lindex $c $i] 2.05; row::li [lindex $c $i] 1.965 2.0 }
    row::wire m1 0.14 [lindex $c 1] 2.05 [lindex $c 3] 2.05
    row::mcon [lindex $c 1] $tfb
    row::wire m1 0.14 [lindex $c 1] $tfb -7.6 $tfb

    row::to_vss [list $a2 [lindex $b 1] [lindex $c 3]]
    row::to_vdd [list $a1 [lindex $b 0] [lindex $b 2] [lindex $b 4] [lindex $c 0] [lindex $c 2] [lindex $c 4]]
    return [list fben $fben wwlen [lindex $b 4] rwlen [lindex $c 0] sel $ag1 step [list [lindex $c 0] [lindex $b 4]]]
}

proc row::select {sel} {
    variable tfb; variable twl

    # Place the select inverter: N VSS|selb|sel (0.42), P VDD|selb|sel (0.84)
    set d3 -16.43; set d4 -15.94; set dg [expr {$d3 + 0.245}]
    row::nfet $dg 0.42 0.15
    row::pfet $dg 0.84 0.2
    foreach x [list $d3 $d4] { row::ncol $x 0.42 }
    row::li $d4 0.76 1.68
    draw::paint poly [expr {$dg - 0.075}] 0.76 [expr {$dg + 0.075}] 1.68
    draw::paint poly [expr {$dg - 0.1}] 1.215 [expr {$dg + 0.1}] 1.68
    draw::paint poly [expr {$d3 - 0.165}] 1.215 $dg 1.485
    row::pad $d3 1.35

    # Run sel to the three NAND gates on its track
    row::mcon $d4 1.66
    row::wire m1 0.14 $d4 1.66 $sel 1.66

    # Place the select NAND: N VSS|PB|ns1|PA|selb, P selb|PB|VDD|PA|selb (0.42)
    set e0 -18.06; set e1 -17.57; set e2 -17.08
    set eg0 [expr {$e0 + 0.245}]; set eg1 [expr {$e1 + 0.245}]
    foreach g [list $eg0 $eg1] {
        row::nfet $g 0.42 0.15; row::pfet $g 0.42 0.2
        draw::paint poly [expr {$g - 0.075}] 0.76 [expr {$g + 0.075}] 2.10
    }
    foreach x [list $e0 $e1 $e2] { row::ncol $x 0.42 }

    # Take selb round the right side of the NAND, so PA can have its pad on its gate
    set jog [expr {$e2 + 0.30}]
    row::li $e2 0.76 1.035
    draw::paint li [expr {$e2 - 0.085}] 0.865 [expr {$jog + 0.085}] 1.035
    draw::paint li [expr {$jog - 0.085}] 0.865 [expr {$jog + 0.085}] 2.10
    draw::paint li [expr {$e2 - 0.085}] 1.93 [expr {$jog + 0.085}] 2.10
    draw::paint li [expr {$jog - 0.085}] 1.265 [expr {$d3 - 0.165}] 1.435
    foreach x [list $e0 $e2] { row::mcon $x 2.05; row::li $x 1.965 2.10 }
    row::wire m1 0.14 $e0 2.05 $e2 2.05

    # Contact PB at the first column and PA on its gate; lay their pins on the two tracks
    draw::paint poly [expr {$e0 - 0.165}] 0.915 [expr {$eg0 + 0.075}] 1.185
    row::pad $e0 1.05
    row::mcon $e0 1.05 v
    row::wire m1 0.14 $e0 1.05 $e0 $tfb
    draw::paint m1 [expr {$e0 - 0.07}] [expr {$tfb - 0.07}] -15.20 [expr {$tfb + 0.07}]
    row::pad $eg1 1.50 v
    row::mcon $eg1 1.50 v
    row::wire m1 0.14 $eg1 1.50 $eg1 $twl
    draw::paint m1 [expr {$eg1 - 0.07}] [expr {$twl - 0.07}] -11.70 [expr {$twl + 0.07}]

    row::to_vss [list $d3 $e0]
    row::to_vdd [list $d3 $e1]
}

proc row::tile {} {
    load rowdrv -silent
    row::drivers
    row::fb_chain
    set pins [row::nands]
    row::select [dict get $pins sel]

    # Tap the wells in the middle of the tile, so every diffusion is within 15 um of a tap
    draw::paint psd -10.445 0.34 -10.155 0.76
    draw::cut psc -10.30 0.55 0.17
    row::li -10.30 0.10 0.72
    row::to_vss -10.30
    draw::paint nsd -9.995 1.88 -9.705 2.30
    draw::cut nsc -9.85 2.09 0.17
    row::li -9.85 1.925 2.54
    row::to_vdd -9.85

    # Draw the rails; VSS stops short of the RWL stub
    draw::paint m1 -18.35 0.07 -0.99 0.30
    draw::paint m1 -18.35 2.33 -1.97 2.56

    # Draw the n-well: the generators' wells go, one well to 2.70 comes back
    draw::erase nwell -20 -2 2 5
    draw::paint nwell -18.40 1.34 -1.30 2.70
    set step [dict get $pins step]
    draw::erase nwell [lindex $step 0] 1.3 [lindex $step 1] 1.70

    # Label the ports
    draw::label PA metal1 -16.9 0.90 -16.6 1.00
    draw::label PB metal1 -16.0 0.56 -15.7 0.66
    foreach name {RWLEN WWLEN FBEN} key {rwlen wwlen fben} {
        set x [dict get $pins $key]
        draw::label $name metal1 [expr {$x - 0.1}] 1.20 [expr {$x + 0.1}] 1.38
    }
    draw::label RWL metal1 -0.30 0.10 -0.05 0.27
    draw::label FB metal1 -0.30 0.47 -0.05 0.64
    draw::label WWL metal1 -0.30 0.84 -0.05 1.01
    draw::label VDD metal1 -17.0 2.36 -16.6 2.53
    draw::label VSS metal1 -17.0 0.10 -16.6 0.27
}

# ------------------------------------------------------------------------------------------------
# Predecoder (predec): one row, 16.6 um long, in the tile's style
# ------------------------------------------------------------------------------------------------
# The inputs run on three met1 tracks: a1b then A1 on the lower (its inverter sits where the two
# meet), A0 on the middle, a0b on the upper. Each NAND reaches its output inverter through a
# short met2 riser; nothing else in the cell uses met2, so lines can pass over it.

# One NAND2 and its output inverter from the NAND's first contact c0. The NAND's top gate has its
# pad left of c0 with an li jumper to the lower track; the bottom gate reaches up (a0b) or down
# (A0).
proc row::pd_unit {c0 up} {
    set c1 [expr {$c0 + 0.49}]; set c2 [expr {$c0 + 0.98}]
    set g0 [expr {$c0 + 0.245}]; set g1 [expr {$c1 + 0.245}]

    # Place the NAND: N Y|x|m|y|VSS, P Y|x|VDD|y|Y (0.64)
    foreach g [list $g0 $g1] {
        row::nfet $g 0.64 0.15; row::pfet $g 0.64 0.2
        draw::paint poly [expr {$g - 0.075}] 0.98 [expr {$g + 0.075}] 1.88
        draw::paint poly [expr {$g - 0.1}] 1.215 [expr {$g + 0.1}] 1.88
    }
    foreach x [list $c0 $c1 $c2] { row::ncol $x 0.64 }
    row::li $c0 0.98 1.88

    # Contact both gates
    set xp [expr {$c0 - 0.49}]
    draw::paint poly $xp 1.215 [expr {$g0 + 0.075}] 1.365
    row::pad $xp 1.29
    row::li $xp 0.525 1.29
    row::mcon $xp 0.61
    set yp [expr {$up ? 1.35 : 1.30}]
    row::pad $g1 $yp [expr {$up ? "v" : "h"}]
    row::mcon $g1 $yp v
    if {$up} {
        draw::paint m1 [expr {$g1 - 0.115}] 1.205 [expr {$g1 + 0.115}] 1.73
    } else {
        draw::paint m1 [expr {$g1 - 0.115}] 0.88 [expr {$g1 + 0.115}] 1.445
    }

    # Strap the P drains and drop the output on met2 to the inverter's pad
    set xr [expr {$c2 + 0.28}]
    foreach x [list $c0 $c2] { row::mcon $x 2.05 }
    row::wire m1 0.14 $c0 2.05 $xr 2.05
    row::via $xr 2.05
    row::wire m2 0.14 $xr 2.05 $xr 1.305
    row::via $xr 1.305
    row::mcon $xr 1.305

    # Place the output inverter: N VSS|Y|P (0.64), P VDD|Y|P|Y|VDD (2 x 0.64)
    set q0 [expr {$c2 + 0.56}]; set q1 [expr {$q0 + 0.49}]; set q2 [expr {$q1 + 0.49}]
    set ga [expr {$q0 + 0.245}]; set gb [expr {$q1 + 0.245}]
    draw::paint li [expr {$xr - 0.085}] 1.215 [expr {$q0 + 0.165}] 1.385
    row::nfet $ga 0.64 0.15
    foreach g [list $ga $gb] {
        row::pfet $g 0.64 0.2
        draw::paint poly [expr {$g - 0.1}] 1.165 [expr {$g + 0.1}] 1.88
    }
    draw::paint poly [expr {$ga - 0.075}] 0.98 [expr {$ga + 0.075}] 1.88
    foreach x [list $q0 $q1] { row::ncol $x 0.64 }
    row::li $q1 0.98 1.88
    draw::paint poly [expr {$q0 - 0.165}] 1.165 [expr {$gb + 0.1}] 1.435
    row::pad $q0 1.30

    # Lift the output on met2 out of the top of the cell
    row::mcon $q1 2.05; row::via $q1 2.05
    draw::paint m2 [expr {$q1 - 0.07}] 2.05 [expr {$q1 + 0.07}] 2.70

    row::to_vss [list $c2 $q0]
    row::to_vdd [list $c1 $q0 $q2]
    return [dict create out $q1 xp $xp g1 $g1 end $q2]
}

proc row::predec {} {
    load predec -silent

    # Place P0 and P1 (inputs a1b with a0b, a1b with A0)
    set u0 [row::pd_unit 0.70 1]
    set u1 [row::pd_unit 3.94 0]

    # Place the inverter of A1: N a1b|A1|VSS, P a1b|A1|VDD; A1 enters on the lower track
    set p0 7.02; set p1 7.51; set pg [expr {$p0 + 0.245}]
    row::nfet $pg 0.42 0.15; row::pfet $pg 0.84 0.2
    foreach x [list $p0 $p1] { row::ncol $x 0.42 }
    row::li $p0 0.76 1.68
    row::mcon $p0 0.61
    draw::paint poly [expr {$pg - 0.075}] 0.76 [expr {$pg + 0.075}] 1.68
    draw::paint poly [expr {$pg - 0.1}] 1.215 [expr {$pg + 0.1}] 1.68
    set pa [expr {$p1 + 0.49}]
    draw::paint poly [expr {$pg - 0.075}] 1.215 $pa 1.365
    row::pad $pa 1.29
    row::li $pa 0.525 1.29
    row::mcon $pa 0.61

    # Tap the wells in the middle of the cell
    draw::paint psd 8.405 0.34 8.695 0.76
    draw::cut psc 8.55 0.55 0.17
    row::li 8.55 0.10 0.72
    draw::paint nsd 8.405 1.88 8.695 2.30
    draw::cut nsc 8.55 2.09 0.17
    row::li 8.55 1.925 2.54

    # Place the inverter of A0: N VSS|A0|a0b, P VDD|A0|a0b; A0 from the middle track, a0b up
    set r0 9.11; set r1 9.60; set rg [expr {$r0 + 0.245}]
    row::nfet $rg 0.42 0.15; row::pfet $rg 0.84 0.2
    foreach x [list $r0 $r1] { row::ncol $x 0.42 }
    row::li $r1 0.76 1.68
    draw::paint poly [expr {$rg - 0.075}] 0.76 [expr {$rg + 0.075}] 1.68
    draw::paint poly [expr {$rg - 0.1}] 1.165 [expr {$rg + 0.1}] 1.68
    draw::paint poly [expr {$r0 - 0.165}] 1.165 [expr {$rg + 0.075}] 1.435
    row::pad $r0 1.30
    row::mcon $r0 1.30 v
    draw::paint m1 [expr {$r0 - 0.115}] 0.88 [expr {$r0 + 0.115}] 1.445
    row::mcon $r1 1.66

    # Place P3 and P2 (inputs A1 with A0, A1 with a0b)
    set u3 [row::pd_unit 10.53 0]
    set u2 [row::pd_unit 13.77 1]

    # Lay the tracks: a1b | A1 low, A0 middle, a0b high
    draw::paint m1 [expr {[dict get $u0 xp] - 0.07}] 0.54 [expr {$p0 + 0.07}] 0.68
    draw::paint m1 [expr {$pa - 0.07}] 0.54 [expr {[dict get $u2 xp] + 0.07}] 0.68
    draw::paint m1 [expr {[dict get $u1 g1] - 0.07}] 0.88 [expr {[dict get $u3 g1] + 0.07}] 1.02
    draw::paint m1 [expr {[dict get $u0 g1] - 0.07}] 1.59 [expr {[dict get $u2 g1] + 0.07}] 1.73

    # Draw the rails and the n-well
    set right [expr {[dict get $u2 end] + 0.33}]
    row::to_vss [list $p1 $r0 8.55]
    row::to_vdd [list $p1 $r0 8.55]
    draw::paint m1 0 0.07 $right 0.30
    draw::paint m1 0 2.33 $right 2.56
    draw::erase nwell -2 -2 20 5
    draw::paint nwell 0 1.34 $right 2.70

    # Label the ports
    draw::label A1 metal1 [expr {$pa + 0.3}] 0.56 [expr {$pa + 0.6}] 0.66
    draw::label A0 metal1 [expr {$r0 + 0.3}] 0.90 [expr {$r0 + 0.6}] 1.00
    foreach name {P0 P1 P2 P3} u [list $u0 $u1 $u2 $u3] {
        set x [dict get $u out]
        draw::label $name metal2 [expr {$x - 0.07}] 2.50 [expr {$x + 0.07}] 2.65
    }
    draw::label VDD metal1 0.3 2.36 0.6 2.53
    draw::label VSS metal1 0.3 0.10 0.6 0.27
    return [list width $right outs [list [dict get $u0 out] [dict get $u1 out] [dict get $u2 out] [dict get $u3 out]]]
}

# ------------------------------------------------------------------------------------------------
# Decoder (decoder), in the core's frame
# ------------------------------------------------------------------------------------------------
# Lines run up the strip on met2 over the tiles' left part. The select pins are met1 tracks in
# each tile (PA at 0.95 spans the ph lines, PB at 0.61 the pl lines), tapped by one via a row.
# The pl lines are not in the order of their outputs: the jogs that feed them climb a
# staircase, and lines side by side must not take neighbouring steps.
proc row::decoder {predec} {
    load decoder -silent
    array set L {pl0 -17.20 pl1 -18.00 pl2 -17.60 pl3 -16.80 VDD -16.30 ph0 -15.84 RWLEN -15.38
                 ph1 -14.45 ph2 -14.07 ph3 -13.00 VSS -12.50 WWLEN -10.90 FBEN -9.775}
    set top 46.20
    set pl_y -11.13; set ph_y -6.20; set px -17.05

    # Place the rows and the dummy row, and tap their select pins and supplies
    for {set k 0} {$k < 17} {incr k} {
        set y [expr {0.30 + 2.70 * $k}]
        row::place rowdrv 0 $y row$k
        if {$k < 16} {
            row::via $L(ph[expr {$k / 4}]) [expr {$y + 0.95}]
            row::via $L(pl[expr {$k % 4}]) [expr {$y + 0.61}]
        } else {
            # Tie the dummy row's PA and PB to VDD, so that every enable fires it
            row::via $L(VDD) [expr {$y + 0.95}]
            row::via $L(VDD) [expr {$y + 0.61}]
            draw::paint m1 [expr {$L(VDD) - 0.16}] [expr {$y + 0.48}] [expr {$L(VDD) + 0.16}] [expr {$y + 1.08}]
        }
        row::via $L(VDD) [expr {$y + 2.445}]
        row::via $L(VSS) [expr {$y + 0.185}]
    }

    # Place the predecoders and tap their supplies
    row::place predec $px $pl_y xpl
    row::place predec $px $ph_y xph
    foreach y [list $pl_y $ph_y] {
        row::via $L(VDD) [expr {$y + 2.445}]
        row::via $L(VSS) [expr {$y + 0.185}]
    }

    # Jog the predecoders' outputs onto their lines
    set outs [dict get $predec outs]
    foreach group {ph pl} y0 [list $ph_y $pl_y] steps {{-3.37 -2.97 -2.17 -2.57} {-8.30 -7.90 -7.10 -7.50}} {
        foreach i {0 1 2 3} x $outs y $steps {
            set xo [expr {$px + $x}]
            draw::paint m2 [expr {$xo - 0.07}] [expr {$y0 + 2.70}] [expr {$xo + 0.07}] $y
            row::via $xo $y
            row::wire m1 0.14 $xo $y $L($group$i) $y
            row::via $L($group$i) $y
            draw::paint m2 [expr {$L($group$i) - 0.07}] $y [expr {$L($group$i) + 0.07}] $top
        }
    }

    # Bring the address bits in from the left
    set left -18.45
    foreach name {AL3 AL2 AL1 AL0} y {-1.77 -1.43 -6.76 -6.42} x {-8.75 -9.55 -8.75 -9.55} \
            dy [list [expr {$ph_y + 0.61}] [expr {$ph_y + 0.95}] [expr {$pl_y + 0.61}] [expr {$pl_y + 0.95}]] {
        row::wire m1 0.14 $left $y $x $y
        row::via $x $y
        draw::paint m2 [expr {$x - 0.07}] $dy [expr {$x + 0.07}] $y
        row::via $x $dy
        draw::label $name metal1 $left [expr {$y - 0.07}] [expr {$left + 0.3}] [expr {$y + 0.07}]
    }

    # Run the enables, VDD and VSS up the strip
    foreach name {RWLEN WWLEN FBEN} {
        draw::paint m2 [expr {$L($name) - 0.07}] -1.15 [expr {$L($name) + 0.07}] $top
        draw::label $name metal2 [expr {$L($name) - 0.07}] -1.15 [expr {$L($name) + 0.07}] -0.85
    }
    draw::paint m2 [expr {$L(VDD) - 0.16}] [expr {$pl_y + 2.30}] [expr {$L(VDD) + 0.16}] $top
    draw::paint m2 [expr {$L(VSS) - 0.16}] -11.68 [expr {$L(VSS) + 0.16}] $top
    draw::label VDD metal2 [expr {$L(VDD) - 0.16}] [expr {$top - 0.4}] [expr {$L(VDD) + 0.16}] $top
    draw::label VSS metal2 [expr {$L(VSS) - 0.16}] [expr {$top - 0.4}] [expr {$L(VSS) + 0.16}] $top

    # Continue the column periphery's VSS rails to the strip's VSS line
    foreach y {-0.31 -11.44} {
        draw::paint m1 [expr {$L(VSS) - 0.16}] [expr {$y - 0.24}] 0 [expr {$y + 0.24}]
        row::via $L(VSS) $y
    }
    draw::paint m1 [expr {$L(VSS) - 0.16}] -11.20 [expr {$L(VSS) + 0.16}] [expr {$pl_y + 0.30}]

    # Label the word lines
    for {set k 0} {$k < 17} {incr k} {
        set y [expr {0.30 + 2.70 * $k}]
        set s [expr {$k < 16 ? $k : "D"}]
        foreach {name low high} {RWL 0.07 0.30 FB 0.44 0.67 WWL 0.81 1.04} {
            draw::label $name$s metal1 -0.30 [expr {$y + $low + 0.03}] -0.05 [expr {$y + $high - 0.03}]
        }
    }
}

# ------------------------------------------------------------------------------------------------
# Far-end detector (detector), its left edge on the dummy row's end past bit 15
# ------------------------------------------------------------------------------------------------
# It hangs 0.76 um below the dummy tile, so its P stack can be 1.26 um tall. Each input lands on
# a pad at its own word-line offset, so the three inputs run straight in from x = 0.
proc row::detector {} {
    load detector -silent
    set nb -0.76

    # Place the NOR3 and FB's inverter
    # N fbn|FBD|VSS|WWLD|rlb|RWLD|VSS|fbn|rlb (0.42), P fbn|FBD|VDD|WWLD|np2|RWLD|np1|fbn|rlb (1.26)
    set c {}
    for {set i 0} {$i < 5} {incr i} { lappend c [expr {1.625 + 0.49 * $i}] }
    for {set i 0} {$i < 4} {incr i} {
        set g [expr {[lindex $c $i] + 0.245}]
        row::nfet $g 0.42 0.15 $nb
        row::pfet $g 1.26 0.2
        draw::paint poly [expr {$g - 0.075}] -0.34 [expr {$g + 0.075}] 1.26
    }
    foreach x $c { row::ncol $x 0.42 $nb }
    foreach i {0 4} { row::li [lindex $c $i] -0.34 1.26 }

    # Join rlb's NMOS drains in the N row
    foreach i {2 4} { row::mcon [lindex $c $i] -0.55 }
    row::wire m1 0.14 [lindex $c 2] -0.55 [lindex $c 4] -0.55

    # Bring FBD in to a pad left of the stack
    set g0 [expr {[lindex $c 0] + 0.245}]
    set xf [expr {[lindex $c 0] - 0.49}]
    draw::paint poly $xf 0.48 [expr {$g0 + 0.075}] 0.63
    row::pad $xf 0.555
    row::mcon $xf 0.555
    draw::paint m1 0 0.44 $xf 0.67

    # Bring WWLD and RWLD in to pads on their gates
    set g1 [expr {[lindex $c 1] + 0.245}]; set g2 [expr {[lindex $c 2] + 0.245}]
    row::pad $g1 0.90 v; row::mcon $g1 0.90 v
    draw::paint poly [expr {$g1 - 0.1}] 1.0 [expr {$g1 + 0.1}] 1.26
    draw::paint m1 0 0.81 $g1 1.04
    row::pad $g2 0.185 v; row::mcon $g2 0.185 v
    draw::paint m1 0 0.07 $g2 0.30

    # Take fbn from the stack's left end to a pad past its right end, above the inputs
    set g3 [expr {[lindex $c 3] + 0.245}]
    set xn [expr {[lindex $c 4] + 0.49}]
    draw::paint poly [expr {$g3 - 0.075}] 1.035 $xn 1.185
    row::pad $xn 1.11
    row::mcon $xn 1.11 v
    row::mcon [lindex $c 0] 1.45
    row::wire m1 0.14 [lindex $c 0] 1.45 $xn 1.45
    draw::paint m1 [expr {$xn - 0.115}] 0.965 [expr {$xn + 0.115}] 1.52

    # Place the buffer: rlb to rlx (N 0.42, P 0.84), rlx to ROWS_LOW (N 0.84, P 1.68)
    set q0 4.46; set q1 4.95; set qg [expr {$q0 + 0.245}]
    row::nfet $qg 0.42 0.15 $nb; row::pfet $qg 0.84 0.2
    foreach x [list $q0 $q1] { row::ncol $x 0.42 $nb }
    row::li $q1 -0.34 1.68
    draw::paint poly [expr {$qg - 0.075}] -0.34 [expr {$qg + 0.075}] 1.68
    draw::paint poly [expr {$q0 - 0.165}] 0.365 $qg 0.635
    row::pad $q0 0.50
    draw::paint li [lindex $c 4] 0.415 $q0 0.585
    set r0 5.51; set r1 6.00; set rg [expr {$r0 + 0.245}]
    row::nfet $rg 0.84 0.15 $nb; row::pfet $rg 1.68 0.2
    foreach x [list $r0 $r1] { row::ncol $x 0.84 $nb }
    row::li $r1 0.08 0.84
    draw::paint poly [expr {$rg - 0.075}] 0.08 [expr {$rg + 0.075}] 0.84
    draw::paint poly [expr {$rg - 0.1}] 0.46 [expr {$rg + 0.1}] 0.84
    draw::paint poly [expr {$r0 - 0.165}] 0.325 $rg 0.595
    row::pad $r0 0.46
    draw::paint li $q1 0.375 $r0 0.545
    row::mcon $r1 1.50; row::via $r1 1.50
    draw::paint m2 [expr {$r1 - 0.13}] 1.37 [expr {$r1 + 0.13}] 2.20

    # Draw the rails, the taps and the n-well
    set vss -1.085
    foreach x [list [lindex $c 1] [lindex $c 3] $q0 $r0] {
        row::li $x [expr {$vss - 0.085}] -0.70
        draw::cut mcon $x $vss 0.17
    }
    foreach x [list [lindex $c 1] $q0 $r0] { draw::cut mcon $x 2.445 0.17 }
    draw::paint m1 0.60 [expr {$vss - 0.115}] 6.80 [expr {$vss + 0.115}]
    draw::paint m1 0.60 2.33 6.80 2.56
    draw::paint psd 6.42 -0.76 6.71 -0.34
    draw::cut psc 6.565 -0.55 0.17
    row::li 6.565 [expr {$vss - 0.085}] -0.385
    draw::cut mcon 6.565 $vss 0.17
    draw::paint nsd 6.42 1.88 6.71 2.30
    draw::cut nsc 6.565 2.09 0.17
    row::li 6.565 1.925 2.54
    draw::cut mcon 6.565 2.445 0.17
    draw::erase nwell -2 -3 10 5
    draw::paint nwell 1.30 0.66 6.95 2.70

    # Label the ports
    foreach {name y} [list VDD 2.445 VSS $vss] {
        row::via 3.0 $y
        draw::label $name metal2 2.87 [expr {$y - 0.1}] 3.13 [expr {$y + 0.1}]
    }
    draw::label ROWS_LOW metal2 [expr {$r1 - 0.13}] 1.90 [expr {$r1 + 0.13}] 2.20
    draw::label WWLD metal1 0.02 0.84 0.30 1.01
    draw::label FBD metal1 0.02 0.47 0.30 0.64
    draw::label RWLD metal1 0.02 0.10 0.30 0.27
}

# ------------------------------------------------------------------------------------------------
# Build and write
# ------------------------------------------------------------------------------------------------
snap internal
row::tile
set predec [row::predec]
row::decoder $predec
row::detector
catch {cellname delete (UNNAMED)}
file mkdir build/layout
foreach cell {rowdrv predec decoder detector} {
    cellname filepath $cell build/layout
}
writeall force
foreach cell {decoder detector} {
    load $cell
    gds write build/layout/$cell.gds
}
quit -noprompt

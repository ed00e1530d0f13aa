# Row periphery layout

source [file join [file dirname [info script]] draw.tcl]

# Levels of a row tile (um, from its bottom; the tile's right edge is x = 0). N diffusions
# stand on 0.34 and P diffusions hang from 2.52, so a tile's n-well (to 2.70) keeps 0.34 from
# the N row of the tile above. The word lines leave at the bitcell's offsets: RWL 0.07..0.30,
# FB 0.44..0.67, WWL 0.81..1.04. Met1 tracks: sel at 2.05, PA at 0.58, PB at 0.925; the
# predecoder's a1b|A1, A0 and a0b tracks at 0.515, 1.47 and 1.80.
namespace eval row {
    variable nb 0.34
    variable pt 2.52
    variable tsel 2.05
    variable tpa 0.58
    variable tpb 0.925
    variable vss 0.185
    variable tl 0.515
    variable tm 1.47
    variable tu 1.80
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
    variable nb; variable vss
    foreach x $xs {
        row::li $x [expr {$vss - 0.085}] [expr {$nb + 0.06}]
        draw::cut mcon $x $vss 0.17
    }
}

proc row::to_vdd {xs} {
    variable pt
    foreach x $xs { draw::cut mcon $x [expr {$pt - 0.075}] 0.17 }
}

proc row::place {cell x y {name {}}} {
    draw::box $x $y $x $y
    getcell $cell child 0 0
    if {$name ne {}} { identify $name }
}

# ------------------------------------------------------------------------------------------------
# Device runs
# ------------------------------------------------------------------------------------------------
# A run is a row of columns sharing diffusion, left to right: {c NAME PNET NNET} a contact
# column (net V, S, another name, or - for no contact; options pbot, nbot and ntop cut its
# contacts short), {g NAME Lp Wp Ln Wn} a gate whose PMOS hangs from pt and whose NMOS stands
# on nb (width 0 where absent), {b} a break in both diffusions (0.52 between its contacts, or
# as given). A gate stands 0.245 from its contacts (0.29 at L 0.3). A gate shorter than the
# gate across its contact stands further off, so its poly keeps 0.075 from the taller
# diffusion, which ends 0.25 past its own gate.
proc row::base {g} {
    lassign $g - - lp - ln -
    return [expr {max(0.245, 0.14 + max($lp, $ln) / 2.0)}]
}

proc row::spacing {g o} {
    lassign $g - - lp wp ln wn
    set d [row::base $g]
    if {$o ne {}} {
        lassign $o - - olp owp oln own
        set od [row::base $o]
        if {$wp > 0 && $owp > $wp} { set d [expr {max($d, $lp / 2.0 + 0.325 + $olp / 2.0 - $od)}] }
        if {$wn > 0 && $own > $wn} { set d [expr {max($d, $ln / 2.0 + 0.325 + $oln / 2.0 - $od)}] }
    }
    return [expr {ceil($d * 200 - 1e-6) / 200.0}]
}

# Diffusion edge of gate g on side s (-1 left, 1 right) against contact xc and the gate o across
proc row::edge {xc xg l w ow s} {
    if {$ow == 0} { return [expr {$xc + $s * 0.125}] }
    if {$ow < $w} { return [expr {$xg + $s * ($l / 2.0 + 0.25)}] }
    return [expr {$xc + $s * 0.145}]
}

proc row::run {items anchor ax} {
    variable nb; variable pt
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] ne "g"} continue
        foreach s {-1 1} {
            set o [expr {$i + 2 * $s >= 0 ? [lindex $items [expr {$i + 2 * $s}]] : {}}]
            if {[lindex $o 0] ne "g" || [lindex $items [expr {$i + $s}] 0] ne "c"} { set o {} }
            set across($i,$s) $o
            set d($i,$s) [row::spacing $it $o]
        }
    }

    # Place the columns from the left
    set x 0.0
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        set prev [expr {$i > 0 ? [lindex $items [expr {$i - 1}] 0] : {}}]
        if {[lindex $it 0] eq "g"} {
            set x [expr {$x + $d($i,-1)}]
        } elseif {[lindex $it 0] eq "c" && $prev eq "g"} {
            set x [expr {$x + $d([expr {$i - 1}],1)}]
        } elseif {[lindex $it 0] eq "c" && $prev eq "b"} {
            set x [expr {$x + $gap}]
        } elseif {[lindex $it 0] eq "b"} {
            set gap [expr {[llength $it] > 1 ? [lindex $it 1] : 0.52}]
        }
        set at($i) $x
        if {[lindex $it 0] ne "b"} { set index([lindex $it 1]) $i }
    }
    set shift [expr {$ax - $at($index($anchor))}]
    set pos [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set at($i) [expr {round(($at($i) + $shift) * 200) / 200.0}]
        if {[lindex $items $i 0] ne "b"} { dict set pos [lindex $items $i 1] $at($i) }
    }

    # Draw the diffusions and the gates
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] ne "g"} continue
        lassign $it - - lp wp ln wn
        set xg $at($i); set xl $at([expr {$i - 1}]); set xr $at([expr {$i + 1}])
        set ol $across($i,-1); set or $across($i,1)
        if {$wp > 0} {
            set a [row::edge $xl $xg $lp $wp [expr {$ol eq {} ? 0 : [lindex $ol 3]}] -1]
            set b [row::edge $xr $xg $lp $wp [expr {$or eq {} ? 0 : [lindex $or 3]}] 1]
            draw::paint pdiff $a [expr {$pt - $wp}] $b $pt
            draw::paint poly [expr {$xg - $lp / 2.0}] [expr {$pt - $wp - 0.13}] [expr {$xg + $lp / 2.0}] [expr {$pt + 0.13}]
        }
        if {$wn > 0} {
            set a [row::edge $xl $xg $ln $wn [expr {$ol eq {} ? 0 : [lindex $ol 5]}] -1]
            set b [row::edge $xr $xg $ln $wn [expr {$or eq {} ? 0 : [lindex $or 5]}] 1]
            draw::paint ndiff $a $nb $b [expr {$nb + $wn}]
            draw::paint poly [expr {$xg - $ln / 2.0}] [expr {$nb - 0.13}] [expr {$xg + $ln / 2.0}] [expr {$nb + $wn + 0.20}]
            if {$wp > 0} {
                set h [expr {max($lp, $ln) / 2.0}]
                draw::paint poly [expr {$xg - $h}] [expr {$nb + $wn + 0.20}] [expr {$xg + $h}] [expr {$pt - $wp - 0.13}]
            }
        }
    }

    # Contact the columns in the band their gates share
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] ne "c"} continue
        lassign $it - - pnet nnet opts
        set x $at($i)
        foreach kind {p n} net [list $pnet $nnet] k {3 5} {
            if {$net eq "-"} continue
            set band 100
            foreach s {-1 1} {
                set g [lindex $items [expr {$i + $s}]]
                if {$i + $s >= 0 && [lindex $g 0] eq "g" && [lindex $g $k] > 0} {
                    set band [expr {min($band, [lindex $g $k])}]
                }
            }
            if {$kind eq "p"} {
                set y0 [expr {[dict exists $opts pbot] ? [dict get $opts pbot] : $pt - $band + 0.06}]
                draw::paint pdc [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] [expr {$pt - 0.06}]
                row::li $x [expr {$y0 - 0.08}] [expr {$pt + 0.02}]
                if {$net eq "V"} { row::to_vdd $x }
            } else {
                set y0 [expr {[dict exists $opts nbot] ? [dict get $opts nbot] : $nb + 0.06}]
                set y1 [expr {[dict exists $opts ntop] ? [dict get $opts ntop] : $nb + $band - 0.06}]
                draw::paint ndc [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
                row::li $x [expr {$y0 - 0.08}] [expr {$y1 + 0.08}]
                if {$net eq "S"} { row::to_vss $x }
            }
        }
    }
    return $pos
}

# An output strap in li from y0 to y1 on column x, stepped aside by dx where a gate contact's li
# lies within 0.17 (from a to b)
proc row::strap {x y0 y1 {dx 0} {a 0} {b 0}} {
    if {$dx == 0} { row::li $x $y0 $y1; return }
    row::li $x $y0 [expr {$a - 0.17}]
    row::li [expr {$x + $dx}] [expr {max($y0, $a - 0.34)}] [expr {$b + 0.34}]
    row::li $x [expr {$b + 0.17}] $y1
}

# A gate contact whose li rises to a met1 pad at ym and a met1 riser to the sel track
proc row::to_sel {x y ym} {
    variable tsel
    row::pad $x $y v
    row::li $x $y [expr {$ym + 0.085}]
    row::mcon $x $ym
    draw::paint m1 [expr {$x - 0.07}] $ym [expr {$x + 0.07}] [expr {$tsel + 0.07}]
}

# ------------------------------------------------------------------------------------------------
# Row driver tile (rowdrv)
# ------------------------------------------------------------------------------------------------
# One run of 23 gate columns, each column's NMOS under its PMOS on one poly, in the order
# select, FB NAND, fbx inverter | FB driver, WWL NAND, WWL driver, RWL NAND, RWL driver. The
# NAND gates are folded so that the shared gate (sel) stands outside and the enable inside, on one
# bar, and every stage but the select and the fbx inverter starts and ends on a supply column that
# its neighbour shares. The RWL driver's PMOS must end by -1.48 (n-well by -1.30, away from the
# bitcell's), so its NMOS stands in the n-only strip to the right; the p-tap takes the NMOS row
# under its PMOS.
proc row::tile {} {
    variable tsel; variable tpa; variable tpb
    draw::new rowdrv
    set p [row::run {
        {c Q3 V selb} {g PA 0.2 0.42 0.15 0.42} {c Q2 selb -} {g PB 0.2 0.42 0.15 0.42} {c Q1 V S}
        {g SI 0.2 0.84 0.15 0.42} {c Q0 sel sel {pbot 2.10}} {b}
        {c Z2 V fbb} {g FE 0.2 0.64 0.15 0.64} {c Z1 fbb -} {g FS 0.2 0.64 0.15 0.64} {c Y1 V S {ntop 0.57}}
        {g FI 0.2 0.84 0.3 0.42} {c Y0 fbx fbx {ntop 0.62}} {b}
        {c X17 V S} {g F3a 0.2 0.5 0.15 0.6} {c X16 FB FB} {g F3b 0.2 0.5 0.15 0.6} {c X15 V S}
        {g W1a 0.2 0.5 0.15 0.5} {c X14 wwlb nw {ntop 0.57}} {g W1b 0.2 0.75 0.15 0.5} {c X13 V wwlb {nbot 0.57}}
        {g W1c 0.2 0.75 0.15 0.5} {c X12 wwlb nw {ntop 0.57}} {g W1d 0.2 0.5 0.15 0.5} {c X11 V S}
        {g W2a 0.2 0.75 0.15 0.625} {c X10 WWL WWL} {g W2b 0.2 0.75 0.15 0.625} {c X9 V S}
        {g W2c 0.2 0.75 0.15 0.625} {c X8 WWL WWL} {g W2d 0.2 0.75 0.15 0.625} {c X7 V S}
        {g R1a 0.2 0.5 0.15 0.42} {c X6 rwlb nr {ntop 0.57}} {g R1b 0.2 0.5 0.15 0.42} {c X5 V rwlb {nbot 0.52}}
        {g R1c 0.2 0.5 0.15 0.42} {c X4 rwlb nr {ntop 0.57}} {g R1d 0.2 0.5 0.15 0.42} {c X3 V S}
        {g R2a 0.2 1.0 0.15 0} {c X2 RWL -} {g R2b 0.2 1.0 0.15 0} {c X1 V -}
        {g R2c 0.2 1.0 0.15 0} {c X0 RWL -}
    } X0 -1.605]
    dict with p {}

    # Place the RWL driver's NMOS (2 x 0.5) in the strip; its last contact is pulled in, so
    # that its implant ends left of the keep-out at -0.40
    draw::paint ndiff [expr {$X0 - 0.125}] 0.34 -0.53 0.84
    foreach g {-1.38 -0.89} { draw::paint poly [expr {$g - 0.075}] 0.21 [expr {$g + 0.075}] 1.25 }
    draw::paint ndc [expr {$X0 - 0.085}] 0.40 [expr {$X0 + 0.085}] 0.78
    draw::paint ndc -1.22 0.40 -1.05 0.57
    row::li -1.135 0.10 0.65
    draw::cut mcon -1.135 0.185 0.17
    draw::paint ndc -0.74 0.40 -0.57 0.78
    draw::paint li -0.74 0.10 -0.57 1.12
    draw::cut mcon -0.655 0.185 0.17
    draw::paint m1 -0.80 0.07 0 0.30

    # Join RWL: N drains through the strip and up the last column, P drains on met1
    row::li $X0 0.32 2.54
    draw::paint li $X0 0.95 -0.57 1.12
    foreach x [list $X0 $X2] { row::mcon $x 2.05 }
    row::wire m1 0.14 $X2 2.05 $X0 2.05

    # Join rwlb's gates on one bar, its contact at the left end
    foreach g [list $R2a $R2b $R2c] { draw::paint poly [expr {$g - 0.1}] 1.10 [expr {$g + 0.1}] 1.40 }
    set xr [expr {$X3 + 0.20}]
    draw::paint poly [expr {$xr - 0.135}] 1.10 -0.815 1.25
    row::pad $xr 1.125 v

    # Join rwlb's drains: N drain up, P drains down, then right under the PMOS and down to the
    # bar's contact, over the sel contact that must keep 0.235 from the RWL driver's PMOS
    draw::paint li [expr {$X6 - 0.085}] 0.82 [expr {$X4 - 0.01}] 0.99
    row::li $X5 0.44 0.99
    row::li [expr {$X4 - 0.095}] 0.82 1.825
    row::li $X4 1.655 2.54
    row::strap $X6 0.82 2.54 0.095 1.175 1.505
    draw::paint li [expr {$X4 - 0.085}] 1.66 [expr {$X3 + 0.235}] 1.83
    row::li [expr {$X3 + 0.15}] 1.125 1.83

    # Join RWLEN's gates on a bar, contacted between them under the RWLEN line
    draw::paint poly [expr {$R1b - 0.1}] 1.175 [expr {$R1c + 0.1}] 1.505
    row::pad $X5 1.34 v
    row::mcon $X5 1.34; row::via $X5 1.34

    # Join the two halves of the series stack under the NMOS
    draw::paint li [expr {$X6 - 0.085}] 0.10 [expr {$X4 + 0.085}] 0.27
    foreach x [list $X6 $X4] { row::li $x 0.10 0.40 }

    # Contact the RWL NAND's sel gates
    row::to_sel $R1a 1.34 1.34
    row::to_sel $R1d 1.20 1.40

    # Join WWL's drains and carry WWL on met1 to its stub
    foreach x [list $X8 $X10] { row::li $x 0.32 2.54; row::mcon $x 0.925 }
    draw::paint m1 [expr {$X10 - 0.145}] 0.81 0 1.04

    # Join wwlb's gates on one bar, contacted on the middle supply column
    draw::paint poly [expr {$W2a - 0.1}] 1.22 [expr {$W2d + 0.1}] 1.37
    row::pad $X9 1.30
    row::mcon $X9 1.30

    # Join wwlb's drains like rwlb's and carry wwlb on met1 to its bar
    draw::paint li [expr {$X14 - 0.085}] 0.82 [expr {$X12 + 0.085}] 0.99
    row::strap $X14 0.82 2.54 0.06 1.135 1.765
    row::strap $X12 0.82 2.54 -0.06 1.135 1.765
    draw::paint li [expr {$X14 - 0.085}] 0.10 [expr {$X12 + 0.085}] 0.27
    foreach x [list $X14 $X12] { row::li $x 0.10 0.40 }
    set xw [expr {$X12 - 0.06}]
    row::mcon $xw 1.30 v
    row::wire m1 0.14 $xw 1.30 $X9 1.30

    # Join WWLEN's gates on a bar under the WWLEN line; contact the sel gates
    draw::paint poly [expr {$W1b - 0.1}] 1.175 [expr {$W1c + 0.1}] 1.505
    row::pad $X13 1.34 v
    row::mcon $X13 1.34; row::via $X13 1.34
    foreach g [list $W1a $W1d] { row::to_sel $g 1.30 1.68 }

    # Carry FB on met1 to its stub
    row::li $X16 0.32 2.54
    row::mcon $X16 0.555
    draw::paint m1 [expr {$X16 - 0.145}] 0.44 0 0.67

    # Join fbx's gates on a bar, contacted on the left supply column, fed from the inverter
    draw::paint poly [expr {$X17 - 0.135}] 1.225 [expr {$F3b + 0.1}] 1.375
    draw::paint poly [expr {$X17 - 0.135}] 1.135 [expr {$F3a + 0.1}] 1.465
    row::pad $X17 1.30 v
    row::strap $Y0 0.32 2.54 0.10 0.87 1.20
    draw::paint li [expr {$Y0 + 0.015}] 1.215 $X17 1.385

    # Contact the inverter's gate right of centre, clear of F1's taller NMOS; join fbb's drains
    set xf [expr {$FI + 0.05}]
    row::pad $xf 1.035 v
    draw::paint li [expr {$Z2 - 0.085}] 0.915 [expr {$xf + 0.085}] 1.085
    row::strap $Z1 0.915 2.54 -0.14 1.255 1.685

    # Contact FBEN over the output column, clear of fbb; contact sel
    draw::paint poly [expr {$Z2 - 0.135}] 1.31 [expr {$FE + 0.1}] 1.64
    row::pad $Z2 1.475 v
    row::mcon $Z2 1.475; row::via $Z2 1.475
    row::to_sel [expr {$FS - 0.045}] 1.42 1.60

    # Join selb: N drain and P drain on a track under the PMOS, down to the inverter's gate
    draw::paint li [expr {$Q3 - 0.085}] 1.68 [expr {$SI + 0.085}] 1.85
    row::strap $Q3 0.32 1.85 -0.095 1.035 1.365
    row::li $Q2 1.68 2.54
    row::pad $SI 1.30 v
    row::li $SI 1.30 1.85

    # Take sel from the inverter's strap (its P contact kept short, clear of selb) to the track
    set xs [expr {$Q0 + 0.095}]
    row::strap $Q0 0.32 2.54 0.095 1.135 1.85
    row::mcon $xs 1.30 v
    draw::paint m1 [expr {$xs - 0.07}] 1.30 [expr {$xs + 0.07}] [expr {$tsel + 0.07}]
    draw::paint m1 [expr {$xs - 0.07}] [expr {$tsel - 0.07}] [expr {$R1d + 0.07}] [expr {$tsel + 0.07}]

    # Contact PA and PB and drop them to their tracks
    foreach g [list $PA $PB] t [list $tpa $tpb] {
        row::pad $g 1.20 v
        row::mcon $g 1.20 v
        draw::paint m1 [expr {$g - 0.115}] [expr {$t - 0.07}] [expr {$g + 0.115}] 1.20
    }
    draw::paint m1 [expr {$PA - 0.07}] [expr {$tpa - 0.07}] [expr {$X17 + 0.07}] [expr {$tpa + 0.07}]
    draw::paint m1 [expr {$PB - 0.07}] [expr {$tpb - 0.07}] [expr {$X11 + 0.07}] [expr {$tpb + 0.07}]

    # Tap the n-well at the left end, butted to the first VDD contact's PMOS, 0.30 from its gate.
    # The NMOS below reaches as far left, so the tap's implant and that of the tile above
    # merge over their full width.
    set left [expr {$Q3 - 0.485}]
    draw::paint pdiff [expr {$Q3 - 0.155}] 2.10 $Q3 2.52
    draw::paint ndiff $left 0.34 $Q3 0.76
    draw::paint nsd $left 2.10 [expr {$Q3 - 0.155}] 2.52
    draw::cut nsc [expr {$Q3 - 0.34}] 2.31 0.17
    draw::paint li [expr {$Q3 - 0.425}] 2.145 $Q3 2.54
    set xt [expr {($X3 + $X0) / 2.0}]
    draw::paint psd [expr {$xt - 0.145}] 0.34 [expr {$xt + 0.145}] 0.76
    draw::cut psc $xt 0.55 0.17
    row::li $xt 0.10 0.72
    row::to_vss $xt

    # Draw the rails and the n-well; VSS stops short of the RWL stub
    set edge [expr {$left - 0.18}]
    draw::paint m1 $edge 0.07 -0.99 0.30
    draw::paint m1 $edge 2.33 [expr {$X1 + 0.145}] 2.56
    draw::paint nwell $edge 1.34 -1.30 2.70

    # Label the ports
    draw::label PA metal1 [expr {$PA + 0.1}] [expr {$tpa - 0.05}] [expr {$PA + 0.4}] [expr {$tpa + 0.05}]
    draw::label PB metal1 [expr {$PB + 0.1}] [expr {$tpb - 0.05}] [expr {$PB + 0.4}] [expr {$tpb + 0.05}]
    foreach name {RWLEN WWLEN FBEN} x [list $X5 $X13 $Z2] y {1.34 1.34 1.475} {
        draw::label $name metal1 [expr {$x - 0.1}] [expr {$y - 0.08}] [expr {$x + 0.1}] [expr {$y + 0.08}]
    }
    draw::label RWL metal1 -0.30 0.10 -0.05 0.27
    draw::label FB metal1 -0.30 0.47 -0.05 0.64
    draw::label WWL metal1 -0.30 0.84 -0.05 1.01
    draw::label VDD metal1 [expr {$edge + 0.1}] 2.36 [expr {$edge + 0.5}] 2.53
    draw::label VSS metal1 [expr {$edge + 0.1}] 0.10 [expr {$edge + 0.5}] 0.27
    return [dict create edge $edge pa $tpa pb $tpb rwlen $X5 wwlen $X13 fben $Z2 pa_x $PA pb_x $PB]
}

# ------------------------------------------------------------------------------------------------
# Predecoder (predec): one run of 20 gate columns, 11.0 um long
# ------------------------------------------------------------------------------------------------
# Each output is a NAND2 and an inverter in one unit: c0 top c1 bottom c2 inverter c3 inverter
# (PMOS only) c4, the NAND's output joined on an li track under the PMOS. Units pair up mirrored
# about their shared c4. The inputs run on three met1 tracks: a1b (left half) and A1 (right half)
# on the lower, A0 on the middle, a0b on the upper; the top gates reach down, the bottom gates
# up, and the middle track spans only P1 to P3, so that P0's and P2's risers to the upper track
# cross nothing. Each output leaves on a met2 riser from its inverter's strap; nothing else in
# the cell uses met2, so lines can pass over it. The cell stands on 0.20 and ends at 2.78, which
# widens the gap for the gate contacts.
proc row::pd_unit {u s track} {
    variable tl; variable tm; variable tu
    foreach k {c0 T c1 B c2 I c3 J c4} { set $k [dict get $u $k] }

    # Join the NAND's output under the PMOS and take it to the inverter's gate
    row::strap $c0 0.18 1.62 [expr {-0.095 * $s}] 0.95 1.28
    row::li $c1 1.45 2.62
    set a [expr {min($c0 - 0.18 * $s, $I + 0.085 * $s)}]
    set b [expr {max($c0 - 0.18 * $s, $I + 0.085 * $s)}]
    draw::paint li $a 1.45 $b 1.62
    row::pad $I 1.30 v
    row::li $I 1.30 1.62
    draw::paint poly [expr {min($I, $J) - 0.1}] 1.225 [expr {max($I, $J) + 0.1}] 1.375
    draw::paint poly [expr {$J - 0.1}] 1.225 [expr {$J + 0.1}] 1.90

    # Contact the top gate down to the lower track, the bottom gate up to its track
    row::pad $T 1.115 v; row::mcon $T 1.115 v
    draw::paint m1 [expr {$T - 0.07}] $tl [expr {$T + 0.07}] 1.115
    row::pad $B 1.115 v; row::mcon $B 1.115 v
    draw::paint m1 [expr {$B - 0.07}] 1.115 [expr {$B + 0.07}] $track

    # Strap the output and lift it on met2 out of the top of the cell
    row::strap $c3 0.18 2.62 [expr {0.095 * $s}] 1.135 1.62
    row::mcon $c3 0.88; row::via $c3 0.88
    draw::paint m2 [expr {$c3 - 0.07}] 0.88 [expr {$c3 + 0.07}] 2.78
    return $c3
}

proc row::predec {} {
    variable nb; variable pt; variable tl; variable tm; variable tu
    draw::new predec
    set nb0 $nb; set pt0 $pt
    set nb 0.20; set pt 2.60
    set unit {{g T 0.2 0.64 0.15 0.64} {c c1 y -} {g B 0.2 0.64 0.15 0.64} {c c2 V S {ntop 0.70}}
              {g I 0.2 0.64 0.15 0.64} {c c3 P P} {g J 0.2 0.64 0.15 0}}
    set items {}
    foreach name {a b d e} mirror {0 1 0 1} {
        set part [lmap it $unit { lreplace $it 1 1 "$name[lindex $it 1]" }]
        if {$mirror} {
            set part [lreverse $part]
            lappend items {*}$part [list c ${name}c0 V y {ntop 0.70}]
            if {$name eq "b"} {
                lappend items {b 1.08} {c i0 a1b a1b} {g iA1 0.2 0.84 0.15 0.42} {c i1 V S}
                lappend items {g iA0 0.2 0.84 0.15 0.42} {c i2 a0b a0b} {b 0.56}
            }
        } else {
            lappend items [list c ${name}c0 V y {ntop 0.70}] {*}$part [list c ${name}c4 V -]
        }
    }
    set p [row::run $items ac0 0.305]
    set nb $nb0; set pt $pt0

    # Route the four units: P0 (a1b, a0b), P1 (a1b, A0), P3 (A1, A0), P2 (A1, a0b)
    set outs {}
    foreach name {a b d e} s {1 -1 1 -1} track [list $tu $tm $tm $tu] {
        set u [dict create]
        foreach k {c0 T c1 B c2 I c3 J} { dict set u $k [dict get $p $name$k] }
        dict set u c4 [dict get $p [expr {$s > 0 ? "${name}c4" : ($name eq "b" ? "ac4" : "dc4")}]]
        lappend outs [row::pd_unit $u $s $track]
    }
    dict with p {}

    # Tap the wells in the wide break
    set xt [expr {$bc0 + 0.54}]
    draw::paint psd [expr {$xt - 0.145}] 0.20 [expr {$xt + 0.145}] 0.61
    draw::cut psc $xt 0.405 0.17
    row::li $xt 0.10 0.57
    draw::cut mcon $xt 0.185 0.17
    draw::paint nsd [expr {$xt - 0.145}] 2.0 [expr {$xt + 0.145}] 2.41
    draw::cut nsc $xt 2.205 0.17
    row::li $xt 2.04 2.62
    draw::cut mcon $xt 2.525 0.17

    # Invert A1: its gate down to the lower track's right half, a1b from the strap to the left
    row::strap $i0 0.18 2.62 -0.095 0.95 1.28
    row::pad $iA1 1.115 v; row::mcon $iA1 1.115 v
    draw::paint m1 [expr {$iA1 - 0.07}] $tl [expr {$iA1 + 0.07}] 1.115
    row::mcon [expr {$i0 - 0.095}] 0.70 v
    draw::paint m1 [expr {$i0 - 0.21}] [expr {$tl - 0.07}] [expr {$i0 + 0.02}] 0.70
    draw::paint m1 [expr {$aT - 0.07}] [expr {$tl - 0.07}] [expr {$i0 - 0.095}] [expr {$tl + 0.07}]
    draw::paint m1 [expr {$iA1 - 0.07}] [expr {$tl - 0.07}] [expr {$eT + 0.07}] [expr {$tl + 0.07}]

    # Invert A0: its gate up to the middle track, a0b from the strap to the upper track
    row::strap $i2 0.18 2.62 0.095 0.95 1.28
    row::pad $iA0 1.115 v; row::mcon $iA0 1.115 v
    draw::paint m1 [expr {$iA0 - 0.07}] 1.115 [expr {$iA0 + 0.07}] $tm
    row::mcon $i2 $tu
    draw::paint m1 [expr {$bB - 0.07}] [expr {$tm - 0.07}] [expr {$dB + 0.07}] [expr {$tm + 0.07}]
    draw::paint m1 [expr {$aB - 0.07}] [expr {$tu - 0.07}] [expr {$eB + 0.07}] [expr {$tu + 0.07}]

    # Draw the rails and the n-well
    set right [expr {$ec0 + 0.305}]
    draw::paint m1 0 0.07 $right 0.30
    draw::paint m1 0 2.41 $right 2.64
    draw::paint nwell 0 1.40 $right 2.78

    # Label the ports
    draw::label A1 metal1 [expr {$iA1 + 0.3}] [expr {$tl - 0.05}] [expr {$iA1 + 0.6}] [expr {$tl + 0.05}]
    draw::label A0 metal1 [expr {$iA0 + 0.3}] [expr {$tm - 0.05}] [expr {$iA0 + 0.6}] [expr {$tm + 0.05}]
    foreach name {P0 P1 P3 P2} x $outs {
        draw::label $name metal2 [expr {$x - 0.07}] 2.50 [expr {$x + 0.07}] 2.70
    }
    draw::label VDD metal1 0.3 2.44 0.6 2.61
    draw::label VSS metal1 0.3 0.10 0.6 0.27
    return [list width $right outs [list [lindex $outs 0] [lindex $outs 1] [lindex $outs 3] [lindex $outs 2]] \
                 a1 $iA1 a0 $iA0]
}

# ------------------------------------------------------------------------------------------------
# Decoder (decoder), in the core's frame
# ------------------------------------------------------------------------------------------------
# Lines run up the strip on met2 over the tiles' select and FB parts, which use no met2. The
# select pins are met1 tracks in each tile (PA at 0.58 spans the ph lines, PB at 0.925 the pl
# lines), tapped by one via a row. The predecoders end at -3.63, so their n-wells keep the
# spacing to the column periphery's; each output climbs a staircase of jogs to its line. The pl
# lines stay left of the FB stub's start, whose met1 their vias would crowd.
proc row::decoder {tile predec} {
    draw::new decoder
    array set L {VSS -14.70 VDD -14.24 ph0 -13.78 ph1 -13.32 ph2 -12.62 ph3 -11.80
                 pl0 -11.35 pl1 -10.90 pl2 -10.45 pl3 -10.02}
    set L(RWLEN) [dict get $tile rwlen]
    set L(WWLEN) [dict get $tile wwlen]
    set L(FBEN) [dict get $tile fben]
    set pa [dict get $tile pa]; set pb [dict get $tile pb]
    set top 46.20
    set pl_y -11.13; set ph_y -6.05; set px -14.70

    # Place the rows and the dummy row, and tap their select pins and supplies
    for {set k 0} {$k < 17} {incr k} {
        set y [expr {0.30 + 2.70 * $k}]
        row::place rowdrv 0 $y row$k
        if {$k < 16} {
            row::via $L(ph[expr {$k / 4}]) [expr {$y + $pa}]
            row::via $L(pl[expr {$k % 4}]) [expr {$y + $pb}]
        } else {
            # Tie the dummy row's PA and PB to VDD, so that every enable fires it
            set xb [dict get $tile pb_x]
            draw::paint m1 [expr {$L(VDD) - 0.16}] [expr {$y + $pa - 0.07}] [expr {$xb + 0.115}] [expr {$y + 1.20}]
            row::via $L(VDD) [expr {$y + 0.80}]
        }
        row::via $L(VDD) [expr {$y + 2.445}]
        row::via $L(VSS) [expr {$y + 0.185}]
    }

    # Place the predecoders and tap their supplies
    row::place predec $px $pl_y xpl
    row::place predec $px $ph_y xph
    foreach y [list $pl_y $ph_y] {
        row::via $L(VDD) [expr {$y + 2.525}]
        row::via $L(VSS) [expr {$y + 0.185}]
    }

    # Jog the predecoders' outputs onto their lines
    set outs [dict get $predec outs]
    foreach group {ph pl} y0 [list $ph_y $pl_y] steps {{-3.10 -2.70 -1.90 -2.30} {-8.20 -7.80 -7.00 -7.40}} {
        foreach i {0 1 2 3} x $outs y $steps {
            set xo [expr {$px + $x}]
            draw::paint m2 [expr {$xo - 0.07}] [expr {$y0 + 2.78}] [expr {$xo + 0.07}] $y
            row::via $xo $y
            row::wire m1 0.14 $xo $y $L($group$i) $y
            row::via $L($group$i) $y
            draw::paint m2 [expr {$L($group$i) - 0.07}] $y [expr {$L($group$i) + 0.07}] $top
        }
    }

    # Bring the address bits in from the left onto the predecoders' input gates
    set left -14.85
    foreach name {AL3 AL2 AL1 AL0} y {-1.55 -1.21 -6.65 -6.31} pin {a1 a0 a1 a0} \
            y0 [list $ph_y $ph_y $pl_y $pl_y] {
        set x [expr {$px + [dict get $predec $pin]}]
        row::wire m1 0.14 $left $y $x $y
        row::via $x $y
        draw::paint m2 [expr {$x - 0.07}] [expr {$y0 + 1.115}] [expr {$x + 0.07}] $y
        row::via $x [expr {$y0 + 1.115}]
        draw::label $name metal1 $left [expr {$y - 0.07}] [expr {$left + 0.3}] [expr {$y + 0.07}]
    }

    # Run the enables, VDD and VSS up the strip
    foreach name {RWLEN WWLEN FBEN} {
        draw::paint m2 [expr {$L($name) - 0.07}] -0.85 [expr {$L($name) + 0.07}] $top
        draw::label $name metal2 [expr {$L($name) - 0.07}] -0.85 [expr {$L($name) + 0.07}] -0.55
    }
    draw::paint m2 [expr {$L(VDD) - 0.16}] [expr {$pl_y + 2.40}] [expr {$L(VDD) + 0.16}] $top
    draw::paint m2 [expr {$L(VSS) - 0.16}] -11.68 [expr {$L(VSS) + 0.16}] $top
    draw::label VDD metal2 [expr {$L(VDD) - 0.16}] [expr {$top - 0.4}] [expr {$L(VDD) + 0.16}] $top
    draw::label VSS metal2 [expr {$L(VSS) - 0.16}] [expr {$top - 0.4}] [expr {$L(VSS) + 0.16}] $top

    # Continue the column periphery's VSS rails to the strip's VSS line
    foreach y {-0.31 -11.44} {
        draw::paint m1 [expr {$L(VSS) - 0.16}] [expr {$y - 0.24}] 0 [expr {$y + 0.24}]
        row::via $L(VSS) $y
    }
    draw::paint m1 [expr {$L(VSS) - 0.16}] -11.20 [expr {$L(VSS) + 0.16}] [expr {$pl_y + 0.185}]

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
# Two rows, 3.9 um wide: the NOR3 (its PMOS stack 1.26 um tall) at the dummy tile's level with
# its NMOS hanging below, and under their shared VSS rail the fbn inverter and the two-inverter
# buffer, drawn upright in row_detbuf, placed upside down and flattened. Each input lands on a pad at its
# own word-line offset, so the three inputs run straight in from x = 0; FBD drops to the fbn
# inverter on met2 and fbn climbs back on met2 beside it.
proc row::detbuf {} {
    variable nb; variable pt
    draw::new row_detbuf
    set pt0 $pt; set pt 2.62
    set p [row::run {
        {c R0 rlx rlx {ntop 0.62}} {g I1 0.2 0.84 0.15 0.42} {c R1 V S {ntop 0.57}} {g I2a 0.2 0.84 0.15 0.42}
        {c R2 RL RL} {g I2b 0.2 0.84 0.15 0.42} {c R3 V S {ntop 0.57}} {g IF 0.2 1.26 0.15 0.42} {c R4 fbn fbn {pbot 1.50 ntop 0.62}}
    } R0 1.625]
    dict with p {}

    # Take rlb from a via beside the first inverter's gate
    row::strap $R0 0.32 2.64 -0.095 0.87 1.20
    row::pad $I1 1.035 v; row::mcon $I1 1.035
    row::wire m1 0.14 $I1 1.035 $R1 1.035
    row::via $R1 1.035 v

    # Drive the output inverter's gates from the first inverter's strap
    draw::paint li [expr {$R0 - 0.18}] 1.37 [expr {$I2a + 0.085}] 1.54
    row::pad $I2a 1.30 v
    draw::paint poly [expr {$I2a - 0.1}] 1.225 [expr {$I2b + 0.1}] 1.375
    row::strap $R2 0.32 2.64 0.095 1.135 1.54

    # Take FBD in beside the fbn inverter's gate, fbn out from its strap
    row::pad $IF 1.035 v; row::mcon $IF 1.035 v; row::via $IF 1.035 v
    row::strap $R4 0.32 2.64 0.095 0.87 1.30
    row::mcon [expr {$R4 + 0.095}] 1.50 v; row::via [expr {$R4 + 0.095}] 1.50 v

    # Carry ROWS_LOW on met2 to the far edge
    row::mcon $R2 0.62 v; row::via $R2 0.62 v
    draw::paint m2 [expr {$R2 - 0.07}] 0.62 [expr {$R2 + 0.07}] 3.50

    # Tap the n-well beyond the PMOS; draw the rails and the n-well
    draw::paint nsd [expr {$R1 - 0.145}] 2.89 [expr {$R1 + 0.145}] 3.30
    draw::cut nsc $R1 3.095 0.17
    row::li $R1 2.60 3.26
    draw::paint m1 0.60 0.07 3.90 0.30
    draw::paint m1 0.80 2.43 3.90 2.66
    draw::paint nwell 1.30 1.18 [expr {$R4 + 0.305}] 3.48
    set pt $pt0
    return $p
}

proc row::detector {} {
    variable nb; variable vss
    set buf [row::detbuf]
    draw::new detector
    set nb0 $nb; set vss0 $vss
    set nb -0.77; set vss -1.085

    # Place the NOR3: N rlb|fbn|VSS|RWLD|rlb|WWLD|VSS (0.42), P rlb|fbn|np1|RWLD|np2|WWLD|VDD (1.26)
    set p [row::run {
        {c A0 rlb rlb {ntop -0.54}} {g G0 0.2 1.26 0.15 0.42} {c A1 - S {ntop -0.54}}
        {g G1 0.2 1.26 0.15 0.42} {c A2 - rlb} {g G2 0.2 1.26 0.15 0.42} {c A3 V S {pbot 1.40}}
    } A0 1.625]
    dict with p {}
    set nb $nb0; set vss $vss0

    # Join rlb's drains on met1 and send rlb down on met2
    row::strap $A0 -0.78 2.54 -0.095 -0.285 0.515
    foreach x [list $A0 $A2] { row::mcon $x -0.625 }
    row::wire m1 0.14 $A0 -0.625 $A2 -0.625
    set xb [dict get $buf R1]
    row::via $xb -0.625 v
    draw::paint m2 [expr {$xb - 0.07}] -1.935 [expr {$xb + 0.07}] -0.625

    # Bring the inputs in to pads on their gates: RWLD and WWLD straight, FBD over to its riser
    row::pad $G1 0.185 v; row::mcon $G1 0.185
    draw::paint m1 0 0.07 $G1 0.30
    row::pad $G2 0.925 v; row::mcon $G2 0.925
    draw::paint m1 0 0.81 $G2 1.04
    draw::paint m1 0 0.44 [dict get $buf IF] 0.67
    row::via [dict get $buf IF] 0.555 v
    draw::paint m2 [expr {[dict get $buf IF] - 0.07}] -1.935 [expr {[dict get $buf IF] + 0.07}] 0.555

    # Take fbn from its riser to the first gate
    set xn [expr {[dict get $buf R4] + 0.095}]
    row::pad $G0 0.35 v
    row::li $G0 -0.285 0.35
    row::mcon $G0 -0.2
    row::wire m1 0.14 $G0 -0.2 $xn -0.2
    row::via $xn -0.2 v
    draw::paint m2 [expr {$xn - 0.07}] -2.40 [expr {$xn + 0.07}] -0.2

    # Place the buffer upside down under the shared VSS rail (its rail at -1.20..-0.97)
    row::place row_detbuf 0 0 xbuf
    lassign [::magic::box values] - ymin - ymax
    delete
    set y0 [expr {-0.90 - ($ymin + $ymax) * 0.005}]
    row::place row_detbuf 0 $y0 xbuf
    ::magic::upsidedown
    select cell xbuf
    flatten -doinplace
    select clear

    # Tap the n-well beside the stack's VDD contact, the substrate left of the NMOS
    draw::paint pdiff $A3 1.26 [expr {$A3 + 0.155}] 2.52
    draw::paint nsd [expr {$A3 + 0.155}] 1.26 [expr {$A3 + 0.485}] 2.52
    draw::cut nsc [expr {$A3 + 0.34}] 1.89 0.17
    row::li [expr {$A3 + 0.34}] 1.72 2.54
    draw::paint li $A3 2.30 [expr {$A3 + 0.425}] 2.54
    draw::paint psd 0.62 -0.77 0.91 -0.35
    draw::cut psc 0.765 -0.56 0.17
    row::li 0.765 -1.17 -0.395
    draw::cut mcon 0.765 -1.085 0.17

    # Draw the rails, the n-well and the VDD riser joining the two rows
    draw::paint m1 0.60 -1.20 3.90 -0.97
    draw::paint m1 0.60 2.33 [expr {$A3 + 0.145}] 2.56
    draw::paint nwell 1.30 1.08 [expr {$A3 + 0.665}] 2.70
    row::via 1.0 2.445 v
    row::via 1.0 -3.445 v
    draw::paint m2 0.93 -3.445 1.07 2.445

    # Label the ports
    row::via 1.5 -1.085
    draw::label VSS metal2 1.37 -1.185 1.63 -0.985
    draw::label VDD metal2 0.93 2.20 1.07 2.50
    set xr [dict get $buf R2]
    draw::label ROWS_LOW metal2 [expr {$xr - 0.07}] -4.30 [expr {$xr + 0.07}] -4.00
    draw::label WWLD metal1 0.02 0.84 0.30 1.01
    draw::label FBD metal1 0.02 0.47 0.30 0.64
    draw::label RWLD metal1 0.02 0.10 0.30 0.27
}

# ------------------------------------------------------------------------------------------------
# Build and write
# ------------------------------------------------------------------------------------------------
snap internal
set tile [row::tile]
set predec [row::predec]
row::decoder $tile $predec
row::detector
catch {cellname delete (UNNAMED)}
file mkdir build/layout
catch {cellname delete row_detbuf}
foreach cell {rowdrv predec decoder detector} {
    cellname filepath $cell build/layout
}
writeall force
foreach cell {decoder detector} {
    load $cell
    gds write build/layout/$cell.gds
}
quit -noprompt

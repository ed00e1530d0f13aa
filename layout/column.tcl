# Column layout

source [file join [file dirname [info script]] draw.tcl]

# Tile pitch and rows
set tile_width 4.55
set tile_height 2.70
set tile_nrow 0.83
set tile_prow 1.97
set tile_channel 0.30

# Gate and contact columns in the tile
# P row:  ntap  [q | P1 | VDDA | P2 | qb]
# N row:  [WBL | A | q]  [q | N1 | nf | F | VSS | N2a | qb | N2b | VSS | R2 | nr | R1 | RBL]
array set tile_x {
    wbl 0.28  a 0.675  qa 1.07
    qn 1.63  n1 1.85  nf 2.07  f 2.29  vss1 2.51  n2a 2.73  qb 2.95  n2b 3.17  vss2 3.39
    r2 3.61  nr 3.83  r1 4.05  rbl 4.27
    pq 1.37  p1 1.765  vdda 2.16  p2 2.555  pqb 2.95
    ntap 0.695  ptap 4.105
}

# Metal2 lines down the column
array set tile_m2 {wbl 0.28 vdda 1.00 vss 2.95 rbl 4.27}

# Stack li to met2
proc tile_stack {x y} {
    draw::paint m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw::cut mcon $x $y 0.17
    draw::cut via1 $x $y 0.26
}

# Gate contact
# The generator's pads are 0.33 um of poly, too wide for gates 0.44 um apart; this one has the
# 0.08 um overlap above and below the licon only.
proc tile_gate_pad {x y} {
    draw::paint poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    draw::cut pc $x $y 0.17
    draw::paint li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc tile_devices {} {
    set common {guard 0 viasrc 0 viadrn 0 viagate 0 nf 1 m 1}

    # Access device, gate contact below
    draw::device tile_mna sky130_fd_pr__nfet_01v8_lvt \
        [concat $common {w 0.6 l 0.5 topc 0 botc 1 polycov 50}]

    # N1, F, N2 fingers, R2, R1, all lvt under one implant
    draw::device tile_mn sky130_fd_pr__nfet_01v8_lvt \
        [concat $common {w 0.42 l 0.15 topc 0 botc 0}]

    # P1, P2
    # Their gate contacts are drawn here: the generator grows the n-well around its own.
    draw::device tile_mp sky130_fd_pr__pfet_01v8 \
        [concat $common {w 0.42 l 0.5 topc 0 botc 0}]
}

# The dummy variant's WBL and RBL met2 stop 0.30 short of the tile's edges, so that it shares
# no bitline with the array; its WBL is strapped to VSS on met1 and its RBL is left its own.
proc tile_draw {cell dummy} {
    global tile_x tile_m2 tile_width tile_height tile_nrow tile_prow
    draw::new $cell
    set nrow $tile_nrow
    set prow $tile_prow

    # Place the devices
    # XMN2 is two 0.42 fingers around qb (XMN2A, XMN2B), so the whole N row is 0.42 wide and
    # shares every junction. The access device's
    # extra 0.18 of width hangs below the row, to keep it 0.34 from the n-well.
    draw::place tile_mna $tile_x(a) [expr {$nrow - 0.18}]
    foreach device {n1 f n2a n2b r2 r1} {
        draw::place tile_mn $tile_x($device) $nrow
    }
    draw::place tile_mp $tile_x(p1) $prow
    draw::place tile_mp $tile_x(p2) $prow

    # Draw the n-well
    draw::paint nwell [expr {$tile_x(ntap) - 0.325}] [expr {$nrow + 0.83}] \
                     [expr {$tile_x(pqb) + 0.325}] [expr {$nrow + 1.87}]

    # Contact F and R1 below the N row
    set pad [expr {$nrow - 0.275}]
    tile_gate_pad $tile_x(f) $pad
    tile_gate_pad $tile_x(r1) $pad

    # Contact P1 below the P row
    set p1 $tile_x(p1)
    set p1pad [expr {$prow - 0.32}]
    draw::paint poly [expr {$p1 - 0.135}] $p1pad [expr {$p1 + 0.135}] [expr {$prow + 0.05}]
    tile_gate_pad $p1 $p1pad

    # Contact P2 above the P row
    set p2 $tile_x(p2)
    set p2pad [expr {$prow + 0.74}]
    draw::paint poly [expr {$p2 - 0.135}] [expr {$prow + 0.50}] [expr {$p2 + 0.135}] $p2pad
    tile_gate_pad $p2 $p2pad

    # Contact R2 beside the P row
    set r2 $tile_x(r2)
    set r2pad [expr {$prow + 0.185}]
    draw::paint poly [expr {$r2 - 0.075}] [expr {$nrow + 0.50}] [expr {$r2 + 0.075}] $r2pad
    tile_gate_pad $r2 $r2pad

    # Join N1 to P1
    set n1 $tile_x(n1)
    draw::paint poly [expr {$n1 - 0.075}] [expr {$nrow + 0.50}] [expr {$n1 + 0.075}] [expr {$prow + 0.05}]

    # Join N2 fingers to P2
    set n2a $tile_x(n2a)
    draw::paint poly [expr {$n2a - 0.075}] [expr {$nrow + 0.50}] [expr {$n2a + 0.075}] [expr {$prow - 0.10}]
    draw::paint poly [expr {$n2a - 0.075}] [expr {$nrow + 0.50}] [expr {$tile_x(n2b) + 0.075}] [expr {$nrow + 0.65}]

    # Wire q
    set strap [expr {$tile_x(pq) - 0.11}]
    draw::paint li [expr {$tile_x(qa) - 0.085}] [expr {$nrow + 0.27}] [expr {$tile_x(qn) + 0.085}] [expr {$nrow + 0.44}]
    draw::paint li $strap [expr {$nrow + 0.27}] [expr {$strap + 0.17}] [expr {$prow + 0.30}]
    draw::paint li [expr {$tile_x(pq) - 0.085}] [expr {$prow + 0.20}] [expr {$tile_x(pq) + 0.085}] [expr {$prow + 0.825}]
    draw::paint li [expr {$tile_x(pq) - 0.085}] [expr {$prow + 0.655}] [expr {$p2 + 0.165}] [expr {$prow + 0.825}]

    # Wire qb
    set qb $tile_x(qb)
    draw::paint li [expr {$qb - 0.085}] [expr {$nrow + 0.30}] [expr {$qb + 0.085}] [expr {$prow + 0.30}]
    draw::paint li [expr {$p1 - 0.165}] [expr {$prow - 0.405}] [expr {$qb + 0.085}] [expr {$prow - 0.235}]
    draw::paint li [expr {$qb - 0.085}] [expr {$r2pad - 0.085}] [expr {$r2 + 0.165}] [expr {$r2pad + 0.085}]

    # Draw the word lines
    foreach {low high} {-0.76 -0.53 -0.39 -0.16 -0.02 0.21} {
        draw::paint m1 0 [expr {$nrow + $low}] $tile_width [expr {$nrow + $high}]
    }

    # Tap WWL
    set a $tile_x(a)
    draw::paint li [expr {$a - 0.085}] [expr {$nrow - 0.40}] [expr {$a + 0.085}] [expr {$nrow + 0.18}]
    draw::cut mcon $a [expr {$nrow + 0.095}] 0.17

    # Tap FB
    draw::cut mcon $tile_x(f) $pad 0.17

    # Tap RWL
    set r1 $tile_x(r1)
    draw::paint li [expr {$r1 - 0.085}] [expr {$nrow - 0.73}] [expr {$r1 + 0.085}] [expr {$nrow - 0.25}]
    draw::cut mcon $r1 [expr {$nrow - 0.645}] 0.17

    # Tap the bitlines
    set stack [expr {$nrow + 0.48}]
    foreach contact {wbl vss1 vss2 rbl} {
        set x $tile_x($contact)
        draw::paint li [expr {$x - 0.085}] [expr {$nrow + 0.30}] [expr {$x + 0.085}] [expr {$stack + 0.085}]
        draw::cut mcon $x $stack 0.17
    }
    tile_stack $tile_x(wbl) $stack
    tile_stack $tile_x(rbl) $stack

    # Tap VSS
    draw::paint m1 [expr {$tile_x(vss1) - 0.16}] [expr {$stack - 0.13}] [expr {$tile_x(vss2) + 0.16}] [expr {$stack + 0.13}]
    draw::cut via1 $tile_m2(vss) $stack 0.26

    # Tap VDDA
    set supply [expr {$prow + 0.21}]
    draw::paint m1 [expr {$tile_x(ntap) - 0.16}] [expr {$supply - 0.13}] [expr {$tile_x(vdda) + 0.16}] [expr {$supply + 0.13}]
    draw::cut mcon $tile_x(vdda) $supply 0.17
    draw::cut mcon $tile_x(ntap) $supply 0.17
    draw::cut via1 $tile_m2(vdda) $supply 0.26

    # Draw the n-tap
    set ntap $tile_x(ntap)
    draw::paint nsd [expr {$ntap - 0.145}] [expr {$supply - 0.205}] [expr {$ntap + 0.145}] [expr {$supply + 0.205}]
    draw::cut nsc $ntap $supply 0.17
    draw::paint li [expr {$ntap - 0.085}] [expr {$supply - 0.165}] [expr {$ntap + 0.085}] [expr {$supply + 0.165}]

    # Draw the p-tap
    set ptap $tile_x(ptap)
    set tap [expr {$nrow + 0.895}]
    set vss2 $tile_x(vss2)
    draw::paint psd [expr {$ptap - 0.205}] [expr {$tap - 0.145}] [expr {$ptap + 0.205}] [expr {$tap + 0.145}]
    draw::cut psc $ptap $tap 0.17
    draw::paint li [expr {$vss2 - 0.085}] [expr {$nrow + 0.30}] [expr {$vss2 + 0.085}] [expr {$tap + 0.085}]
    draw::paint li [expr {$vss2 - 0.085}] [expr {$tap - 0.085}] [expr {$ptap + 0.165}] [expr {$tap + 0.085}]

    # Draw the metal2 lines
    foreach line {wbl vdda vss rbl} {
        set x $tile_m2($line)
        if {$dummy && $line in {wbl rbl}} {
            draw::paint m2 [expr {$x - 0.13}] 0.30 [expr {$x + 0.13}] [expr {$tile_height - 0.30}]
        } else {
            draw::paint m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $tile_height
        }
    }

    # Strap the dummy's WBL to the VSS tap
    if {$dummy} {
        draw::paint m1 [expr {$tile_x(wbl) - 0.16}] [expr {$stack - 0.13}] [expr {$tile_x(vss1) + 0.16}] [expr {$stack + 0.13}]
    }
}

# ------------------------------------------------------------------------------------------------
# Periphery: wdrv, rblpre, sense and olatch below the array
# ------------------------------------------------------------------------------------------------
# The block spans x 0..width, y -height..0. Neighbours that share a diffusion contact but
# differ in W sit 0.035 um further apart (periph::step).
namespace eval periph {}

# wire of width w from (x1,y1) to (x2,y2), horizontal or vertical, ends extended by w/2
proc periph::w {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {abs($y1 - $y2) < 0.0001} {
        draw::paint $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        draw::paint $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}
# gate contact: licon 0.17 on poly 0.27 x 0.33; li 0.33 x 0.17 (h) or 0.17 x 0.33 (v)
proc periph::gpad {x y {dir h}} {
    draw::paint poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    draw::cut pc $x $y 0.17
    if {$dir eq "h"} {
        draw::paint li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        draw::paint li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}
# li to met1: mcon, met1 0.23 x 0.29; the wire on it gives the met1 its area
proc periph::mcon {x y} {
    draw::cut mcon $x $y 0.17
    draw::paint m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
# met1 to met2: via1 (Magic's 0.26), met1 and met2 0.26 x 0.32
proc periph::via1 {x y} {
    draw::cut via1 $x $y 0.26
    draw::paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw::paint m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# met2 to met3: via2 (Magic's 0.28), met2 0.28 x 0.37, met3 0.33
proc periph::via2 {x y} {
    draw::cut via2 $x $y 0.28
    draw::paint m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    draw::cut m3 $x $y 0.33
}

# A chain of devices sharing diffusion contacts. x0: the first contact's centre; devs: a list of
# {w l}; align b: diffusions from y up, t: from y down.
proc periph::chain {type x0 align y devs} {
    set x $x0
    set prev {}
    foreach d $devs {
        lassign $d w l
        set gx [expr {$x + 0.145 + $l / 2.0}]
        set stepped [expr {$prev ne {} && abs([lindex $prev 0] - $w) > 0.001}]
        if {$stepped} { set gx [expr {$gx + 0.035}] }
        if {$align eq "b"} {set yb $y} else {set yb [expr {$y - $w}]}
        draw::flat_device sky130_fd_pr__${type}_01v8 $w $l $gx $yb
        if {$stepped} {
            periph::step $type [expr {$pg + [lindex $prev 1] / 2.0}] [expr {$gx - $l / 2.0}] \
                [lindex $prev 0] $w $align $y
        }
        set pg $gx
        set x [expr {$gx + $l / 2.0 + 0.145}]
        set prev $d
    }
}
# The contact (centre el + 0.16) shared by neighbours of widths wl, wr whose gate edges el, er are
# 0.325 apart. For 0.27 past the short one's diffusion (its poly end, 0.075 more, and the notch's
# own spacing) the tall one's diffusion reaches only 0.25 past its gate and carries no contact.
proc periph::step {type el er wl wr align y0} {
    if {$type eq "pfet"} {set d pdiff; set k pdc} else {set d ndiff; set k ndc}
    set g [expr {$align eq "b" ? 1.0 : -1.0}]
    if {$wl < $wr} {set ws $wl; set wt $wr; set et $er; set es $el} else {set ws $wr; set wt $wl; set et $el; set es $er}
    set sg [expr {$es > $et ? 1.0 : -1.0}]
    set cm [expr {$el + 0.16}]
    draw::erase $k $el $y0 $er [expr {$y0 + $g * $wt}]
    draw::erase li $el [expr {$y0 - $g * 0.1}] $er [expr {$y0 + $g * ($wt + 0.1)}]
    draw::paint $d $el $y0 $er [expr {$y0 + $g * $wt}]
    draw::erase $d [expr {$et + $sg * 0.25}] [expr {$y0 + $g * $ws}] $es [expr {$y0 + $g * ($ws + 0.27)}]
    draw::paint $k [expr {$cm - 0.085}] [expr {$y0 + $g * 0.06}] [expr {$cm + 0.085}] [expr {$y0 + $g * ($ws - 0.06)}]
    set upper [expr {$wt - 0.06 - ($ws + 0.31) >= 0.17}]
    if {$upper} {
        draw::paint $k [expr {$cm - 0.085}] [expr {$y0 + $g * ($ws + 0.31)}] [expr {$cm + 0.085}] [expr {$y0 + $g * ($wt - 0.06)}]
    }
    set lt [expr {$upper ? $wt + 0.02 : $ws + 0.02}]
    draw::paint li [expr {$cm - 0.085}] [expr {$y0 - $g * 0.02}] [expr {$cm + 0.085}] [expr {$y0 + $g * $lt}]
}

# ------------------------------------------------------------------------------------------------
# The periphery of one column
# ------------------------------------------------------------------------------------------------
proc periphery_draw {} {
    set u [lindex [units] 0]
    units internal
    set sn [snap]
    snap internal
    set W 4.55

    # Levels (y, um). Pair 1: N1 row, channel 1 (gate contact rows A, B, C; dlb on met1 at R), P2.
    set ytap -0.31                      ;# top p-tap row and VSS rail
    set n1b -1.725                      ;# N1 diffusions from here up
    set A [expr {$n1b - 0.275}]
    set R [expr {$A - 0.40}]
    set B [expr {$R - 0.40}]
    set C [expr {$B - 0.54}]
    set sbt [expr {$C - 0.32}]          ;# P2 sub-row top
    set p2t [expr {$sbt - 0.15}]        ;# P2 tall devices' top
    set p2b [expr {$p2t - 2.0}]         ;# P2 diffusions from here up
    set sbb [expr {$p2b + 1.31}]        ;# P2 sub-row bottom
    set py [expr {$p2b - 0.36}]         ;# WPRE_B, PRE_B, keeper gate contacts; WPRE_B line
    set yv [expr {$py - 0.50}]          ;# n-tap row and VDD rail
    # Pair 2: P3 row, channel 2 (rows U, V, J, D), N4.
    set p3b [expr {$p2b - 2.16}]        ;# P3 diffusions from here up
    set U [expr {$p3b - 0.32}]
    set V [expr {$U - 0.54}]
    set J [expr {$V - 0.54}]
    set D [expr {$J - 0.54}]
    set n4t [expr {$D - 0.275}]         ;# N4 diffusions from here down
    set n4b [expr {$n4t - 0.84}]
    set yg [expr {$n4b - 0.415}]        ;# bottom p-tap row and VSS rail
    set ybot [expr {$yg - 0.33}]        ;# bottom edge

    # ================= pair 1: write driver, precharge, keeper, sense
    # N1: WBL|WDEN|nn|dlb|VSS|DL|dlb (MN4, MN3, MN1 wdrv), wdenb|WDEN|VSS|RBL|SO (MN2 wdrv, sense MN1)
    periph::chain nfet 0.28 b $n1b {{1.0 0.15} {1.0 0.15} {0.42 0.15}}
    periph::chain nfet 2.195 b $n1b {{0.42 0.15} {0.42 1.0}}
    # P2, bottoms aligned: VDD|dlb|np|wdenb|WBL|WPRE_B|VDD|PRE_B|RBL|SO|VDD|RBL|SO
    # (MP3, MP4, MP5 wdrv, rblpre MP1, MP2, sense MP1)
    periph::chain pfet 0.58 b $p2b {{2.0 0.15} {2.0 0.15} {0.84 0.15} {0.84 0.15} {0.42 1.0} {2.0 0.2}}
    # P2 sub-row over the short devices: wdenb|WDEN|VDD|DL|dlb (MP2, MP1 wdrv)
    periph::chain pfet 2.195 b $sbb {{0.84 0.15} {0.84 0.2}}

    # --- gate contacts in channel 1
    periph::gpad 0.46 $A                                ;# WDEN (MN4)
    periph::gpad 1.455 $A                               ;# DL (MN1)
    draw::paint poly 0.865 [expr {$n1b - 0.1}] 1.015 $B   ;# dlb: MN3 down, MP3 up, one contact
    draw::paint poly 0.725 [expr {$B - 0.075}] 1.015 [expr {$B + 0.075}]
    draw::paint poly 0.725 [expr {$p2t + 0.1}] 0.875 $B
    periph::gpad 0.87 $B
    draw::paint poly 1.165 [expr {$p2t + 0.1}] 1.315 $C   ;# wdenb (MP4)
    periph::gpad 1.24 $C
    draw::paint poly 2.34 [expr {$n1b - 0.1}] 2.49 [expr {$sbt + 0.1}]   ;# WDEN: MN2 and MP2
    periph::gpad 2.535 $B v
    draw::paint poly 2.78 [expr {$sbt + 0.1}] 2.98 $C                   ;# DL (MP1 wdrv)
    periph::gpad 2.84 $C
    draw::paint poly 3.35 [expr {$n1b - 0.1}] 4.08 [expr {$p2t + 0.1}]   ;# RBL: sense MN1 and MP1
    periph::gpad 3.45 $A
    # --- gate contacts below P2 (the short devices' free side): WPRE_B, PRE_B, keeper (SO)
    draw::paint poly 1.64 [expr {$p2b - 0.1}] 1.79 $py
    periph::gpad 1.695 $py v
    draw::paint poly 2.08 [expr {$p2b - 0.1}] 2.23 $py
    periph::gpad 2.175 $py v
    draw::paint poly 2.555 [expr {$p2b - 0.1}] 3.555 [expr {$py + 0.165}]
    periph::gpad 3.3 $py v

    # --- VSS: N1 sources up to the tap row
    draw::paint li 1.09 [expr {$n1b + 1.0}] 1.26 $ytap
    draw::paint li 2.55 [expr {$n1b + 0.44}] 2.72 $ytap
    # --- VDD: P2 sources and the sub-row's, one li line (down to the rail through 3.715, below)
    draw::paint li 1.85 [expr {$p2b + 0.86}] 2.02 [expr {$sbb - 0.19}]
    draw::paint li 2.55 [expr {$sbb - 0.02}] 2.72 [expr {$sbb - 0.19}]
    draw::paint li 1.85 [expr {$sbb - 0.36}] 3.80 [expr {$sbb - 0.19}]
    # --- WBL: stub, N1 drain (MN4), P2 drain (MP4, MP5)
    set yw [expr {$n1b + 0.655}]
    set yp [expr {$p2t - 0.46}]
    draw::paint m2 0.21 $yw 0.35 0
    periph::mcon 0.28 $yw
    periph::via1 0.28 $yw
    periph::w m2 0.14 0.28 $yw 1.72 $yw
    periph::w m2 0.14 1.72 $yw 1.72 $yp
    draw::paint m2 1.345 [expr {$yp - 0.16}] 1.79 [expr {$yp + 0.16}]
    periph::mcon 1.475 $yp
    periph::via1 1.475 $yp
    # --- RBL: stub, the sense gates' contact, P2 drain (rblpre MP1, MP2)
    set yr [expr {$p2b + 0.69}]
    draw::paint m2 4.20 $yw 4.34 0
    periph::w m2 0.14 4.27 $yw 3.52 $yw
    periph::w m2 0.14 3.52 $yw 3.52 $yr
    periph::mcon 3.52 $A
    periph::via1 3.52 $A
    periph::via1 3.52 $yr
    periph::w m1 0.14 3.52 $yr 2.39 $yr
    periph::w m1 0.14 2.39 $yr 2.39 [expr {$p2b + 0.21}]
    periph::mcon 2.39 [expr {$p2b + 0.21}]
    # --- WDEN: MN4's contact and MN2/MP2's, to the WDEN line (met3 at A)
    periph::mcon 0.46 $A
    periph::via1 0.46 $A
    periph::via2 0.46 $A
    periph::mcon 2.535 [expr {$B + 0.03}]
    periph::via1 2.535 [expr {$B + 0.03}]
    periph::w m2 0.14 2.535 $B 2.535 $A
    periph::via2 2.535 $A
    # --- DL: MN1's contact and MP1's, to the DL line (met3 at C)
    periph::mcon 1.36 $A
    periph::via1 1.36 $A
    periph::w m2 0.14 1.36 $A 1.36 $C
    periph::via2 1.36 $C
    periph::mcon 2.76 $C
    periph::via1 2.76 $C
    periph::via2 2.76 $C
    draw::paint m3 1.36 [expr {$C - 0.15}] 2.76 [expr {$C + 0.15}]
    # Bring DL down to the bottom edge on met2, beside Q
    set xd 0.80
    periph::w m2 0.14 $xd $C 1.36 $C
    draw::paint m2 [expr {$xd - 0.07}] $ybot [expr {$xd + 0.07}] $C
    # --- dlb: MN1 drain, MN3/MP3 gates, MP1 drain; met1 along R
    periph::mcon 1.635 [expr {$n1b + 0.235}]
    draw::paint m1 1.52 [expr {$n1b + 0.055}] 2.02 [expr {$n1b + 0.305}]
    periph::w m1 0.14 1.95 [expr {$n1b + 0.235}] 1.95 $R
    periph::w m1 0.14 0.87 $R 3.125 $R
    periph::w m1 0.14 0.87 $R 0.87 $B
    periph::mcon 0.87 $B
    periph::w m1 0.14 3.125 $R 3.125 [expr {$sbt - 0.15}]
    periph::mcon 3.125 [expr {$sbt - 0.15}]
    # --- wdenb: MN2 drain to MP2 drain, and MP4's gate, in li
    draw::paint li 2.11 [expr {$sbt - 0.02}] 2.28 [expr {$n1b + 0.02}]
    draw::paint li 1.075 [expr {$C - 0.085}] 2.28 [expr {$C + 0.085}]
    # --- SO: the sense drains, and the keeper's gate below P2, in li
    set yo [expr {$A - 0.47}]
    draw::paint li 3.84 [expr {$yo - 0.085}] 4.01 [expr {$n1b + 0.02}]
    draw::paint li 3.84 [expr {$yo - 0.085}] 4.31 [expr {$yo + 0.085}]
    draw::paint li 4.14 [expr {$yo - 0.085}] 4.31 [expr {$p2t + 0.02}]
    draw::paint li 4.14 [expr {$p2b - 0.02}] 4.31 [expr {$py + 0.085}]
    draw::paint li 3.215 [expr {$py - 0.085}] 4.31 [expr {$py + 0.085}]
    # --- WPRE_B, PRE_B: to their lines (met3 at py and py - 0.63)
    periph::mcon 1.695 $py
    periph::via1 1.695 $py
    periph::via2 1.695 $py
    periph::mcon 2.175 $py
    periph::via1 2.175 $py
    periph::w m2 0.14 2.175 $py 2.175 [expr {$py - 0.63}]
    periph::via2 2.175 [expr {$py - 0.63}]

    # ================= pair 2: output latch
    # P3: Q|n2|VDD|n1|n2 (MP7, MP4) and VDD|n2|b1|SAE|n1|saeb|a1|SO|VDD|SAE|saeb (MP5, MP6, MP3, MP2, MP1)
    periph::chain pfet 0.305 b $p3b {{1.68 0.2} {0.84 0.2}}
    periph::chain pfet 1.90 b $p3b {{0.42 0.2} {0.42 0.15} {0.84 0.2} {0.84 0.15} {0.84 0.15}}
    # P3's outer ends trimmed by 0.02 (0.04 beyond the contact, 0.06 above and below it), so that
    # the n-well encloses them by 0.18 within the width
    draw::erase pdiff 0.16 $p3b 0.18 [expr {$p3b + 1.68}]
    draw::erase pdiff 4.36 $p3b 4.38 [expr {$p3b + 0.84}]
    # N4: Q|n2|VSS|n1|n2 (MN7, MN4) and VSS|n2|b2|saeb|n1|SAE|a2|SO|VSS|SAE|saeb (MN5, MN6, MN3, MN2, MN1)
    periph::chain nfet 0.35 t $n4t {{0.84 0.15} {0.42 0.15}}
    periph::chain nfet 2.0 t $n4t {{0.42 0.15} {0.42 0.15} {0.84 0.15} {0.84 0.15} {0.42 0.15}}

    # --- gates across channel 2, and their contacts
    set gt [expr {$p3b - 0.1}]
    set gb [expr {$n4t + 0.1}]
    draw::paint poly 0.45 $gb 0.65 $gt            ;# n2: MP7, MN7
    periph::gpad 0.57 $D
    draw::paint poly 0.97 $gb 1.175 $gt           ;# n1: MP4, MN4
    periph::gpad 1.07 $V
    draw::paint poly 2.045 $gb 2.295 $gt          ;# n2: MP5, MN5
    periph::gpad 2.16 $D
    draw::paint poly 2.535 $J 2.685 $gt           ;# SAE: MP6 across to MN3
    draw::paint poly 2.535 [expr {$J - 0.165}] 3.21 [expr {$J + 0.165}]
    draw::paint poly 3.06 $gb 3.21 $J
    periph::gpad 2.9 $J
    draw::paint poly 3.01 $U 3.21 $gt             ;# saeb: MP3
    periph::gpad 3.11 $U
    draw::paint poly 2.585 $gb 2.735 $D           ;# saeb: MN6
    periph::gpad 2.66 $D
    draw::paint poly 3.50 $gb 3.65 $gt            ;# SO: MP2, MN2
    periph::gpad 3.575 $V
    draw::paint poly 3.94 $gb 4.125 $gt           ;# SAE: MP1, MN1
    periph::gpad 4.03 $J
    # --- drains across the channel on met1: Q, n2, n1, saeb
    foreach {xp xn x} {0.305 0.35 0.34  1.32 1.265 1.30  2.845 2.895 2.87  4.235 4.27 4.25} {
        periph::mcon $xp [expr {$p3b + 0.21}]
        periph::mcon $xn [expr {$n4t - 0.21}]
        periph::w m1 0.14 $x [expr {$p3b + 0.21}] $x [expr {$n4t - 0.21}]
    }
    # --- n2 (li at D), n1 (li at V), saeb (li at U and D), SAE (li at J)
    draw::paint li 0.405 [expr {$D - 0.085}] 2.325 [expr {$D + 0.085}]
    periph::mcon 1.30 $D
    draw::paint li 0.905 [expr {$V - 0.085}] 2.955 [expr {$V + 0.085}]
    periph::mcon 2.87 $V
    draw::paint li 2.945 [expr {$U - 0.085}] 4.335 [expr {$U + 0.085}]
    periph::mcon 4.25 $U
    draw::paint li 2.495 [expr {$D - 0.085}] 4.335 [expr {$D + 0.085}]
    periph::mcon 4.25 $D
    draw::paint li 2.735 [expr {$J - 0.085}] 4.195 [expr {$J + 0.085}]
    # --- SAE: to its line (met3 at J)
    periph::mcon 3.75 $J
    periph::via1 3.75 $J
    periph::via2 3.75 $J
    # --- SO: from the keeper's gate row down to MP2, MN2 on met2
    set ys [expr {$p3b + 0.8}]
    periph::mcon 4.225 $py
    periph::via1 4.225 $py
    periph::w m2 0.14 4.225 $py 4.225 $ys
    periph::w m2 0.14 4.225 $ys 3.575 $ys
    periph::w m2 0.14 3.575 $ys 3.575 $V
    periph::mcon 3.575 $V
    periph::via1 3.575 $V
    # --- Q: down to the bottom edge on met2
    periph::via1 0.34 [expr {$n4t - 0.21}]
    draw::paint m2 0.27 $ybot 0.41 [expr {$n4t - 0.21}]

    # --- VDD: met1 rail over an n-tap row between P2 and P3; sources of P2 and P3 to it
    draw::paint m1 0 [expr {$yv - 0.13}] $W [expr {$yv + 0.13}]
    draw::paint nsd 1.70 [expr {$yv - 0.145}] 4.30 [expr {$yv + 0.145}]
    draw::paint nsc 1.82 [expr {$yv - 0.085}] 4.18 [expr {$yv + 0.085}]
    draw::paint li 1.74 [expr {$yv - 0.085}] 4.26 [expr {$yv + 0.085}]
    foreach x {2.10 2.60 3.10 3.60 4.10} { draw::cut mcon $x $yv 0.17 }
    draw::paint li 1.815 [expr {$p3b + 0.44}] 1.985 $yv
    draw::paint li 3.71 [expr {$p3b + 0.86}] 3.88 $yv
    draw::paint li 0.725 [expr {$p3b + 1.70}] 0.895 [expr {$yv + 0.085}]
    draw::cut mcon 0.81 $yv 0.17
    periph::mcon 0.58 [expr {$p2b + 0.24}]
    periph::w m1 0.14 0.58 [expr {$p2b + 0.24}] 0.58 $yv
    periph::mcon 3.715 [expr {$p2b + 0.21}]
    periph::w m1 0.14 3.715 [expr {$p2b + 0.21}] 3.715 $yv
    # --- VSS: met1 rails over p-tap rows at the top and the bottom, joined on met2 (x 3.15);
    # the stub at the array's VSS line (x 2.95) lands on the top rail
    foreach y [list $ytap $yg] {
        draw::paint m1 0 [expr {$y - 0.24}] $W [expr {$y + 0.24}]
        draw::paint psd 0.15 [expr {$y - 0.145}] 4.40 [expr {$y + 0.145}]
        draw::paint psc 0.27 [expr {$y - 0.085}] 4.28 [expr {$y + 0.085}]
        draw::paint li 0.19 [expr {$y - 0.085}] 4.36 [expr {$y + 0.085}]
        for {set x 0.40} {$x < 4.3} {set x [expr {$x + 0.48}]} { draw::cut mcon $x $y 0.17 }
        periph::via1 3.15 $y
    }
    draw::paint m2 2.88 $ytap 3.02 0
    periph::via1 2.95 $ytap
    periph::w m2 0.14 3.15 $ytap 3.15 $yg
    foreach x {0.805 2.0 3.81} {
        draw::paint li [expr {$x - 0.085}] [expr {$n4t - 0.44}] [expr {$x + 0.085}] $yg
    }
    # --- control lines, met3 across the full width
    foreach y [list $A $py [expr {$py - 0.63}] $J] {
        draw::paint m3 0 [expr {$y - 0.15}] $W [expr {$y + 0.15}]
    }
    # --- n-well (VDD) over P2 and P3, within the width
    draw::paint nwell 0 [expr {$n1b - 0.945}] $W [expr {$p3b - 1.0}]
    draw::erase nwell -0.3 [expr {$ybot - 1}] 0 1
    draw::erase nwell $W [expr {$ybot - 1}] [expr {$W + 0.3}] 1

    # --- labels: the column's ports (met3 lines, met1 rails, met2 Q and DL)
    foreach {name y} [list WDEN $A WPRE_B $py PRE_B [expr {$py - 0.63}] SAE $J] {
        draw::label $name metal3 0.05 [expr {$y - 0.1}] 0.45 [expr {$y + 0.1}]
    }
    draw::label VDD metal1 0.05 [expr {$yv - 0.1}] 0.45 [expr {$yv + 0.1}]
    draw::label VSS metal1 0.05 [expr {$ytap - 0.16}] 0.45 [expr {$ytap + 0.16}]
    draw::label VSS metal1 0.05 [expr {$yg - 0.16}] 0.45 [expr {$yg + 0.16}]
    draw::label Q metal2 0.29 [expr {$ybot + 0.05}] 0.39 [expr {$ybot + 0.35}]
    draw::label DL metal2 [expr {$xd - 0.05}] [expr {$ybot + 0.05}] [expr {$xd + 0.05}] [expr {$ybot + 0.35}]

    snap $sn
    units $u
    return [dict create width $W height [format %.3f [expr {-$ybot}]] \
                wbl_x 0.28 rbl_x 4.27 vss_x 2.95 q_x 0.34 dl_x $xd stub_w 0.14]
}

# Join WBL, RBL and VSS to the periphery's stubs
proc tile_joins {periphery} {
    global tile_m2 tile_channel
    foreach net {wbl rbl vss} {
        set x $tile_m2($net)
        if {abs([dict get $periphery ${net}_x] - $x) > 0.001} {
            error "column.tcl: the periphery's $net stub is not under the array's line"
        }
        draw::paint m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $tile_channel
    }
}

proc tile_column {} {
    global tile_width tile_height tile_channel tile_nrow tile_m2
    draw::new column

    # Draw the periphery
    set periphery [periphery_draw]
    load column -silent
    if {abs([dict get $periphery width] - $tile_width) > 0.001} {
        error "column.tcl: the periphery is not as wide as the tile"
    }
    tile_joins $periphery

    # Place the array, row 0 at the bottom
    for {set row 0} {$row < 16} {incr row} {
        set y [expr {$tile_channel + $row * $tile_height}]
        draw::box 0 $y 0 $y
        getcell tile_bitcell
        identify tile_row$row
    }
    set top [expr {$tile_channel + 16 * $tile_height}]

    # Place the dummy tile above row 15
    draw::box 0 $top 0 $top
    getcell tile_dummy
    identify tile_rowd

    # Label the ports
    for {set row 0} {$row <= 16} {incr row} {
        set base [expr {$tile_channel + $row * $tile_height + $tile_nrow}]
        set suffix [expr {$row < 16 ? $row : "D"}]
        foreach {name low high} {RWL -0.76 -0.53 FB -0.39 -0.16 WWL -0.02 0.21} {
            draw::box 0.02 [expr {$base + $low}] 0.3 [expr {$base + $high}]
            label $name$suffix c metal1
        }
    }
    foreach {name line} {WBL wbl RBL rbl VSS vss VDDA vdda} {
        set x $tile_m2($line)
        draw::box [expr {$x - 0.13}] [expr {$top - 0.4}] [expr {$x + 0.13}] [expr {$top - 0.1}]
        label $name c metal2
    }
}

# Build and write
snap internal
tile_devices
tile_draw tile_bitcell 0
tile_draw tile_dummy 1
tile_column
catch {cellname delete (UNNAMED)}
file mkdir build/layout
foreach cell [cellname list allcells] {
    cellname filepath $cell build/layout
}
load column
select top cell
writeall force
gds write build/layout/column.gds
quit -noprompt

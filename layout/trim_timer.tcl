# ---------------------------------------------------------------------------
# trim_timer.tcl  draws the trim timer in Magic
# ---------------------------------------------------------------------------
# Two rows like a standard cell, nfets below and pfets above, with the
# long current source in a row of its own under them. Each inverter's
# gates are one poly line across the gap between the rows, and each of
# its drains reaches the other row on one metal1 link there. Gates are
# wired to the links by short local-interconnect lines on three heights
# in the gap. The ramp capacitor, from the kit's generator, lies over the
# rows with its bottom plate on vss.

drc off
snap internal
cellname rename (UNNAMED) trim_timer

# ===========================================================================
# Drawing primitives
# ===========================================================================
# Lengths are in um.

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc place {cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

# diffusion contact column at x, with its local interconnect
proc contact {type x y0 w} {
    set cont [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    rect $cont [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
    rect li    [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $w + 0.02}]
}

# metal1 contact over a diffusion contact column
proc mcon_column {x y0 w} {
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
}

# poly contact centred at (x, y), enclosed by poly and local interconnect
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li   [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# ===========================================================================
# Segments
# ===========================================================================
# A segment is one diffusion, strips and gates in turn from the left. A
# strip's contact lies 0.165 um from the gate edges beside it, and the
# diffusion ends 0.145 um beyond the centre of an end strip. Strip
# positions are kept under row and net, gate positions under the device
# name. s4 only joins mn4 to mn5, so its strip has no contact.

set bare {s4}

proc segment {row type y0 w left items} {
    global stripx gatex bare lengths
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    set x [expr {$left + 0.145}]
    foreach {net gate} $items {
        if {$net ni $bare} {
            contact $type $x $y0 $w
        }
        lappend stripx($row,$net) $x
        if {$gate eq ""} {
            break
        }
        set x0 [expr {$x + 0.165}]
        set l $lengths($gate)
        lappend gatex($gate) $x0 [expr {$x0 + $l}]
        set x [expr {$x0 + $l + 0.165}]
    }
    set right [expr {$x + 0.145}]
    rect $diff $left $y0 $right [expr {$y0 + $w}]
    return $right
}

# gate lengths, by the schematic's device names
array set lengths {
    mn0 0.15  mn1 0.15  mn4 0.15  mn5 0.15  mn3 1.0  mn6 0.15
    mn7a 0.15 mn7b 0.15
    mp0 0.15  mp1 0.15  mp3 1.0  mp6 0.15  mp7a 0.15 mp7b 0.15
}

# ===========================================================================
# Rows
# ===========================================================================
# Every nfet in the row is 0.42 um wide and every pfet 0.84 um, except mp1
# and mp3 at 0.42 um. mn7 and mp7 are drawn as two fingers each. Each pfet
# lies over the nfet that shares its gate, so gates and drains line up.

set yn   1.0
set wn   0.42
set yp   3.2
set wp   0.84
set wpb  0.42
set gap  0.3

set x [segment n nfet $yn $wn 0.0 {s1 mn1 x mn4 s4 mn5 vss mn3 y {}}]
set x [segment n nfet $yn $wn [expr {$x + $gap}] {sb mn0 vss mn6 yb {}}]
set nright [segment n nfet $yn $wn [expr {$x + $gap}] {vss mn7a go mn7b vss {}}]

segment p pfet $yp $wpb 0.0 {vdd mp1 x {}}
segment p pfet $yp $wpb [expr {[lindex $stripx(n,vss) 0] - 0.145}] {vdd mp3 y {}}
set x [segment p pfet $yp $wp [expr {[lindex $stripx(n,sb) 0] - 0.145}] {sb mp0 vdd mp6 yb {}}]
set pright [segment p pfet $yp $wp [expr {$x + $gap}] {vdd mp7a go mp7b vdd {}}]

# the pfet of each pair must lie over its nfet
foreach {nfet pfet} {mn1 mp1 mn3 mp3 mn0 mp0 mn6 mp6 mn7a mp7a mn7b mp7b} {
    if {abs([lindex $gatex($nfet) 0] - [lindex $gatex($pfet) 0]) > 1e-6} {
        error "$pfet is not over $nfet"
    }
}

# ===========================================================================
# Current source
# ===========================================================================
# mn2, 0.5/8, in the row below. Its drain strip (s1) lies under the first
# strip of the nfet row and joins it on a local-interconnect column, so the
# vss line between the rows passes over it. The gate leaves below on a
# poly bar with its contact at the middle.

set ys  0.0
set ws  0.5
set ls  8.0
set xd  0.145
set xg0 [expr {$xd + 0.165}]
set xg1 [expr {$xg0 + $ls}]
set xs  [expr {$xg1 + 0.165}]
set right [expr {$xs + 0.145}]
rect ndiff 0.0 $ys $right [expr {$ys + $ws}]
rect poly $xg0 [expr {$ys - 0.63}] $xg1 [expr {$ys + $ws + 0.13}]
contact nfet $xd $ys $ws
contact nfet $xs $ys $ws
mcon_column $xs $ys $ws
rect li [expr {$xd - 0.085}] $ys [expr {$xd + 0.085}] [expr {$yn + $wn}]

set xvbn [expr {($xg0 + $xg1) / 2.0}]
set yvbn [expr {$ys - 0.495}]
rect pc   [expr {$xvbn - 0.085}] [expr {$yvbn - 0.085}] [expr {$xvbn + 0.085}] [expr {$yvbn + 0.085}]
rect li   [expr {$xvbn - 0.165}] [expr {$yvbn - 0.085}] [expr {$xvbn + 0.165}] [expr {$yvbn + 0.085}]
rect mcon [expr {$xvbn - 0.085}] [expr {$yvbn - 0.085}] [expr {$xvbn + 0.085}] [expr {$yvbn + 0.085}]
rect m1   [expr {$xvbn - 0.3}]   [expr {$yvbn - 0.15}]  [expr {$xvbn + 0.3}]   [expr {$yvbn + 0.15}]

# ===========================================================================
# Taps and supply lines
# ===========================================================================
# Substrate and well taps end the nfet and pfet rows. The vss line runs
# between the source row and the nfet row, the vdd line over the pfets.

set xtap [expr {max($nright, $pright) + 0.27 + 0.205}]
set yvss0 0.48
set yvss1 0.88
set yvdd0 [expr {$yp + $wp + 0.21}]
set yvdd1 [expr {$yvdd0 + 0.3}]

rect psubdiff     [expr {$xtap - 0.205}] $yn [expr {$xtap + 0.205}] [expr {$yn + $wn}]
rect psubdiffcont [expr {$xtap - 0.085}] [expr {$yn + 0.12}] [expr {$xtap + 0.085}] [expr {$yn + $wn - 0.12}]
rect li           [expr {$xtap - 0.085}] [expr {$yn + 0.04}] [expr {$xtap + 0.085}] [expr {$yn + $wn - 0.04}]
rect mcon         [expr {$xtap - 0.085}] [expr {$yn + 0.12}] [expr {$xtap + 0.085}] [expr {$yn + $wn - 0.12}]
rect m1           [expr {$xtap - 0.13}]  $yvss0              [expr {$xtap + 0.13}]  [expr {$yn + $wn - 0.06}]

rect nsubdiff     [expr {$xtap - 0.205}] $yp [expr {$xtap + 0.205}] [expr {$yp + $wp}]
rect nsubdiffcont [expr {$xtap - 0.085}] [expr {$yp + 0.12}] [expr {$xtap + 0.085}] [expr {$yp + $wp - 0.12}]
rect li           [expr {$xtap - 0.085}] [expr {$yp + 0.04}] [expr {$xtap + 0.085}] [expr {$yp + $wp - 0.04}]
rect mcon         [expr {$xtap - 0.085}] [expr {$yp + 0.12}] [expr {$xtap + 0.085}] [expr {$yp + $wp - 0.12}]
rect m1           [expr {$xtap - 0.13}]  [expr {$yp + 0.06}] [expr {$xtap + 0.13}]  $yvdd1

set lineleft [expr {[lindex $stripx(n,vss) 0] - 0.3}]
rect m1 $lineleft $yvss0 $right $yvss1
rect m1 0.0 $yvdd0 [expr {$xtap + 0.205}] $yvdd1
rect nwell -0.18 [expr {$yp - 0.18}] [expr {$xtap + 0.385}] [expr {$yp + $wp + 0.18}]

# source strips down or up to their line
foreach x $stripx(n,vss) {
    mcon_column $x $yn $wn
    rect m1 [expr {$x - 0.115}] $yvss0 [expr {$x + 0.115}] [expr {$yn + $wn - 0.06}]
}
rect m1 [expr {$xs - 0.115}] [expr {$ys + 0.06}] [expr {$xs + 0.115}] $yvss1
foreach x $stripx(p,vdd) {
    mcon_column $x $yp $wpb
    rect m1 [expr {$x - 0.115}] [expr {$yp + 0.06}] [expr {$x + 0.115}] $yvdd1
}

# ===========================================================================
# Gates
# ===========================================================================
# Poly of a pair runs from the nfet row over the pfet row. The gates of
# mn4 and mn5 rise only to their contacts. The two fingers of mn7 and mp7
# share a poly bar at their contact height.

set track(1) 1.8
set track(2) 2.3
set track(3) 2.8

proc gate_line {name y0 y1} {
    global gatex
    lassign $gatex($name) x0 x1
    rect poly $x0 $y0 $x1 $y1
}

proc gate_contact {name t} {
    global gatex track
    lassign $gatex($name) x0 x1
    set xc [expr {($x0 + $x1) / 2.0}]
    poly_contact $xc $track($t)
    return $xc
}

set ypairtop  [expr {$yp + $wp + 0.13}]
set yshorttop [expr {$yp + $wpb + 0.13}]
set ybottom   [expr {$yn - 0.13}]
foreach {name top} [list mn1 $yshorttop mn3 $yshorttop mn0 $ypairtop mn6 $ypairtop \
                         mn7a $ypairtop mn7b $ypairtop] {
    gate_line $name $ybottom $top
}
gate_line mn4 $ybottom $track(3)
gate_line mn5 $ybottom $track(1)

# ===========================================================================
# Links and local lines
# ===========================================================================
# Each drain net rises from its nfet strip to its pfet strip on metal1. A
# line on one of the three heights joins it to the gates it drives, with a
# metal1 contact where it crosses its own link only.

proc link {net} {
    global stripx yn wn yp wp wpb
    set x [lindex $stripx(n,$net) 0]
    if {abs($x - [lindex $stripx(p,$net) 0]) > 1e-6} {
        error "link $net is not straight"
    }
    set w [expr {$net in {x y} ? $wpb : $wp}]
    mcon_column $x $yn $wn
    mcon_column $x $yp $w
    rect m1 [expr {$x - 0.115}] [expr {$yn + 0.06}] [expr {$x + 0.115}] [expr {$yp + $w - 0.06}]
    return $x
}

proc line {t x0 x1} {
    global track
    rect li $x0 [expr {$track($t) - 0.085}] $x1 [expr {$track($t) + 0.085}]
}

proc tie {x t} {
    global track
    set y $track($t)
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    line $t [expr {$x - 0.165}] [expr {$x + 0.165}]
}

foreach net {sb x y yb go} {
    set linkx($net) [link $net]
}

# sb, lowest, to mn1, mp1 and mn5
set xa [gate_contact mn1 1]
gate_contact mn5 1
tie $linkx(sb) 1
line 1 [expr {$xa - 0.165}] $linkx(sb)

# x, middle, to the detector pair
set xb [gate_contact mn3 2]
tie $linkx(x) 2
line 2 $linkx(x) $xb

# y, highest, to mn4 and the first output pair
set xa [gate_contact mn4 3]
set xb [gate_contact mn6 3]
tie $linkx(y) 3
line 3 [expr {$xa - 0.165}] [expr {$xb + 0.165}]

# yb, lowest, to both fingers of the output pair
set xa [gate_contact mn7a 1]
set xb [gate_contact mn7b 1]
rect poly $xa [expr {$track(1) - 0.135}] $xb [expr {$track(1) + 0.135}]
tie $linkx(yb) 1
line 1 $linkx(yb) [expr {$xb + 0.165}]

# sample, middle, out to a metal1 pad over the source strip of mn0
set xa [gate_contact mn0 2]
set xpad [lindex $stripx(n,vss) 1]
if {abs($xpad - $xa) > 0.5} {
    error "sample pad not next to mn0"
}
line 2 [expr {$xa - 0.165}] [expr {$xpad + 0.165}]
rect mcon [expr {$xpad - 0.085}] [expr {$track(2) - 0.085}] [expr {$xpad + 0.085}] [expr {$track(2) + 0.085}]
rect m1   [expr {$xpad - 0.115}] [expr {$track(2) - 0.2}]   [expr {$xpad + 0.115}] [expr {$track(2) + 0.2}]

# ===========================================================================
# Ramp capacitor
# ===========================================================================
# 3.5 x 3.5 um, its bottom plate (vss) on metal3 right of the x link. The
# top plate (x) leaves left on metal4 to a via stack on the x link. The
# bottom plate drops to the vss line from its metal3 right of the capm.

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.5 l 3.5]
# The stack's metal3 keeps 1.34 um from the MIM (capm.11).
set cx [expr {$linkx(x) + 0.25 + 1.4 + 2.48}]
set cy 2.3
place $mim $cx $cy

# x up to metal4 on its link
set xv $linkx(x)
set yv1 2.05
set yv2 2.6
rect m1   [expr {$xv - 0.16}] [expr {$yv1 - 0.16}] [expr {$xv + 0.16}] [expr {$yv1 + 0.16}]
rect via1 [expr {$xv - 0.13}] [expr {$yv1 - 0.13}] [expr {$xv + 0.13}] [expr {$yv1 + 0.13}]
rect m2   [expr {$xv - 0.2}]  [expr {$yv1 - 0.2}]  [expr {$xv + 0.2}]  [expr {$yv2 + 0.2}]
rect via2 [expr {$xv - 0.14}] [expr {$yv2 - 0.14}] [expr {$xv + 0.14}] [expr {$yv2 + 0.14}]
rect m3   [expr {$xv - 0.25}] [expr {$yv2 - 0.25}] [expr {$xv + 0.25}] [expr {$yv2 + 0.25}]
rect via3 [expr {$xv - 0.16}] [expr {$yv2 - 0.16}] [expr {$xv + 0.16}] [expr {$yv2 + 0.16}]
rect m4   [expr {$xv - 0.25}] [expr {$yv2 - 0.25}] [expr {$cx - 2.0}] [expr {$yv2 + 0.25}]

# bottom plate down to the vss line
set xb [expr {$cx + 1.7}]
set yb [expr {($yvss0 + $yvss1) / 2.0}]
rect via2 [expr {$xb - 0.14}] [expr {$yb - 0.14}] [expr {$xb + 0.14}] [expr {$yb + 0.14}]
rect m2   [expr {$xb - 0.2}]  [expr {$yb - 0.2}]  [expr {$xb + 0.6}]  [expr {$yb + 0.2}]
rect via1 [expr {$xb + 0.27}] [expr {$yb - 0.13}] [expr {$xb + 0.53}] [expr {$yb + 0.13}]
if {$yb - 0.25 < $cy - 1.95} {
    error "vss drop outside the bottom plate"
}

# ===========================================================================
# Ports
# ===========================================================================
# In the order of the schematic, on metal1 away from contacts.

foreach {net x y} [list \
    sample $xpad                            [expr {$track(2) + 0.15}] \
    go     $linkx(go)                       [expr {($track(1) + $track(2)) / 2.0}] \
    vbn    $xvbn                            $yvbn \
    vdd    [expr {$xtap - 0.6}]             [expr {($yvdd0 + $yvdd1) / 2.0}] \
    vss    [expr {($xs + $lineleft) / 2.0}] [expr {($yvss0 + $yvss1) / 2.0}]] {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c metal1
    port make
}

# ===========================================================================
# Output
# ===========================================================================

select top cell
file mkdir build/layout
gds write build/layout/trim_timer.gds
quit -noprompt

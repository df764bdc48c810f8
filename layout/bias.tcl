# ---------------------------------------------------------------------------
# bias.tcl  draws the comparator bias in Magic
# ---------------------------------------------------------------------------
# The resistor string and the MIM capacitors come from the kit's generators.
# The diode device, taps and wiring are drawn here.

drc off
snap internal
cellname rename (UNNAMED) bias

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc place {cell x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

# via1 on a metal1 and metal2 pad at (x, y)
proc via1 {x y} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal2 to metal4 stack at (x, y)
proc stack24 {x y} {
    rect m2   [expr {$x - 0.5}]  [expr {$y - 0.5}]  [expr {$x + 0.5}]  [expr {$y + 0.5}]
    rect m3   [expr {$x - 0.5}]  [expr {$y - 0.5}]  [expr {$x + 0.5}]  [expr {$y + 0.5}]
    rect m4   [expr {$x - 0.5}]  [expr {$y - 0.5}]  [expr {$x + 0.5}]  [expr {$y + 0.5}]
    rect via2 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

# ===========================================================================
# Resistor string
# ===========================================================================
# Twelve straight 0.35 x 95 um segments side by side, 0.83 um apart. Metal1
# bridges join their heads alternately at the top and the bottom, so the
# string runs from vdd at the foot of the first to vbn at the foot of the
# last.

set string [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    l 95 nx 12 guard 0]
place $string 0 0

set pitch 0.83
set first -4.565
set headtop    {47.445 49.55}
set headbottom {-49.55 -47.445}
for {set i 0} {$i < 11} {incr i} {
    set xa [expr {$first + $i * $pitch - 0.125}]
    set xb [expr {$first + ($i + 1) * $pitch + 0.125}]
    lassign [expr {$i % 2 == 0 ? $headtop : $headbottom}] ya yb
    rect m1 $xa [expr {$ya + 0.3}] $xb [expr {$yb - 0.3}]
}
set xvdd $first
set xstring [expr {$first + 11 * $pitch}]

# ===========================================================================
# Decoupling capacitors
# ===========================================================================
# Two 23 x 23 um MIMs stacked to the right of the string. Their top plates
# (vbn) are joined on metal4 at their left edge, their bottom plates (vss)
# on metal3 across the gap.

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 23 l 23]
set cx 22.0
set cy1 36.0
set cy2 11.0
place $mim $cx $cy1
place $mim $cx $cy2

rect m4 [expr {$cx - 12.035}] [expr {$cy2 + 11.0}] [expr {$cx - 9.0}] [expr {$cy1 - 11.0}]
rect m3 [expr {$cx - 12.43}]  [expr {$cy2 + 11.5}] [expr {$cx + 12.43}] [expr {$cy1 - 11.5}]

# top plate down to metal2, left of the bottom plates
set xtop [expr {$cx - 16.0}]
rect m4 $xtop [expr {$cy2 - 1.0}] [expr {$cx - 11.5}] [expr {$cy2 + 1.0}]
stack24 [expr {$xtop + 0.5}] $cy2

# bottom plate down to metal2, below the lower capacitor
set ybottom [expr {$cy2 - 13.2}]
rect m3 [expr {$cx - 4.0}] $ybottom [expr {$cx + 4.0}] [expr {$cy2 - 11.0}]
foreach dx {-3.0 -1.0 1.0 3.0} {
    rect m2   [expr {$cx + $dx - 0.5}] $ybottom [expr {$cx + $dx + 0.5}] [expr {$ybottom + 1.0}]
    rect via2 [expr {$cx + $dx - 0.2}] [expr {$ybottom + 0.3}] [expr {$cx + $dx + 0.2}] [expr {$ybottom + 0.7}]
}

# ===========================================================================
# Diode device
# ===========================================================================
# nfet 0.5/8 with its gate on its drain (vbn), source on vss. Source strip
# left, drain strip right, the gate contact below the channel.

set diodew 0.5
set dx0 12.0
set dy0 -44.0
set dx1 [expr {$dx0 + 8.0}]
set dxc [expr {$dx0 + 4.0}]
set dy1 [expr {$dy0 + $diodew}]
rect ndiff [expr {$dx0 - 0.29}] $dy0 [expr {$dx1 + 0.29}] $dy1
rect poly $dx0 [expr {$dy0 - 0.63}] $dx1 [expr {$dy1 + 0.13}]
rect pc [expr {$dxc - 0.085}] [expr {$dy0 - 0.58}] [expr {$dxc + 0.085}] [expr {$dy0 - 0.41}]
foreach xa [list [expr {$dx0 - 0.23}] [expr {$dx1 + 0.06}]] {
    set xb [expr {$xa + 0.17}]
    rect ndiffc $xa [expr {$dy0 + 0.06}] $xb [expr {$dy1 - 0.06}]
    rect li $xa [expr {$dy0 - 0.02}] $xb [expr {$dy1 + 0.02}]
    rect mcon $xa [expr {$dy0 + 0.165}] $xb [expr {$dy0 + 0.335}]
}

# gate to drain in local interconnect, under the channel
rect li [expr {$dxc - 0.165}] [expr {$dy0 - 0.58}] [expr {$dx1 + 0.23}] [expr {$dy0 - 0.41}]
rect li [expr {$dx1 + 0.06}] [expr {$dy0 - 0.58}] [expr {$dx1 + 0.23}] $dy0

# source and drain on metal1
set xsource [expr {$dx0 - 0.145}]
set xdrain  [expr {$dx1 + 0.145}]
rect m1 [expr {$xsource - 0.13}] [expr {$dy0 + 0.1}] [expr {$xsource + 0.13}] [expr {$dy0 + 0.4}]
rect m1 [expr {$xdrain - 0.13}]  [expr {$dy0 + 0.1}] [expr {$xdrain + 0.13}]  [expr {$dy0 + 0.4}]

# ===========================================================================
# Substrate tap
# ===========================================================================
# A strip under the diode and the foot of the string, on the vss rail.

set ytap -53.0
rect psubdiff     -5.0  $ytap                 26.0  [expr {$ytap + 0.41}]
rect psubdiffcont -4.88 [expr {$ytap + 0.12}] 25.88 [expr {$ytap + 0.29}]
rect li           -4.88 [expr {$ytap + 0.04}] 25.88 [expr {$ytap + 0.37}]
rect mcon         -4.88 [expr {$ytap + 0.12}] 25.88 [expr {$ytap + 0.29}]
rect m1           -5.0  $ytap                 26.0  [expr {$ytap + 0.41}]

# ===========================================================================
# Wiring
# ===========================================================================

# vdd, foot of the first segment down to its port pad
set yvdd -52.0
rect m1 [expr {$xvdd - 0.125}] $yvdd [expr {$xvdd + 0.125}] -47.8
rect m1 [expr {$xvdd - 0.6}] [expr {$yvdd - 0.1}] [expr {$xvdd + 0.6}] [expr {$yvdd + 0.4}]

# vbn, foot of the last segment to the diode drain on metal2, and up to
# the plates
set yvbn -51.0
rect m1 [expr {$xstring - 0.125}] $yvbn [expr {$xstring + 0.125}] -47.8
rect m1 [expr {$xdrain - 0.13}] $yvbn [expr {$xdrain + 0.13}] [expr {$dy0 + 0.4}]
via1 $xstring [expr {$yvbn + 0.15}]
via1 $xdrain [expr {$yvbn + 0.15}]
rect m2 $xstring [expr {$yvbn - 0.01}] $xdrain [expr {$yvbn + 0.31}]
set xvbn [expr {$xtop + 0.5}]
rect m2 [expr {$xvbn - 0.2}] [expr {$yvbn - 0.01}] [expr {$xvbn + 0.2}] $cy2

# vss, diode source and the plates' metal2 down to the tap
rect m1 [expr {$xsource - 0.13}] $ytap [expr {$xsource + 0.13}] [expr {$dy0 + 0.4}]
set xvss [expr {$cx + 3.0}]
rect m2 [expr {$xvss - 0.2}] [expr {$ytap + 0.05}] [expr {$xvss + 0.2}] [expr {$ybottom + 1.0}]
via1 $xvss [expr {$ytap + 0.2}]

# ===========================================================================
# Ports
# ===========================================================================
# In the order of the schematic, away from contacts.

foreach {net layer x y} [list \
    vbn metal1 $xdrain -48.0 \
    vdd metal1 $xvdd   [expr {$yvdd + 0.15}] \
    vss metal2 $xvss   -20.0] {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    port make
}

# ===========================================================================
# Output
# ===========================================================================

select top cell
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt

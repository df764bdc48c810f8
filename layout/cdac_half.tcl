# ---------------------------------------------------------------------------
# cdac_half.tcl  draws the CDAC half in Magic
# ---------------------------------------------------------------------------
# The units sit on a grid of sites inside a ring of dummies. Each column
# carries its top plate on one metal4 strip over the MIM plates, and the
# bottom plates reach metal1 lines in the channel to the right of the
# column, clear of the strip. The lines run down to one metal2 bus a net
# below the array, and the drivers sit in one row under the buses. The
# middle column holds no array unit but the offset trim, whose drivers and
# bridge reset form a second row below the first.

drc off
snap internal
cellname rename (UNNAMED) cdac_half

# ===========================================================================
# Unit assignment
# ===========================================================================
# Units of each switched half from G8 to G3, as in the schematic. They are
# filled into the slots of their group in the quarter map, H and L in turn,
# and a slot left over becomes a dummy. G2, G1, G0 and the fixed unit are
# placed by name in the centre block.

set halves {
    h8   128   l8   128
    h7    64   l7    64
    h6    32   l6    32
    h5    16   l5    16
    h4     8   l4     8
    h3     4   l3     4
}

# Upper right quarter, row r11 at the top and column c0 at the axis. A slot
# holds one unit in each quarter, mirrored about both axes. A dot belongs to
# the centre block.
set quarter {
    8 7 6 8 8 8 7 8 8 8 8
    8 7 6 5 8 8 7 8 6 7 8
    8 7 6 5 4 8 7 8 8 7 8
    8 7 6 8 8 3 7 8 6 7 8
    8 7 6 5 8 8 7 8 8 7 8
    8 7 6 5 4 8 7 8 6 7 8
    8 7 6 5 8 8 7 8 8 7 8
    8 7 6 8 8 3 7 8 6 7 8
    8 7 6 5 4 8 7 8 8 7 8
    8 7 6 5 8 8 7 8 6 7 8
    . . . 8 8 8 7 8 8 8 8
    . . . 5 4 8 7 8 6 7 8
}

# Centre block, six columns by four rows about the centre of the array,
# split by the trim column. The lower unit row is the upper one turned
# through 180 degrees, with each single unit swapped for its partner (H1
# and L1, G0 and the fixed unit), so each G2 half sits on two sites
# point-symmetric about the centre. The dummies (-) give the small groups
# array units as neighbours.
set centre {
    -   -   -   -   -   -
    -   h2  h1  0   l2  -
    -   l2  fix l1  h2  -
    -   -   -   -   -   -
}

# ===========================================================================
# Grid
# ===========================================================================
# Sites are counted from the lower left corner of the ring. The column
# pitch leaves a channel for five lines. The row gap of 1.22 um keeps each
# plate 1.34 um from its neighbour's MIM (capm.11). The MIM contact is
# inset 0.3 um, so that a via4 fits between two contacts of a column, and
# the top-plate strip covers it with 0.05 um to spare, which keeps the strip
# 0.39 um inside the plate edges. The middle column is the trim column, and
# the quarters fill the columns either side of it.

set pitchx  5.9
set pitchy  4.5
set columns 25
set rows    26
set middle  [expr {$columns / 2}]
set active_rows [expr {$rows - 2}]

set plate   3.28
set inset   0.14
set cc      0.3
set strip0  0.39
set strip1  2.89
set track0  3.75
set trackp  0.45
set maxtracks 5

proc sx {i} { global pitchx; expr {$i * $pitchx} }
proc sy {j} { global pitchy; expr {$j * $pitchy} }

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc square {layer xc yc size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

proc netof {half} {
    switch $half {
        trim    { return {} }
        fix     { return vss }
        -       { return vss }
        default { return bottom_$half }
    }
}

# ===========================================================================
# Site assignment
# ===========================================================================

foreach {half count} $halves {
    set wanted($half) $count
    set placed($half) 0
}

for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            set site($i,$j) ring
        } elseif {$i == $middle} {
            set site($i,$j) trim
        }
    }
}

# quarter slots, mirrored into four sites
set qrows [llength [split [string trim $quarter] \n]]
set r [expr {$qrows - 1}]
foreach line [split [string trim $quarter] \n] {
    set c 0
    foreach token $line {
        set slot($c,$r) $token
        incr c
    }
    set qcolumns $c
    incr r -1
}

proc quad {c r} {
    global middle active_rows
    set b0 [expr {$active_rows / 2}]
    list [expr {$middle + $c + 1}] [expr {$b0 + $r + 1}] \
         [expr {$middle - $c - 1}] [expr {$b0 + $r + 1}] \
         [expr {$middle + $c + 1}] [expr {$b0 - $r}] \
         [expr {$middle - $c - 1}] [expr {$b0 - $r}]
}

foreach group {8 7 6 5 4 3} {
    set slots {}
    for {set c 0} {$c < $qcolumns} {incr c} {
        for {set r 0} {$r < $qrows} {incr r} {
            if {$slot($c,$r) eq $group} { lappend slots [list $c $r] }
        }
    }
    set turn 0
    foreach s $slots {
        set first  [expr {$turn ? "l$group" : "h$group"}]
        set second [expr {$turn ? "h$group" : "l$group"}]
        set half -
        foreach candidate [list $first $second] {
            if {$placed($candidate) + 4 <= $wanted($candidate)} {
                set half $candidate
                incr placed($candidate) 4
                break
            }
        }
        foreach {i j} [quad {*}$s] { set site($i,$j) $half }
        set turn [expr {!$turn}]
    }
}

# centre block
set lines [split [string trim $centre] \n]
set cwidth [llength [lindex $lines 0]]
set i0 [expr {$middle - $cwidth / 2}]
set j0 [expr {($rows + [llength $lines]) / 2 - 1}]
set k 0
foreach line $lines {
    set i $i0
    foreach half $line {
        if {$i == $middle} { incr i }
        set site($i,[expr {$j0 - $k}]) $half
        incr i
    }
    incr k
}

foreach {half count} $halves {
    if {$placed($half) != $count} {
        error "half $half finds slots for $placed($half) of its $count units"
    }
}
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {![info exists site($i,$j)]} { error "site $i $j is not assigned" }
    }
}

# ===========================================================================
# Channel lines
# ===========================================================================
# Each active column gets one line a net in its channel, in this order.

set order {
    bottom_h8 bottom_l8 bottom_h7 bottom_l7 bottom_h6 bottom_l6 bottom_h5
    bottom_l5 bottom_h4 bottom_l4 bottom_h3 bottom_l3 bottom_h2 bottom_l2
    bottom_h1 bottom_l1 bottom_0 vss
}

for {set i 1} {$i < $columns - 1} {incr i} {
    if {$i == $middle} { continue }
    set nets {}
    for {set j 1} {$j < $rows - 1} {incr j} {
        set net [netof $site($i,$j)]
        if {$net ni $nets} { lappend nets $net }
    }
    set k 0
    foreach net $order {
        if {$net in $nets} {
            set trackx($i,$net) [expr {[sx $i] + $track0 + $k * $trackp}]
            incr k
        }
    }
    if {$k > $maxtracks} { error "column $i needs $k lines" }
}

# ===========================================================================
# Units
# ===========================================================================
# A unit is its metal3 plate, the 3 um MIM and its contact to metal4. The
# stub to the right carries via2 to a metal2 spur, which meets the unit's
# line in the channel by via1. A dummy also ties its MIM to its plate
# through a metal4 island and via3 on a longer stub.

proc mim {i j} {
    global plate inset cc
    set x [sx $i]
    set y [sy $j]
    set top [expr {$plate - $inset}]
    rect m3 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
    rect mimcap [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $top}] [expr {$y + $top}]
    rect mimcc [expr {$x + $inset + $cc}] [expr {$y + $inset + $cc}] \
        [expr {$x + $top - $cc}] [expr {$y + $top - $cc}]
}

proc stub {i j} {
    global plate site trackx
    set x [sx $i]
    set yc [expr {[sy $j] + $plate / 2.0}]
    set net [netof $site($i,$j)]
    set tx $trackx($i,$net)
    set reach [expr {$site($i,$j) eq "-" ? 4.2 : 3.68}]
    rect m3 [expr {$x + 3.2}] [expr {$yc - 0.2}] [expr {$x + $reach}] [expr {$yc + 0.2}]
    rect via2 [expr {$x + 3.32}] [expr {$yc - 0.14}] [expr {$x + 3.6}] [expr {$yc + 0.14}]
    rect m2 [expr {$x + 3.2}] [expr {$yc - 0.15}] [expr {$tx + 0.16}] [expr {$yc + 0.15}]
    square via1 $tx $yc 0.26
    lappend ::stubs($i,$net) $yc
    if {$site($i,$j) eq "-"} {
        rect via3 [expr {$x + 3.78}] [expr {$yc - 0.16}] [expr {$x + 4.1}] [expr {$yc + 0.16}]
        rect m4 [expr {$x + 2.8}] [expr {$yc - 0.2}] [expr {$x + 4.15}] [expr {$yc + 0.2}]
        rect m4 [expr {$x + $::strip0}] [expr {[sy $j] + 0.14}] [expr {$x + $::strip1}] [expr {[sy $j] + 3.14}]
    }
}

for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {$site($i,$j) eq "trim"} { continue }
        mim $i $j
        if {$site($i,$j) ne "ring"} { stub $i $j }
    }
}

# ===========================================================================
# Dummy ring
# ===========================================================================
# One metal3 sheet joins the ring's plates. Each ring MIM reaches the sheet
# through a metal4 island and via3 on the outer side of the ring.

set xl [sx 0]
set xr [expr {[sx [expr {$columns - 1}]] + $plate}]
set yb [sy 0]
set yt [expr {[sy [expr {$rows - 1}]] + $plate}]
set outer 0.62

rect m3 [expr {$xl - $outer}] [expr {$yb - $outer}] [expr {$xr + $outer}] [expr {$yb + $plate}]
rect m3 [expr {$xl - $outer}] [expr {$yt - $plate}] [expr {$xr + $outer}] [expr {$yt + $outer}]
rect m3 [expr {$xl - $outer}] $yb [expr {$xl + $plate}] $yt
rect m3 [expr {$xr - $plate}] $yb [expr {$xr + $outer}] $yt

for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {$site($i,$j) ne "ring"} { continue }
        set x [sx $i]
        set y [sy $j]
        set xc [expr {$x + $plate / 2.0}]
        set yc [expr {$y + $plate / 2.0}]
        rect m4 [expr {$x + $strip0}] [expr {$y + 0.14}] [expr {$x + $strip1}] [expr {$y + 3.14}]
        if {$j == 0} {
            square via3 $xc [expr {$y - 0.34}] 0.32
            rect m4 [expr {$xc - 0.3}] [expr {$y - 0.55}] [expr {$xc + 0.3}] [expr {$y + 0.2}]
        } elseif {$j == $rows - 1} {
            square via3 $xc [expr {$y + 3.62}] 0.32
            rect m4 [expr {$xc - 0.3}] [expr {$y + 3.1}] [expr {$xc + 0.3}] [expr {$y + 3.83}]
        } elseif {$i == 0} {
            square via3 [expr {$x - 0.34}] $yc 0.32
            rect m4 [expr {$x - 0.55}] [expr {$yc - 0.3}] [expr {$x + 0.5}] [expr {$yc + 0.3}]
        } else {
            square via3 [expr {$x + 3.62}] $yc 0.32
            rect m4 [expr {$x + 2.8}] [expr {$yc - 0.3}] [expr {$x + 3.83}] [expr {$yc + 0.3}]
        }
    }
}

# ===========================================================================
# Top plate
# ===========================================================================
# A metal4 strip over each active column but the trim column, joined by a
# bus in the gap under the top row of the ring, where no line runs. A strip
# stops 0.45 um short of a dummy's island (met4.5b) and steps over it on
# metal5.

set topbus0 [expr {[sy [expr {$rows - 2}]] + 3.0}]
set topbus1 [expr {[sy [expr {$rows - 1}]] + 0.14 - 0.45}]

for {set i 1} {$i < $columns - 1} {incr i} {
    if {$i == $middle} { continue }
    set x [sx $i]
    set runs {}
    set j 1
    while {$j < $rows - 1} {
        if {$site($i,$j) eq "-"} {
            set first $j
            while {$site($i,$j) eq "-"} { incr j }
            lappend runs [list $first [expr {$j - 1}]]
        } else {
            incr j
        }
    }

    set y0 [expr {[sy 1] + 0.14}]
    foreach run $runs {
        lassign $run first last
        if {$last == $rows - 2} { error "column $i ends in a dummy" }
        if {$first > 1} {
            set yfirst [sy $first]
            set ylast [sy $last]
            rect m4 [expr {$x + $strip0}] $y0 [expr {$x + $strip1}] [expr {$yfirst - 0.31}]
            rect via4 [expr {$x + 1.05}] [expr {$yfirst - 1.49}] [expr {$x + 2.23}] [expr {$yfirst - 0.31}]
            rect via4 [expr {$x + 1.05}] [expr {$ylast + 3.59}] [expr {$x + 2.23}] [expr {$ylast + 4.77}]
            rect m5 [expr {$x + 0.84}] [expr {$yfirst - 1.61}] [expr {$x + 2.44}] [expr {$ylast + 4.89}]
        }
        set y0 [expr {[sy $last] + 3.59}]
    }
    rect m4 [expr {$x + $strip0}] $y0 [expr {$x + $strip1}] $topbus0
}

set busleft  [expr {[sx 1] + $strip0}]
set busright [expr {[sx [expr {$columns - 2}]] + $strip1}]
rect m4 $busleft $topbus0 $busright $topbus1

# exit through the ring at the axis, between two ring islands
set exitcolumn [expr {$columns / 2 - 1}]
set exit0 [expr {[sx $exitcolumn] + 3.64}]
set exit1 [expr {[sx $exitcolumn] + 5.54}]
rect m4 $exit0 $topbus0 $exit1 [expr {$yt + $outer}]

# ===========================================================================
# Trim column
# ===========================================================================
# The bridge capacitor sits at the top of the middle column, where its MIM
# contact joins the top-plate bus, and the trim groups stack below it, each
# on one metal3 plate that reaches its line from its lowest unit. The bridge
# is one metal4 strip over the trim MIMs, clear of the top plate, from a
# via3 on the bridge capacitor's plate down to the ring, where it leaves
# between two ring islands for the reset TG. The top-plate strips of the
# columns beside it put 5 fF on the bridge, a sixth of the bridge
# capacitor, so a vss strip on metal4 runs along each side.

set trim {
    t4  16  2
    t3   8  2
    t2   4  2
    t1   2  2
    t0   1  2
    t5   1  1
}

set trimx      0.3
set unitgap    0.84
set groupgap   1.5
set trimtrack  3.45
set trimpitch  0.45

set xm [sx $middle]
set unit0 [expr {$xm + $trimx}]
set unit1 [expr {$unit0 + 2.0}]
set bridge0 [expr {$unit0 + 0.25}]
set bridge1 [expr {$unit0 + 1.75}]

# Bridge capacitor, 4 x 3.3 um, 1.34 um below the ring's sheet (capm.11).
# Its contact is a band under the bus, because the extraction counts the
# metal4 over a MIM as top plate to bridge.
set cbtop [expr {[sy [expr {$rows - 1}]] - 1.36}]
set cbbottom [expr {$cbtop - 3.3}]
set cbleft [expr {$xm - 0.4}]
set cbright [expr {$cbleft + 4.0}]
set tongue [expr {$cbbottom - 0.75}]
rect m3 [expr {$cbleft - 0.14}] $tongue [expr {$cbright + 0.14}] [expr {$cbtop + 0.14}]
rect mimcap $cbleft $cbbottom $cbright $cbtop
rect mimcc [expr {$cbleft + 0.3}] [expr {$cbtop - 0.8}] [expr {$cbright - 0.3}] [expr {$cbtop - 0.3}]
rect m4 [expr {$cbleft + 0.25}] [expr {$cbtop - 0.85}] [expr {$cbright - 0.25}] [expr {$topbus0 + 0.1}]
square via3 [expr {($bridge0 + $bridge1) / 2.0}] [expr {$cbbottom - 0.45}] 0.32

# groups, from the top
set y [expr {$tongue - 1.36}]
set k 0
foreach {group count height} $trim {
    set net bottom_$group
    set top $y
    for {set n 0} {$n < $count} {incr n} {
        rect mimcap $unit0 [expr {$y - $height}] $unit1 $y
        rect mimcc [expr {$unit0 + 0.3}] [expr {$y - $height + 0.3}] [expr {$unit1 - 0.3}] [expr {$y - 0.3}]
        set bottom [expr {$y - $height}]
        set y [expr {$bottom - $unitgap}]
    }
    rect m3 [expr {$unit0 - 0.14}] [expr {$bottom - 0.14}] [expr {$unit1 + 0.14}] [expr {$top + 0.14}]

    # stub on the lowest unit, as on an array unit
    set tx [expr {$xm + $trimtrack + $k * $trimpitch}]
    set yc [expr {$bottom + $height / 2.0}]
    rect m3 [expr {$unit1 + 0.06}] [expr {$yc - 0.2}] [expr {$unit1 + 0.54}] [expr {$yc + 0.2}]
    rect via2 [expr {$unit1 + 0.18}] [expr {$yc - 0.14}] [expr {$unit1 + 0.46}] [expr {$yc + 0.14}]
    rect m2 [expr {$unit1 + 0.06}] [expr {$yc - 0.15}] [expr {$tx + 0.16}] [expr {$yc + 0.15}]
    square via1 $tx $yc 0.26
    set trackx($middle,$net) $tx
    lappend stubs($middle,$net) $yc
    set y [expr {$bottom - $groupgap}]
    incr k
}
set trimbottom $bottom
if {$trimbottom - 0.14 < [sy 1]} { error "the trim column overruns the ring" }

# bridge strip and its way out between the ring islands
set drop0 [expr {$xm + 3.35}]
set drop1 [expr {$xm + 3.85}]
rect m4 $bridge0 [expr {$trimbottom - 1.0}] $bridge1 [expr {$cbbottom - 0.25}]
rect m4 $bridge0 [expr {$trimbottom - 1.0}] $drop1 [expr {$trimbottom - 0.5}]
set bridgex [expr {($drop0 + $drop1) / 2.0}]

# vss shields, down to the ring's sheet
foreach {x0 x1} [list [expr {$xm - 0.9}] [expr {$xm - 0.6}] [expr {$xm + 4.3}] [expr {$xm + 4.6}]] {
    set xc [expr {($x0 + $x1) / 2.0}]
    rect m4 $x0 [expr {$yb + 1.3}] $x1 [expr {$topbus0 - 0.5}]
    square m4 $xc [expr {$yb + 1.64}] 0.46
    square via3 $xc [expr {$yb + 1.64}] 0.32
}

# ===========================================================================
# Buses
# ===========================================================================
# vss runs under the ring's sheet and takes it by via2. The others follow
# at a 0.5 um pitch, in the order of the drivers below, the first row's and
# then the trim units' of the second row.

set drivers {
    h8  ctl_h8  bottom_h8  1     4
    h7  ctl_h7  bottom_h7  0.5   2
    h6  ctl_h6  bottom_h6  0.42  1
    h5  ctl_h5  bottom_h5  0.42  0.5
    h4  ctl_h4  bottom_h4  0.42  0.42
    h3  ctl_h3  bottom_h3  0.42  0.42
    h2  ctl_h2  bottom_h2  0.42  0.42
    h1  ctl_h1  bottom_h1  0.42  0.42
    0   ctl_0   bottom_0   0.42  0.42
    l1  ctl_l1  bottom_l1  0.42  0.42
    l2  ctl_l2  bottom_l2  0.42  0.42
    l3  ctl_l3  bottom_l3  0.42  0.42
    l4  ctl_l4  bottom_l4  0.42  0.42
    l5  ctl_l5  bottom_l5  0.42  0.5
    l6  ctl_l6  bottom_l6  0.42  1
    l7  ctl_l7  bottom_l7  0.5   2
    l8  ctl_l8  bottom_l8  1     4
}

# The rest-level driver and the bridge reset sit in the middle of the
# second row, and the bridge comes down to the reset TG on metal4.
set trimdrivers {
    t4     ctl_t4  bottom_t4
    t3     ctl_t3  bottom_t3
    t2     ctl_t2  bottom_t2
    tr     ctl_tr  rest
    reset  trk     bridge
    t1     ctl_t1  bottom_t1
    t0     ctl_t0  bottom_t0
    t5     ctl_t5  bottom_t5
}

set busy(vss) [expr {$yb - 0.44}]
set k 1
foreach {name ctl net wn wp} $drivers {
    set busy($net) [expr {$yb - 0.44 - 0.5 * $k}]
    incr k
}
foreach {name ctl net} $trimdrivers {
    if {![string match bottom_* $net]} { continue }
    set busy($net) [expr {$yb - 0.44 - 0.5 * $k}]
    incr k
}
set lowest [expr {$yb - 0.44 - 0.5 * ($k - 1)}]

# lines from the stubs down to their buses
foreach key [array names trackx] {
    lassign [split $key ,] i net
    set x $trackx($key)
    set ytop [expr {[tcl::mathfunc::max {*}$stubs($i,$net)] + 0.16}]
    rect m1 [expr {$x - 0.13}] [expr {$busy($net) - 0.16}] [expr {$x + 0.13}] $ytop
    square via1 $x $busy($net) 0.26
    lappend taps($net) $x
}

# ring sheet to vss
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {[sx $i] + 0.64}]
    rect via2 [expr {$x - 0.14}] [expr {$yb - 0.58}] [expr {$x + 0.14}] [expr {$yb - 0.3}]
    lappend taps(vss) $x
}

# ===========================================================================
# Drivers
# ===========================================================================
# Each driver is one row segment: substrate tap, the two nfets, then in its
# own n-well the two pfets and the well tap. Sizes are the schematic's. A
# terminal rises on metal1 into the channel above the row, where each net
# has a metal2 track, and supply sources drop to a rail below the row.

set columnlist {}
set band 1

proc column {net x ybottom} {
    global columnlist band
    lappend columnlist [list $net $x $ybottom $band]
}

set rails 1
proc terminal {net supply x ybottom ytop y0} {
    global rails
    if {$rails && $net eq $supply} {
        rect m1 [expr {$x - 0.13}] [expr {$y0 - 1.1}] [expr {$x + 0.13}] $ytop
    } else {
        column $net $x $ybottom
    }
}

proc device {type w l g d s left y0} {
    set x0 [expr {$left + 0.72}]
    set x1 [expr {$x0 + $l}]
    set xc [expr {$x0 + $l / 2.0}]
    if {$type eq "nfet"} {
        set diff ndiff
        set cont ndiffc
        set supply vss
    } else {
        set diff pdiff
        set cont pdiffc
        set supply vdd
    }
    rect $diff [expr {$x0 - 0.285}] $y0 [expr {$x1 + 0.285}] [expr {$y0 + $w}]

    # gate and its contact
    rect poly $x0 [expr {$y0 - 0.63}] $x1 [expr {$y0 + $w + 0.13}]
    if {$type eq "pfet_lvt"} {
        rect pfetlvt $x0 $y0 $x1 [expr {$y0 + $w}]
    }
    set pad0 [expr {min($x0, $xc - 0.165)}]
    set pad1 [expr {max($x1, $xc + 0.165)}]
    rect poly $pad0 [expr {$y0 - 0.63}] $pad1 [expr {$y0 - 0.36}]
    rect pc [expr {$xc - 0.085}] [expr {$y0 - 0.58}] [expr {$xc + 0.085}] [expr {$y0 - 0.41}]
    rect li [expr {$x0 - 0.645}] [expr {$y0 - 0.58}] [expr {$xc + 0.165}] [expr {$y0 - 0.41}]
    rect mcon [expr {$x0 - 0.645}] [expr {$y0 - 0.58}] [expr {$x0 - 0.475}] [expr {$y0 - 0.41}]
    terminal $g $supply [expr {$x0 - 0.56}] [expr {$y0 - 0.64}] [expr {$y0 - 0.35}] $y0

    # source and drain
    foreach {net xa} [list $s [expr {$x0 - 0.225}] $d [expr {$x1 + 0.055}]] {
        set xb [expr {$xa + 0.17}]
        rect $cont $xa [expr {$y0 + 0.06}] $xb [expr {$y0 + $w - 0.06}]
        rect li $xa [expr {$y0 - 0.02}] $xb [expr {$y0 + $w + 0.02}]
        rect mcon $xa [expr {$y0 + 0.06}] $xb [expr {$y0 + $w - 0.06}]
        terminal $net $supply [expr {$xa + 0.085}] $y0 [expr {$y0 + $w}] $y0
    }
}

# substrate (ptap) or n-well (ntap) tap, 0.9 um wide
proc tap {kind h left y0} {
    set xt [expr {$left + 0.45}]
    if {$kind eq "ptap"} {
        set diff psubdiff
        set cont psubdiffcont
        set net vss
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
        set net vdd
    }
    rect $diff [expr {$xt - 0.205}] $y0 [expr {$xt + 0.205}] [expr {$y0 + $h}]
    rect $cont [expr {$xt - 0.085}] [expr {$y0 + 0.12}] [expr {$xt + 0.085}] [expr {$y0 + $h - 0.12}]
    rect li [expr {$xt - 0.085}] [expr {$y0 + 0.04}] [expr {$xt + 0.085}] [expr {$y0 + $h - 0.04}]
    rect mcon [expr {$xt - 0.085}] [expr {$y0 + 0.12}] [expr {$xt + 0.085}] [expr {$y0 + $h - 0.12}]
    column $net $xt [expr {$y0 - 1.1}]
}

proc width {element} {
    switch [lindex $element 0] {
        dev     { expr {[lindex $element 3] + 1.15} }
        tap     { expr {0.9} }
        gap     { lindex $element 1 }
        default { expr {0.0} }
    }
}

# supply rail under one segment of the row, between n-well edges
proc rail {xa xb y0} {
    set x0 [expr {$xa + 0.1}]
    set x1 [expr {$xb - 0.1}]
    if {$x1 - $x0 > 1.0} {
        rect m1 $x0 [expr {$y0 - 1.1}] $x1 [expr {$y0 - 0.8}]
    }
}

# Places a row from x = start to the right and returns its far end. An
# n-well covers everything between well_on and well_off.
proc place {elements start y0} {
    set cursor $start
    set segment $start
    foreach element [concat $elements {{rail_end}}] {
        set w [width $element]
        switch [lindex $element 0] {
            dev {
                lassign $element kind type width length g d s
                device $type $width $length $g $d $s $cursor $y0
                set height $width
            }
            tap {
                lassign $element kind type h
                tap $type $h $cursor $y0
                set height $h
            }
            well_on {
                set wellstart $cursor
                set wellheight 0
            }
            well_off {
                rect nwell $wellstart [expr {$y0 - 0.2}] $cursor [expr {$y0 + $wellheight + 0.2}]
            }
        }
        if {[lindex $element 0] in {well_on well_off rail_end}} {
            rail $segment $cursor $y0
            set segment $cursor
        }
        if {[info exists wellstart] && [lindex $element 0] in {dev tap}} {
            set wellheight [expr {max($wellheight, $height)}]
        }
        set cursor [expr {$cursor + $w}]
    }
    return $cursor
}

# segment of one driver
proc driver {ctl mid net wn wp} {
    list \
        {tap ptap 1} \
        [list dev nfet 0.42 0.15 $ctl $mid vss] \
        [list dev nfet $wn 0.15 $mid $net vss] \
        {gap 0.5} {well_on} {gap 0.1} \
        [list dev pfet 0.84 0.15 $ctl $mid vdd] \
        [list dev pfet_lvt $wp 0.35 $mid $net vref] \
        {tap ntap 1} \
        {gap 0.1} {well_off} {gap 0.4}
}

# A metal3 drop from (x, y0) to (x, y1), with via2 on the metal2 at both
# ends.
proc drop {x y0 y1} {
    foreach y [list $y0 $y1] {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    rect m3 [expr {$x - 0.17}] [expr {min($y0, $y1) - 0.17}] [expr {$x + 0.17}] [expr {max($y0, $y1) + 0.17}]
}

# driver channel, tracks from the row upwards
set pitch 0.5
set base [expr {$lowest - 0.8 - 5 * $pitch}]
set row [expr {$base - 5.6}]
foreach {kind k} {vss 0 vdd 1 vref 2 in 3 mid 4 out 5} {
    set level(1,$kind) [expr {$base + $k * $pitch}]
}
foreach net {vss vdd vref} { set tracky(1,$net) $level(1,$net) }

set cursor [expr {$xl + 2.2}]
foreach {name ctl net wn wp} $drivers {
    set mid mid_$name
    set tracky(1,$ctl) $level(1,in)
    set tracky(1,$mid) $level(1,mid)
    set tracky(1,$net) $level(1,out)
    set start $cursor
    set mark [llength $columnlist]
    set cursor [place [driver $ctl $mid $net $wn $wp] $cursor $row]

    # Riser to the bus, over a plate column. It is an output column carried
    # on upwards where one lies there, else it keeps clear of every column
    # that reaches the track below.
    set outputs {}
    set used {}
    foreach entry [lrange $columnlist $mark end] {
        lassign $entry cnet cx
        if {$cnet eq $net} { lappend outputs $cx }
        if {$cnet in [list $mid $net]} { lappend used $cx }
    }
    set candidates $outputs
    for {set n 0} {$n < 200} {incr n} {
        lappend candidates [expr {$start + 0.4 + 0.05 * $n}]
    }
    set riser {}
    foreach x $candidates {
        if {$x > $cursor - 0.4} { continue }
        set offset [expr {fmod($x - $xl, $pitchx)}]
        if {$offset < 0.3 || $offset > 3.0} { continue }
        set clear 1
        foreach u $used {
            if {abs($x - $u) > 1e-6 && abs($x - $u) < 0.45} { set clear 0 }
        }
        if {$clear} { set riser $x; break }
    }
    if {$riser eq ""} { error "driver $name finds no place for its riser" }
    rect m1 [expr {$riser - 0.13}] [expr {$level(1,out) - 0.16}] [expr {$riser + 0.13}] [expr {$busy($net) + 0.16}]
    square via1 $riser $level(1,out) 0.26
    square via1 $riser $busy($net) 0.26
    lappend span(1,$net) $riser
    lappend taps($net) $riser
}
set driverright $cursor

# ===========================================================================
# Second row
# ===========================================================================
# The trim units' drivers, the rest-level driver and the bridge reset, a
# minimum TG with its inverter, hang below the first row with a channel of
# their own. Their outputs rise to the buses on metal3 drops, which pass
# over the first row, and further drops tie the supply tracks to the first
# row's.

set band 2
set base2 [expr {$row - 1.7 - 6 * $pitch}]
set row2 [expr {$base2 - 2.0}]
foreach {kind k} {vss 0 vdd 1 vref 2 in 3 mid 4 out 5 bridge 6} {
    set level(2,$kind) [expr {$base2 + $k * $pitch}]
}
foreach net {vss vdd vref} { set tracky(2,$net) $level(2,$net) }

set segments {}
set total 0.0
foreach {name ctl net} $trimdrivers {
    if {$name eq "reset"} {
        set tracky(2,trk) $level(2,in)
        set tracky(2,trk_b) $level(2,mid)
        set tracky(2,bridge) $level(2,bridge)
        set elements [list \
            {tap ptap 1} \
            [list dev nfet 0.42 0.15 trk trk_b vss] \
            [list dev nfet 0.42 0.15 trk bridge rest] \
            {gap 0.5} {well_on} {gap 0.1} \
            [list dev pfet 0.84 0.15 trk trk_b vdd] \
            [list dev pfet 0.42 0.15 trk_b bridge rest] \
            {tap ntap 1} \
            {gap 0.1} {well_off} {gap 0.4}]
    } else {
        set tracky(2,$ctl) $level(2,in)
        set tracky(2,mid_$name) $level(2,mid)
        set tracky(2,$net) $level(2,out)
        set elements [driver $ctl mid_$name $net 0.42 0.42]
    }
    lappend segments $name $net $elements
    foreach element $elements { set total [expr {$total + [width $element]}] }
}

# centred under the bridge's way down
set cursor [expr {$bridgex - $total / 2.0}]
set trimleft $cursor
set risers {}
foreach {name net elements} $segments {
    set mark [llength $columnlist]
    set cursor [place $elements $cursor $row2]
    set outputs {}
    foreach entry [lrange $columnlist $mark end] {
        lassign $entry cnet cx
        if {$cnet eq $net} { lappend outputs $cx }
    }
    set x [expr {([tcl::mathfunc::min {*}$outputs] + [tcl::mathfunc::max {*}$outputs]) / 2.0}]
    if {$name eq "reset"} {
        set tgx $x
    } elseif {[info exists busy($net)]} {
        drop $x $level(2,out) $busy($net)
        lappend span(2,$net) $x
        lappend taps($net) $x
        lappend risers $x
    }
}
set trimright $cursor

# bridge down to the reset TG, metal4 to metal2 between its drains
set ybridge $level(2,bridge)
rect m4 $drop0 [expr {$ybridge + 0.3}] $drop1 [expr {$trimbottom - 0.5}]
rect m4 [expr {min($drop0, $tgx - 0.25)}] [expr {$ybridge - 0.25}] [expr {max($drop1, $tgx + 0.25)}] [expr {$ybridge + 0.3}]
rect m2 [expr {$tgx - 0.2}] [expr {$ybridge - 0.15}] [expr {$tgx + 0.2}] [expr {$ybridge + 0.15}]
rect via2 [expr {$tgx - 0.14}] [expr {$ybridge - 0.14}] [expr {$tgx + 0.14}] [expr {$ybridge + 0.14}]
rect m3 [expr {$tgx - 0.25}] [expr {$ybridge - 0.25}] [expr {$tgx + 0.25}] [expr {$ybridge + 0.25}]
square via3 $tgx $ybridge 0.32
lappend span(2,bridge) $tgx

# Supply ties to the first row's tracks, each at the first place from the
# row's left end that is clear of its net's columns and of other drops.
set ties {}
foreach net {vss vdd vref} {
    set near {}
    foreach entry $columnlist {
        lassign $entry cnet cx
        if {$cnet eq $net} { lappend near $cx }
    }
    set tie {}
    for {set n 0} {$n < 400} {incr n} {
        set x [expr {$trimleft + 0.3 + 0.05 * $n}]
        set clear 1
        foreach u [concat $near $risers $ties] {
            if {abs($x - $u) < 0.7} { set clear 0 }
        }
        if {$clear} { set tie $x; break }
    }
    if {$tie eq ""} { error "no place for the $net tie of the second row" }
    drop $tie $level(2,$net) $level(1,$net)
    lappend span(1,$net) $tie
    lappend span(2,$net) $tie
    lappend ties $tie
}

# columns, vias and tracks
foreach entry $columnlist {
    lassign $entry net x ybottom b
    set y $tracky($b,$net)
    rect m1 [expr {$x - 0.13}] $ybottom [expr {$x + 0.13}] [expr {$y + 0.22}]
    square via1 $x $y 0.26
    lappend span($b,$net) $x
}

# vss track to the vss bus at the left end
set vssx [expr {$xl + 1.0}]
rect m1 [expr {$vssx - 0.13}] [expr {$level(1,vss) - 0.16}] [expr {$vssx + 0.13}] [expr {$busy(vss) + 0.16}]
square via1 $vssx $level(1,vss) 0.26
square via1 $vssx $busy(vss) 0.26
lappend span(1,vss) $vssx
lappend taps(vss) $vssx

foreach key [lsort [array names span]] {
    set xs [lsort -real $span($key)]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    set x1 [expr {[lindex $xs end] + 0.25}]
    set y $tracky($key)
    rect m2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    set extent($key) [list $x0 $x1]
}

# nets sharing a track must not meet
foreach b {1 2} {
    foreach kind {in mid out} {
        set pieces {}
        foreach key [array names extent $b,*] {
            if {$tracky($key) == $level($b,$kind)} { lappend pieces $extent($key) }
        }
        set pieces [lsort -real -index 0 $pieces]
        for {set n 1} {$n < [llength $pieces]} {incr n} {
            if {[lindex $pieces $n 0] < [lindex $pieces [expr {$n - 1}] 1] + 0.14} {
                error "two nets meet on the $kind track of row $b"
            }
        }
    }
}

# buses
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    set x1 [expr {[lindex $xs end] + 0.25}]
    set y $busy($net)
    if {$net eq "vss"} {
        rect m2 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    } else {
        rect m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    }
    set busextent($net) [list $x0 $x1]
}

# ===========================================================================
# Labels
# ===========================================================================
# Ports in the order of the schematic, then the bottom-plate nets, which
# the benches probe.

proc label_at {net layer x y port} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    if {$port} { port make }
}

label_at top metal4 [expr {($exit0 + $exit1) / 2.0}] [expr {$yt + $outer - 0.3}] 1
foreach ctl {ctl_h8 ctl_h7 ctl_h6 ctl_h5 ctl_h4 ctl_h3 ctl_h2 ctl_h1
             ctl_l8 ctl_l7 ctl_l6 ctl_l5 ctl_l4 ctl_l3 ctl_l2 ctl_l1 ctl_0} {
    lassign $extent(1,$ctl) x0 x1
    label_at $ctl metal2 [expr {$x0 + 0.06}] $tracky(1,$ctl) 1
}
foreach ctl {ctl_t5 ctl_t4 ctl_t3 ctl_t2 ctl_t1 ctl_t0 ctl_tr trk} {
    lassign $extent(2,$ctl) x0 x1
    label_at $ctl metal2 [expr {$x0 + 0.06}] $tracky(2,$ctl) 1
}
foreach net {vref vdd vss} {
    lassign $extent(1,$net) x0 x1
    label_at $net metal2 [expr {$x0 + 0.06}] $tracky(1,$net) 1
}
foreach net [array names busextent] {
    if {$net eq "vss"} { continue }
    lassign $busextent($net) x0 x1
    label_at $net metal2 [expr {$x0 + 0.06}] $busy($net) 0
}
lassign $extent(2,rest) x0 x1
label_at rest metal2 [expr {$x0 + 0.06}] $level(2,out) 0
label_at bridge metal4 [expr {($bridge0 + $bridge1) / 2.0}] [expr {$trimbottom + 1.0}] 0

# ===========================================================================
# Output
# ===========================================================================

select top cell
puts "columns $columns rows $rows pitch $pitchx x $pitchy"
puts "driver row from [format %.2f [expr {$xl + 2.2}]] to [format %.2f $driverright]"
puts "trim row from [format %.2f $trimleft] to [format %.2f $trimright]"
file mkdir build/layout
gds write build/layout/cdac_half.gds
quit -noprompt

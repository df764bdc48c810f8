# ---------------------------------------------------------------------------
# sample_switch.tcl  draws the input select and sampling switch in Magic
# ---------------------------------------------------------------------------
# Thin-oxide devices are drawn here as fingers about shared diffusions with
# vertical gates. The thick-oxide devices and the boost capacitor come from
# the kit's generators. Every terminal rises on a metal1 column into the
# routing channel above its row, where each net has a metal2 track, and
# metal3 links the channels.

drc off
snap internal
cellname rename (UNNAMED) sample_switch

set columns {}
set drops {}
set wells {}

# ===========================================================================
# Drawing primitives
# ===========================================================================
# Lengths are in um.

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc column {channel net x ybottom} {
    global columns
    lappend columns [list $channel $net $x $ybottom]
}

# ===========================================================================
# Devices
# ===========================================================================
# A device of n fingers has n + 1 diffusion strips of 0.29 um, each with
# its contact and metal1 column, and is 0.86 + n (L + 0.29) um wide. The
# gates join on a poly bar below the diffusion, whose contacts reach the
# gate column at the left end in local interconnect. A spread widens the
# two outer strips and moves their contacts outwards by that much.

proc device {type w l n g strips flavour spread left y0 channel} {
    if {$type eq "nfet"} {
        set diff ndiff
        set cont ndiffc
    } else {
        set diff pdiff
        set cont pdiffc
    }
    set pitch [expr {$l + 0.29}]
    set xd [expr {$left + 0.435}]
    set xe [expr {$xd + ($n + 1) * 0.29 + $n * $l + 2 * $spread}]
    rect $diff $xd $y0 $xe [expr {$y0 + $w}]

    # gates, poly bar and contacts
    set first [expr {$xd + 0.29 + $spread}]
    set last  [expr {$first + ($n - 1) * $pitch + $l}]
    set bar0 [expr {min($first, $first + $l / 2.0 - 0.165)}]
    set bar1 [expr {max($last, $last - $l / 2.0 + 0.165)}]
    rect poly $bar0 [expr {$y0 - 0.63}] $bar1 [expr {$y0 - 0.36}]
    for {set i 0} {$i < $n} {incr i} {
        set x0 [expr {$first + $i * $pitch}]
        set x1 [expr {$x0 + $l}]
        set xc [expr {$x0 + $l / 2.0}]
        rect poly $x0 [expr {$y0 - 0.63}] $x1 [expr {$y0 + $w + 0.13}]
        if {$flavour eq "lvt"} {
            rect ${type}lvt $x0 $y0 $x1 [expr {$y0 + $w}]
        }
        rect pc [expr {$xc - 0.085}] [expr {$y0 - 0.58}] [expr {$xc + 0.085}] [expr {$y0 - 0.41}]
    }
    set xg [expr {$left + 0.16}]
    rect li [expr {$xg - 0.085}] [expr {$y0 - 0.58}] [expr {$last - $l / 2.0 + 0.165}] [expr {$y0 - 0.41}]
    rect mcon [expr {$xg - 0.085}] [expr {$y0 - 0.58}] [expr {$xg + 0.085}] [expr {$y0 - 0.41}]
    column $channel $g $xg [expr {$y0 - 0.64}]

    # strips
    set i 0
    foreach net $strips {
        set xs [expr {$xd + 0.145 + $i * $pitch}]
        if {$i > 0} {
            set xs [expr {$xs + $spread}]
        }
        if {$i == $n} {
            set xs [expr {$xs + $spread}]
        }
        rect $cont [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$y0 + $w - 0.06}]
        rect li    [expr {$xs - 0.085}] [expr {$y0 - 0.02}] [expr {$xs + 0.085}] [expr {$y0 + $w + 0.02}]
        rect mcon  [expr {$xs - 0.085}] [expr {$y0 + 0.06}] [expr {$xs + 0.085}] [expr {$y0 + $w - 0.06}]
        if {$net eq "top"} {
            top_strip $xs $y0 $w
        } else {
            column $channel $net $xs $y0
        }
        incr i
    }
    if {$i != $n + 1} {
        error "device of $n fingers given $i strips"
    }
}

# The top-plate strips keep their metal1 on the diffusion and join on one
# short metal2 line 1 um above the row, instead of rising to a track beside
# the mid columns. Every femtofarad on top is parasitic of the CDAC.
set topstrips {}
proc top_strip {x y0 w} {
    global topstrips
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y0 + $w}]
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.87}] [expr {$x + 0.13}] [expr {$y0 + 1.13}]
    lappend topstrips $x
}

# Thick-oxide device from the kit's generator, guard ring included. Its
# gate contact is below the channel and leaves on metal1 to a column at
# the left. The bulk column rises from the ring's upper right corner.
proc thick {type w g d s b left y0 channel} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 \
        w $w l 0.5 nf 1 guard 1 topc 0 botc 1]
    # In the generated cell the diffusion is centred 0.18 um (pfet) or
    # 0.155 um (nfet) above the origin, the gate contact lies 0.435 or
    # 0.39 um below it and the ring 0.57 um above it.
    if {$type eq "pfet"} {
        lassign {1.54 0.18 0.435 1.31} half centre drop margin
    } else {
        lassign {1.395 0.155 0.39 1.14} half centre drop margin
    }
    set bottom [expr {$centre - $w / 2.0}]
    set top    [expr {$centre + $w / 2.0}]
    set gate   [expr {$bottom - $drop}]
    set ring   [expr {$top + 0.57}]
    set height [expr {$w / 2.0 + $margin}]
    set xo [expr {$left + $half}]
    set yo [expr {$y0 + $height - 1.0}]
    box values [format %.3fum $xo] [format %.3fum $yo] [format %.3fum $xo] [format %.3fum $yo]
    getcell $cell child 0 0

    set yb [expr {$yo + $bottom}]
    set yt [expr {$yo + $top}]
    set yg [expr {$yo + $gate}]
    rect m1 [expr {$xo - 1.0}] $yg [expr {$xo - 0.23}] [expr {$yg + 0.23}]
    column $channel $g [expr {$xo - 0.87}] $yg
    column $channel $s [expr {$xo - 0.395}] [expr {$yt - 0.3}]
    column $channel $d [expr {$xo + 0.395}] [expr {$yt - 0.3}]
    set yr [expr {$yo + $ring}]
    rect mcon [expr {$xo + 0.98}] $yr [expr {$xo + 1.15}] [expr {$yr + 0.17}]
    column $channel $b [expr {$xo + 1.065}] [expr {$yr - 0.06}]
    return [expr {2 * $half}]
}

# Substrate (ptap) or n-well (ntap) tap, 0.9 um wide
proc tap {kind h left y0 channel} {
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
    column $channel $net $xt [expr {$y0 + 0.06}]
}

proc width {element} {
    switch [lindex $element 0] {
        dev   { expr {0.86 + [lindex $element 4] * ([lindex $element 3] + 0.29) + 2 * [lindex $element 8]} }
        thick { expr {[lindex $element 1] eq "pfet" ? 3.08 : 2.79} }
        tap   { expr {0.9} }
        gap   { lindex $element 1 }
        default { expr {0.0} }
    }
}

# Places a list of elements from x = start to the right and returns the far
# end. An n-well covers everything between well_on and well_off, from 0.2 um
# below the row to 0.2 um above its tallest element.
proc place {elements start y0 channel} {
    global wells
    set cursor $start
    foreach element $elements {
        set left $cursor
        switch [lindex $element 0] {
            dev {
                lassign $element kind type w l n g strips flavour spread
                device $type $w $l $n $g $strips $flavour $spread $left $y0 $channel
                set height $w
            }
            thick {
                lassign $element kind type w g d s b
                thick $type $w $g $d $s $b $left $y0 $channel
                set height 0
            }
            tap {
                lassign $element kind type h
                tap $type $h $left $y0 $channel
                set height $h
            }
            well_on {
                set wellstart $cursor
                set wellheight 0
            }
            well_off {
                lappend wells [list $wellstart $cursor \
                    [expr {$y0 - 0.2}] [expr {$y0 + $wellheight + 0.2}]]
                unset wellstart
            }
        }
        if {[info exists wellstart] && [lindex $element 0] in {dev tap}} {
            set wellheight [expr {max($wellheight, $height)}]
        }
        set cursor [expr {$cursor + [width $element]}]
    }
    return $cursor
}

# strips of a device whose outer strips are on net a
proc alternate {n a b} {
    set strips {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend strips [expr {$i % 2 == 0 ? $a : $b}]
    }
    return $strips
}

# ===========================================================================
# Rows and channels
# ===========================================================================

set pitch 0.5
set row1 0.0
set base1 8.0
set row2 17.0
set base2 28.0
set row3 38.0
set base3 41.0
set row4 48.5
set base4 51.5

# sample_b sits between quiet tracks. A neighbour that moves at the track
# edge (sample, boost_bot, mid) kicks it past the rail, and the stress rows
# count that against the inverter and the sampling pfets.
set tracks(ch1) {
    gate  mid  vin  vtest  sel_in_on  sample_b  sel_test_on
    boost_bot  stack  pass_gate  boost_top  sample  vdd  vss
}

# The first hold gate of each driver takes the place of its select port
# beside sample, which keeps the load and so the edge of sample as it was.
# The other hold gates are held by small gates, so they keep away from the
# pins and from mid.
set tracks(ch2) {
    sample  in_on_hold  sel_in_b  sel_in_on  test_on_hold  sel_test_b
    sel_test_on  in_off_hold_b  in_off_hold  in_on_hold_b
    test_off_hold_b  test_off_hold  test_on_hold_b
    vss  sample_b  vdd  mid  vin  vtest
}

# The two select drivers use the same local names, each in its own channel.
set driver_tracks {
    vss  vdd  sel  sel_b  sel_on  late_b  late  on_hold_b  on_hold
    off_hold  off_hold_b  nand_stack  nor_stack
}
set tracks(ch3) $driver_tracks
set tracks(ch4) $driver_tracks

foreach channel {ch1 ch2 ch3 ch4} base [list $base1 $base2 $base3 $base4] {
    set i 0
    foreach net $tracks($channel) {
        set tracky($channel,$net) [expr {$base + $i * $pitch}]
        incr i
    }
}

# ===========================================================================
# Row 1, select and sampling TGs and bootstrap
# ===========================================================================
# The sampling nfet and pfet pairs sit side by side, each two fingers about
# one top-plate strip of 0.29 um, so that the top track spans only them.

set row1elements [list \
    {tap ptap 2} \
    [list dev nfet 6 0.15 10 sel_test_on [alternate 10 vtest mid] lvt 0] \
    {gap 0.6} \
    [list dev nfet 6 0.15 10 sel_in_on   [alternate 10 vin mid] lvt 0] \
    {gap 0.6} \
    {dev nfet 7 0.18 2 gate {mid top mid} std 1.0} \
    {gap 0.5} {well_on} {gap 0.1} \
    {dev pfet 2 0.15 2 sample_b {mid top mid} std 0.4} \
    {tap ntap 2} \
    {gap 0.1} {well_off} {gap 0.5} \
    {dev nfet 2 0.15 1 gate     {boost_bot mid} std 0} \
    {gap 0.6} \
    {dev nfet 1 0.15 1 sample_b {vss boost_bot} std 0} \
    {gap 0.6} \
    {dev nfet 2 0.15 1 sample_b {vss stack} std 0} \
    {tap ptap 2} \
    {gap 2.0} \
    {thick nfet 2    vdd       gate      stack     vss} \
    {gap 2.0} \
    {thick pfet 2    gate      boost_top vdd       boost_top} \
    {gap 2.0} \
    {thick pfet 0.42 pass_gate boost_top gate      boost_top} \
    {gap 2.0} \
    {thick nfet 1    sample    pass_gate boost_bot vss} \
    {gap 2.0} \
    {thick pfet 1    sample    vdd       pass_gate vdd} \
]
set end1 [place $row1elements 0.0 $row1 ch1]

# ===========================================================================
# Row 2, holding devices of the select drivers and select pfets
# ===========================================================================
# The holding nfets, then in one n-well the holding pfets and the select
# pfets, with n-well taps between the groups to keep every pfet within 15 um
# of one. An n-well tap stands between the sample pfet and the first
# holding pfet, so that sample_b does not run beside that device's gate
# column, which only a small gate holds.

set row2elements [list \
    {tap ptap 2} \
    [list dev nfet 6 0.15 4 in_on_hold     [alternate 4 vss sel_in_b] std 0] \
    [list dev nfet 6 0.15 4 in_off_hold    [alternate 4 vss sel_in_on] std 0] \
    [list dev nfet 6 0.15 4 test_on_hold   [alternate 4 vss sel_test_b] std 0] \
    [list dev nfet 6 0.15 4 test_off_hold  [alternate 4 vss sel_test_on] std 0] \
    {dev nfet 2 0.15 1 sample {vss sample_b} std 0} \
    {tap ptap 2} \
    {gap 0.5} {well_on} {gap 0.1} \
    {dev pfet 4 0.15 1 sample {vdd sample_b} std 0} \
    {tap ntap 2} \
    [list dev pfet 9 0.25 6 in_off_hold_b   [alternate 6 vdd sel_in_b] std 0] \
    [list dev pfet 9 0.25 6 in_on_hold_b    [alternate 6 vdd sel_in_on] std 0] \
    [list dev pfet 9 0.25 6 test_off_hold_b [alternate 6 vdd sel_test_b] std 0] \
    [list dev pfet 9 0.25 6 test_on_hold_b  [alternate 6 vdd sel_test_on] std 0] \
    {tap ntap 2} \
    [list dev pfet 10 0.35 12 sel_test_b [alternate 12 vtest mid] lvt 0] \
    {tap ntap 2} \
    [list dev pfet 10 0.35 12 sel_in_b   [alternate 12 vin mid] lvt 0] \
    {tap ntap 2} \
    {gap 0.1} {well_off} \
]
set end2 [place $row2elements 0.0 $row2 ch2]

# ===========================================================================
# Rows 3 and 4, edge stages and hold enables of the select drivers
# ===========================================================================
# sel_in in row 3 and sel_test in row 4, nfets first and pfets in one n-well.
# Each row's nets are named as in the driver's schematic and are local to
# its channel, except those that drop to channel 2.

set driver_elements [list \
    {tap ptap 2} \
    {dev nfet 0.42 0.5 1 sel     {vss sel_b} std 0} \
    {dev nfet 0.42 0.5 1 sel_b   {vss sel_on} std 0} \
    {dev nfet 0.42 1   1 sel_on  {vss late_b} std 0} \
    {dev nfet 0.42 1   1 late_b  {vss late} std 0} \
    {tap ptap 2} \
    {dev nfet 1 0.15 1 sel       {on_hold_b nand_stack} std 0} \
    {dev nfet 1 0.15 1 late      {nand_stack vss} std 0} \
    {dev nfet 1 0.15 1 sel       {vss off_hold} std 0} \
    {dev nfet 1 0.15 1 late      {off_hold vss} std 0} \
    {dev nfet 1 0.15 1 on_hold_b {vss on_hold} std 0} \
    {dev nfet 1 0.15 1 off_hold  {vss off_hold_b} std 0} \
    {tap ptap 2} \
    {gap 0.5} {well_on} {gap 0.1} \
    {tap ntap 2} \
    {dev pfet 0.84 0.5 1 sel     {vdd sel_b} std 0} \
    {dev pfet 0.84 0.5 1 sel_b   {vdd sel_on} std 0} \
    {dev pfet 0.42 1   1 sel_on  {vdd late_b} std 0} \
    {dev pfet 0.42 1   1 late_b  {vdd late} std 0} \
    {tap ntap 2} \
    {dev pfet 1 0.25 1 sel       {vdd on_hold_b} std 0} \
    {dev pfet 1 0.25 1 late      {on_hold_b vdd} std 0} \
    {dev pfet 2 0.25 1 sel       {off_hold nor_stack} std 0} \
    {dev pfet 2 0.25 1 late      {nor_stack vdd} std 0} \
    {dev pfet 2 0.25 1 on_hold_b {vdd on_hold} std 0} \
    {dev pfet 2 0.25 1 off_hold  {vdd off_hold_b} std 0} \
    {tap ntap 2} \
    {gap 0.1} {well_off} \
]
place $driver_elements 0.0 $row3 ch3
place $driver_elements 0.0 $row4 ch4

# ===========================================================================
# Boost capacitor
# ===========================================================================
# Right of row 2, above the thick-oxide devices. Its top plate (boost_top,
# metal4) leaves to the left beyond the bottom plate and drops through
# metal3 to its channel track. The bottom plate (boost_bot) drops in metal3
# of its own.

set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 14 l 14]
set mx [expr {$end2 + 11.0}]
set my [expr {$row2 + 8.0}]
box values [format %.3fum $mx] [format %.3fum $my] [format %.3fum $mx] [format %.3fum $my]
getcell $mim child 0 0

set xboosttop [expr {$mx - 10.0}]
rect m4 [expr {$xboosttop - 0.3}] [expr {$my - 1.0}] [expr {$mx - 7.0}] [expr {$my + 1.0}]
rect m3 [expr {$xboosttop - 0.3}] [expr {$my - 0.3}] [expr {$xboosttop + 0.3}] [expr {$my + 0.3}]
rect via3 [expr {$xboosttop - 0.2}] [expr {$my - 0.2}] [expr {$xboosttop + 0.2}] [expr {$my + 0.2}]
lappend drops [list ch1 boost_top $xboosttop $my]

set xboostbot [expr {$mx - 5.0}]
lappend drops [list ch1 boost_bot $xboostbot [expr {$my - 7.2}]]

# ===========================================================================
# Links between the channels
# ===========================================================================
# Metal3 from a channel 1 track up to the same net's channel 2 track.

set linkx 20.0
foreach net {sample vss vdd sample_b sel_in_on sel_test_on mid vin vtest} {
    lappend drops [list ch1 $net $linkx $tracky(ch2,$net)]
    lappend drops [list ch2 $net $linkx {}]
    set linkx [expr {$linkx + 1.0}]
}

# Metal3 from each driver channel down to channel 2, left of the links above
set linkx 1.0
foreach {channel prefix} {ch3 in ch4 test} {
    set lower [list vss vss vdd vdd sel_b sel_${prefix}_b sel_on sel_${prefix}_on]
    foreach net {on_hold on_hold_b off_hold off_hold_b} {
        lappend lower $net ${prefix}_$net
    }
    foreach {net target} $lower {
        lappend drops [list ch2 $target $linkx $tracky($channel,$net)]
        lappend drops [list $channel $net $linkx {}]
        set linkx [expr {$linkx + 1.0}]
    }
}

# ===========================================================================
# Columns, vias and tracks
# ===========================================================================

foreach entry $columns {
    lassign $entry channel net x ybottom
    if {![info exists tracky($channel,$net)]} {
        error "net $net has no track in $channel"
    }
    set y $tracky($channel,$net)
    rect m1 [expr {$x - 0.13}] $ybottom [expr {$x + 0.13}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend span($channel,$net) $x
}

# A drop is a metal3 line from a track to a height (another track or a
# plate), with via2 on the track.
foreach entry $drops {
    lassign $entry channel net x yend
    lappend span($channel,$net) $x
    set y $tracky($channel,$net)
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$yend ne ""} {
        rect m3 [expr {$x - 0.17}] [expr {min($y, $yend) - 0.17}] [expr {$x + 0.17}] [expr {max($y, $yend) + 0.17}]
    }
}

foreach key [lsort [array names span]] {
    lassign [split $key ,] channel net
    set xs [lsort -real $span($key)]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    set x1 [expr {[lindex $xs end] + 0.25}]
    set y $tracky($channel,$net)
    rect m2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    set extent($key) [list $x0 $x1]
    puts [format "track %-4s %-12s %8.3f %8.3f" $channel $net $x0 $x1]
}

# top-plate line
set topx [lsort -real $topstrips]
set ytop [expr {$row1 + 1.0}]
rect m2 [expr {[lindex $topx 0] - 0.16}] [expr {$ytop - 0.13}] [expr {[lindex $topx end] + 0.16}] [expr {$ytop + 0.13}]

# ===========================================================================
# N-wells
# ===========================================================================

foreach well $wells {
    lassign $well xa xb y0 y1
    rect nwell $xa $y0 $xb $y1
}

# ===========================================================================
# Ports
# ===========================================================================
# Each port is labelled on its metal2 track, in the order of the schematic.
# The top plate is labelled on its own line, and each select on the sel
# track of its driver's channel.

set tracky(row1,top) $ytop
set extent(row1,top) [list [lindex $topx 0] [lindex $topx end]]
set span(row1,top) $topx
set ports {
    vin       ch2   vin
    vtest     ch2   vtest
    top       row1  top
    sel_in    ch3   sel
    sel_test  ch4   sel
    sample    ch2   sample
    vdd       ch2   vdd
    vss       ch2   vss
}
foreach {port channel net} $ports {
    lassign $extent($channel,$net) x0 x1
    set x [expr {($x0 + $x1) / 2.0}]
    foreach via $span($channel,$net) {
        if {abs($via - $x) < 0.35} {
            set x [expr {$via + 0.35}]
        }
    }
    set y $tracky($channel,$net)
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $port c metal2
    port make
}

# ===========================================================================
# Output
# ===========================================================================

select top cell
file mkdir build/layout
gds write build/layout/sample_switch.gds
quit -noprompt

# ---------------------------------------------------------------------------
# comparator_gate.tcl  draws the comparator input gate in Magic
# ---------------------------------------------------------------------------
# The series and shunt gates share one diffusion a row, nfets below and
# pfets above, mirrored about x = 0. Each top-plate and input strip joins
# its partner in the other row on one straight metal1 line between the
# rows. The nfet gates leave downwards into the lower channel and the pfet
# gates upwards into the upper one, so no control net runs beside those
# lines. The control chain sits below the lower channel.

drc off
snap internal
cellname rename (UNNAMED) comparator_gate

set mirror 0
set swapping 0
set columns {}
set drops {}
set wells {}

# ===========================================================================
# Drawing primitives
# ===========================================================================
# Lengths are in um. With mirror set, shapes are reflected about x = 0.

proc rect {layer x0 y0 x1 y1} {
    global mirror
    if {$mirror} {
        set t $x0
        set x0 [expr {-$x1}]
        set x1 [expr {-$t}]
    }
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc mirrored {x} {
    global mirror
    expr {$mirror ? -$x : $x}
}

# net names of the other side
set pairs {topp topn  inp inn}
foreach {a b} $pairs {
    set other($a) $b
    set other($b) $a
}

proc side {net} {
    global swapping other
    if {$swapping && [info exists other($net)]} {
        return $other($net)
    }
    return $net
}

# A column is a metal1 line from a terminal at height y to its net's track.
proc column {channel net x y} {
    global columns
    lappend columns [list $channel [side $net] [mirrored $x] $y]
}

# A drop is a metal3 line from a height y to its net's track, with via2
# on the track.
proc drop {channel net x y} {
    global drops
    lappend drops [list $channel [side $net] [mirrored $x] $y]
}

# metal1 to metal3 at (x, y), for a drop that starts on a tap
proc stack13 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.48}] [expr {$x + 0.13}] [expr {$y - 0.22}]
    rect m2   [expr {$x - 0.2}]  [expr {$y - 0.55}] [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ===========================================================================
# Control chain devices
# ===========================================================================
# As in the comparator core: a device cell is L + 1.15 um wide, gate column,
# source, gate, drain from the left, and every terminal rises on a metal1
# column into the channel above.

proc device {type w l g d s left y0 channel} {
    set x0 [expr {$left + 0.72}]
    set x1 [expr {$x0 + $l}]
    set xc [expr {$x0 + $l / 2.0}]
    if {$type eq "nfet"} {
        set diff ndiff
        set cont ndiffc
    } else {
        set diff pdiff
        set cont pdiffc
    }
    rect $diff [expr {$x0 - 0.285}] $y0 [expr {$x1 + 0.285}] [expr {$y0 + $w}]

    # gate and its contact
    rect poly $x0 [expr {$y0 - 0.63}] $x1 [expr {$y0 + $w + 0.13}]
    set pad0 [expr {min($x0, $xc - 0.165)}]
    set pad1 [expr {max($x1, $xc + 0.165)}]
    rect poly $pad0 [expr {$y0 - 0.63}] $pad1 [expr {$y0 - 0.36}]
    rect pc [expr {$xc - 0.085}] [expr {$y0 - 0.58}] [expr {$xc + 0.085}] [expr {$y0 - 0.41}]
    rect li [expr {$x0 - 0.645}] [expr {$y0 - 0.58}] [expr {$xc + 0.165}] [expr {$y0 - 0.41}]
    rect mcon [expr {$x0 - 0.645}] [expr {$y0 - 0.58}] [expr {$x0 - 0.475}] [expr {$y0 - 0.41}]
    column $channel $g [expr {$x0 - 0.56}] [expr {$y0 - 0.64}]

    # source and drain
    foreach {net xa} [list $s [expr {$x0 - 0.225}] $d [expr {$x1 + 0.055}]] {
        set xb [expr {$xa + 0.17}]
        rect $cont $xa [expr {$y0 + 0.06}] $xb [expr {$y0 + $w - 0.06}]
        rect li $xa [expr {$y0 - 0.02}] $xb [expr {$y0 + $w + 0.02}]
        rect mcon $xa [expr {$y0 + 0.06}] $xb [expr {$y0 + $w - 0.06}]
        column $channel $net [expr {$xa + 0.085}] $y0
    }
}

# Substrate (ptap) or n-well (ntap) tap, 0.9 um wide. With a channel it
# rises on a column, without one it gets metal1 over its contact only.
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
    if {$channel ne ""} {
        column $channel $net $xt [expr {$y0 + 0.06}]
    } else {
        rect m1 [expr {$xt - 0.13}] [expr {$y0 + 0.06}] [expr {$xt + 0.13}] [expr {$y0 + $h - 0.06}]
    }
    return $xt
}

proc width {element} {
    switch [lindex $element 0] {
        dev     { expr {[lindex $element 3] + 1.15} }
        tap     { expr {0.9} }
        gap     { lindex $element 1 }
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
                lassign $element kind type w l g d s
                device $type $w $l $g $d $s $left $y0 $channel
                set height $w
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

proc total {elements} {
    set sum 0.0
    foreach element $elements {
        set sum [expr {$sum + [width $element]}]
    }
    return $sum
}

# ===========================================================================
# Rows and channels
# ===========================================================================
# The nfet row's gates and the pfet row's strips are 0.64 um apart, the
# pfet pitch, so the two rows' strips line up. The n-well starts 0.42 um
# above the nfet diffusion. series has the lowest track, next to the chain
# that drives it, with a free track between it and vss.

set rown    0.0
set widthn  1.0
set lengthn 0.15
set rowp    1.6
set widthp  2.0
set lengthp 0.35
set rowc   -5.9

set gatex  0.64
set outerx 0.96
set innerx 0.32
set edgex  1.105
set ptapx  1.705
set ntapx  2.505

set pitch 0.5
set tracks(low)  {join_b  join  series_b  vdd  vss  {}  series}
set tracks(high) {join  series_b}
set base(low)  -1.3
set base(high) [expr {$rowp + $widthp + 1.3}]

foreach channel {low high} direction {-1 1} {
    set i 0
    foreach net $tracks($channel) {
        if {$net ne ""} {
            set tracky($channel,$net) [expr {$base($channel) + $direction * $i * $pitch}]
        }
        incr i
    }
}

# ===========================================================================
# Series and shunt gates
# ===========================================================================
# nfet row: topp | series | inp | join_b | inn | series | topn
# pfet row: topp | series_b | inp | join | inn | series_b | topn
# A gate's contact lies on the side away from the other row, stacked with
# its metal1 contact, and its column runs straight into that side's channel.

proc gate {row net x} {
    global rown widthn lengthn rowp widthp lengthp
    if {$row eq "n"} {
        lassign [list $rown $widthn $lengthn nfetlvt low] y0 w l implant channel
        set pad [expr {$y0 - 0.63}]
        set far [expr {$y0 + $w + 0.13}]
        set yterm [expr {$y0 - 0.35}]
    } else {
        lassign [list $rowp $widthp $lengthp pfetlvt high] y0 w l implant channel
        set pad [expr {$y0 + $w + 0.36}]
        set far [expr {$y0 - 0.13}]
        set yterm [expr {$y0 + $w + 0.35}]
    }
    set x0 [expr {$x - $l / 2.0}]
    set x1 [expr {$x + $l / 2.0}]
    set yc [expr {$pad + 0.135}]
    rect poly $x0 [expr {min($pad, $far)}] $x1 [expr {max($pad + 0.27, $far)}]
    rect poly [expr {min($x0, $x - 0.165)}] $pad [expr {max($x1, $x + 0.165)}] [expr {$pad + 0.27}]
    rect $implant $x0 $y0 $x1 [expr {$y0 + $w}]
    rect pc   [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    rect li   [expr {$x - 0.085}] [expr {$yc - 0.175}] [expr {$x + 0.085}] [expr {$yc + 0.175}]
    rect mcon [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    column $channel $net $x $yterm
}

# source or drain strip with its contact
proc strip {row x} {
    global rown widthn rowp widthp
    if {$row eq "n"} {
        lassign [list $rown $widthn ndiffc] y0 w cont
    } else {
        lassign [list $rowp $widthp pdiffc] y0 w cont
    }
    rect $cont [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
    rect li    [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y0 + $w + 0.02}]
    rect mcon  [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + $w - 0.06}]
}

rect ndiff [expr {-$edgex}] $rown $edgex [expr {$rown + $widthn}]
rect pdiff [expr {-$edgex}] $rowp $edgex [expr {$rowp + $widthp}]

# shunt, on the axis
gate n join_b 0.0
gate p join   0.0

# series gates, the top-plate and input lines, and the taps of both rows.
# Each tap reaches its rail in the lower channel by a metal3 drop. The
# substrate tap is 0.2 um shorter than its row, which keeps its implant
# 0.38 um from that of the pfet row.
foreach mirror {0 1} {
    set swapping $mirror
    gate n series   [expr {-$gatex}]
    gate p series_b [expr {-$gatex}]
    foreach x [list [expr {-$outerx}] [expr {-$innerx}]] {
        strip n $x
        strip p $x
        rect m1 [expr {$x - 0.13}] $rown [expr {$x + 0.13}] [expr {$rowp + $widthp}]
    }

    set xt [tap ptap [expr {$widthn - 0.2}] [expr {-$ptapx - 0.45}] $rown ""]
    stack13 $xt [expr {$rown + 0.6}]
    drop low vss $xt [expr {$rown + 0.6}]

    set xt [tap ntap $widthp [expr {-$ntapx - 0.45}] $rowp ""]
    stack13 $xt [expr {$rowp + 1.3}]
    drop low vdd $xt [expr {$rowp + 1.3}]
}
set mirror 0
set swapping 0

set wellx [expr {$ntapx + 0.205 + 0.18}]
lappend wells [list [expr {-$wellx}] $wellx [expr {$rowp - 0.18}] [expr {$rowp + $widthp + 0.18}]]

# ===========================================================================
# Control chain
# ===========================================================================
# nfets left of the axis and pfets right of it, with the columns of series
# nearest the axis, because every femtofarad on that weakly driven node
# delays the closing of the series gates. The pfet of 0.42/8 has its series
# strip on the left. No chain column rises within 1.3 um of the axis, where
# the gate columns of the nfet row come down.

set chainleft {
    {tap ptap 1}
    {dev nfet 0.42 0.15 join    join_b    vss}
    {dev nfet 0.42 0.15 join_b  series    vss}
    {dev nfet 0.42 0.15 series  series_b  vss}
    {tap ptap 1}
}
set chainright {
    {well_on}
    {gap 0.1}
    {tap ntap 1}
    {dev pfet 0.84 0.15 series  series_b  vdd}
    {dev pfet 0.42 8    join_b  vdd       series}
    {dev pfet 0.84 0.15 join    join_b    vdd}
    {tap ntap 1}
    {gap 0.1}
    {well_off}
}
place $chainleft [expr {-1.3 - [total $chainleft]}] $rowc low
place $chainright 1.2 $rowc low

# ===========================================================================
# Links between the channels
# ===========================================================================
# join and series_b rise on metal3 at both sides, so each input line sees
# the same pair of risers.

foreach {net x} {join 3.4  series_b 4.2} {
    foreach mirror {0 1} {
        drop low $net $x $tracky(high,$net)
        drop high $net $x {}
    }
}
set mirror 0

# ===========================================================================
# Columns, vias and tracks
# ===========================================================================

proc track_y {channel net} {
    global tracky
    if {![info exists tracky($channel,$net)]} {
        error "net $net has no track in $channel"
    }
    return $tracky($channel,$net)
}

foreach entry $columns {
    lassign $entry channel net x yterm
    set y [track_y $channel $net]
    set ya [expr {min($yterm, $y - 0.22)}]
    set yb [expr {max($yterm, $y + 0.22)}]
    rect m1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend span($channel,$net) $x
    lappend reach($channel,$net) [list $x $ya $yb]
}

foreach entry $drops {
    lassign $entry channel net x yend
    set y [track_y $channel $net]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$yend ne ""} {
        rect m3 [expr {$x - 0.17}] [expr {min($y, $yend) - 0.17}] [expr {$x + 0.17}] [expr {max($y, $yend) + 0.17}]
    }
    lappend span($channel,$net) $x
}

# Every track spans the axis symmetrically, whichever side its columns are.
foreach key [lsort [array names span]] {
    lassign [split $key ,] channel net
    set far 0.0
    foreach x $span($key) {
        set far [expr {max($far, abs($x))}]
    }
    set x1 [expr {$far + 0.25}]
    set y [track_y $channel $net]
    rect m2 [expr {-$x1}] [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    set extent($key) [list [expr {-$x1}] $x1]
    puts [format "track %-4s %-9s %8.3f %8.3f" $channel $net [expr {-$x1}] $x1]
}

# columns of different nets must not meet in a channel
set keys [array names reach]
foreach a $keys {
    foreach b $keys {
        if {$a >= $b} { continue }
        foreach ca $reach($a) {
            foreach cb $reach($b) {
                lassign $ca xa a0 a1
                lassign $cb xb b0 b1
                if {abs($xa - $xb) < 0.4 && $a1 + 0.14 > $b0 && $b1 + 0.14 > $a0} {
                    error "columns of $a and $b meet at x = $xa, $xb"
                }
            }
        }
    }
}

# ===========================================================================
# N-wells
# ===========================================================================

foreach well $wells {
    lassign $well xa xb y0 y1
    rect nwell [expr {min($xa, $xb)}] $y0 [expr {max($xa, $xb)}] $y1
}

# ===========================================================================
# Ports
# ===========================================================================
# In the order of the schematic. The top-plate and input lines are
# labelled on metal1 between the rows, the others on their metal2 tracks
# at the axis, where no via lies.

set ylines [expr {($rown + $widthn + $rowp) / 2.0}]
set ports [list \
    topp  metal1 [expr {-$outerx}] $ylines \
    topn  metal1 $outerx           $ylines \
    inp   metal1 [expr {-$innerx}] $ylines \
    inn   metal1 $innerx           $ylines \
    join  metal2 0.0 $tracky(low,join) \
    vdd   metal2 0.0 $tracky(low,vdd) \
    vss   metal2 0.0 $tracky(low,vss)]
foreach {net layer x y} $ports {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    port make
}

# ===========================================================================
# Output
# ===========================================================================

select top cell
file mkdir build/layout
gds write build/layout/comparator_gate.gds
quit -noprompt

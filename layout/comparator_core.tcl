# ---------------------------------------------------------------------------
# comparator_core.tcl  draws the comparator core in Magic
# ---------------------------------------------------------------------------
# Every transistor is its own diffusion with a vertical gate. Its gate, source
# and drain each rise on a metal1 column into the routing channel above its
# row, where each net has a metal2 track. Metal3 links the two channels.

drc off
snap internal
cellname rename (UNNAMED) comparator_core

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
set pairs {
    inp inn  xp xn  drn_p drn_n  top_p top_n  detp detn  decp decn
    outp outn  wonn_b wonp_b  latp latn  holdp holdn
}
foreach {a b} $pairs {
    set other($a) $b
    set other($b) $a
}

proc side {net} {
    global swapping other
    if {!$swapping} { return $net }
    set parts [split $net .]
    set head [lindex $parts 0]
    if {[info exists other($head)]} {
        lset parts 0 $other($head)
    }
    join $parts .
}

proc column {channel net x ybottom} {
    global columns
    lappend columns [list $channel [side $net] [mirrored $x] $ybottom]
}

# Where rails are on, a terminal on its device's supply drops to a metal1
# rail below the row instead of rising into the channel.
set rails 0
proc terminal {channel net supply x ybottom ytop y0} {
    global rails
    if {$rails && $net eq $supply} {
        rect m1 [expr {$x - 0.13}] [expr {$y0 - 1.1}] [expr {$x + 0.13}] $ytop
    } else {
        column $channel $net $x $ybottom
    }
}

# ===========================================================================
# Devices
# ===========================================================================
# A device cell is L + 1.15 um wide. Left to right: gate column, source,
# gate, drain. The gate leaves the diffusion downwards to a poly contact and
# reaches its column in local interconnect.

proc device {type w l g d s left y0 channel} {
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
    set pad0 [expr {min($x0, $xc - 0.165)}]
    set pad1 [expr {max($x1, $xc + 0.165)}]
    rect poly $pad0 [expr {$y0 - 0.63}] $pad1 [expr {$y0 - 0.36}]
    rect pc [expr {$xc - 0.085}] [expr {$y0 - 0.58}] [expr {$xc + 0.085}] [expr {$y0 - 0.41}]
    rect li [expr {$x0 - 0.645}] [expr {$y0 - 0.58}] [expr {$xc + 0.165}] [expr {$y0 - 0.41}]
    rect mcon [expr {$x0 - 0.645}] [expr {$y0 - 0.58}] [expr {$x0 - 0.475}] [expr {$y0 - 0.41}]
    terminal $channel $g $supply [expr {$x0 - 0.56}] [expr {$y0 - 0.64}] [expr {$y0 - 0.35}] $y0

    # source and drain
    foreach {net xa} [list $s [expr {$x0 - 0.225}] $d [expr {$x1 + 0.055}]] {
        set xb [expr {$xa + 0.17}]
        rect $cont $xa [expr {$y0 + 0.06}] $xb [expr {$y0 + $w - 0.06}]
        rect li $xa [expr {$y0 - 0.02}] $xb [expr {$y0 + $w + 0.02}]
        rect mcon $xa [expr {$y0 + 0.06}] $xb [expr {$y0 + $w - 0.06}]
        terminal $channel $net $supply [expr {$xa + 0.085}] $y0 [expr {$y0 + $w}] $y0
    }
}

# Substrate (ptap) or n-well (ntap) tap, 0.9 um wide
proc tap {kind h left y0 channel} {
    global rails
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
    column $channel $net $xt [expr {$rails ? $y0 - 1.1 : $y0 + 0.06}]
}

proc width {element} {
    switch [lindex $element 0] {
        dev     { expr {[lindex $element 3] + 1.15} }
        tap     { expr {0.9} }
        gap     { lindex $element 1 }
        default { expr {0.0} }
    }
}

# Places a list of elements from x = start in direction dir (1 or -1).
# Returns the far end. An n-well covers everything between well_on and
# well_off, from 0.2 um below the row to 0.2 um above its tallest element.
proc place {elements start dir y0 channel} {
    global wells
    set cursor $start
    set segment $start
    foreach element [concat $elements {{rail_end}}] {
        set w [width $element]
        set left [expr {$dir > 0 ? $cursor : $cursor - $w}]
        switch [lindex $element 0] {
            dev {
                lassign $element kind type width length g d s
                device $type $width $length $g $d $s $left $y0 $channel
                set height $width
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
                lappend wells [list [mirrored $wellstart] [mirrored $cursor] \
                    [expr {$y0 - 0.2}] [expr {$y0 + $wellheight + 0.2}]]
            }
        }
        if {[lindex $element 0] in {well_on well_off rail_end}} {
            rail $segment $cursor $y0
            set segment $cursor
        }
        if {[info exists wellstart] && [lindex $element 0] in {dev tap}} {
            set wellheight [expr {max($wellheight, $height)}]
        }
        set cursor [expr {$cursor + $dir * $w}]
    }
    return $cursor
}

# supply rail under one segment of a row, between n-well edges
proc rail {xa xb y0} {
    global rails
    set x0 [expr {min($xa, $xb) + 0.1}]
    set x1 [expr {max($xa, $xb) - 0.1}]
    if {$rails && $x1 - $x0 > 1.0} {
        rect m1 $x0 [expr {$y0 - 1.1}] $x1 [expr {$y0 - 0.8}]
    }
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

set pitch 0.5
set row1 0.0
set base1 4.6
set row2 12.4
set base2 15.4

set tracks(ch1) {
    {xp xn}  inp  inn  {top_p top_n}  src  drn_p  drn_n  {wonn_b wonp_b}
    vbn  {detp detn}  clk_v  vss  vdd
}
set tracks(ch2) {
    vss  vdd  clk  clk_b  clk_l  clk_vb  clk_v  {detp detn}  wonp_b  wonn_b
    {latp.mid latn.mid}  decp  decn  nor.mid  decv_b  decv
    {holdp.m holdn.m}  {holdp.mb holdn.mb}  {holdp.kp holdn.kp}
    {holdp.kn holdn.kn}  holdv.m  holdv.mb  holdv.kp  holdv.kn
    {outp outn}  valid
}
foreach channel {ch1 ch2} base [list $base1 $base2] {
    set i 0
    foreach entry $tracks($channel) {
        foreach net $entry {
            set tracky($channel,$net) [expr {$base + $i * $pitch}]
        }
        incr i
    }
}

# ===========================================================================
# Row 1, input quad and channels
# ===========================================================================
# Input quad A B B A about x = 0 (A = inp, B = inn) with a dummy at each
# end. Each 6/2 device is two 3/2 fingers, which keeps the row 3 um high
# and the channel node wiring short. All four sources share the src track
# to the clock switches.

set quadheight 3
set quad {
    {dev nfet 3 2 inn  drn_n src}
    {dev nfet 3 2 inn  drn_n src}
    {dev nfet 3 2 inp  drn_p src}
    {dev nfet 3 2 inp  drn_p src}
    {dev nfet 3 2 vss  vss   vss}
}
foreach mirror {0 1} {
    set quadleft [place $quad 0.0 -1 $row1 ch1]
}
set mirror 0

# substrate ring around the quad, tied to vss at both sides
set ringx [expr {$quadleft - 0.61}]
set ringtop [expr {$quadheight + 0.3}]
foreach mirror {0 1} {
    foreach layer {psubdiff li} {
        rect $layer $ringx -1.25 0.0 -0.84
        rect $layer $ringx $ringtop 0.0 [expr {$ringtop + 0.41}]
        rect $layer $ringx -1.25 [expr {$quadleft - 0.2}] [expr {$ringtop + 0.41}]
    }
    set xa [expr {$ringx + 0.12}]
    set xb [expr {$ringx + 0.29}]
    set ya [expr {$ringtop + 0.12}]
    set yb [expr {$ringtop + 0.29}]
    rect psubdiffcont $xa -1.13 0.0 -0.96
    rect psubdiffcont $xa $ya 0.0 $yb
    rect psubdiffcont $xa -1.13 $xb $yb
    rect mcon $xa -0.96 $xb $ya
    column ch1 vss [expr {$ringx + 0.205}] -1.05
}
set mirror 0

# channel P on the left, channel N mirrored on the right
# The clock switch (8/0.15) and the starve device (8/1) are four 2 um
# fingers each, for the same reason as the quad.
set channel1 [concat {{gap 1.0}} \
    [lrepeat 4 {dev nfet 2 0.15 clk_v  src   vss}] \
    [lrepeat 4 {dev nfet 2 1    vbn    top_p drn_p}] {
    {dev nfet 2 0.5  wonn_b xp    top_p}
    {dev nfet 1 1    xp     detp  vss}
    {tap ptap 2}
    {gap 0.5}
    {well_on}
    {gap 0.1}
    {dev pfet 2 1    xp     detp  vdd}
    {dev pfet 1 0.15 wonn_b xp    vdd}
    {dev pfet 1 0.15 clk_v  xp    vdd}
    {tap ntap 2}
    {gap 0.1}
    {well_off}
}]
set rails 1
foreach mirror {0 1} {
    set swapping $mirror
    place $channel1 $quadleft -1 $row1 ch1
}
set mirror 0
set swapping 0

# ===========================================================================
# Row 2, clock buffers, valid path, TDC latch and hold latches
# ===========================================================================
# The clock buffers and the valid path sit on the axis, n devices left of
# it and p devices right. Each side holds its TDC latch gate, decision
# inverter and hold latch, mirrored.

proc hold {type name d q} {
    if {$type eq "nfet"} {
        return [list \
            [list dev nfet 0.65 0.15 clk_l      $d         $name.m] \
            [list dev nfet 0.65 0.15 $name.m    $name.mb   vss] \
            [list dev nfet 0.42 0.15 clk_b      $name.m    $name.kn] \
            [list dev nfet 0.42 0.15 $name.mb   $name.kn   vss] \
            [list dev nfet 0.65 0.15 $name.mb   $q         vss]]
    }
    return [list \
        [list dev pfet 1    0.15 clk_b      $d         $name.m] \
        [list dev pfet 1    0.15 $name.m    $name.mb   vdd] \
        [list dev pfet 0.42 0.15 $name.mb   $name.kp   vdd] \
        [list dev pfet 0.42 0.15 clk_l      $name.m    $name.kp] \
        [list dev pfet 1    0.15 $name.mb   $q         vdd]]
}

set axis [concat {
    {tap ptap 1}
    {dev nfet 0.65 0.15 clk     clk_b   vss}
    {dev nfet 0.65 0.15 clk_b   clk_l   vss}
    {dev nfet 0.65 0.15 clk_l   clk_vb  vss}
    {dev nfet 0.65 0.15 clk_vb  clk_v   vss}
    {dev nfet 0.65 0.15 decp    decv_b  vss}
    {dev nfet 0.65 0.15 decn    decv_b  vss}
    {dev nfet 0.65 0.15 decv_b  decv    vss}
} [hold nfet holdv decv valid] {
    {tap ptap 1}
    {gap 0.5}
    {well_on}
    {gap 0.1}
    {tap ntap 1}
    {dev pfet 1    0.15 clk     clk_b   vdd}
    {dev pfet 1    0.15 clk_b   clk_l   vdd}
    {dev pfet 1    0.15 clk_l   clk_vb  vdd}
    {dev pfet 1    0.15 clk_vb  clk_v   vdd}
    {dev pfet 2    0.15 decp    nor.mid vdd}
    {dev pfet 2    0.15 decn    decv_b  nor.mid}
    {dev pfet 1    0.15 decv_b  decv    vdd}
} [hold pfet holdv decv valid] {
    {tap ntap 1}
    {gap 0.1}
    {well_off}
}]
set axisleft [expr {-[total $axis] / 2.0}]
place $axis $axisleft 1 $row2 ch2

# Side P, from the axis outwards, TDC latch gate and decision inverter
# first to keep the cross-coupled nodes short
set side2 [concat {
    {gap 0.5}
    {tap ptap 1}
    {dev nfet 1    0.15 wonn_b  wonp_b  latp.mid}
    {dev nfet 1    0.15 detp    latp.mid vss}
    {dev nfet 0.65 0.15 wonp_b  decp    vss}
    {gap 0.5}
    {well_on}
    {gap 0.1}
    {dev pfet 1    0.15 detp    wonp_b  vdd}
    {dev pfet 1    0.15 wonn_b  wonp_b  vdd}
    {dev pfet 1    0.15 wonp_b  decp    vdd}
    {tap ntap 1}
    {gap 0.1}
    {well_off}
    {gap 0.5}
    {tap ptap 1}
} [hold nfet holdp decp outp] {
    {gap 0.5}
    {well_on}
    {gap 0.1}
} [hold pfet holdp decp outp] {
    {tap ntap 1}
    {gap 0.1}
    {well_off}
}]
foreach mirror {0 1} {
    set swapping $mirror
    place $side2 $axisleft -1 $row2 ch2
}
set mirror 0
set swapping 0

# ===========================================================================
# Links between the channels
# ===========================================================================
# Metal3 from a channel 1 track up to the same net's channel 2 track.

set links {
    clk_v    0.0
    vss    -11.0
    vss     11.0
    vdd    -25.0
    vdd     25.0
    detp   -28.0
    detn    28.0
    wonn_b -26.5
    wonp_b  26.5
}
foreach {net x} $links {
    lappend drops [list ch1 $net $x]
    lappend drops [list ch2 $net $x]
    set y1 $tracky(ch1,$net)
    set y2 $tracky(ch2,$net)
    rect m3 [expr {$x - 0.17}] [expr {$y1 - 0.17}] [expr {$x + 0.17}] [expr {$y2 + 0.17}]
    foreach y [list $y1 $y2] {
        rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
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
foreach entry $drops {
    lassign $entry channel net x
    lappend span($channel,$net) $x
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

# two nets on one track must not meet
foreach channel {ch1 ch2} {
    foreach entry $tracks($channel) {
        if {[llength $entry] < 2} { continue }
        lassign $entry a b
        if {![info exists extent($channel,$a)] || ![info exists extent($channel,$b)]} { continue }
        lassign $extent($channel,$a) a0 a1
        lassign $extent($channel,$b) b0 b1
        if {$a1 + 0.14 > $b0 && $b1 + 0.14 > $a0} {
            error "$a and $b overlap on their shared track in $channel"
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
# Each port is labelled on its metal2 track, in the order of the schematic.

set ports {
    inp ch1  inn ch1  clk ch2  vbn ch1  outp ch2  outn ch2  valid ch2
    vdd ch2  vss ch2
}
foreach {net channel} $ports {
    lassign $extent($channel,$net) x0 x1
    set x [expr {($x0 + $x1) / 2.0}]
    set y $tracky($channel,$net)
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c metal2
    port make
}

# ===========================================================================
# Output
# ===========================================================================

select top cell
file mkdir build/layout
gds write build/layout/comparator_core.gds
quit -noprompt

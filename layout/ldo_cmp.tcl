# ldo_cmp layout: StrongARM comparator and its two OAI21 SR latches, mirror-symmetric about x = 0.

set gds build/layout/ldo_cmp.gds

# ---- drawing helpers (um) ----

proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

# a rectangle and its mirror image about x = 0
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# one cut of via1 (n = 1) to via3 (n = 3) centred on x, y
proc via {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a square pad on metal n, large enough for the metal's minimum area
proc pad {n x y} {
    rect m$n [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# a poly contact on a metal1 track, with its poly pad
proc pcont {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# a metal1 track 0.21 um high, enough to hold a via1
proc track {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
}

# via stack from metal1 up to metal top, with pads on the metals between; the metal1 pad
# extends along a horizontal (h) or vertical (v) metal1 line
proc stack {x y top dir} {
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    }
    for {set n 2} {$n < $top} {incr n} {pad $n $x $y}
    for {set n 1} {$n < $top} {incr n} {via $n $x $y}
}

# a kit device cell; w is the finger width
proc device {type w l nf topc botc args} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        topc $topc botc $botc guard 0 doports 0 viagate 0 {*}$args]
    load ldo_cmp
    return $cell
}

# place a device cell with the centre of its diffusion on x, y
proc place {cell x y topc botc} {
    set et [expr {$topc ? 0.37 : 0.18}]
    set eb [expr {$botc ? 0.37 : 0.18}]
    set yo [snap [expr {$y + ($et - $eb) / 2.0}]]
    box values [snap $x] $yo [snap $x] $yo
    getcell $cell child 0 0
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

cellname create ldo_cmp
load ldo_cmp

# ---- floorplan ----
# input quad centred on y = 0, tail switch below, cross-coupled NMOS above, then the PMOS in one
# N-well around the VIN rail, and the output latches on top (yp is the top of their PMOS)
# finger widths: input quad, tail switch
set wq 4.5
set wt 0.6
# below the quad: gate bars, VREF and VFB lines, clock bar, tail switch, VSS rail
set yg [expr {-$wq / 2.0 - 0.22}]
set yref [expr {$yg - 0.48}]
set yfb [expr {$yg - 1.03}]
set yclk [expr {$yfb - 0.55}]
set y0 [expr {$yclk - $wt / 2.0 - 0.22}]
set yvss [expr {$y0 - $wt / 2.0 - 0.63}]
# above it: diffusion centres
set y3 [expr {$wq / 2.0 + 3.6}]
set x3 4.2
set y5 [expr {$y3 + 5.45}]
set y7 [expr {$y5 - 0.5}]
set yvin [expr {$y5 + 2.05}]
set yp [expr {$yvin + 2.05}]
set ytop [expr {$yp + 4.55}]

# ---- supply rails ----
# VSS at the bottom and the top, joined by metal2 straps at both sides; VIN across the N-well
proc ptap_rail {ya yb} {
    rect m1 -8.3 $ya 8.3 $yb
    rect psd -7.9 [expr {$ya + 0.05}] 7.9 [expr {$yb - 0.05}]
    rect psc -7.8 [expr {$ya + 0.17}] 7.8 [expr {$yb - 0.17}]
}
ptap_rail [expr {$yvss - 0.25}] [expr {$yvss + 0.25}]
ptap_rail [expr {$ytop - 0.25}] [expr {$ytop + 0.25}]
mrect m2 -8.3 [expr {$yvss - 0.25}] -8.0 [expr {$ytop + 0.25}]
foreach y [list $yvss $ytop] {
    foreach x {-8.15 8.15} {via 1 $x $y}
}
rect nwell -7.9 [expr {$y5 - 1.81}] 7.9 [expr {$yp + 0.45}]
rect m1 -7.015 [expr {$yvin - 0.25}] 7.015 [expr {$yvin + 0.25}]
rect nsd -5.6 [expr {$yvin - 0.2}] 5.6 [expr {$yvin + 0.2}]
rect nsc -5.5 [expr {$yvin - 0.08}] 5.5 [expr {$yvin + 0.08}]

# ---- tail switch ----
set cell [device nmos $wt 0.13 2 1 0 conn_gates 1 viasrc 100 viadrn 0]
place $cell 0 $y0 1 0
mrect m1 0.36 [expr {$yvss + 0.25}] 0.66 $y0
# tail up to the quad's lower tail track, its metal2 lengthened to the minimum area
rect m2 -0.1 [expr {$y0 - 0.4}] 0.1 [expr {$y0 + 0.4}]
via 2 0 $y0
rect m3 -0.15 [expr {$y0 - 0.15}] 0.15 -1.05
# clock gate bar out to the two clock lines, on metal1 under the input tracks' shadow
rect m1 -3.07 [expr {$yclk - 0.08}] 3.07 [expr {$yclk + 0.08}]
foreach x {-2.92 2.92} {stack $x $yclk 4 h}

# ---- input pair: ABBA quad with a dummy at each end ----
# fingers g0 .. g15: XM1A x4 (VFB), XM2A x4 (VREF), XM2B x4, XM1B x4; diffusions d0 .. d16:
# tail on the even ones, XA on d1 d3 d13 d15, XB on d5 .. d11
set cell [device nmos $wq 0.35 16 0 1 conn_gates 0 viasrc 40 viadrn 100]
place $cell 0 0 0 1
proc dq {k} {return [expr {($k - 8) * 0.73}]}
proc gq {k} {return [expr {($k - 7.5) * 0.73}]}
# tracks on metal3 over the fingers: tail, XA, XB, tail
rect m3 -5.94 1.05 5.94 1.45
rect m3 -7.75 0.25 5.21 0.65
rect m3 -5.21 -0.65 7.75 -0.25
rect m3 -5.94 -1.45 5.94 -1.05
for {set k 0} {$k <= 16} {incr k 2} {
    via 2 [dq $k] 1.25
    via 2 [dq $k] -1.25
}
foreach k {1 3 13 15} {via 2 [dq $k] 0.45}
foreach k {5 7 9 11} {via 2 [dq $k] -0.45}
# gates: VREF bar in the middle, VFB bars at the ends
rect m1 [expr {[gq 4] - 0.155}] [expr {$yg - 0.08}] [expr {[gq 11] + 0.155}] [expr {$yg + 0.08}]
mrect m1 [expr {[gq 0] - 0.155}] [expr {$yg - 0.08}] [expr {[gq 3] + 0.155}] [expr {$yg + 0.08}]
rect m2 -7.75 [expr {$yref - 0.15}] 7.75 [expr {$yref + 0.15}]
rect m2 -7.75 [expr {$yfb - 0.15}] 7.75 [expr {$yfb + 0.15}]
mrect m1 -1.59 [expr {$yref - 0.15}] -1.33 [expr {$yg + 0.08}]
foreach x {-1.46 1.46} {via 1 $x $yref}
mrect m1 -4.51 [expr {$yfb - 0.15}] -4.25 [expr {$yg + 0.08}]
foreach x {-4.38 4.38} {via 1 $x $yfb}
# dummies on their own diffusion with every terminal on VSS, the form that LVS drops
set cell [device nmos $wq 0.35 1 0 1 viasrc 0 viadrn 0]
foreach s {-1 1} {place $cell [expr {$s * 6.715}] 0 0 1}
mrect m1 6.2 [expr {$yg - 0.08}] 7.23 [expr {$yg + 0.37}]
mrect m1 6.585 [expr {$yvss + 0.25}] 6.845 [expr {$yg - 0.08}]
# XA and XB rise at the two ends on equal metal2 risers
mrect m2 -7.75 -0.65 -7.45 [expr {$y3 - 1.95}]
via 2 -7.6 0.45
via 2 7.6 -0.45

# ---- cross-coupled pair, precharge, output links ----
# left side (s = -1) carries XA and OA, the right side is its mirror with XB and OB
# metal2 on the cross-coupled devices only where a track or line lands, to keep OA off XA
set nmos [device nmos 6 0.25 4 1 0 conn_gates 1 viasrc 0 viadrn 0]
set pcross [device pmos 3 0.25 2 0 1 conn_gates 1 viasrc 0 viadrn 0]
set pre [device pmos 2 0.13 1 1 0 conn_gates 1 viasrc 100 viadrn 100]
foreach s {-1 1} {
    place $nmos [expr {$s * $x3}] $y3 1 0
    place $pcross [expr {$s * ($x3 + 0.63)}] $y5 0 1
    place $pre [expr {$s * ($x3 - 0.885)}] $y7 1 0
    # source track (XA, XB) and drain track (OA, OB) over the NMOS
    set yx [expr {$y3 - 2.2}]
    set yo [expr {$y3 + 2.2}]
    rect m3 [expr {$s * 7.75}] [expr {$yx - 0.25}] [expr {$s * 2.84}] [expr {$yx + 0.25}]
    foreach k {0 2 4} {
        set x [expr {$s * ($x3 + ($k - 2) * 0.63)}]
        rect m2 [expr {$x - 0.1}] [expr {$yx - 0.6}] [expr {$x + 0.1}] [expr {$yx + 0.6}]
        via 1 $x [expr {$yx - 0.3}]
        via 1 $x [expr {$yx + 0.3}]
        via 2 $x $yx
    }
    via 2 [expr {$s * 7.6}] $yx
    rect m3 [expr {$s * ($x3 + 0.73)}] [expr {$yo - 0.25}] [expr {$s * ($x3 - 0.73)}] [expr {$yo + 0.25}]
    foreach k {1 3} {
        set x [expr {$s * ($x3 + ($k - 2) * 0.63)}]
        via 1 $x [expr {$yo - 0.3}]
        via 1 $x [expr {$yo + 0.3}]
        via 2 $x $yo
    }
    # output lines: outer to the PMOS drain, inner through the precharge drain up to its buffer
    rect m2 [expr {$s * ($x3 + 0.53)}] [expr {$yo - 0.6}] [expr {$s * ($x3 + 0.73)}] [expr {$y5 - 0.65}]
    via 1 [expr {$s * ($x3 + 0.63)}] [expr {$y5 - 1.25}]
    via 1 [expr {$s * ($x3 + 0.63)}] [expr {$y5 - 0.8}]
    rect m2 [expr {$s * ($x3 - 0.53)}] [expr {$yo - 0.6}] [expr {$s * ($x3 - 0.73)}] [expr {$yp + 1.195}]
    # gate joint: NMOS and PMOS gates of one side, extended towards the axis
    rect m1 [expr {$s * ($x3 + 1.26)}] [expr {$y3 + 3.14}] [expr {$s * 2.0}] [expr {$y5 - 1.64}]
    # precharge source to VIN over the clock bar
    rect m2 [expr {$s * ($x3 - 1.24)}] [expr {$y7 + 0.9}] [expr {$s * ($x3 - 1.04)}] [expr {$yvin + 0.15}]
    via 1 [expr {$s * ($x3 - 1.14)}] $yvin
    # cross-coupled PMOS sources to VIN
    foreach k {0 2} {
        set x [expr {$s * ($x3 + 0.63 + ($k - 1) * 0.63)}]
        rect m1 [expr {$x - 0.15}] [expr {$y5 + 1.4}] [expr {$x + 0.15}] $yvin
    }
}
# cross links: each output leaves on the low track and lands on the other side's joint from
# the high track, so that both links have the same length and neighbours. They swap tracks at
# the axis, OA by a metal3 jog and OB by a metal2 bridge under it.
set ylo [expr {$y3 + 2.77}]
set yhi [expr {$y5 - 1.32}]
foreach s {-1 1} {
    rect m1 [expr {$s * 2.07}] [expr {$y5 - 1.64}] [expr {$s * 2.33}] [expr {$yhi + 0.15}]
    stack [expr {$s * 2.2}] $yhi 3 v
    via 2 [expr {$s * ($x3 - 0.63)}] $ylo
}
rect m3 [expr {-$x3 + 0.48}] [expr {$ylo - 0.1}] 0.1 [expr {$ylo + 0.1}]
rect m3 -0.1 [expr {$ylo - 0.1}] 0.1 [expr {$yhi + 0.1}]
rect m3 -0.1 [expr {$yhi - 0.1}] 2.39 [expr {$yhi + 0.1}]
rect m3 0.35 [expr {$ylo - 0.1}] [expr {$x3 - 0.48}] [expr {$ylo + 0.1}]
via 2 0.5 $ylo
rect m2 0.4 [expr {$ylo - 0.15}] 0.6 [expr {$yhi + 0.1}]
rect m2 -0.65 [expr {$yhi - 0.1}] 0.6 [expr {$yhi + 0.1}]
via 2 -0.5 $yhi
rect m3 -2.39 [expr {$yhi - 0.1}] -0.35 [expr {$yhi + 0.1}]
# clock bar across both precharge gates, fed by two clock lines on metal4 that run up over the
# quad's tail diffusions d4 and d12, each between an XA and an XB diffusion
set yck [expr {$y7 + 1.0 + 0.22}]
rect m1 [expr {-$x3 + 0.885}] [expr {$yck - 0.08}] [expr {$x3 - 0.885}] [expr {$yck + 0.08}]
foreach s {-1 1} {
    stack [expr {$s * 2.5}] $yck 4 h
    rect m4 [expr {$s * 2.77}] [expr {$yclk - 0.19}] [expr {$s * 3.07}] [expr {$yck + 0.19}]
    rect m4 [expr {$s * 2.31}] [expr {$yck - 0.19}] [expr {$s * 3.07}] [expr {$yck + 0.19}]
}

# XA, XB precharge: a small PMOS at each outer end in a tongue of the N-well beside the
# cross-coupled NMOS, its drain on the XA (XB) riser, its gate on a branch of the clock line
set pinner [device pmos 0.5 0.13 1 1 0 viasrc 0 viadrn 0]
set yxp [expr {$y3 - 0.8}]
foreach s {-1 1} {
    place $pinner [expr {$s * 6.9}] $yxp 1 0
    rect nwell [expr {$s * 5.92}] [expr {$yxp - 0.7}] [expr {$s * 7.9}] [expr {$y5 - 1.81}]
    rect m2 [expr {$s * 7.45}] [expr {$y3 - 1.95}] [expr {$s * 7.75}] [expr {$yxp + 0.15}]
    rect m1 [expr {$s * 7.025}] [expr {$yxp - 0.18}] [expr {$s * 7.75}] [expr {$yxp + 0.18}]
    via 1 [expr {$s * 7.6}] $yxp
    rect m1 [expr {$s * 6.2}] [expr {$yxp - 0.18}] [expr {$s * 6.775}] [expr {$yxp + 0.18}]
    rect m1 [expr {$s * 6.2}] [expr {$yxp - 0.18}] [expr {$s * 6.46}] $yvin
    rect m1 [expr {$s * 6.77}] [expr {$yxp + 0.39}] [expr {$s * 7.03}] [expr {$yxp + 0.9}]
    stack [expr {$s * 6.9}] [expr {$yxp + 0.75}] 4 v
    rect m4 [expr {$s * 2.77}] [expr {$yxp + 0.56}] [expr {$s * 7.09}] [expr {$yxp + 0.94}]
}

# ---- output latches: OA, OB buffers, four OAI21 gates and the select inverter ----
# The UP gate is the inner one on the right and UPB its mirror, UP2 and UP2B the outer pair, the
# select inverter sits on the axis and the two-inverter buffers of OA and OB at the outer ends.
# Every gate's inputs run as straight poly from its PMOS up to its NMOS, crossed by six metal1
# tracks, and its output rises on metal2. Each side is the other's mirror image.
proc latches {yvin yp ytop} {
    set pair [device pmos 1.5 0.13 2 0 0 conn_gates 0 viasrc 0 viadrn 0]
    set hold [device pmos 0.5 0.13 1 0 0 viasrc 0 viadrn 0]
    set pull [device nmos 1.5 0.13 3 0 0 conn_gates 0 viasrc 0 viadrn 0]
    set pinv [device pmos 1 0.13 1 0 0 viasrc 0 viadrn 0]
    set ninv [device nmos 0.5 0.13 1 0 0 viasrc 0 viadrn 0]
    set pbuf1 [device pmos 0.6 0.13 1 0 0 viasrc 0 viadrn 0]
    set nbuf1 [device nmos 0.3 0.13 1 0 0 viasrc 0 viadrn 0]
    set pbuf2 [device pmos 2 0.13 1 0 0 viasrc 0 viadrn 0]
    set nbuf2 [device nmos 1 0.13 1 0 0 viasrc 0 viadrn 0]
    set yn [expr {$yp + 2.5}]
    set xi 1.02
    set xo 3.57
    # tracks from the PMOS up: oad/obd with SEL between them, SELB, UP, UPB, UP2, UP2B
    for {set k 0} {$k < 6} {incr k} {set t($k) [expr {$yp + 0.25 + 0.4 * $k}]}
    track $t(0) [expr {-$xi - 0.13}] [expr {$xi + 0.13}]
    foreach s {-1 1} {track $t(0) [expr {$s * ($xi + 0.38)}] [expr {$s * 7.54}]}
    track $t(1) [expr {-$xo - 0.13}] [expr {$xo + 0.13}]
    track $t(2) [expr {-$xi - 1.15}] [expr {$xi + 1.42}]
    track $t(3) [expr {-$xi - 1.42}] [expr {$xi + 1.15}]
    track $t(4) [expr {-$xo - 1.15}] [expr {$xo + 1.42}]
    track $t(5) [expr {-$xo - 1.42}] [expr {$xo + 1.15}]

    # select inverter: SEL on its gate, SELB from the drains on the right up to its track
    place $pinv 0 [expr {$yp - 0.5}] 0 0
    place $ninv 0 [expr {$yn + 0.25}] 0 0
    rect poly -0.065 [expr {$yp + 0.1}] 0.065 [expr {$yn - 0.1}]
    pcont 0 $t(0)
    rect m1 -0.385 $yvin -0.125 [expr {$yp - 0.8}]
    rect m1 -0.385 [expr {$yn + 0.35}] -0.125 $ytop
    via 1 0.255 [expr {$yp - 0.25}]
    via 1 0.255 [expr {$yn + 0.25}]
    rect m2 0.155 [expr {$yp - 0.4}] 0.355 [expr {$yn + 0.4}]
    via 1 0.255 $t(1)
    # SEL comes in on metal2 beside it
    via 1 -0.5 $t(0)
    rect m2 -0.6 [expr {$yp - 0.5}] -0.4 [expr {$t(0) + 0.15}]

    foreach s {-1 1} {
        # buffer: OA (OB) on metal3 to the first inverter, oai (obi) to the second, oad (obd)
        # back along the lowest track
        via 2 [expr {$s * 3.57}] $t(2)
        rect m3 [expr {$s * 3.425}] [expr {$t(2) - 0.1}] [expr {$s * 5.94}] [expr {$t(2) + 0.1}]
        stack [expr {$s * 5.75}] $t(2) 3 h
        track $t(2) [expr {$s * 5.6}] [expr {$s * 6.25}]
        track $t(4) [expr {$s * 6.23}] [expr {$s * 7.27}]
        place $pbuf1 [expr {$s * 6.12}] [expr {$yp - 0.3}] 0 0
        place $nbuf1 [expr {$s * 6.12}] [expr {$yn + 0.15}] 0 0
        place $pbuf2 [expr {$s * 7.14}] [expr {$yp - 1.0}] 0 0
        place $nbuf2 [expr {$s * 7.14}] [expr {$yn + 0.5}] 0 0
        foreach xg {6.12 7.14} {
            rect poly [expr {$s * ($xg - 0.065)}] [expr {$yp + 0.1}] [expr {$s * ($xg + 0.065)}] [expr {$yn - 0.1}]
        }
        pcont [expr {$s * 6.12}] $t(2)
        pcont [expr {$s * 7.14}] $t(4)
        rect m1 [expr {$s * 5.735}] $yvin [expr {$s * 5.995}] [expr {$yp - 0.45}]
        rect m1 [expr {$s * 5.735}] [expr {$yn + 0.15}] [expr {$s * 5.995}] $ytop
        rect m1 [expr {$s * 6.755}] [expr {$yn + 0.5}] [expr {$s * 7.015}] $ytop
        via 1 [expr {$s * 6.375}] [expr {$yp - 0.3}]
        rect m1 [expr {$s * 6.245}] [expr {$yn - 0.1}] [expr {$s * 6.505}] [expr {$yn + 0.3}]
        via 1 [expr {$s * 6.375}] [expr {$yn + 0.15}]
        rect m2 [expr {$s * 6.275}] [expr {$yp - 0.445}] [expr {$s * 6.475}] [expr {$yn + 0.295}]
        via 1 [expr {$s * 6.375}] $t(4)
        via 1 [expr {$s * 7.395}] [expr {$yp - 0.25}]
        via 1 [expr {$s * 7.395}] [expr {$yn + 0.25}]
        rect m2 [expr {$s * 7.295}] [expr {$yp - 0.4}] [expr {$s * 7.495}] [expr {$yn + 0.4}]
        via 1 [expr {$s * 7.395}] $t(0)

        foreach x [list $xi $xo] sel {0 1} own [list [expr {$s > 0 ? 2 : 3}] [expr {$s > 0 ? 4 : 5}]] {
            set in [expr {$own ^ 1}]
            place $pair [expr {$s * ($x + 0.255)}] [expr {$yp - 0.75}] 0 0
            place $hold [expr {$s * ($x + 1.53)}] [expr {$yp - 0.25}] 0 0
            place $pull [expr {$s * ($x + 0.51)}] [expr {$yn + 0.75}] 0 0
            # select, oad (obd) and cross input. The 0.5 um holding PMOS gets its own diffusion,
            # because on the 1.5 um pair's its poly end would pass 0.04 um from the wider part
            # (Gat.d), so its gate jogs to the NMOS finger just above the PMOS row.
            foreach k {0 1 2} {
                set xg [expr {$s * ($x + 0.51 * $k)}]
                set yg [expr {$yp + ($k < 2 ? 0.1 : 0.2)}]
                rect poly [expr {$xg - 0.065}] $yg [expr {$xg + 0.065}] [expr {$yn - 0.1}]
            }
            rect poly [expr {$s * ($x + 0.955)}] [expr {$yp + 0.2}] [expr {$s * ($x + 1.595)}] [expr {$yp + 0.33}]
            rect poly [expr {$s * ($x + 1.465)}] [expr {$yp + 0.1}] [expr {$s * ($x + 1.595)}] [expr {$yp + 0.33}]
            pcont [expr {$s * $x}] $t($sel)
            pcont [expr {$s * ($x + 0.51)}] $t(0)
            pcont [expr {$s * ($x + 1.02)}] $t($in)
            # sources to the rails
            foreach xv [list [expr {$x - 0.255}] [expr {$x + 1.785}]] ytip [list [expr {$yp - 1.3}] [expr {$yp - 0.3}]] {
                rect m1 [expr {$s * ($xv - 0.13)}] $yvin [expr {$s * ($xv + 0.13)}] $ytip
            }
            rect m1 [expr {$s * ($x + 0.125)}] [expr {$yn + 1.3}] [expr {$s * ($x + 0.385)}] $ytop
            # the NMOS stack's two n diffusions
            via 1 [expr {$s * ($x - 0.255)}] [expr {$yn + 1.25}]
            via 1 [expr {$s * ($x + 0.765)}] [expr {$yn + 1.25}]
            rect m2 [expr {$s * ($x - 0.405)}] [expr {$yn + 1.15}] [expr {$s * ($x + 0.915)}] [expr {$yn + 1.35}]
            # output: both PMOS drains, the NMOS drain and its track
            rect m1 [expr {$s * ($x + 0.635)}] [expr {$yp - 0.4}] [expr {$s * ($x + 1.405)}] [expr {$yp - 0.1}]
            via 1 [expr {$s * ($x + 1.275)}] [expr {$yp - 0.25}]
            rect m2 [expr {$s * ($x + 1.175)}] [expr {$yp - 0.4}] [expr {$s * ($x + 1.375)}] [expr {$yn + 0.4}]
            via 1 [expr {$s * ($x + 1.275)}] [expr {$yn + 0.25}]
            via 1 [expr {$s * ($x + 1.275)}] $t($own)
        }
    }
}
latches [expr {$yvin + 0.25}] $yp $ytop

# ---- ports, in the schematic's order ----
label_port VIN m1 -7.015 [expr {$yvin - 0.25}] -6.515 [expr {$yvin + 0.25}]
label_port VSS m1 -7.8 [expr {$yvss - 0.25}] -7.3 [expr {$yvss + 0.25}]
label_port CLK m4 -3.07 [expr {$yclk - 0.19}] -2.77 [expr {$yclk + 0.19}]
label_port SEL m2 -0.6 [expr {$yp - 0.5}] -0.4 [expr {$yp - 0.1}]
label_port VREF m2 7.25 [expr {$yref - 0.15}] 7.75 [expr {$yref + 0.15}]
label_port VFB m2 -7.75 [expr {$yfb - 0.15}] -7.25 [expr {$yfb + 0.15}]
label_port UP m2 2.195 [expr {$yp + 1.15}] 2.395 [expr {$yp + 1.35}]
label_port UPB m2 -2.395 [expr {$yp + 1.15}] -2.195 [expr {$yp + 1.35}]
label_port UP2 m2 4.745 [expr {$yp + 1.95}] 4.945 [expr {$yp + 2.15}]

file mkdir [file dirname $gds]
gds write $gds
quit -noprompt

# ldo_ffwd layout: two unit branches between dummies, R_a beside them, C_a above (make layout).

set gds build/layout/ldo_ffwd.gds
set extblock build/layout/ldo_ffwd_extblock.gds

# ---- drawing helpers (um) ----

proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc nm {v} {
    return [expr {round($v * 1000)}]
}

# a kit device cell with its origin on x, y
proc place {cell x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

proc label_port {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# via stack over a box, from metal `from` up to metal `to` (6 is TopMetal1)
proc stack {from to x1 y1 x2 y2} {
    for {set n $from} {$n <= $to} {incr n} {
        rect m$n [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    }
    for {set n $from} {$n < $to} {incr n} {
        rect via$n $x1 $y1 $x2 $y2
    }
}

# Magic writes rppd with neither EXTBlock (111/0) nor pSD (14/0) over its body, and without them
# the kit's decks see no resistor, so both are written as a small GDS cell and placed read-only.
proc gds_record {type data} {
    return [binary format S [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

# boxes: {layer x1 y1 x2 y2} each, in nm
proc write_boxes_gds {path cell boxes} {
    set stamp [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
    if {[string length $cell] % 2} {append cell "\0"}
    set data [gds_record 0002 [binary format S 600]][gds_record 0102 $stamp]
    append data [gds_record 0206 $cell]
    append data [gds_record 0305 [binary format H* 3e4189374bc6a7ef3944b82fa09b5a54]]
    append data [gds_record 0502 $stamp][gds_record 0606 $cell]
    foreach one $boxes {
        lassign $one layer x1 y1 x2 y2
        append data [gds_record 0800 ""] [gds_record 0d02 [binary format S $layer]] \
            [gds_record 0e02 [binary format S 0]] \
            [gds_record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] \
            [gds_record 1100 ""]
    }
    append data [gds_record 0700 ""][gds_record 0400 ""]
    set f [open $path wb]
    puts -nonewline $f $data
    close $f
}

# ---- floorplan ----
# unit PMOS row: dummy, branch a, branch b, dummy at a 3 um pitch, centre line yu
set xdummy {3.0 12.0}
set xbranch {6.0 9.0}
set yu 12.0
# each branch's inverter sits 0.8 um right of its PMOS: pull-up at yp (N-well), pull-down at yn
set dx 0.8
set yp 6.0
set yn 3.0
# reset devices: a second pull-up above the first, three pull-down fingers on the pull-down's
# diffusion; RST_N's metal1 rail above the pull-ups
set yp2 7.2
set yrst 8.0
# rails on metal3 across the row, VBPA below the pull-downs
set yvout 13.05
set yvin 10.95
set yvbpa 1.15
# R_a centre, and the C_a array: 6 x 5 plates of 30 x 30 um at a 33 um pitch
set xr 17.5
set yr 6.2
set capx0 12.6
set capy0 35.6
set cappitch 33.0

# ---- R_a's EXTBlock, 0.18 um around its poly, and pSD filling its guard ring ----
file mkdir [file dirname $gds]
write_boxes_gds $extblock ldo_ffwd_extblock [list \
    [list 111 [nm [expr {$xr - 0.68}]] [nm [expr {$yr - 4.36}]] [nm [expr {$xr + 0.68}]] [nm [expr {$yr + 4.36}]]] \
    [list 14 [nm [expr {$xr - 0.88}]] [nm [expr {$yr - 4.56}]] [nm [expr {$xr + 0.88}]] [nm [expr {$yr + 4.56}]]]]
gds readonly true
gds read $extblock
gds readonly false

# ---- device cells ----
set unit [magic::gencell_makecell sg13g2::sg13_lv_pmos w 5 l 0.4 nf 1 m 1 guard 0]
set pullup [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 0.13 nf 1 m 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0]
set pulldown [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 m 1 guard 0 \
    viasrc 0 viadrn 0 viagate 0]
# gate contacts on top only: these cells' origin sits 0.095 um above their diffusion's centre
set reset_pullup [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.3 l 0.13 nf 1 m 1 guard 0 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set reset_pulldown [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 3 m 1 guard 0 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set res [magic::gencell_makecell sg13g2::rppd w 1 l 7.5 m 1 nx 1 bar 0]
set cap [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30 nx 1 ny 1]

cellname create ldo_ffwd
load ldo_ffwd
place ldo_ffwd_extblock 0 0

# ---- unit PMOS row ----
foreach x [concat $xdummy $xbranch] {
    place $unit $x $yu
}

# dummies: drain, source and both gates on VIN, strapped up to the N-well tap
foreach x $xdummy {
    rect m2 [expr {$x - 0.49}] [expr {$yu - 2.865}] [expr {$x + 0.49}] [expr {$yu - 2.3}]
    rect m2 [expr {$x - 0.49}] [expr {$yu + 2.3}] [expr {$x + 0.49}] 15.65
    rect via1 [expr {$x - 0.15}] 15.35 [expr {$x + 0.15}] 15.55
    foreach side {-0.39 0.39} {
        set xs [expr {$x + $side}]
        rect via2 [expr {$xs - 0.1}] [expr {$yvin - 0.25}] [expr {$xs + 0.1}] [expr {$yvin + 0.25}]
    }
}

# N-well and its tap
rect nwell 1.5 [expr {$yp - 0.8}] 13.5 16.0
rect nsd 2.2 15.2 12.8 15.7
rect nsc 2.3 15.3 12.7 15.6
rect m1 2.25 15.25 12.75 15.65

# ---- the two branches, drawn alike ----
foreach x $xbranch {
    set xd [expr {$x + $dx}]

    # drain to VOUT, source to VIN
    rect via2 [expr {$x - 0.49}] [expr {$yvout - 0.25}] [expr {$x - 0.29}] [expr {$yvout + 0.25}]
    rect via2 [expr {$x + 0.29}] [expr {$yvin - 0.25}] [expr {$x + 0.49}] [expr {$yvin + 0.25}]
    # unused top gate contact: enough metal2 for its minimum area
    rect m2 [expr {$x - 0.13}] [expr {$yu + 2.575}] [expr {$x + 0.13}] [expr {$yu + 3.15}]

    # inverter, and its reset devices: the fingers' first drain is the pull-down's source
    place $pullup $xd $yp
    place $pulldown $xd $yn
    place $reset_pullup $xd [expr {$yp2 + 0.095}]
    place $reset_pulldown [expr {$xd + 1.02}] [expr {$yn + 0.095}]

    # gate node: both pull-up drains, pull-down drain, unit gate
    foreach y [list $yp $yp2] {
        rect m1 [expr {$xd - 0.55}] [expr {$y - 0.08}] [expr {$xd - 0.125}] [expr {$y + 0.08}]
        rect m1 [expr {$x - 0.05}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        rect via1 [expr {$x + 0.025}] [expr {$y - 0.1}] [expr {$x + 0.225}] [expr {$y + 0.1}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$yp - 0.1}] [expr {$x + 0.645}] [expr {$yp + 0.1}]
    rect m2 [expr {$x - 0.13}] [expr {$yp2 - 0.1}] [expr {$x + 0.3}] [expr {$yp2 + 0.1}]
    rect m2 [expr {$x - 0.13}] [expr {$yp - 0.1}] [expr {$x + 0.13}] [expr {$yu - 2.6}]
    rect via1 [expr {$xd - 0.355}] [expr {$yn - 0.6}] [expr {$xd - 0.155}] [expr {$yn + 0.6}]
    rect m2 [expr {$xd - 0.355}] [expr {$yn - 0.65}] [expr {$xd - 0.155}] [expr {$yp + 0.1}]

    # UP to both gates; the unused gate contacts get enough metal1 for their minimum area
    rect m1 [expr {$xd - 0.13}] [expr {$yn + 1.14}] [expr {$xd + 0.13}] [expr {$yp - 0.29}]
    rect m1 [expr {$xd - 0.13}] [expr {$yp + 0.29}] [expr {$xd + 0.13}] [expr {$yp + 0.7}]
    rect m1 [expr {$xd - 0.13}] [expr {$yn - 1.7}] [expr {$xd + 0.13}] [expr {$yn - 1.14}]

    # pull-up sources to VIN
    foreach y [list $yp $yp2] {
        rect m1 [expr {$xd + 0.125}] [expr {$y - 0.08}] [expr {$xd + 0.5}] [expr {$y + 0.08}]
        rect m1 [expr {$xd + 0.45}] [expr {$y - 0.15}] [expr {$xd + 0.85}] [expr {$y + 0.15}]
        rect via1 [expr {$xd + 0.55}] [expr {$y - 0.1}] [expr {$xd + 0.75}] [expr {$y + 0.1}]
    }
    rect m2 [expr {$xd + 0.55}] [expr {$yp - 0.15}] [expr {$xd + 0.75}] [expr {$yvin + 0.3}]
    rect via2 [expr {$xd + 0.55}] [expr {$yvin - 0.25}] [expr {$xd + 0.75}] [expr {$yvin + 0.25}]

    # the fingers' two drains joined on metal2 above their sources
    foreach xs {0.255 1.275} {
        rect via1 [expr {$xd + $xs - 0.1}] [expr {$yn + 0.3}] [expr {$xd + $xs + 0.1}] [expr {$yn + 0.7}]
    }
    rect m2 [expr {$xd + 0.155}] [expr {$yn + 0.25}] [expr {$xd + 1.375}] [expr {$yn + 0.75}]

    # the fingers' sources to VBPA
    foreach xs {0.765 1.785} {
        rect via1 [expr {$xd + $xs - 0.1}] [expr {$yn - 0.7}] [expr {$xd + $xs + 0.1}] [expr {$yn - 0.1}]
        rect m2 [expr {$xd + $xs - 0.1}] [expr {$yvbpa - 0.3}] [expr {$xd + $xs + 0.1}] [expr {$yn - 0.05}]
        rect via2 [expr {$xd + $xs - 0.1}] [expr {$yvbpa - 0.25}] [expr {$xd + $xs + 0.1}] [expr {$yvbpa + 0.25}]
    }

    # RST_N: the fingers' gate contacts joined on metal1, a metal2 strap up to the rail, and the
    # reset pull-up's gate contact up to the rail
    rect m1 [expr {$xd + 0.38}] [expr {$yn + 1.14}] [expr {$xd + 1.66}] [expr {$yn + 1.45}]
    rect via1 [expr {$xd + 1.3}] [expr {$yn + 1.2}] [expr {$xd + 1.5}] [expr {$yn + 1.4}]
    rect m2 [expr {$xd + 1.3}] [expr {$yn + 1.15}] [expr {$xd + 1.5}] [expr {$yrst + 0.15}]
    rect via1 [expr {$xd + 1.3}] [expr {$yrst - 0.1}] [expr {$xd + 1.5}] [expr {$yrst + 0.1}]
    rect m1 [expr {$xd - 0.13}] [expr {$yp2 + 0.29}] [expr {$xd + 0.13}] $yrst
}

# ---- rails ----
rect m3 -2.5 [expr {$yvin - 0.25}] 12.6 [expr {$yvin + 0.25}]
rect m3 2.0 [expr {$yvout - 0.25}] 14.5 [expr {$yvout + 0.25}]
rect m1 1.0 4.7 [expr {[lindex $xbranch 1] + $dx + 0.13}] 5.0
rect m1 1.0 [expr {$yrst - 0.15}] [expr {[lindex $xbranch 1] + $dx + 1.55}] [expr {$yrst + 0.15}]
rect m3 7.2 [expr {$yvbpa - 0.25}] 22.5 [expr {$yvbpa + 0.25}]

# substrate tap (VSS) under the pull-downs
rect psd 1.0 -0.6 16.9 -0.2
rect psc 1.1 -0.5 16.8 -0.3
rect m1 1.05 -0.55 16.85 -0.25

# ---- R_a: VBP at the top end, VBPA at the bottom, guard ring on VSS ----
place $res $xr $yr
rect m2 [expr {$xr - 0.2}] [expr {$yvbpa - 0.3}] [expr {$xr + 0.2}] [expr {$yr - 3.9}]
rect via2 [expr {$xr - 0.2}] [expr {$yvbpa - 0.25}] [expr {$xr + 0.2}] [expr {$yvbpa + 0.25}]
rect m1 [expr {$xr - 1.14}] -0.55 [expr {$xr - 0.84}] [expr {$yr - 4.66}]

# ---- C_a: 30 plates, bottom plates (Metal5) on VIN, top plates (TopMetal1) on VBPA ----
for {set i 0} {$i < 6} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set cx [expr {$capx0 + $i * $cappitch}]
        set cy [expr {$capy0 + $j * $cappitch}]
        place $cap $cx $cy
        if {$i < 5} {
            rect m5 [expr {$cx + 15.0}] [expr {$cy - 9.5}] [expr {$cx + 18.0}] [expr {$cy - 6.5}]
            rect m6 [expr {$cx + 14.0}] [expr {$cy - 1.5}] [expr {$cx + 19.0}] [expr {$cy + 1.5}]
        }
        if {$j < 4} {
            rect m5 [expr {$cx - 9.5}] [expr {$cy + 15.0}] [expr {$cx - 6.5}] [expr {$cy + 18.0}]
            rect m6 [expr {$cx - 1.5}] [expr {$cy + 14.0}] [expr {$cx + 1.5}] [expr {$cy + 19.0}]
        }
    }
}

# VIN up to the bottom plates at the left, VBPA up to the top plates at the right
stack 3 5 -2.5 [expr {$yvin - 0.25}] -1.5 [expr {$yvin + 0.25}]
rect m5 -2.95 [expr {$yvin - 0.7}] -1.05 [expr {$capy0 - 15.0}]
stack 3 6 20.5 [expr {$yvbpa - 0.4}] 22.5 [expr {$yvbpa + 0.4}]
rect m6 20.05 [expr {$yvbpa - 0.85}] 22.95 [expr {$capy0 - 14.0}]

# ---- ports, in the schematic's order ----
label_port VIN 1 m3 -1.0 [expr {$yvin - 0.25}] 0.0 [expr {$yvin + 0.25}]
label_port VSS 2 m1 1.05 -0.55 2.05 -0.25
label_port VBP 3 m2 [expr {$xr - 0.43}] [expr {$yr + 3.805}] [expr {$xr + 0.43}] [expr {$yr + 4.175}]
label_port UP 4 m1 1.0 4.7 2.0 5.0
label_port VOUT 5 m3 13.5 [expr {$yvout - 0.25}] 14.5 [expr {$yvout + 0.25}]
label_port RST_N 6 m1 1.0 [expr {$yrst - 0.15}] 2.0 [expr {$yrst + 0.15}]

gds write $gds
quit -noprompt

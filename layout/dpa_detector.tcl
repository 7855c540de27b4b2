load dpa_detector
box 0um 0um 0um 0um

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack from metal $lo up to metal $hi, with a pad on every metal between.
proc stack {x y lo hi} {
    set cut  {1 0.3 2 0.3 3 0.3 4 0.3 5 0.62 6 1.9}
    set pad  {1 0.5 2 0.5 3 0.5 4 0.5 5 1.0 6 2.0 7 2.0}
    for {set m $lo} {$m <= $hi} {incr m} {
        square metal$m $x $y [dict get $pad $m]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        square via$m $x $y [dict get $cut $m]
    }
}

# Kit device with the centre of its fixed box at (x, y).
proc device {name gen x y hx hy args} {
    box [expr {$x - $hx}]um [expr {$y - $hy}]um [expr {$x - $hx}]um [expr {$y - $hy}]um
    magic::gencell sg13g2::$gen $name {*}$args
}

# Single-finger devices come without vias on their strips, which the kit's
# generator packs too close to the gate pads below w = 1 um.
proc mos {name gen w nf x y} {
    if {$nf == 1} {
        device $name $gen $x $y 0.765 [expr {$w / 2.0 + 0.59}] w $w l 0.13 nf 1 guard 1 viasrc 0 viadrn 0
    } else {
        device $name $gen $x $y 1.02 [expr {$w / 2.0 + 0.59}] w $w l 0.13 nf $nf guard 1
    }
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name center $layer
    port make
}

# Single-finger MOS: drain out on metal2 to the left of the guard ring and
# on to $ydrain, source strip tied to the ring, gate up to $ygate on metal2.
# The lower gate pad alone is below the metal2 minimum area, so it is extended.
proc mos_wire {x y w ydrain ygate} {
    set xd [expr {$x - 0.255}]
    set xo [expr {$x - 1.4}]
    square via1 $xd $y 0.2
    rect metal2 $xo [expr {$y - 0.1}] [expr {$xd + 0.15}] [expr {$y + 0.1}]
    vwire metal2 $xo $y $ydrain
    rect metal1 [expr {$x + 0.3}] [expr {$y - 0.15}] [expr {$x + 0.7}] [expr {$y + 0.15}]
    vwire metal2 $x [expr {$y + $w / 2.0 + 0.2}] $ygate 0.2
    set low [expr {$y - $w / 2.0}]
    rect metal2 [expr {$x - 0.1}] [expr {$low - 0.865}] [expr {$x + 0.1}] [expr {$low - 0.3}]
}

# outer edge of a guard ring
proc ring_y {w} { return [expr {$w / 2.0 + 0.67}] }

# RESISTOR ROW
# Filter P and filter N alternate between the dummies at stripes 0 and 10.
# The divider follows in 1-3-4-2 order, so both of its halves share a
# centroid, and is closed by the dummy at stripe 15.
proc rx {i} { return [expr {25 + 2 * $i}] }
set rnames {RDUM1 RP1 RN2a RP2a RN2b RP2b RN2c RP2c RN2d RP2d RDUM2 RDIV1 RDIV3 RDIV4 RDIV2 RDUM3}
set ybot 0.19
set ytop 77.67
for {set i 0} {$i < 16} {incr i} {
    device [lindex $rnames $i] rppd [rx $i] 38.93 0.5 38.93 w 1 l 77 guard 0 bar 0
}

# bottom tracks on metal3
set b1 -1.2
set b2 -2.4
set b3 -3.6
set b4 -4.8
set ydet -5.8
proc bottom_riser {i y} {
    vwire metal2 [rx $i] $::ybot $y
    square via2 [rx $i] $y 0.3
}
proc top_riser {i y} {
    vwire metal2 [rx $i] $::ytop $y
    square via2 [rx $i] $y 0.3
}

# mid_p link, p_r2 link
foreach i {1 3 5 7} { bottom_riser $i $b1 }
hwire metal3 $b1 [rx 1] [rx 3]
hwire metal3 $b1 [rx 5] [rx 7]

# mid_n from filter N and the divider
foreach i {2 12 14} { bottom_riser $i $b2 }
hwire metal3 $b2 [rx 2] 79

# n_r2 link
foreach i {4 6} { bottom_riser $i $b3 }
hwire metal3 $b3 [rx 4] [rx 6]

# divider ends
bottom_riser 11 $b3
hwire metal3 $b3 [rx 11] 60.6
bottom_riser 13 $b4
hwire metal3 $b4 [rx 13] 65.6

# top links: p_r1, p_r3, div_b1 on t1; n_r1, n_r3, div_t1 on t2
set t1 79.0
set t2 80.2
foreach {a b} {3 5 7 9 12 13} {
    top_riser $a $t1
    top_riser $b $t1
    hwire metal3 $t1 [rx $a] [rx $b]
}
foreach {a b} {2 4 6 8 11 14} {
    top_riser $a $t2
    top_riser $b $t2
    hwire metal3 $t2 [rx $a] [rx $b]
}

# dummies tied to vss at both ends
hwire metal1 -0.5 11 87.3 0.3
hwire metal1 78.4 23.5 [rx 15] 0.3
foreach i {0 10 15} {
    rect metal1 [expr {[rx $i] - 0.3}] -0.5 [expr {[rx $i] + 0.3}] 0.2
    rect metal1 [expr {[rx $i] - 0.3}] 77.6 [expr {[rx $i] + 0.3}] 78.4
}
vwire metal1 23.5 78.4 84 0.3

# CAPACITOR ARRAY
# Two rows of eight sites at 8.5 um pitch, centred on x = 42 between the
# det_n and det_p stripes. The P and N units sit in crossed quads, each set
# closed under point reflection about the array centre, and det_n and det_p
# take the two middle sites of the upper row. The lower middle sites stay
# empty. The first-pole units are 5.75 um, the det units 6.3 um.
set rows {
    {P P P dn dp N N N}
    {N N N -  -  P P P}
}
set ycap {-15.5 -28.5}
proc cx {c} { return [expr {42 + 8.5 * ($c - 3.5)}] }

# TopMetal2 tracks run in channels between the rows, 2.5 um clear of every
# TopMetal1 plate, and each unit reaches its track over its own plate only.
# mid_p takes the channels above and below the array, mid_n the middle one,
# so the two never run side by side.
set ytop_p -9
set ymid_n -22
set ybot_p -35
set units {P 0 N 0}
for {set r 0} {$r < 2} {incr r} {
    set cy [lindex $ycap $r]
    for {set c 0} {$c < 8} {incr c} {
        set kind [lindex $rows $r $c]
        switch $kind {
            P  { set name CP1[format %c [expr {97 + [dict get $units P]}]]; dict incr units P }
            N  { set name CN1[format %c [expr {97 + [dict get $units N]}]]; dict incr units N }
            dp { set name CP2 }
            dn { set name CN2 }
            default { continue }
        }
        set side [expr {$kind in {dp dn} ? 6.3 : 5.75}]
        set half [expr {$side / 2.0 + 0.6}]
        device $name cap_cmim [cx $c] $cy $half $half w $side l $side
        switch $kind {
            P {
                stack [cx $c] $cy 6 7
                vwire metal7 [cx $c] $cy [expr {$r == 0 ? $ytop_p : $ybot_p}] 2.0
            }
            N {
                stack [cx $c] $cy 6 7
                vwire metal7 [cx $c] $cy $ymid_n 2.0
            }
            default {
                vwire metal6 [cx $c] [expr {$cy + 2.0}] $ydet 2.0
                stack [cx $c] $ydet 4 6
            }
        }
    }
}

# bottom plates on one vss plane
rect metal5 8.5 -32.25 75.5 -7.25
rect metal5 75.5 -32.25 88 -30.25

# mid_p: upper left and lower tracks joined on the left, down to metal3
hwire metal7 $ytop_p 5 [cx 2] 2.0
hwire metal7 $ybot_p 5 [cx 7] 2.0
vwire metal7 5 $ybot_p $b3 2.0
stack 5 $b3 3 7
hwire metal3 $b3 5 [rx 1]
vwire metal3 [rx 1] $b3 $b1

# mid_n: middle track out on the right, up to the mid_n track
hwire metal7 $ymid_n [cx 0] 79 2.0
vwire metal7 79 $ymid_n $b2 2.0
stack 79 $b2 3 7

# det_p and det_n leave as a pair below the filter row, away from sw
foreach {i cx} [list 8 37.75 9 46.25] {
    vwire metal2 [rx $i] $ybot $ydet
    stack [rx $i] $ydet 2 4
    hwire metal4 $ydet [rx $i] $cx
}

# SWITCH, INVERTERS, DIVIDER ENDS AND CLAMPS
mos MPSW sg13_lv_pmos 3 2 14 88
mos MNSW sg13_lv_nmos 1 2 19 88
mos MPEN1 sg13_lv_pmos 2 1 66 88
mos MNEN1 sg13_lv_nmos 1 1 70 88
mos MPEN2 sg13_lv_pmos 2 1 74 88
mos MNEN2 sg13_lv_nmos 1 1 78 88
mos MPDIV sg13_lv_pmos 3 1 62 8
mos MNDIV sg13_lv_nmos 1 1 67 8
mos MNCLN sg13_lv_nmos 0.5 1 72 8
mos MNCLP sg13_lv_nmos 0.5 1 12 8

# rails
hwire metal1 92.5 11 80.5 0.6
hwire metal1 84 10 87.3 0.6
stack 87 84 1 5
stack 87 -0.5 1 5
vwire metal5 87 -32.25 84 2.0
stack 80 92.5 1 3
vwire metal3 80 92.5 11

# guard rings to the rails
foreach {x w} {14 3 66 2 74 2} {
    rect metal1 [expr {$x - 0.3}] [expr {88 + [ring_y $w] - 0.1}] [expr {$x + 0.3}] 92.5
}
foreach {x w} {19.5 1 70.5 1 78.5 1} {
    rect metal1 [expr {$x - 0.3}] 84 [expr {$x + 0.3}] [expr {88 - [ring_y $w] + 0.1}]
}
foreach {x w} {67.5 1 72.5 0.5 12.5 0.5} {
    rect metal1 [expr {$x - 0.15}] -0.5 [expr {$x + 0.15}] [expr {8 - [ring_y $w] + 0.1}]
}
rect metal1 61.2 [expr {8 + [ring_y 3] - 0.1}] 61.6 11
stack 61.4 11 1 3
hwire metal3 11 61.4 80

# sw switch: outer strips in_p, middle strip sw, both out on metal3
foreach {x w} {14 3 19 1} {
    foreach dx {-0.51 0.51} { square via2 [expr {$x + $dx}] 88.19 0.2 }
    square via2 $x 87.78 0.2
    foreach side {1 -1} {
        set gy [expr {88 + $side * ($w / 2.0 + 0.22)}]
        rect metal2 [expr {$x - 0.355}] [expr {$gy - 0.145}] [expr {$x + 0.355}] [expr {$gy + 0.145}]
        rect metal1 [expr {$x - 0.05}] [expr {$gy - 0.105}] [expr {$x + 0.05}] [expr {$gy + 0.105}]
    }
}
rect metal3 13.34 88.09 [rx 1] 88.29
vwire metal3 [rx 1] 88.19 $ytop
square via2 [rx 1] $ytop 0.3
rect metal3 0 87.68 19.15 87.88
vwire metal2 14 89.72 95.7 0.2
vwire metal2 19 88.72 94.5 0.2
stack 14 95.7 2 4
stack 19 94.5 2 4

# enable inverters
mos_wire 66 88 2 85.5 91.2
mos_wire 70 88 1 85.5 91.2
mos_wire 74 88 2 85.5 95.7
mos_wire 78 88 1 85.5 95.7
hwire metal2 85.5 64.6 68.6
hwire metal2 85.5 72.6 76.6
vwire metal2 68.6 85.5 95.7
vwire metal2 76.6 85.5 94.5
stack 66 91.2 2 3
stack 70 91.2 2 3
hwire metal3 91.2 0 70
foreach {x y} {68.6 95.7 74 95.7 78 95.7 76.6 94.5} { stack $x $y 2 4 }

# enable buses on metal4
hwire metal4 95.7 8 84.5
hwire metal4 94.5 19 83
vwire metal4 8 12.5 95.7
vwire metal4 84.5 12.5 95.7
vwire metal4 83 13.5 94.5
hwire metal4 12.5 8 12
hwire metal4 12.5 62 84.5
hwire metal4 13.5 67 83

# divider ends and clamps
mos_wire 62 8 3 $b3 12.5
mos_wire 67 8 1 $b4 13.5
mos_wire 72 8 0.5 $b2 12.5
mos_wire 12 8 0.5 $b3 12.5
foreach {x y} {62 12.5 67 13.5 72 12.5 12 12.5} { stack $x $y 2 4 }
foreach {x y} {60.6 -3.6 65.6 -4.8 70.6 -2.4 10.6 -3.6} { stack $x $y 2 3 }

# PORTS
pin vdd metal1 40 92.5
pin vss metal1 40 84
pin en metal3 0.3 91.2
pin sw metal3 0.3 87.78
pin det_p metal4 [rx 9] $ydet
pin det_n metal4 [rx 8] $ydet

# The kit's cifoutput leaves EXTBlock off rppd, so it is drawn as a mask hint
# over the resistor row, 0.18 um beyond the poly.
select clear
property MASKHINTS_EXTBLOCK "24.32um -0.18um 55.68um 78.04um"

gds write dpa_detector.gds
quit -noprompt

load dpa_driver -force
set cuts {}

# PAINTING
proc um {v} { format %.3fum $v }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc sq {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Horizontal and vertical wires.
proc hw {layer y x1 x2 w} {
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}
proc vw {layer x y1 y2 w} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

# Cuts are painted last, so that no later wire lands on a contact.
proc via1 {x y} {
    sq metal1 $x $y 0.15
    sq metal2 $x $y 0.15
    lappend ::cuts [list via1 $x $y]
}
proc via2 {x y} {
    sq metal2 $x $y 0.15
    sq metal3 $x $y 0.15
    lappend ::cuts [list via2 $x $y]
}

# Taps: a rail of M1 over a substrate or well contact.
proc tap {type x1 x2 y} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# ROWS
# NMOS diffusion sits on y_n and PMOS diffusion hangs from y_p, gates facing
# the channel between the rows. Channel tracks: gn and gp on Metal3, the
# stage-to-stage nets on Metal2 along y_mid.
set y_n 1.0
set y_p 13.1
set y_vss 0.2
set y_vdd 13.9
set y_gn 6.4
set y_mid 6.9
set y_gp 7.4
set x_end 18.5

# DEVICES
# x is the centre of the fingers. The kit's cell has its origin 0.095 um off
# the diffusion centre, away from the gate contacts, so it is placed by origin.
proc mos {name model w nf x} {
    if {$model eq "pmos"} {
        set y [expr {$::y_p - $w/2.0 - 0.095}]
        set contacts {topc 0 botc 1}
    } else {
        set y [expr {$::y_n + $w/2.0 + 0.095}]
        set contacts {topc 1 botc 0}
    }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$model $name w $w l 0.13 nf $nf \
        {*}$contacts conn_gates 1 viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
    set ::dev($name) [list $model $w $nf $x]
}

# Strip k (0 at the left) of a device.
proc strip {name k} {
    lassign $::dev($name) model w nf x
    expr {$x + ($k - $nf/2.0) * 0.51}
}

# Source strip to its rail.
proc rail {name k} {
    lassign $::dev($name) model w
    set x [strip $name $k]
    if {$model eq "pmos"} {
        vw metal1 $x [expr {$::y_p - 0.2}] [expr {$::y_vdd - 0.2}] 0.26
    } else {
        vw metal1 $x [expr {$::y_vss + 0.2}] [expr {$::y_n + 0.2}] 0.26
    }
}

# Via on a strip near its gate end, and the y of that via.
proc landing {name k} {
    lassign $::dev($name) model w
    if {$model eq "pmos"} {
        set y [expr {$::y_p - $w + 0.27}]
    } else {
        set y [expr {$::y_n + $w - 0.27}]
    }
    via1 [strip $name $k] $y
    return $y
}

# Drain strip down or up to a channel track on Metal2, with a via to Metal3
# when the track is gp or gn.
proc drain {name k y_track {up 0}} {
    set x [strip $name $k]
    set y [landing $name $k]
    vw metal2 $x $y $y_track 0.3
    if {$up} { via2 $x $y_track }
}

# Gate bar y range of a device.
proc bar {name} {
    lassign $::dev($name) model w
    if {$model eq "pmos"} {
        list [expr {$::y_p - $w - 0.30}] [expr {$::y_p - $w - 0.14}]
    } else {
        list [expr {$::y_n + $w + 0.14}] [expr {$::y_n + $w + 0.30}]
    }
}

# Gate column at x_gate left of a PMOS and an NMOS: each gate bar runs out to
# it, and one M1 strip joins them across the channel.
proc gates {x_gate p n} {
    foreach name [list $p $n] {
        lassign $::dev($name) model w nf x
        lassign [bar $name] y1 y2
        set left [expr {$nf == 1 ? $x : $x - $nf * 0.255 + 0.1}]
        rect metal1 [expr {$x_gate - 0.13}] $y1 $left $y2
    }
    vw metal1 $x_gate [lindex [bar $n] 0] [lindex [bar $p] 1] 0.26
}

# ENABLE INVERTER
mos MENP pmos 1.0 1 1.5
mos MENN nmos 0.5 1 1.5
gates 0.795 MENP MENN
rail MENP 0
rail MENN 0
drain MENP 1 $y_mid
drain MENN 1 $y_mid
via1 0.795 $y_mid
hw metal2 $y_mid 0 0.795 0.3
hw metal2 $y_mid 1.755 2.605 0.3

# FIRST STAGE
# Gated by en_b: the enable devices on the left, the input pair on the right.
mos M1PE pmos 4.0 1 3.31
mos M1NE nmos 1.0 1 3.31
mos M1P pmos 4.0 1 5.12
mos M1N nmos 1.5 1 5.12
gates 2.605 M1PE M1NE
gates 4.415 M1P M1N
via1 2.605 $y_mid
rail M1PE 0
rail M1NE 0
rail M1N 0

# x1_p between the series PMOS, on M1 above the gates.
hw metal1 11.0 [strip M1PE 1] [strip M1P 0] 0.3

# x1: the enable pull-down joins on M2 across the NMOS row.
via1 [strip M1NE 1] 1.5
via1 [strip M1N 1] 1.5
hw metal2 1.5 [strip M1NE 1] [strip M1N 1] 0.3
vw metal2 [strip M1N 1] 1.5 $y_mid 0.3
drain M1P 1 $y_mid
hw metal2 $y_mid 5.375 6.225 0.3

# Input from the left edge on Metal3.
via1 4.415 7.4
sq metal2 4.415 7.4 0.2
via2 4.415 7.4
hw metal3 7.4 0 4.415 0.3

# SECOND STAGE
mos M2P pmos 4.0 2 7.185
mos M2N nmos 3.5 1 6.93
gates 6.225 M2P M2N
via1 6.225 $y_mid
rail M2P 0
rail M2P 2
rail M2N 0
drain M2P 1 $y_mid
drain M2N 1 $y_mid
hw metal2 $y_mid 7.185 8.545 0.3

# THIRD STAGE
mos M3P pmos 5.0 4 10.015
mos M3N nmos 4.5 2 9.505
gates 8.545 M3P M3N
via1 8.545 $y_mid
foreach k {0 2 4} { rail M3P $k }
foreach k {0 2} { rail M3N $k }
drain M3P 1 $y_mid
drain M3P 3 $y_mid
drain M3N 1 $y_mid
hw metal2 $y_mid 9.505 11.885 0.3

# LAST STAGE
# Crossed halves: the gp pull-up sits over the gn pull-down and the gn
# pull-up over the gp pull-down, so that gp and gn each run the full width of
# the stage on Metal3, side by side and of equal length to the edge.
mos M4PP pmos 5.0 6 13.865
mos M4NN nmos 4.0 4 13.355
mos M4NP pmos 2.5 1 17.41
mos M4PN nmos 2.5 2 16.9
gates 11.885 M4PP M4NN
gates 15.94 M4NP M4PN
via1 11.885 $y_mid
hw metal1 $y_mid 11.885 15.94 0.26
foreach k {0 2 4 6} { rail M4PP $k }
foreach k {0 2 4} { rail M4NN $k }
rail M4NP 0
foreach k {0 2} { rail M4PN $k }

foreach k {1 3 5} { drain M4PP $k $y_gp 1 }
drain M4PN 1 $y_gp 1
foreach k {1 3} { drain M4NN $k $y_gn 1 }
drain M4NP 1 $y_gn 1
set x_track [expr {[strip M4PP 1] - 0.3}]
hw metal3 $y_gp $x_track $x_end 0.4
hw metal3 $y_gn $x_track $x_end 0.4

# RAILS AND WELL
hw metal1 $y_vss 0 $x_end 0.6
tap psd 0.4 [expr {$x_end - 0.4}] $y_vss
hw metal1 $y_vdd 0 $x_end 0.6
tap nsd 0.4 [expr {$x_end - 0.4}] $y_vdd
rect nwell 0 7.7 $x_end 14.5

# CUTS
foreach c $cuts {
    lassign $c type x y
    sq $type $x $y 0.1
}

# PORTS
proc terminal {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
terminal vdd metal1 0.3 $y_vdd 1
terminal vss metal1 0.3 $y_vss 2
terminal en metal2 0.15 $y_mid 3
terminal in metal3 0.15 7.4 4
terminal gp metal3 [expr {$x_end - 0.15}] $y_gp 5
terminal gn metal3 [expr {$x_end - 0.15}] $y_gn 6

select top cell
gds write dpa_driver.gds
quit -noprompt

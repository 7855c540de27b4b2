load dpa_comparator
set mx 1
set cuts {}

# PAINTING
proc X {x} { expr {$::mx * $x} }

proc um {v} { format %.3fum $v }

proc rect {layer x1 y1 x2 y2} {
    set a [X $x1]
    set b [X $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $a] [um $y1] [um $b] [um $y2]
    paint $layer
}

proc sq {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Horizontal and vertical wires, 0.2 um wide unless given.
proc hw {layer y x1 x2 {w 0.2}} {
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}
proc vw {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

# Cuts are painted last, so that no later wire lands on a contact.
proc cut {type x y h} {
    lappend ::cuts [list $type [X $x] $y $h]
}

set metals {m1 m2 m3 m4 m5}
set vias {via1 via2 via3 via4}

# Via stack from metal 'from' up to metal 'to' (1 to 5); pads of 0.4 um
# on the inner metals meet their minimum area.
proc stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        set lower [lindex $::metals [expr {$k - 1}]]
        set upper [lindex $::metals $k]
        sq $lower $x $y [expr {$k == $from ? 0.15 : 0.2}]
        sq $upper $x $y [expr {$k + 1 == $to ? 0.15 : 0.2}]
        cut [lindex $::vias [expr {$k - 1}]] $x $y 0.1
    }
}

# Vertical M2 riser from a pin at y1 (via1) to a M3 track at y2 (via2);
# a short one is as wide as its via pads to leave no notch.
proc riser {x y1 y2} {
    vw m2 $x $y1 $y2 [expr {abs($y2 - $y1) < 0.8 ? 0.3 : 0.2}]
    stack $x $y1 1 2
    stack $x $y2 2 3
}

# DEVICES
# x is the centre, yb the bottom of the active area, gate "top" or "bottom".
proc mos {name model w l nf x yb gate} {
    set half [expr {$nf == 1 ? $l/2.0 + 0.34 : $l + 0.53}]
    if {$model eq "pmos"} { set half [expr {$half + 0.31}] }
    if {$gate eq "top"} {
        set below [expr {$model eq "pmos" ? 0.31 : 0.18}]
        set options {topc 1 botc 0}
    } else {
        set below 0.37
        set options {topc 0 botc 1}
    }
    set x0 [expr {[X $x] - $half}]
    set y0 [expr {$yb - $below}]
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sg13g2::sg13_lv_$model $name w $w l $l nf $nf \
        {*}$options viasrc 0 viadrn 0 viagate 0
}

# Gate pad centre of a device of width w whose active area starts at yb.
proc gate_y {yb w gate} {
    expr {$gate eq "top" ? $yb + $w + 0.22 : $yb - 0.22}
}

# Vertical M1 strip from a gate pad at y1 to y2, with a branch at y2 to a
# landing at xl (via1 and via2 up to a M3 track).
proc gate_landing {x y1 y2 xl} {
    vw m1 $x $y1 $y2 0.26
    hw m1 $y2 $x $xl 0.3
    stack $xl $y2 1 3
}

# Taps: a rail of M1 over a substrate or well contact.
proc tap {type x1 x2 y} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
}

# STRONGARM
# Mirrored about x = 0: the P half is drawn with mx = 1 and drawn again with
# mx = -1 as the N half, so dp, dn, xp and xn see the same wiring.
# Rows: PMOS at y 0, NMOS at -4.9, input cross-quad at -10.92 and -13.42.
set yp 0.0
set yn -4.9
set yq1 -10.92
set yq2 -13.42
set vdd_a 1.8
set vss_a -5.6
set vss_b -17.2

# Tracks: clk, xp, xn, then sp/sn and clk again, so that xp and xn see the
# same neighbours; dp/dn and inp/inn above and below the quad, ordered so
# that dp runs beside inp and dn beside inn for the same length.
set t_clk -0.9
set t_xp -1.6
set t_xn -2.3
set t_s -3.0
set t_d -7.9
set t_in -8.6
set b_inp -14.3
set b_dp -15.0
set b_dn -15.7
set b_inn -16.4

# Logic channel tracks, top to bottom.
set tr(A) -20.0
set tr(B) -20.7
set tr(C) -21.4
set tr(D) -22.1
set tr(E) -22.8
set tr(F) -23.5

foreach mx {1 -1} side {P N} {
    # Columns from the centre out: latch, reset of x, reset of d, inverter.
    mos MLP$side pmos 1.0 0.3 1 -2.34 $yp bottom
    mos MLN$side nmos 1.0 0.5 1 -2.34 $yn top
    mos MRX$side pmos 0.5 0.13 1 -3.9 $yp bottom
    mos MRD$side pmos 0.5 0.13 1 -5.4 $yp bottom
    mos MS${side}P pmos 0.3 0.5 1 -6.9 $yp bottom
    mos MS${side}N nmos 1.0 0.13 1 -6.9 $yn top

    # Sources to the rails.
    vw m1 -2.0 0.9 $vdd_a 0.26
    vw m1 -4.155 0.4 $vdd_a 0.26
    vw m1 -5.655 0.4 $vdd_a 0.26
    vw m1 -6.46 0.2 $vdd_a 0.26
    vw m1 -6.645 -4.8 $vss_a 0.26

    # x: latch drains and reset drain down to the channel.
    rect m2 -2.88 0.25 -2.58 -4.15
    stack -2.68 0.25 1 2
    stack -2.78 -4.15 1 2
    stack -2.73 [expr {$mx == 1 ? $t_xp : $t_xn}] 2 3
    riser -3.645 0.25 [expr {$mx == 1 ? $t_xp : $t_xn}]

    # Inverter of x to s, its output strap and the way down.
    rect m1 -7.47 0.07 -7.21 0.4
    rect m2 -7.44 0.25 -7.055 -4.15
    stack -7.34 0.25 1 2
    stack -7.155 -4.15 1 2
    stack -7.25 $t_s 2 3
    hw m3 $t_s -8.2 -7.25
    stack -8.2 $t_s 2 3
    vw m2 -8.2 $t_s [expr {$mx == 1 ? $tr(B) : $tr(A)}]
    if {$mx == -1} { stack -8.2 $tr(A) 2 3 }

    # Reset gates on clk.
    vw m1 -3.9 -0.22 $t_clk 0.26
    vw m1 -5.4 -0.22 $t_clk 0.26
    hw m1 $t_clk -5.4 -3.9 0.26
    stack -4.55 $t_clk 1 3

    # d: reset drain and latch source down to the track above the quad.
    riser -5.145 0.25 $t_d
    vw m2 -1.9 -4.65 -9.7
    stack -1.9 -4.65 1 2
    stack -1.9 $t_d 2 3
    stack -1.9 -9.7 1 2
    hw m3 $t_d -7.4 -1.9

    # Input units: upper row gate on top, lower row gate below.
    if {$mx == 1} {
        mos MINP1 nmos 1.5 1.0 2 -1.9 $yq1 top
        mos MINN2 nmos 1.5 1.0 2 -1.9 $yq2 bottom
        mos MDUM1 nmos 1.5 1.0 1 -4.77 $yq1 top
        mos MDUM3 nmos 1.5 1.0 1 -4.77 $yq2 bottom
    } else {
        mos MINN1 nmos 1.5 1.0 2 -1.9 $yq1 top
        mos MINP2 nmos 1.5 1.0 2 -1.9 $yq2 bottom
        mos MDUM2 nmos 1.5 1.0 1 -4.77 $yq1 top
        mos MDUM4 nmos 1.5 1.0 1 -4.77 $yq2 bottom
    }

    # Upper unit: gate bar up to the input track, drain already on d.
    hw m1 -9.2 -3.07 -0.73 0.16
    rect m1 -2.75 -9.28 -2.45 -8.98
    riser -2.6 -9.13 $t_in
    hw m3 $t_in -6.4 -2.6

    # Lower unit: drain and gate bar down to the crossed tracks below.
    riser -1.9 -13.15 [expr {$mx == 1 ? $b_dn : $b_dp}]
    hw m1 -13.64 -3.07 -0.73 0.16
    rect m1 -2.75 -14.02 -2.45 -13.72
    riser -2.6 -13.87 [expr {$mx == 1 ? $b_inn : $b_inp}]

    # Tail: outer stripes of both rows to the strap between them.
    foreach x {-3.28 -0.52} {
        rect m1 [expr {$x - 0.13}] -11.42 [expr {$x + 0.13}] -10.85
        rect m1 [expr {$x - 0.13}] -11.99 [expr {$x + 0.13}] -11.42
    }

    # Dummies: every terminal on vss.
    rect m1 -5.59 -9.6 -3.95 -9.12
    vw m2 -4.08 -9.35 $vss_a
    stack -4.08 -9.35 1 2
    stack -4.08 $vss_a 1 2
    rect m1 -5.59 -13.72 -3.95 -13.25
    vw m2 -4.08 -13.5 $vss_b
    stack -4.08 -13.5 1 2
    stack -4.08 $vss_b 1 2

    # d and inp spines between the core and the capacitors.
    vw m2 -7.4 -6.3 [expr {$mx == 1 ? $b_dp : $b_dn}]
    stack -7.4 $t_d 2 3
    stack -7.4 [expr {$mx == 1 ? $b_dp : $b_dn}] 2 3
    vw m2 -6.4 $t_in [expr {$mx == 1 ? $b_inp : $b_inn}]
    stack -6.4 $t_in 2 3
    stack -6.4 [expr {$mx == 1 ? $b_inp : $b_inn}] 2 3

    # Integrating capacitors, top plates on vss.
    set cap [expr {$mx == 1 ? "CIP" : "CIN"}]
    foreach k {1 2} y {-4.0 -12.0} {
        box [um [expr {[X -12.75] - 3.75}]] [um [expr {$y - 3.75}]] \
            [um [expr {[X -12.75] - 3.75}]] [um [expr {$y - 3.75}]]
        magic::gencell sg13g2::cap_cmim $cap$k w 6.3 l 6.3
    }
    foreach y {-6.3 -12.0} {
        rect m5 -9.1 [expr {$y - 0.2}] -7.2 [expr {$y + 0.2}]
        stack -7.4 $y 2 5
    }
    rect m6 -13.6 -9.1 -11.9 -6.9
    rect m6 -18.6 -5.0 -15.5 -3.0
    rect m5 -18.5 -5.9 -17.1 -3.2
    cut via5 -17.8 -4.0 0.31
    stack -17.8 $vss_a 1 5
    vw m2 -17.8 $vss_a $vss_b
    stack -17.8 $vss_b 1 2
}
set mx 1

# Latch and inverter gates; the latch gates take the other side's x.
gate_landing -2.34 -0.22 $t_xn -1.44
gate_landing 2.34 -0.22 $t_xp 1.44
vw m1 -2.34 $t_xn -3.68 0.26
vw m1 2.34 $t_xp -3.68 0.26
gate_landing -6.9 -0.22 $t_xp -6.0
gate_landing 6.9 -0.22 $t_xn 6.0
vw m1 -6.9 $t_xp -3.68 0.26
vw m1 6.9 $t_xn -3.68 0.26
hw m3 $t_xp -6.0 1.44
hw m3 $t_xn -1.44 6.0
hw m3 $t_clk -4.55 4.55
hw m3 $t_s -4.55 4.55

# Tail device under the rail, clk from the channel at x = 0.
mos MTAIL nmos 0.5 1.0 1 0 -7.1 top
rect m1 -0.13 -6.46 0.13 -6.08
vw m2 0 $t_clk -6.23
stack 0 $t_clk 2 3
stack 0 $t_s 2 3
stack 0 -6.23 1 2
vw m2 -0.69 -6.85 $vss_a
stack -0.69 -6.85 1 2
stack -0.69 $vss_a 1 2
rect m1 0.56 -7.45 0.82 -6.67
rect m1 -0.15 -7.45 0.82 -7.15
vw m2 0 -7.3 -11.27
stack 0 -7.3 1 2
stack 0 -11.27 1 2
hw m1 -11.27 -3.41 3.41 0.3

# Crossed tracks below the quad.
hw m3 $b_dp -7.4 1.9
hw m3 $b_dn -1.9 7.4
hw m3 $b_inp -6.4 2.6
hw m3 $b_inn -2.6 6.4

# Rails and wells of the StrongARM.
rect nwell -8.3 -0.45 8.3 2.4
tap nsd -7.9 7.9 $vdd_a
hw m1 $vdd_a -19.2 8.0 0.4
tap psd -7.9 7.9 $vss_a
hw m1 $vss_a -18.2 18.2 0.4
tap psd -14.5 22.0 $vss_b
hw m1 $vss_b -18.2 22.0 0.4

# LOGIC
# One column per gate input: NMOS above with its gate below, PMOS below
# with its gate on top, the gate strip through the channel between them.
set ydn -19.1
set ydp -24.4
set vdd_b -27.0

# name x  nmos w l  pmos w l  gate track landing
set columns {
    1  -13.0  MQN1  0.5 0.13  MQP1 1.0 0.13  A -13.9
    2  -11.2  MQN2  0.5 0.13  MQP2 1.0 0.13  D -10.3
    3  -9.4   MQBN1 0.5 0.13  MQBP1 1.0 0.13 B -8.2
    4  -7.0   MQBN2 0.5 0.13  MQBP2 1.0 0.13 C -7.9
    5  -5.2   MON   1.0 0.13  MOP  2.0 0.13  D -6.1
    6  -3.4   MOBN  0.5 0.13  MOBP 1.0 0.13  C -4.3
    7  -1.6   MWN1  0.5 0.13  MWP1 1.0 0.13  B -2.5
    8  0.2    MWN2  0.5 0.13  MWP2 1.0 0.13  C -0.7
    9  2.0    MWN4  0.5 0.13  MWP4 1.0 0.13  E 1.1
    10 3.8    MWN3  0.5 0.13  MWP3 1.0 0.13  A 2.9
    11 5.6    MVN   0.3 0.5   MVP  0.3 0.5   F 4.7
    12 10.2   MD1N  0.3 1.6   MD1P 0.5 0.13  B 11.1
    13 13.4   MD2N  0.5 0.13  MD2P 0.3 1.6   C 12.5
    14 16.6   MD3N  0.3 1.6   MD3P 0.5 0.13  D 15.7
    15 19.0   MVN1  0.5 0.13  MVP1 1.0 0.13  F 19.9
    16 20.8   MVN2  0.5 0.13  MVP2 1.0 0.13  B 19.9
}
foreach {k x nn nw nl pn pw pl track xl} $columns {
    mos $nn nmos $nw $nl 1 $x $ydn bottom
    mos $pn pmos $pw $pl 1 $x [expr {$ydp - $pw}] top
    set sn($k) [expr {$nl/2.0 + 0.19}]
    set sp($k) [expr {$pl/2.0 + 0.19}]
    set nw_($k) $nw
    set pw_($k) $pw
    set xc($k) $x
    gate_landing $x [gate_y $ydn $nw bottom] $tr($track) $xl
    vw m1 $x $tr($track) [gate_y [expr {$ydp - $pw}] $pw top] 0.26
}

# Pin x of a column's left (L) or right (R) stripe, NMOS (n) or PMOS (p).
proc stripe {k side kind} {
    set d [expr {$kind eq "n" ? $::sn($k) : $::sp($k)}]
    expr {$side eq "L" ? $::xc($k) - $d : $::xc($k) + $d}
}

# Short M1 patches make room for a via on the 0.3 um wide devices.
foreach k {11 12 14} { foreach s {L R} { rect m1 [expr {[stripe $k $s n] - 0.13}] -19.03 [expr {[stripe $k $s n] + 0.13}] -18.7 } }
foreach k {11 13} { foreach s {L R} { rect m1 [expr {[stripe $k $s p] - 0.13}] -24.8 [expr {[stripe $k $s p] + 0.13}] -24.47 } }

# Sources to the rails.
foreach {k s} {1 L 2 R 3 L 4 R 5 L 6 R 8 R 9 L 11 L 12 R 13 L 14 L 15 L 16 R} {
    vw m1 [stripe $k $s n] [expr {$ydn + $nw_($k) - 0.1}] $vss_b 0.26
}
foreach {k s} {1 L 3 L 5 L 6 R 7 L 8 R 11 L 12 R 13 L 14 R 15 L} {
    vw m1 [stripe $k $s p] [expr {$ydp - $pw_($k) + 0.1}] $vdd_b 0.26
}

# Series and parallel nodes between neighbours.
foreach {a b} {1 2 7 8 9 10 15 16} { hw m1 -18.85 [stripe $a R n] [stripe $b L n] }
foreach {a b} {1 2 3 4 7 8 9 10 15 16} { hw m1 -24.65 [stripe $a R p] [stripe $b L p] }

# Drains to the tracks: NMOS pins go down, PMOS pins go up.
proc npin {k s t} { riser [stripe $k $s n] -18.85 $::tr($t) }
proc ppin {k s t} { riser [stripe $k $s p] -24.65 $::tr($t) }
proc strap {k s t} {
    set x [stripe $k $s n]
    vw m2 $x -18.85 -24.65
    stack $x -18.85 1 2
    stack $x -24.65 1 2
    stack $x $::tr($t) 2 3
}
npin 2 L C
ppin 2 R C
npin 3 R D
npin 4 L D
ppin 4 R D
strap 5 R C
strap 6 L E
npin 7 L F
ppin 7 R D
ppin 9 L F
ppin 9 R D
strap 10 R F
strap 11 R B
npin 12 L C
ppin 12 L C
npin 13 R D
ppin 13 R D
npin 14 R B
ppin 14 L B
npin 16 L E
ppin 16 R E

# Tracks.
hw m3 $tr(A) -13.9 8.2
hw m3 $tr(B) -8.2 -2.5
hw m3 $tr(B) 6.04 11.1
hw m3 $tr(B) 16.345 19.9
hw m3 $tr(C) -11.455 -7.9
hw m3 $tr(C) -4.945 -0.7
hw m3 $tr(C) 9.21 12.5
hw m3 $tr(D) -10.3 -6.1
hw m3 $tr(D) -1.345 2.255
hw m3 $tr(D) 13.655 15.7
hw m3 $tr(E) -3.655 1.1
hw m3 $tr(E) 20.545 21.055
hw m3 $tr(F) -1.855 19.9

# Rails and well of the logic, vdd tied to the StrongARM's on the left.
rect nwell -14.9 -27.6 22.0 -24.0
tap nsd -14.5 21.6 $vdd_b
hw m1 $vdd_b -19.2 22.0 0.4
vw m2 -19.0 $vdd_b $vdd_a
stack -19.0 $vdd_a 1 2
stack -19.0 $vdd_b 1 2

# CUTS
foreach c $cuts {
    lassign $c type x y h
    set mx 1
    sq $type $x $y $h
}

# PORTS
proc terminal {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
terminal vdd metal1 0 $vdd_a
terminal vss metal1 0 $vss_a
terminal clk metal3 0 $t_clk
terminal inp metal2 -6.4 -12.0
terminal inn metal2 6.4 -12.0
terminal out metal2 [stripe 5 R n] -22.5
terminal valid metal3 20.8 $tr(E)

select top cell
gds write dpa_comparator.gds
quit -noprompt

file delete -force dpa_output.mag
load dpa_output -force

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    select cell $cell
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move to [expr {[lindex $b 0] + $dx}]um [expr {[lindex $b 1] + $dy}]um
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make $index
}

# RESISTANCE INPUTS
# From the kit's Magic extraction tech, typical / high corner:
#   Metal1 110 / 135 mohm/sq, Metal2-Metal5 88 / 103 mohm/sq, TopMetal1 18 / 21 mohm/sq
#   Via1-Via4 9 / 20 ohm per cut, TopVia1 2.2 / 4 ohm per cut
# Each source or drain strip takes 5 stacked Via1/Via2 cuts. The PMOS has 20 of
# each kind, the NMOS 8 sources and 7 drains. The sw stack has 162 Via3 and Via4
# cuts and 32 TopVia1 cuts.

# GEOMETRY
# Device origins sit at the centre of the generated cells.
set yp 5.5                ;# PMOS centre above the sw spine
set yn -5.5               ;# NMOS centre below it
set pitch 0.51            ;# source/drain strip pitch of the kit's 0.13 um fingers
set strip 0.1             ;# half width of the via stack on each source/drain

# OUTPUT DEVICES
# PMOS 39 x 5 um and NMOS 14 x 5 um, gates contacted at both ends through the
# kit's gate bars, each in its own tap ring. The generator's full-length Metal2
# on every source and drain is left out, and the contacts cover 90% of each
# strip. Side-by-side source and drain strips are most of the device's
# capacitance on sw (about 150 aF per um of run on each metal).
box 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos xmp w 5 l 0.13 nf 39 guard 1 conn_gates 1 viasrc 0 viadrn 0 diffcov 90
place xmp 0 $yp

box 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos xmn w 5 l 0.13 nf 14 guard 1 conn_gates 1 viasrc 0 viadrn 0 diffcov 90
place xmn 0 $yn

# PMOS STRAPS
# Even strips are sources (vdd), odd strips drains (sw). The outer strips are
# sources, as the schematic's junction areas assume. Each strip is stacked to
# Metal3 over its own half only, so neighbouring Metal2 pieces never run side by
# side.
set x0 [expr {-19.5 * $pitch}]
for {set k 0} {$k <= 39} {incr k} {
    set x [expr {$x0 + $k * $pitch}]
    if {$k % 2 == 0} {
        set y1 [expr {$yp + 0.2}]
    } else {
        set y1 [expr {$yp - 2.135}]
    }
    rect via1 [expr {$x - $strip}] $y1 [expr {$x + $strip}] [expr {$y1 + 1.935}]
    rect via2 [expr {$x - $strip}] $y1 [expr {$x + $strip}] [expr {$y1 + 1.935}]
}
rect metal3 -10.1 [expr {$yp + 0.2}] 10.1 [expr {$yp + 7.0}]

# The ring is tied on its short sides. Widening its long sides would bring wide
# Metal1 within 0.22 um of the gate bars (M1.e).
foreach side {-1 1} {
    set xi [expr {$side * 10.375}]
    set xo [expr {$side * 11.2}]
    rect metal1 $xi [expr {$yp - 2}] $xo [expr {$yp + 2}]
    rect via1 [expr {$side * 10.5}] [expr {$yp - 1.9}] [expr {$side * 11.1}] [expr {$yp + 1.9}]
    rect via2 [expr {$side * 10.5}] [expr {$yp - 1.9}] [expr {$side * 11.1}] [expr {$yp + 1.9}]
    rect metal3 [expr {$side * 10.5}] [expr {$yp - 2}] [expr {$side * 11.2}] 12.5
}

# NMOS STRAPS
set x0 [expr {-7 * $pitch}]
for {set k 0} {$k <= 14} {incr k} {
    set x [expr {$x0 + $k * $pitch}]
    if {$k % 2 == 0} {
        set y1 [expr {$yn - 2.135}]
    } else {
        set y1 [expr {$yn + 0.2}]
    }
    rect via1 [expr {$x - $strip}] $y1 [expr {$x + $strip}] [expr {$y1 + 1.935}]
    rect via2 [expr {$x - $strip}] $y1 [expr {$x + $strip}] [expr {$y1 + 1.935}]
}
rect metal3 -3.72 [expr {$yn - 7.0}] 3.72 [expr {$yn - 0.2}]

foreach side {-1 1} {
    set xi [expr {$side * 4.0}]
    set xo [expr {$side * 4.85}]
    rect metal1 $xi [expr {$yn - 2}] $xo [expr {$yn + 2}]
    rect via1 [expr {$side * 4.15}] [expr {$yn - 1.9}] [expr {$side * 4.75}] [expr {$yn + 1.9}]
    rect via2 [expr {$side * 4.15}] [expr {$yn - 1.9}] [expr {$side * 4.75}] [expr {$yn + 1.9}]
    rect metal3 [expr {$side * 4.15}] -12.5 [expr {$side * 4.85}] [expr {$yn + 2}]
}

# SUPPLY STRAPS
# Metal3 and Metal4 in parallel, 3 um wide.
rect metal3 -14 9.5 12 12.5
rect metal4 -14 9.5 12 12.5
rect via3 -13.6 9.8 11.6 12.2
rect metal3 -14 -12.5 20 -9.5
rect metal4 -14 -12.5 20 -9.5
rect via3 -13.6 -12.2 13.6 -9.8

# SW SPINE
# Drain straps of both devices, joined by a Metal3 spine no wider than the NMOS
# and stacked up to TopMetal1 for the run to the capacitors.
rect metal3 -10.1 [expr {$yp - 2.4}] 10.1 [expr {$yp - 0.2}]
rect metal3 -3.72 [expr {$yn + 0.2}] 3.72 [expr {$yn + 2.4}]
rect metal3 -4 [expr {$yn + 2.4}] 4 [expr {$yp - 2.4}]
rect via3 -3.6 -1.9 3.6 1.9
rect via4 -3.6 -1.9 3.6 1.9
rect via5 -3.6 -1.9 3.6 1.9

# GATES
# Both gate bars of each device are tied outside its ring on Metal2.
rect metal2 -11.6 [expr {$yp + 2.62}] -9.9 [expr {$yp + 2.82}]
rect metal2 -11.6 [expr {$yp - 2.82}] -9.9 [expr {$yp - 2.62}]
rect metal2 -12.1 [expr {$yp - 2.82}] -11.6 [expr {$yp + 2.82}]
rect metal2 -16 [expr {$yp - 0.25}] -11.6 [expr {$yp + 0.25}]

rect metal2 -5.6 [expr {$yn + 2.62}] -3.5 [expr {$yn + 2.82}]
rect metal2 -5.6 [expr {$yn - 2.82}] -3.5 [expr {$yn - 2.62}]
rect metal2 -6.1 [expr {$yn - 2.82}] -5.6 [expr {$yn + 2.82}]
rect metal2 -16 [expr {$yn - 0.25}] -5.6 [expr {$yn + 0.25}]

# CAPACITORS
# The top plates (TopMetal1) are sw, so the large bottom plates stay off sw.
# CSH is one 43 um unit. CB is split into three 66.37 um units because the
# kit's MIM PCell stops at 8 pF. The Magic generator's own 30 um limit is raised
# to 75 um, because sixteen 30 um units would put about 110 fF of plate-edge
# fringe on sw. For the same reason the units sit at the least MIM spacing
# (0.6 um), and their top plates are merged into one. CSH's and CB's bottom
# plates are both wider than 10 um and face each other over 44 um, so they keep
# the 0.6 um of M5.f between them.
set xs 36.1               ;# CSH centre, bottom plate 44.2 um from x = 14
set xb0 92.585            ;# first CB unit, MIM 1.8 um from CSH's: plates 0.6 um apart
set cb_pitch 66.97        ;# 66.37 um MIM plus 0.6 um

box ${xs}um 0 ${xs}um 0
magic::gencell sg13g2::cap_cmim xcsh w 43 l 43 wmax 75 lmax 75
place xcsh $xs 0

for {set i 0} {$i < 3} {incr i} {
    set x [expr {$xb0 + $i * $cb_pitch}]
    box ${x}um 0 ${x}um 0
    magic::gencell sg13g2::cap_cmim xcb$i w 66.37 l 66.37 wmax 75 lmax 75
    place xcb$i $x 0
}

# Bottom plates: CSH to vss, the three CB units merged into rf_out.
set xb2 [expr {$xb0 + 2 * $cb_pitch}]
rect metal5 [expr {$xb0 - 33.785}] -33.785 [expr {$xb2 + 33.785}] 33.785
rect via4 14.4 -12.2 19.6 -9.8

# Top plates: the spine runs into CSH, and every gap between plates is filled.
rect metal6 -4 -5 [expr {$xs - 21}] 5
rect metal6 [expr {$xs + 21}] -21.3 [expr {$xb0 - 32.7}] 21.3
rect metal6 [expr {$xb0 + 32.7}] -32.985 [expr {$xb2 - 32.7}] 32.985

# PORTS
set xr [expr {$xb2 + 33.785}]
rect metal5 [expr {$xr - 1}] -5 [expr {$xr + 3}] 5
pin vdd metal4 -14 9.5 -11 12.5 1
pin vss metal4 -14 -12.5 -11 -9.5 2
pin gp metal2 -16 [expr {$yp - 0.25}] -15 [expr {$yp + 0.25}] 3
pin gn metal2 -16 [expr {$yn - 0.25}] -15 [expr {$yn + 0.25}] 4
pin sw metal6 11 -5 13 5 5
pin rf_out metal5 [expr {$xr + 1}] -5 [expr {$xr + 3}] 5 6

select top cell
gds write dpa_output.gds
quit -noprompt

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=in}
C {opin.sym} -200 -80 0 0 {name=p5 lab=gp}
C {opin.sym} -200 -50 0 0 {name=p6 lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l8 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 0 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {enable inverter, static} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 2 0 {name=l11 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 130 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 100 2 0 {name=l14 sig_type=std_logic lab=vss}
T {enable inverter, static} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M1PE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -130 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -70 2 0 {name=l16 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 380 -100 0 0 {name=l17 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 -100 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {opens pull-up when disabled} 490 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -30 2 0 {name=l19 sig_type=std_logic lab=x1_p}
C {lab_pin.sym} 420 30 2 0 {name=l20 sig_type=std_logic lab=x1}
C {lab_pin.sym} 380 0 0 0 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 0 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {light load on buffer output} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M1N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 70 2 0 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 420 130 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l25 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 100 2 0 {name=l26 sig_type=std_logic lab=vss}
T {light load on buffer output} 490 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M1NE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 170 2 0 {name=l27 sig_type=std_logic lab=x1}
C {lab_pin.sym} 420 230 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 200 2 0 {name=l30 sig_type=std_logic lab=vss}
T {holds x1 low when disabled} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 2 0 {name=l32 sig_type=std_logic lab=x2}
C {lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 820 0 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {taper about three} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M2N l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.19p ad=1.19p ps=7.68u pd=7.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 70 2 0 {name=l35 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 130 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l37 sig_type=std_logic lab=x1}
C {lab_pin.sym} 820 100 2 0 {name=l38 sig_type=std_logic lab=vss}
T {taper about three} 890 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3P l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -30 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 2 0 {name=l40 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1180 0 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 0 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {taper about three} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M3N l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.06p ad=1.71p ps=19.36u pd=9.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 70 2 0 {name=l43 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1220 130 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l45 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 100 2 0 {name=l46 sig_type=std_logic lab=vss}
T {taper about three} 1290 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M4PP l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=7.2p ad=5.7p ps=42.88u pd=32.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -130 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -70 2 0 {name=l48 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1580 -100 0 0 {name=l49 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1620 -100 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {fast gp rise, PMOS off first} 1690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M4PN l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.7p ad=0.95p ps=11.36u pd=5.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 2 0 {name=l51 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1620 30 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l53 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1620 0 2 0 {name=l54 sig_type=std_logic lab=vss}
T {slow gp fall, sets dead time at sw rise} 1690 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M4NP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 170 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 230 2 0 {name=l56 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1580 200 0 0 {name=l57 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1620 200 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {slow gn rise, sets dead time at sw fall} 1690 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M4NN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 270 2 0 {name=l59 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1620 330 2 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l61 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1620 300 2 0 {name=l62 sig_type=std_logic lab=vss}
T {fast gn fall, NMOS off first} 1690 290 0 0 0.2 0.2 {}

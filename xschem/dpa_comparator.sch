v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -400 0 0 {name=p6 lab=out}
C {opin.sym} -400 -360 0 0 {name=p7 lab=valid}
T {STRONGARM} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -780 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -810 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -750 2 0 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 -780 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -780 2 0 {name=l11 sig_type=std_logic lab=vdd}
T {precharge within clk low} 70 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -780 0 0 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -810 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -750 2 0 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 -780 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -780 2 0 {name=l15 sig_type=std_logic lab=vdd}
T {precharge within clk low} 470 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MRXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -670 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -610 2 0 {name=l17 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 -640 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -640 2 0 {name=l19 sig_type=std_logic lab=vdd}
T {precharge within clk low} 70 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -640 0 0 {name=MRXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -670 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -610 2 0 {name=l21 sig_type=std_logic lab=xn}
C {lab_pin.sym} 380 -640 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -640 2 0 {name=l23 sig_type=std_logic lab=vdd}
T {precharge within clk low} 470 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MLPP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -530 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -470 2 0 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 -500 0 0 {name=l26 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 -500 2 0 {name=l27 sig_type=std_logic lab=vdd}
T {long, latch offset below 1 mV} 70 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MLPN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -530 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -470 2 0 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 380 -500 0 0 {name=l30 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 -500 2 0 {name=l31 sig_type=std_logic lab=vdd}
T {long, latch offset below 1 mV} 470 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MLNP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -390 2 0 {name=l32 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 -330 2 0 {name=l33 sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 -360 0 0 {name=l34 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 -360 2 0 {name=l35 sig_type=std_logic lab=vss}
T {long, latch offset below 1 mV} 70 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=MLNN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -390 2 0 {name=l36 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 -330 2 0 {name=l37 sig_type=std_logic lab=dn}
C {lab_pin.sym} 380 -360 0 0 {name=l38 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 -360 2 0 {name=l39 sig_type=std_logic lab=vss}
T {long, latch offset below 1 mV} 470 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=MINP1 l=1u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -250 2 0 {name=l40 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 -190 2 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -220 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -220 2 0 {name=l43 sig_type=std_logic lab=vss}
T {cross-quad unit with MINP2, offset sigma about 2.3 mV} 70 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=MINN1 l=1u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -250 2 0 {name=l44 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 -190 2 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -220 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 -220 2 0 {name=l47 sig_type=std_logic lab=vss}
T {cross-quad unit with MINN2, offset sigma about 2.3 mV} 470 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MTAIL l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 -90 2 0 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -30 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -60 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -60 2 0 {name=l51 sig_type=std_logic lab=vss}
T {weak tail, integrates over RF periods} 270 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=CIP1 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -330 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -270 2 0 {name=l53 sig_type=std_logic lab=dp}
T {integration averages 403 MHz ripple, top plate on vss} -230 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=CIP2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 2 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -170 2 0 {name=l55 sig_type=std_logic lab=dp}
T {integration averages 403 MHz ripple, top plate on vss} -230 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=CIN1 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 2 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -270 2 0 {name=l57 sig_type=std_logic lab=dn}
T {integration averages 403 MHz ripple, top plate on vss} 770 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CIN2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -170 2 0 {name=l59 sig_type=std_logic lab=dn}
T {integration averages 403 MHz ripple, top plate on vss} 770 -180 0 0 0.15 0.15 {}
T {LOW THRESHOLD INVERTERS} 1000 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -780 0 0 {name=MSPP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -810 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -750 2 0 {name=l61 sig_type=std_logic lab=sp}
C {lab_pin.sym} 980 -780 0 0 {name=l62 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 -780 2 0 {name=l63 sig_type=std_logic lab=vdd}
T {weak, trips below latch midpoint} 1070 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -660 0 0 {name=MSPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -690 2 0 {name=l64 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 -630 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -660 0 0 {name=l66 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 -660 2 0 {name=l67 sig_type=std_logic lab=vss}
T {strong, trips below latch midpoint} 1070 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MSNP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -530 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -470 2 0 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} 980 -500 0 0 {name=l70 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 -500 2 0 {name=l71 sig_type=std_logic lab=vdd}
T {weak, trips below latch midpoint} 1070 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=MSNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -410 2 0 {name=l72 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 -350 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -380 0 0 {name=l74 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 -380 2 0 {name=l75 sig_type=std_logic lab=vss}
T {strong, trips below latch midpoint} 1070 -360 0 0 0.15 0.15 {}
T {SR LATCH} 1400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -780 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -810 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -750 2 0 {name=l77 sig_type=std_logic lab=q_m}
C {lab_pin.sym} 1380 -780 0 0 {name=l78 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1420 -780 2 0 {name=l79 sig_type=std_logic lab=vdd}
T {nor, holds out in reset} 1470 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -660 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -690 2 0 {name=l80 sig_type=std_logic lab=q_m}
C {lab_pin.sym} 1420 -630 2 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 -660 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 -660 2 0 {name=l83 sig_type=std_logic lab=vdd}
T {nor, holds out in reset} 1470 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -540 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -570 2 0 {name=l84 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 -510 2 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -540 0 0 {name=l86 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1420 -540 2 0 {name=l87 sig_type=std_logic lab=vss}
T {nor, holds out in reset} 1470 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -420 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -450 2 0 {name=l88 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 -390 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -420 0 0 {name=l90 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 -420 2 0 {name=l91 sig_type=std_logic lab=vss}
T {nor, holds out in reset} 1470 -400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -780 0 0 {name=MQBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -810 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -750 2 0 {name=l93 sig_type=std_logic lab=qb_m}
C {lab_pin.sym} 1780 -780 0 0 {name=l94 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1820 -780 2 0 {name=l95 sig_type=std_logic lab=vdd}
T {nor, holds out in reset} 1870 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -660 0 0 {name=MQBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -690 2 0 {name=l96 sig_type=std_logic lab=qb_m}
C {lab_pin.sym} 1820 -630 2 0 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 -660 0 0 {name=l98 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -660 2 0 {name=l99 sig_type=std_logic lab=vdd}
T {nor, holds out in reset} 1870 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -540 0 0 {name=MQBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -570 2 0 {name=l100 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 -510 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -540 0 0 {name=l102 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1820 -540 2 0 {name=l103 sig_type=std_logic lab=vss}
T {nor, holds out in reset} 1870 -520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -420 0 0 {name=MQBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -450 2 0 {name=l104 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 -390 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -420 0 0 {name=l106 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -420 2 0 {name=l107 sig_type=std_logic lab=vss}
T {nor, holds out in reset} 1870 -400 0 0 0.15 0.15 {}
T {OUTPUT} 2200 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -780 0 0 {name=MOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -810 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -750 2 0 {name=l109 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 -780 0 0 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 -780 2 0 {name=l111 sig_type=std_logic lab=vdd}
T {drives one buf_1} 2270 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -660 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -690 2 0 {name=l112 sig_type=std_logic lab=out}
C {lab_pin.sym} 2220 -630 2 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -660 0 0 {name=l114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 -660 2 0 {name=l115 sig_type=std_logic lab=vss}
T {drives one buf_1} 2270 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -500 0 0 {name=MOBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -530 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -470 2 0 {name=l117 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2180 -500 0 0 {name=l118 sig_type=std_logic lab=out}
C {lab_pin.sym} 2220 -500 2 0 {name=l119 sig_type=std_logic lab=vdd}
T {senses the out port itself} 2270 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -380 0 0 {name=MOBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -410 2 0 {name=l120 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2220 -350 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -380 0 0 {name=l122 sig_type=std_logic lab=out}
C {lab_pin.sym} 2220 -380 2 0 {name=l123 sig_type=std_logic lab=vss}
T {senses the out port itself} 2270 -360 0 0 0.15 0.15 {}
T {VALID} 2600 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -780 0 0 {name=MWP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -810 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -750 2 0 {name=l125 sig_type=std_logic lab=wait_m}
C {lab_pin.sym} 2580 -780 0 0 {name=l126 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2620 -780 2 0 {name=l127 sig_type=std_logic lab=vdd}
T {aoi22, high until out agrees} 2670 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -660 0 0 {name=MWP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -690 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -630 2 0 {name=l129 sig_type=std_logic lab=wait_m}
C {lab_pin.sym} 2580 -660 0 0 {name=l130 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 -660 2 0 {name=l131 sig_type=std_logic lab=vdd}
T {aoi22, high until out agrees} 2670 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -780 0 0 {name=MWP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -810 2 0 {name=l132 sig_type=std_logic lab=wait_m}
C {lab_pin.sym} 3020 -750 2 0 {name=l133 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 2980 -780 0 0 {name=l134 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3020 -780 2 0 {name=l135 sig_type=std_logic lab=vdd}
T {aoi22, high until out agrees} 3070 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -660 0 0 {name=MWP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -690 2 0 {name=l136 sig_type=std_logic lab=wait_m}
C {lab_pin.sym} 3020 -630 2 0 {name=l137 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 2980 -660 0 0 {name=l138 sig_type=std_logic lab=outb}
C {lab_pin.sym} 3020 -660 2 0 {name=l139 sig_type=std_logic lab=vdd}
T {aoi22, high until out agrees} 3070 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -500 0 0 {name=MWN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -530 2 0 {name=l140 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 2620 -470 2 0 {name=l141 sig_type=std_logic lab=wait_p}
C {lab_pin.sym} 2580 -500 0 0 {name=l142 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2620 -500 2 0 {name=l143 sig_type=std_logic lab=vss}
T {aoi22, high until out agrees} 2670 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -380 0 0 {name=MWN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2620 -410 2 0 {name=l144 sig_type=std_logic lab=wait_p}
C {lab_pin.sym} 2620 -350 2 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -380 0 0 {name=l146 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 -380 2 0 {name=l147 sig_type=std_logic lab=vss}
T {aoi22, high until out agrees} 2670 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -500 0 0 {name=MWN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -530 2 0 {name=l148 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 3020 -470 2 0 {name=l149 sig_type=std_logic lab=wait_n}
C {lab_pin.sym} 2980 -500 0 0 {name=l150 sig_type=std_logic lab=sn}
C {lab_pin.sym} 3020 -500 2 0 {name=l151 sig_type=std_logic lab=vss}
T {aoi22, high until out agrees} 3070 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -380 0 0 {name=MWN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -410 2 0 {name=l152 sig_type=std_logic lab=wait_n}
C {lab_pin.sym} 3020 -350 2 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 -380 0 0 {name=l154 sig_type=std_logic lab=outb}
C {lab_pin.sym} 3020 -380 2 0 {name=l155 sig_type=std_logic lab=vss}
T {aoi22, high until out agrees} 3070 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -780 0 0 {name=MVP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -810 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -750 2 0 {name=l157 sig_type=std_logic lab=decided}
C {lab_pin.sym} 3380 -780 0 0 {name=l158 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 3420 -780 2 0 {name=l159 sig_type=std_logic lab=vdd}
T {long, decided trails out} 3470 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -660 0 0 {name=MVN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3420 -690 2 0 {name=l160 sig_type=std_logic lab=decided}
C {lab_pin.sym} 3420 -630 2 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 -660 0 0 {name=l162 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 3420 -660 2 0 {name=l163 sig_type=std_logic lab=vss}
T {long, decided trails out} 3470 -640 0 0 0.15 0.15 {}
T {VALID DELAY} 3800 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -780 0 0 {name=MD1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3820 -810 2 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -750 2 0 {name=l202 sig_type=std_logic lab=late_1}
C {lab_pin.sym} 3780 -780 0 0 {name=l203 sig_type=std_logic lab=decided}
C {lab_pin.sym} 3820 -780 2 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -660 0 0 {name=MD1N l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3820 -690 2 0 {name=l205 sig_type=std_logic lab=late_1}
C {lab_pin.sym} 3820 -630 2 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 -660 0 0 {name=l207 sig_type=std_logic lab=decided}
C {lab_pin.sym} 3820 -660 2 0 {name=l208 sig_type=std_logic lab=vss}
T {long, slow fall sets the delay} 3870 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -780 0 0 {name=MD2P l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -810 2 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -750 2 0 {name=l210 sig_type=std_logic lab=late_2}
C {lab_pin.sym} 4180 -780 0 0 {name=l211 sig_type=std_logic lab=late_1}
C {lab_pin.sym} 4220 -780 2 0 {name=l212 sig_type=std_logic lab=vdd}
T {long, slow rise sets the delay} 4270 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -660 0 0 {name=MD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -690 2 0 {name=l213 sig_type=std_logic lab=late_2}
C {lab_pin.sym} 4220 -630 2 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 -660 0 0 {name=l215 sig_type=std_logic lab=late_1}
C {lab_pin.sym} 4220 -660 2 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -780 0 0 {name=MD3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 -810 2 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 -750 2 0 {name=l218 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 4580 -780 0 0 {name=l219 sig_type=std_logic lab=late_2}
C {lab_pin.sym} 4620 -780 2 0 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -660 0 0 {name=MD3N l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4620 -690 2 0 {name=l221 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 4620 -630 2 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 -660 0 0 {name=l223 sig_type=std_logic lab=late_2}
C {lab_pin.sym} 4620 -660 2 0 {name=l224 sig_type=std_logic lab=vss}
T {long, slow fall sets the delay} 4670 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -780 0 0 {name=MVP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 -810 2 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -750 2 0 {name=l226 sig_type=std_logic lab=valid_m}
C {lab_pin.sym} 4980 -780 0 0 {name=l227 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 5020 -780 2 0 {name=l228 sig_type=std_logic lab=vdd}
T {nor, valid falls at once} 5070 -760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -660 0 0 {name=MVP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 -690 2 0 {name=l229 sig_type=std_logic lab=valid_m}
C {lab_pin.sym} 5020 -630 2 0 {name=l230 sig_type=std_logic lab=valid}
C {lab_pin.sym} 4980 -660 0 0 {name=l231 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 5020 -660 2 0 {name=l232 sig_type=std_logic lab=vdd}
T {nor, valid falls at once} 5070 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -500 0 0 {name=MVN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 -530 2 0 {name=l233 sig_type=std_logic lab=valid}
C {lab_pin.sym} 5020 -470 2 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 -500 0 0 {name=l235 sig_type=std_logic lab=waiting}
C {lab_pin.sym} 5020 -500 2 0 {name=l236 sig_type=std_logic lab=vss}
T {nor, valid falls at once} 5070 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 -380 0 0 {name=MVN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5020 -410 2 0 {name=l237 sig_type=std_logic lab=valid}
C {lab_pin.sym} 5020 -350 2 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 -380 0 0 {name=l239 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 5020 -380 2 0 {name=l240 sig_type=std_logic lab=vss}
T {nor, valid falls at once} 5070 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MINP2 l=1u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 50 2 0 {name=l261 sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 110 2 0 {name=l262 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 80 0 0 {name=l263 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 80 2 0 {name=l264 sig_type=std_logic lab=vss}
T {cross-quad unit with MINP1} 70 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MINN2 l=1u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 50 2 0 {name=l265 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 110 2 0 {name=l266 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 80 0 0 {name=l267 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 80 2 0 {name=l268 sig_type=std_logic lab=vss}
T {cross-quad unit with MINN1} 470 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 220 0 0 {name=MDUM1 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 190 2 0 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 250 2 0 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 220 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 220 2 0 {name=l272 sig_type=std_logic lab=vss}
T {dummy at a row end of the quad} -30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MDUM2 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 310 2 0 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 370 2 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 340 0 0 {name=l275 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 340 2 0 {name=l276 sig_type=std_logic lab=vss}
T {dummy at a row end of the quad} 170 360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=MDUM3 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 190 2 0 {name=l277 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 250 2 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 220 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 220 2 0 {name=l280 sig_type=std_logic lab=vss}
T {dummy at a row end of the quad} 570 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=MDUM4 l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 310 2 0 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 370 2 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 340 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 340 2 0 {name=l284 sig_type=std_logic lab=vss}
T {dummy at a row end of the quad} 770 360 0 0 0.15 0.15 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=sw}
C {opin.sym} -400 -440 0 0 {name=p5 lab=det_p}
C {opin.sym} -400 -400 0 0 {name=p6 lab=det_n}
T {ENABLE} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPEN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -630 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -570 2 0 {name=l8 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -600 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -600 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {stiff against sw edge coupling} 70 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MNEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -510 2 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -450 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -480 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -480 2 0 {name=l14 sig_type=std_logic lab=vss}
T {stiff against sw edge coupling} 70 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MPEN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -370 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -310 2 0 {name=l16 sig_type=std_logic lab=enp}
C {lab_pin.sym} -20 -340 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -340 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {stiff against sw edge coupling} 70 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -220 0 0 {name=MNEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -250 2 0 {name=l19 sig_type=std_logic lab=enp}
C {lab_pin.sym} 20 -190 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -220 0 0 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -220 2 0 {name=l22 sig_type=std_logic lab=vss}
T {stiff against sw edge coupling} 70 -200 0 0 0.15 0.15 {}
T {SW SWITCH} 400 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=MNSW l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -630 2 0 {name=l23 sig_type=std_logic lab=sw}
C {lab_pin.sym} 420 -570 2 0 {name=l24 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 380 -600 0 0 {name=l25 sig_type=std_logic lab=enp}
C {lab_pin.sym} 420 -600 2 0 {name=l26 sig_type=std_logic lab=vss}
T {two divider fingers, half its resistance} 470 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -480 0 0 {name=MPSW l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -510 2 0 {name=l27 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 420 -450 2 0 {name=l28 sig_type=std_logic lab=sw}
C {lab_pin.sym} 380 -480 0 0 {name=l29 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -480 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {two divider fingers, half its resistance} 470 -460 0 0 0.15 0.15 {}
T {CLAMPS} 400 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=MNCLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -250 2 0 {name=l31 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 420 -190 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -220 0 0 {name=l33 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -220 2 0 {name=l34 sig_type=std_logic lab=vss}
T {both filters start at vss} 470 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNCLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -130 2 0 {name=l35 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 420 -70 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l37 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -100 2 0 {name=l38 sig_type=std_logic lab=vss}
T {both filters start at vss} 470 -80 0 0 0.15 0.15 {}
T {DIVIDER} 800 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPDIV l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -630 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -570 2 0 {name=l40 sig_type=std_logic lab=div_top}
C {lab_pin.sym} 780 -600 0 0 {name=l41 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 -600 2 0 {name=l42 sig_type=std_logic lab=vdd}
T {one finger, tracks the sw switch} 870 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -480 0 0 {name=RDIV1 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -510 2 0 {name=l43 sig_type=std_logic lab=div_top}
C {lab_pin.sym} 800 -450 2 0 {name=l44 sig_type=std_logic lab=div_t1}
T {unit, two by two equal R1} 870 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -380 0 0 {name=RDIV2 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -410 2 0 {name=l45 sig_type=std_logic lab=div_t1}
C {lab_pin.sym} 800 -350 2 0 {name=l46 sig_type=std_logic lab=mid_n}
T {unit, two by two equal R1} 870 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -280 0 0 {name=RDIV3 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -310 2 0 {name=l47 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 800 -250 2 0 {name=l48 sig_type=std_logic lab=div_b1}
T {unit, two by two equal R1} 870 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -180 0 0 {name=RDIV4 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -210 2 0 {name=l49 sig_type=std_logic lab=div_b1}
C {lab_pin.sym} 800 -150 2 0 {name=l50 sig_type=std_logic lab=div_bot}
T {unit, two by two equal R1} 870 -160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=MNDIV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -90 2 0 {name=l51 sig_type=std_logic lab=div_bot}
C {lab_pin.sym} 820 -30 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -60 0 0 {name=l53 sig_type=std_logic lab=enp}
C {lab_pin.sym} 820 -60 2 0 {name=l54 sig_type=std_logic lab=vss}
T {one finger, tracks the sw switch} 870 -40 0 0 0.15 0.15 {}
T {FILTER P} 1200 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=RP1 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -630 2 0 {name=l55 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1200 -570 2 0 {name=l56 sig_type=std_logic lab=mid_p}
T {unit, 20 kohm load on sw} 1270 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=RP2a w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -530 2 0 {name=l57 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1200 -470 2 0 {name=l58 sig_type=std_logic lab=p_r1}
T {four units, 80 kohm} 1270 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=RP2b w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 2 0 {name=l59 sig_type=std_logic lab=p_r1}
C {lab_pin.sym} 1200 -370 2 0 {name=l60 sig_type=std_logic lab=p_r2}
T {four units, 80 kohm} 1270 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RP2c w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 2 0 {name=l61 sig_type=std_logic lab=p_r2}
C {lab_pin.sym} 1200 -270 2 0 {name=l62 sig_type=std_logic lab=p_r3}
T {four units, 80 kohm} 1270 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RP2d w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 2 0 {name=l63 sig_type=std_logic lab=p_r3}
C {lab_pin.sym} 1200 -170 2 0 {name=l64 sig_type=std_logic lab=det_p}
T {four units, 80 kohm} 1270 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -600 0 0 {name=CP1a model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -630 2 0 {name=l65 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1450 -570 2 0 {name=l66 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 1520 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -500 0 0 {name=CP1b model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -530 2 0 {name=l67 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1450 -470 2 0 {name=l68 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 1520 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -400 0 0 {name=CP1c model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -430 2 0 {name=l69 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1450 -370 2 0 {name=l70 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 1520 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -300 0 0 {name=CP1d model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -330 2 0 {name=l71 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1450 -270 2 0 {name=l72 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 1520 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -200 0 0 {name=CP1e model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -230 2 0 {name=l73 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1450 -170 2 0 {name=l74 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 1520 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -100 0 0 {name=CP1f model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -130 2 0 {name=l75 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1450 -70 2 0 {name=l76 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 1520 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1450 200 0 0 {name=CP2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 170 2 0 {name=l79 sig_type=std_logic lab=det_p}
C {lab_pin.sym} 1450 230 2 0 {name=l80 sig_type=std_logic lab=vss}
T {one unit plus comparator gate} 1520 220 0 0 0.15 0.15 {}
T {FILTER N} 1700 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1700 -500 0 0 {name=RN2a w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -530 2 0 {name=l81 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1700 -470 2 0 {name=l82 sig_type=std_logic lab=n_r1}
T {four units, 80 kohm} 1770 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 -400 0 0 {name=RN2b w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -430 2 0 {name=l83 sig_type=std_logic lab=n_r1}
C {lab_pin.sym} 1700 -370 2 0 {name=l84 sig_type=std_logic lab=n_r2}
T {four units, 80 kohm} 1770 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 -300 0 0 {name=RN2c w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -330 2 0 {name=l85 sig_type=std_logic lab=n_r2}
C {lab_pin.sym} 1700 -270 2 0 {name=l86 sig_type=std_logic lab=n_r3}
T {four units, 80 kohm} 1770 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=RN2d w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -230 2 0 {name=l87 sig_type=std_logic lab=n_r3}
C {lab_pin.sym} 1700 -170 2 0 {name=l88 sig_type=std_logic lab=det_n}
T {four units, 80 kohm} 1770 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -600 0 0 {name=CN1a model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -630 2 0 {name=l89 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1950 -570 2 0 {name=l90 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 2020 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -500 0 0 {name=CN1b model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -530 2 0 {name=l91 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1950 -470 2 0 {name=l92 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 2020 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -400 0 0 {name=CN1c model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -430 2 0 {name=l93 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1950 -370 2 0 {name=l94 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 2020 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -300 0 0 {name=CN1d model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -330 2 0 {name=l95 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1950 -270 2 0 {name=l96 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 2020 -280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -200 0 0 {name=CN1e model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -230 2 0 {name=l97 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1950 -170 2 0 {name=l98 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 2020 -180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -100 0 0 {name=CN1f model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -130 2 0 {name=l99 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1950 -70 2 0 {name=l100 sig_type=std_logic lab=vss}
T {six units, 300 fF, an even count for the common centroid} 2020 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1950 200 0 0 {name=CN2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 170 2 0 {name=l103 sig_type=std_logic lab=det_n}
C {lab_pin.sym} 1950 230 2 0 {name=l104 sig_type=std_logic lab=vss}
T {one unit plus comparator gate} 2020 220 0 0 0.15 0.15 {}
T {DUMMIES} 2200 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2200 -600 0 0 {name=RDUM1 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -630 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -570 2 0 {name=l106 sig_type=std_logic lab=vss}
T {ends of the filter row} 2270 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 -500 0 0 {name=RDUM2 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -530 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -470 2 0 {name=l108 sig_type=std_logic lab=vss}
T {between filters and divider} 2270 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 -400 0 0 {name=RDUM3 w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -430 2 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2200 -370 2 0 {name=l110 sig_type=std_logic lab=vss}
T {end of the divider row} 2270 -380 0 0 0.15 0.15 {}

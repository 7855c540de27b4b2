v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=en}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=iref}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=sign}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=b4}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=b3}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=b2}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=b1}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=b0}
C {ipin.sym} -600 0 0 0 {name=p11 lab=half}
C {iopin.sym} -600 40 0 0 {name=p12 lab=inj}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -700 0 0 {name=Mpi_en l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -670 0 1 {name=l2 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -320 -700 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {local inverter, sized to swing Ccancel within a few ns} -240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -600 0 0 {name=Mni_en l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -630 0 1 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -280 -570 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -600 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=Mpi_sign l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -730 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -670 0 1 {name=l10 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} -120 -700 0 0 {name=l11 sig_type=std_logic lab=sign}
C {lab_pin.sym} -80 -700 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 0 {name=Mni_sign l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -630 0 1 {name=l13 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} -80 -570 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -600 0 0 {name=l15 sig_type=std_logic lab=sign}
C {lab_pin.sym} -80 -600 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=Mpi_b0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -730 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -670 0 1 {name=l18 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 80 -700 0 0 {name=l19 sig_type=std_logic lab=b0}
C {lab_pin.sym} 120 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -600 0 0 {name=Mni_b0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -630 0 1 {name=l21 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 120 -570 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -600 0 0 {name=l23 sig_type=std_logic lab=b0}
C {lab_pin.sym} 120 -600 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=Mpi_b1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -730 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -670 0 1 {name=l26 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 280 -700 0 0 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 -700 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=Mni_b1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -630 0 1 {name=l29 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 320 -570 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -600 0 0 {name=l31 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 -600 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=Mpi_b2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -730 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -670 0 1 {name=l34 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 480 -700 0 0 {name=l35 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 -700 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=Mni_b2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -630 0 1 {name=l37 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 520 -570 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -600 0 0 {name=l39 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 -600 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=Mpi_b3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -730 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -670 0 1 {name=l42 sig_type=std_logic lab=b3_b}
C {lab_pin.sym} 680 -700 0 0 {name=l43 sig_type=std_logic lab=b3}
C {lab_pin.sym} 720 -700 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=Mni_b3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -630 0 1 {name=l45 sig_type=std_logic lab=b3_b}
C {lab_pin.sym} 720 -570 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -600 0 0 {name=l47 sig_type=std_logic lab=b3}
C {lab_pin.sym} 720 -600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=Mpi_b4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -730 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -670 0 1 {name=l50 sig_type=std_logic lab=b4_b}
C {lab_pin.sym} 880 -700 0 0 {name=l51 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 -700 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=Mni_b4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -630 0 1 {name=l53 sig_type=std_logic lab=b4_b}
C {lab_pin.sym} 920 -570 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -600 0 0 {name=l55 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 -600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=Mpi_half l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -730 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -670 0 1 {name=l58 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1080 -700 0 0 {name=l59 sig_type=std_logic lab=half}
C {lab_pin.sym} 1120 -700 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=Mni_half l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -630 0 1 {name=l61 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1120 -570 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -600 0 0 {name=l63 sig_type=std_logic lab=half}
C {lab_pin.sym} 1120 -600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=Mref l=32u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
as=8.2p ad=7.6p ps=52.2u pd=47.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -330 0 1 {name=l65 sig_type=std_logic lab=iref}
C {lab_pin.sym} -280 -270 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -300 0 0 {name=l67 sig_type=std_logic lab=iref}
C {lab_pin.sym} -280 -300 0 1 {name=l68 sig_type=std_logic lab=vss}
T {20 sink units on iref, so the sink needs no mirror of its own} -240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -450 0 0 {name=Ccancel model=cap_cmim w=25.1e-6 l=25.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -480 0 1 {name=l901 sig_type=std_logic lab=iref}
C {lab_pin.sym} -300 -420 0 1 {name=l902 sig_type=std_logic lab=en_b}
T {about 0.95 pF: en_b falls as the sink drains leave triode at en, and pulls back the charge they push onto iref} -240 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=Mnpb l=32u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -330 0 1 {name=l69 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} -80 -270 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -300 0 0 {name=l71 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 -300 0 1 {name=l72 sig_type=std_logic lab=vss}
T {8 sink units, 4 uA into the source diode} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=Mnpb_en l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -330 0 1 {name=l73 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 -270 0 1 {name=l74 sig_type=std_logic lab=pfeed}
C {lab_pin.sym} 80 -300 0 0 {name=l75 sig_type=std_logic lab=en}
C {lab_pin.sym} 120 -300 0 1 {name=l76 sig_type=std_logic lab=vss}
T {opens the source diode when disabled} 160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mpbias l=10u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.55p ad=3.8p ps=28.64u pd=23.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -330 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l78 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 -300 0 0 {name=l79 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -300 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {8 source units, so the source scale follows the sink's} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Mpoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -330 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 -300 0 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 520 -300 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {holds the source units off when disabled} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=Msnk_head l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -330 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l86 sig_type=std_logic lab=snk_rail}
C {lab_pin.sym} 680 -300 0 0 {name=l87 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 720 -300 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {opens every sink path when disabled} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=Mus_b0 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 70 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 130 0 1 {name=l90 sig_type=std_logic lab=src_b0}
C {lab_pin.sym} -320 100 0 0 {name=l91 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -280 100 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mus_b1 l=10u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.7p ad=0.95p ps=11.36u pd=5.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l94 sig_type=std_logic lab=src_b1}
C {lab_pin.sym} -20 100 0 0 {name=l95 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 100 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Mus_b2 l=10u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.65p ad=1.9p ps=17.12u pd=11.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 70 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l98 sig_type=std_logic lab=src_b2}
C {lab_pin.sym} 280 100 0 0 {name=l99 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 100 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=Mus_b3 l=10u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=4.55p ad=3.8p ps=28.64u pd=23.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 70 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l102 sig_type=std_logic lab=src_b3}
C {lab_pin.sym} 580 100 0 0 {name=l103 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 100 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=Mus_b4 l=10u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
as=8.35p ad=7.6p ps=51.68u pd=46.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 70 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 130 0 1 {name=l106 sig_type=std_logic lab=src_b4}
C {lab_pin.sym} 880 100 0 0 {name=l107 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 100 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {source unit 2.5u/10u at 0.5 uA, 25 um2: carry spread near 2.5% of a step} 1500 80 0 0 0.2 0.2 {}
T {gm/Id near 8 leaves 0.2 V across the unit; bit k is one device of 2^k fingers, one draw} 1500 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=Mus_half_0 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 70 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 130 0 1 {name=l110 sig_type=std_logic lab=src_half_mid}
C {lab_pin.sym} 1180 100 0 0 {name=l111 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 100 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {two stacked units give half} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mus_half_1 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.85p ad=0.85p ps=5.68u pd=5.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 170 0 1 {name=l113 sig_type=std_logic lab=src_half_mid}
C {lab_pin.sym} 1220 230 0 1 {name=l114 sig_type=std_logic lab=src_half}
C {lab_pin.sym} 1180 200 0 0 {name=l115 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 200 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 350 0 0 {name=Mson_n_b0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 320 0 1 {name=l117 sig_type=std_logic lab=src_b0}
C {lab_pin.sym} -280 380 0 1 {name=l118 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} -320 350 0 0 {name=l119 sig_type=std_logic lab=b0}
C {lab_pin.sym} -280 350 0 1 {name=l120 sig_type=std_logic lab=vss}
T {gate scaled with the bit, so every unit sees the same drop} -240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 350 0 0 {name=Mson_p_b0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 320 0 1 {name=l121 sig_type=std_logic lab=src_b0}
C {lab_pin.sym} -180 380 0 1 {name=l122 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} -220 350 0 0 {name=l123 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -180 350 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 500 0 0 {name=Msdump_b0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 470 0 1 {name=l125 sig_type=std_logic lab=src_b0}
C {lab_pin.sym} -280 530 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 500 0 0 {name=l127 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -280 500 0 1 {name=l128 sig_type=std_logic lab=vss}
T {narrow dump, little leakage out of an on unit} -240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=Mson_n_b1 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.114p ps=2.56u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 320 0 1 {name=l129 sig_type=std_logic lab=src_b1}
C {lab_pin.sym} 20 380 0 1 {name=l130 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} -20 350 0 0 {name=l131 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 350 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=Mson_p_b1 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.228p ps=3.76u pd=1.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 320 0 1 {name=l133 sig_type=std_logic lab=src_b1}
C {lab_pin.sym} 120 380 0 1 {name=l134 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 80 350 0 0 {name=l135 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 120 350 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Msdump_b1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 1 {name=l137 sig_type=std_logic lab=src_b1}
C {lab_pin.sym} 20 530 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l139 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 20 500 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=Mson_n_b2 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.318p ad=0.228p ps=3.92u pd=2.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 320 0 1 {name=l141 sig_type=std_logic lab=src_b2}
C {lab_pin.sym} 320 380 0 1 {name=l142 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 280 350 0 0 {name=l143 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 350 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=Mson_p_b2 l=0.13u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.636p ad=0.456p ps=5.72u pd=3.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 320 0 1 {name=l145 sig_type=std_logic lab=src_b2}
C {lab_pin.sym} 420 380 0 1 {name=l146 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 380 350 0 0 {name=l147 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 420 350 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Msdump_b2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 470 0 1 {name=l149 sig_type=std_logic lab=src_b2}
C {lab_pin.sym} 320 530 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l151 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 320 500 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=Mson_n_b3 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.546p ad=0.456p ps=6.64u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 320 0 1 {name=l153 sig_type=std_logic lab=src_b3}
C {lab_pin.sym} 620 380 0 1 {name=l154 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 580 350 0 0 {name=l155 sig_type=std_logic lab=b3}
C {lab_pin.sym} 620 350 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 350 0 0 {name=Mson_p_b3 l=0.13u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.092p ad=0.912p ps=9.64u pd=7.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 320 0 1 {name=l157 sig_type=std_logic lab=src_b3}
C {lab_pin.sym} 720 380 0 1 {name=l158 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 680 350 0 0 {name=l159 sig_type=std_logic lab=b3_b}
C {lab_pin.sym} 720 350 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Msdump_b3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 470 0 1 {name=l161 sig_type=std_logic lab=src_b3}
C {lab_pin.sym} 620 530 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l163 sig_type=std_logic lab=b3_b}
C {lab_pin.sym} 620 500 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=Mson_n_b4 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.002p ad=0.912p ps=12.08u pd=10.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 320 0 1 {name=l165 sig_type=std_logic lab=src_b4}
C {lab_pin.sym} 920 380 0 1 {name=l166 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 880 350 0 0 {name=l167 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 350 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=Mson_p_b4 l=0.13u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.004p ad=1.824p ps=17.48u pd=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 320 0 1 {name=l169 sig_type=std_logic lab=src_b4}
C {lab_pin.sym} 1020 380 0 1 {name=l170 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 980 350 0 0 {name=l171 sig_type=std_logic lab=b4_b}
C {lab_pin.sym} 1020 350 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Msdump_b4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 470 0 1 {name=l173 sig_type=std_logic lab=src_b4}
C {lab_pin.sym} 920 530 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=l175 sig_type=std_logic lab=b4_b}
C {lab_pin.sym} 920 500 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=Mson_n_half l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 320 0 1 {name=l177 sig_type=std_logic lab=src_half}
C {lab_pin.sym} 1220 380 0 1 {name=l178 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 1180 350 0 0 {name=l179 sig_type=std_logic lab=half}
C {lab_pin.sym} 1220 350 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 350 0 0 {name=Mson_p_half l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 320 0 1 {name=l181 sig_type=std_logic lab=src_half}
C {lab_pin.sym} 1320 380 0 1 {name=l182 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 1280 350 0 0 {name=l183 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1320 350 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Msdump_half l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 470 0 1 {name=l185 sig_type=std_logic lab=src_half}
C {lab_pin.sym} 1220 530 0 1 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l187 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1220 500 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=Msrc_n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 770 0 1 {name=l189 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} -280 830 0 1 {name=l190 sig_type=std_logic lab=inj}
C {lab_pin.sym} -320 800 0 0 {name=l191 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} -280 800 0 1 {name=l192 sig_type=std_logic lab=vss}
T {sources into inj when sign is low} -240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 800 0 0 {name=Msrc_p l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 770 0 1 {name=l193 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} -80 830 0 1 {name=l194 sig_type=std_logic lab=inj}
C {lab_pin.sym} -120 800 0 0 {name=l195 sig_type=std_logic lab=sign}
C {lab_pin.sym} -80 800 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=Msrc_dump l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 770 0 1 {name=l197 sig_type=std_logic lab=src_bus}
C {lab_pin.sym} 120 830 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 800 0 0 {name=l199 sig_type=std_logic lab=sign}
C {lab_pin.sym} 120 800 0 1 {name=l200 sig_type=std_logic lab=vss}
T {dumps the source bus when sign is high} 160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1100 0 0 {name=Mun_b0 l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 1070 0 1 {name=l201 sig_type=std_logic lab=snk_b0}
C {lab_pin.sym} -280 1130 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 1100 0 0 {name=l203 sig_type=std_logic lab=iref}
C {lab_pin.sym} -280 1100 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mun_b1 l=32u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 1 {name=l205 sig_type=std_logic lab=snk_b1}
C {lab_pin.sym} 20 1130 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l207 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 1100 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=Mun_b2 l=32u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1070 0 1 {name=l209 sig_type=std_logic lab=snk_b2}
C {lab_pin.sym} 320 1130 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l211 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 1100 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=Mun_b3 l=32u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1070 0 1 {name=l213 sig_type=std_logic lab=snk_b3}
C {lab_pin.sym} 620 1130 0 1 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1100 0 0 {name=l215 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 1100 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Mun_b4 l=32u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
as=6.68p ad=6.08p ps=42.68u pd=38.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1070 0 1 {name=l217 sig_type=std_logic lab=snk_b4}
C {lab_pin.sym} 920 1130 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1100 0 0 {name=l219 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 1100 0 1 {name=l220 sig_type=std_logic lab=vss}
T {sink unit 2u/32u at 0.5 uA, 64 um2: carry spread near 2.1% of a step} 1500 1080 0 0 0.2 0.2 {}
T {gm/Id near 8 leaves 0.2 V across the unit; bit k is one device of 2^k fingers, one draw} 1500 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mun_half_0 l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 1 {name=l221 sig_type=std_logic lab=snk_half_mid}
C {lab_pin.sym} 1220 1230 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l223 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 1200 0 1 {name=l224 sig_type=std_logic lab=vss}
T {two stacked units give half} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=Mun_half_1 l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1070 0 1 {name=l225 sig_type=std_logic lab=snk_half}
C {lab_pin.sym} 1220 1130 0 1 {name=l226 sig_type=std_logic lab=snk_half_mid}
C {lab_pin.sym} 1180 1100 0 0 {name=l227 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 1100 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1350 0 0 {name=Mkon_n_b0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 1320 0 1 {name=l229 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} -280 1380 0 1 {name=l230 sig_type=std_logic lab=snk_b0}
C {lab_pin.sym} -320 1350 0 0 {name=l231 sig_type=std_logic lab=b0}
C {lab_pin.sym} -280 1350 0 1 {name=l232 sig_type=std_logic lab=vss}
T {gate scaled with the bit, so every unit sees the same drop} -240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1350 0 0 {name=Mkon_p_b0 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 1320 0 1 {name=l233 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} -180 1380 0 1 {name=l234 sig_type=std_logic lab=snk_b0}
C {lab_pin.sym} -220 1350 0 0 {name=l235 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -180 1350 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1500 0 0 {name=Mkdump_b0 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 1470 0 1 {name=l237 sig_type=std_logic lab=snk_rail}
C {lab_pin.sym} -280 1530 0 1 {name=l238 sig_type=std_logic lab=snk_b0}
C {lab_pin.sym} -320 1500 0 0 {name=l239 sig_type=std_logic lab=b0}
C {lab_pin.sym} -280 1500 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {narrow long dump, little leakage into an on unit} -240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=Mkon_n_b1 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.204p ad=0.114p ps=2.56u pd=1.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1320 0 1 {name=l241 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 20 1380 0 1 {name=l242 sig_type=std_logic lab=snk_b1}
C {lab_pin.sym} -20 1350 0 0 {name=l243 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1350 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1350 0 0 {name=Mkon_p_b1 l=0.26u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.408p ad=0.228p ps=3.76u pd=1.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1320 0 1 {name=l245 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 120 1380 0 1 {name=l246 sig_type=std_logic lab=snk_b1}
C {lab_pin.sym} 80 1350 0 0 {name=l247 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 120 1350 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mkdump_b1 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1470 0 1 {name=l249 sig_type=std_logic lab=snk_rail}
C {lab_pin.sym} 20 1530 0 1 {name=l250 sig_type=std_logic lab=snk_b1}
C {lab_pin.sym} -20 1500 0 0 {name=l251 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 1500 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1350 0 0 {name=Mkon_n_b2 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.318p ad=0.228p ps=3.92u pd=2.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1320 0 1 {name=l253 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 320 1380 0 1 {name=l254 sig_type=std_logic lab=snk_b2}
C {lab_pin.sym} 280 1350 0 0 {name=l255 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 1350 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1350 0 0 {name=Mkon_p_b2 l=0.26u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.636p ad=0.456p ps=5.72u pd=3.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1320 0 1 {name=l257 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 420 1380 0 1 {name=l258 sig_type=std_logic lab=snk_b2}
C {lab_pin.sym} 380 1350 0 0 {name=l259 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 420 1350 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=Mkdump_b2 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1470 0 1 {name=l261 sig_type=std_logic lab=snk_rail}
C {lab_pin.sym} 320 1530 0 1 {name=l262 sig_type=std_logic lab=snk_b2}
C {lab_pin.sym} 280 1500 0 0 {name=l263 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 1500 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1350 0 0 {name=Mkon_n_b3 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.546p ad=0.456p ps=6.64u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1320 0 1 {name=l265 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 620 1380 0 1 {name=l266 sig_type=std_logic lab=snk_b3}
C {lab_pin.sym} 580 1350 0 0 {name=l267 sig_type=std_logic lab=b3}
C {lab_pin.sym} 620 1350 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1350 0 0 {name=Mkon_p_b3 l=0.26u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.092p ad=0.912p ps=9.64u pd=7.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 1320 0 1 {name=l269 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 720 1380 0 1 {name=l270 sig_type=std_logic lab=snk_b3}
C {lab_pin.sym} 680 1350 0 0 {name=l271 sig_type=std_logic lab=b3_b}
C {lab_pin.sym} 720 1350 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=Mkdump_b3 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 1470 0 1 {name=l273 sig_type=std_logic lab=snk_rail}
C {lab_pin.sym} 620 1530 0 1 {name=l274 sig_type=std_logic lab=snk_b3}
C {lab_pin.sym} 580 1500 0 0 {name=l275 sig_type=std_logic lab=b3}
C {lab_pin.sym} 620 1500 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1350 0 0 {name=Mkon_n_b4 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.002p ad=0.912p ps=12.08u pd=10.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1320 0 1 {name=l277 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 920 1380 0 1 {name=l278 sig_type=std_logic lab=snk_b4}
C {lab_pin.sym} 880 1350 0 0 {name=l279 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 1350 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1350 0 0 {name=Mkon_p_b4 l=0.26u w=9.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.004p ad=1.824p ps=17.48u pd=15.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 1320 0 1 {name=l281 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 1020 1380 0 1 {name=l282 sig_type=std_logic lab=snk_b4}
C {lab_pin.sym} 980 1350 0 0 {name=l283 sig_type=std_logic lab=b4_b}
C {lab_pin.sym} 1020 1350 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=Mkdump_b4 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1470 0 1 {name=l285 sig_type=std_logic lab=snk_rail}
C {lab_pin.sym} 920 1530 0 1 {name=l286 sig_type=std_logic lab=snk_b4}
C {lab_pin.sym} 880 1500 0 0 {name=l287 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 1500 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1350 0 0 {name=Mkon_n_half l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1320 0 1 {name=l289 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 1220 1380 0 1 {name=l290 sig_type=std_logic lab=snk_half}
C {lab_pin.sym} 1180 1350 0 0 {name=l291 sig_type=std_logic lab=half}
C {lab_pin.sym} 1220 1350 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1350 0 0 {name=Mkon_p_half l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 1320 0 1 {name=l293 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 1320 1380 0 1 {name=l294 sig_type=std_logic lab=snk_half}
C {lab_pin.sym} 1280 1350 0 0 {name=l295 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1320 1350 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Mkdump_half l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1470 0 1 {name=l297 sig_type=std_logic lab=snk_rail}
C {lab_pin.sym} 1220 1530 0 1 {name=l298 sig_type=std_logic lab=snk_half}
C {lab_pin.sym} 1180 1500 0 0 {name=l299 sig_type=std_logic lab=half}
C {lab_pin.sym} 1220 1500 0 1 {name=l300 sig_type=std_logic lab=vdd}
T {long PMOS in the sink gates, less leakage into inj at 85 C} 1500 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1800 0 0 {name=Msnk_n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 1770 0 1 {name=l301 sig_type=std_logic lab=inj}
C {lab_pin.sym} -280 1830 0 1 {name=l302 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} -320 1800 0 0 {name=l303 sig_type=std_logic lab=sign}
C {lab_pin.sym} -280 1800 0 1 {name=l304 sig_type=std_logic lab=vss}
T {sinks from inj when sign is high} -240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1800 0 0 {name=Msnk_p l=0.26u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 1770 0 1 {name=l305 sig_type=std_logic lab=inj}
C {lab_pin.sym} -80 1830 0 1 {name=l306 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} -120 1800 0 0 {name=l307 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} -80 1800 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1800 0 0 {name=Msnk_dump l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 1770 0 1 {name=l309 sig_type=std_logic lab=snk_rail}
C {lab_pin.sym} 120 1830 0 1 {name=l310 sig_type=std_logic lab=snk_bus}
C {lab_pin.sym} 80 1800 0 0 {name=l311 sig_type=std_logic lab=sign}
C {lab_pin.sym} 120 1800 0 1 {name=l312 sig_type=std_logic lab=vdd}
T {dumps the sink bus when sign is low} 160 1840 0 0 0.2 0.2 {}

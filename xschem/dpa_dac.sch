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
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -700 0 0 {name=Mpi_en l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -730 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 -670 0 1 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -320 -700 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -700 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {local inverter, no static current} -240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -600 0 0 {name=Mni_en l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -630 0 1 {name=l17 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -280 -570 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -600 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -600 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=Mpi_sign l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -730 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -670 0 1 {name=l22 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} -120 -700 0 0 {name=l23 sig_type=std_logic lab=sign}
C {lab_pin.sym} -80 -700 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 0 {name=Mni_sign l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -630 0 1 {name=l25 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} -80 -570 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -600 0 0 {name=l27 sig_type=std_logic lab=sign}
C {lab_pin.sym} -80 -600 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=Mpi_b0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -730 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -670 0 1 {name=l30 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 80 -700 0 0 {name=l31 sig_type=std_logic lab=b0}
C {lab_pin.sym} 120 -700 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -600 0 0 {name=Mni_b0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -630 0 1 {name=l33 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} 120 -570 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -600 0 0 {name=l35 sig_type=std_logic lab=b0}
C {lab_pin.sym} 120 -600 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=Mpi_b1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -730 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -670 0 1 {name=l38 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 280 -700 0 0 {name=l39 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 -700 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=Mni_b1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -630 0 1 {name=l41 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 320 -570 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -600 0 0 {name=l43 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 -600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -700 0 0 {name=Mpi_b2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -730 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -670 0 1 {name=l46 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 480 -700 0 0 {name=l47 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 -700 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=Mni_b2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -630 0 1 {name=l49 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 520 -570 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -600 0 0 {name=l51 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 -600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=Mpi_b3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -730 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -670 0 1 {name=l54 sig_type=std_logic lab=b3_b}
C {lab_pin.sym} 680 -700 0 0 {name=l55 sig_type=std_logic lab=b3}
C {lab_pin.sym} 720 -700 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=Mni_b3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -630 0 1 {name=l57 sig_type=std_logic lab=b3_b}
C {lab_pin.sym} 720 -570 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -600 0 0 {name=l59 sig_type=std_logic lab=b3}
C {lab_pin.sym} 720 -600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=Mpi_b4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -730 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -670 0 1 {name=l62 sig_type=std_logic lab=b4_b}
C {lab_pin.sym} 880 -700 0 0 {name=l63 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 -700 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=Mni_b4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -630 0 1 {name=l65 sig_type=std_logic lab=b4_b}
C {lab_pin.sym} 920 -570 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -600 0 0 {name=l67 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 -600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=Mpi_half l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -730 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -670 0 1 {name=l70 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1080 -700 0 0 {name=l71 sig_type=std_logic lab=half}
C {lab_pin.sym} 1120 -700 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -600 0 0 {name=Mni_half l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -630 0 1 {name=l73 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1120 -570 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -600 0 0 {name=l75 sig_type=std_logic lab=half}
C {lab_pin.sym} 1120 -600 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=Mref l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -330 0 1 {name=l77 sig_type=std_logic lab=iref}
C {lab_pin.sym} -280 -270 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -300 0 0 {name=l79 sig_type=std_logic lab=iref}
C {lab_pin.sym} -280 -300 0 1 {name=l80 sig_type=std_logic lab=vss}
T {takes the 10 uA reference} -240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=Mpass l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -330 0 1 {name=l81 sig_type=std_logic lab=iref}
C {lab_pin.sym} -80 -270 0 1 {name=l82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -120 -300 0 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} -80 -300 0 1 {name=l84 sig_type=std_logic lab=vss}
T {passes the bias when enabled} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=Mnoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -330 0 1 {name=l85 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 -270 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -300 0 0 {name=l87 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 120 -300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {holds the bias off when disabled} 160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=Mnpb l=8u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -330 0 1 {name=l89 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -270 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -300 0 0 {name=l91 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 -300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {half the reference, fast bias start} 360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=Mpbias l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -330 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l94 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 -300 0 0 {name=l95 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 -300 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {one device, its error scales every unit} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=Mpoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -330 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -270 0 1 {name=l98 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 680 -300 0 0 {name=l99 sig_type=std_logic lab=en}
C {lab_pin.sym} 720 -300 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {holds the units off when disabled} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=Mub0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 70 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -280 130 0 1 {name=l102 sig_type=std_logic lab=cell_b0}
C {lab_pin.sym} -320 100 0 0 {name=l103 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -280 100 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {unit, long for matching; each bit is 2^k fingers of it} -240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 100 0 0 {name=Mub1 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -130 70 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -130 130 0 1 {name=l106 sig_type=std_logic lab=cell_b1}
C {lab_pin.sym} -170 100 0 0 {name=l107 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -130 100 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 100 0 0 {name=Mub2 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 170 70 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 130 0 1 {name=l114 sig_type=std_logic lab=cell_b2}
C {lab_pin.sym} 130 100 0 0 {name=l115 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 170 100 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 100 0 0 {name=Mub3 l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.82p ad=1.52p ps=13.64u pd=11.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 70 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 130 0 1 {name=l130 sig_type=std_logic lab=cell_b3}
C {lab_pin.sym} 730 100 0 0 {name=l131 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 770 100 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 100 0 0 {name=Mub4 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.34p ad=3.04p ps=24.68u pd=22.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1970 70 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1970 130 0 1 {name=l162 sig_type=std_logic lab=cell_b4}
C {lab_pin.sym} 1930 100 0 0 {name=l163 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1970 100 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 100 0 0 {name=Muhalf_0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4370 70 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4370 130 0 1 {name=l226 sig_type=std_logic lab=half_mid}
C {lab_pin.sym} 4330 100 0 0 {name=l227 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4370 100 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {two stacked units give half} 4410 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4350 200 0 0 {name=Muhalf_1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4370 170 0 1 {name=l229 sig_type=std_logic lab=half_mid}
C {lab_pin.sym} 4370 230 0 1 {name=l230 sig_type=std_logic lab=cell_half}
C {lab_pin.sym} 4330 200 0 0 {name=l231 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4370 200 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 350 0 0 {name=Mon_n_b0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 320 0 1 {name=l233 sig_type=std_logic lab=cell_b0}
C {lab_pin.sym} -280 380 0 1 {name=l234 sig_type=std_logic lab=mag}
C {lab_pin.sym} -320 350 0 0 {name=l235 sig_type=std_logic lab=b0}
C {lab_pin.sym} -280 350 0 1 {name=l236 sig_type=std_logic lab=vss}
T {transmission gate to the output} -240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 350 0 0 {name=Mon_p_b0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 320 0 1 {name=l237 sig_type=std_logic lab=cell_b0}
C {lab_pin.sym} -180 380 0 1 {name=l238 sig_type=std_logic lab=mag}
C {lab_pin.sym} -220 350 0 0 {name=l239 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -180 350 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 500 0 0 {name=Mdump_b0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 470 0 1 {name=l241 sig_type=std_logic lab=cell_b0}
C {lab_pin.sym} -280 530 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 500 0 0 {name=l243 sig_type=std_logic lab=b0_b}
C {lab_pin.sym} -280 500 0 1 {name=l244 sig_type=std_logic lab=vss}
T {dumps the current when off} -240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=Mon_n_b1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 320 0 1 {name=l245 sig_type=std_logic lab=cell_b1}
C {lab_pin.sym} 20 380 0 1 {name=l246 sig_type=std_logic lab=mag}
C {lab_pin.sym} -20 350 0 0 {name=l247 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 350 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=Mon_p_b1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 320 0 1 {name=l249 sig_type=std_logic lab=cell_b1}
C {lab_pin.sym} 120 380 0 1 {name=l250 sig_type=std_logic lab=mag}
C {lab_pin.sym} 80 350 0 0 {name=l251 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 120 350 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mdump_b1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 1 {name=l253 sig_type=std_logic lab=cell_b1}
C {lab_pin.sym} 20 530 0 1 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l255 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 20 500 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=Mon_n_b2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 320 0 1 {name=l257 sig_type=std_logic lab=cell_b2}
C {lab_pin.sym} 320 380 0 1 {name=l258 sig_type=std_logic lab=mag}
C {lab_pin.sym} 280 350 0 0 {name=l259 sig_type=std_logic lab=b2}
C {lab_pin.sym} 320 350 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=Mon_p_b2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 320 0 1 {name=l261 sig_type=std_logic lab=cell_b2}
C {lab_pin.sym} 420 380 0 1 {name=l262 sig_type=std_logic lab=mag}
C {lab_pin.sym} 380 350 0 0 {name=l263 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 420 350 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Mdump_b2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 470 0 1 {name=l265 sig_type=std_logic lab=cell_b2}
C {lab_pin.sym} 320 530 0 1 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 500 0 0 {name=l267 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 320 500 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=Mon_n_b3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 320 0 1 {name=l269 sig_type=std_logic lab=cell_b3}
C {lab_pin.sym} 620 380 0 1 {name=l270 sig_type=std_logic lab=mag}
C {lab_pin.sym} 580 350 0 0 {name=l271 sig_type=std_logic lab=b3}
C {lab_pin.sym} 620 350 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 350 0 0 {name=Mon_p_b3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 320 0 1 {name=l273 sig_type=std_logic lab=cell_b3}
C {lab_pin.sym} 720 380 0 1 {name=l274 sig_type=std_logic lab=mag}
C {lab_pin.sym} 680 350 0 0 {name=l275 sig_type=std_logic lab=b3_b}
C {lab_pin.sym} 720 350 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mdump_b3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 470 0 1 {name=l277 sig_type=std_logic lab=cell_b3}
C {lab_pin.sym} 620 530 0 1 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l279 sig_type=std_logic lab=b3_b}
C {lab_pin.sym} 620 500 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=Mon_n_b4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 320 0 1 {name=l281 sig_type=std_logic lab=cell_b4}
C {lab_pin.sym} 920 380 0 1 {name=l282 sig_type=std_logic lab=mag}
C {lab_pin.sym} 880 350 0 0 {name=l283 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 350 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=Mon_p_b4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 320 0 1 {name=l285 sig_type=std_logic lab=cell_b4}
C {lab_pin.sym} 1020 380 0 1 {name=l286 sig_type=std_logic lab=mag}
C {lab_pin.sym} 980 350 0 0 {name=l287 sig_type=std_logic lab=b4_b}
C {lab_pin.sym} 1020 350 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mdump_b4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 470 0 1 {name=l289 sig_type=std_logic lab=cell_b4}
C {lab_pin.sym} 920 530 0 1 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=l291 sig_type=std_logic lab=b4_b}
C {lab_pin.sym} 920 500 0 1 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=Mon_n_half l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 320 0 1 {name=l293 sig_type=std_logic lab=cell_half}
C {lab_pin.sym} 1220 380 0 1 {name=l294 sig_type=std_logic lab=mag}
C {lab_pin.sym} 1180 350 0 0 {name=l295 sig_type=std_logic lab=half}
C {lab_pin.sym} 1220 350 0 1 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 350 0 0 {name=Mon_p_half l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 320 0 1 {name=l297 sig_type=std_logic lab=cell_half}
C {lab_pin.sym} 1320 380 0 1 {name=l298 sig_type=std_logic lab=mag}
C {lab_pin.sym} 1280 350 0 0 {name=l299 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1320 350 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mdump_half l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 470 0 1 {name=l301 sig_type=std_logic lab=cell_half}
C {lab_pin.sym} 1220 530 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l303 sig_type=std_logic lab=half_b}
C {lab_pin.sym} 1220 500 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=Msrc_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 770 0 1 {name=l305 sig_type=std_logic lab=mag}
C {lab_pin.sym} -280 830 0 1 {name=l306 sig_type=std_logic lab=inj}
C {lab_pin.sym} -320 800 0 0 {name=l307 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} -280 800 0 1 {name=l308 sig_type=std_logic lab=vss}
T {sources into inj when sign is low} -240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 800 0 0 {name=Msrc_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 770 0 1 {name=l309 sig_type=std_logic lab=mag}
C {lab_pin.sym} -80 830 0 1 {name=l310 sig_type=std_logic lab=inj}
C {lab_pin.sym} -120 800 0 0 {name=l311 sig_type=std_logic lab=sign}
C {lab_pin.sym} -80 800 0 1 {name=l312 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=Msnk_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 770 0 1 {name=l313 sig_type=std_logic lab=mag}
C {lab_pin.sym} 120 830 0 1 {name=l314 sig_type=std_logic lab=sink}
C {lab_pin.sym} 80 800 0 0 {name=l315 sig_type=std_logic lab=sign}
C {lab_pin.sym} 120 800 0 1 {name=l316 sig_type=std_logic lab=vss}
T {feeds the sink mirror when sign is high} 160 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Msnk_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 770 0 1 {name=l317 sig_type=std_logic lab=mag}
C {lab_pin.sym} 320 830 0 1 {name=l318 sig_type=std_logic lab=sink}
C {lab_pin.sym} 280 800 0 0 {name=l319 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 320 800 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1100 0 0 {name=Mmirror_in l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 1070 0 1 {name=l321 sig_type=std_logic lab=sink}
C {lab_pin.sym} -280 1130 0 1 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 1100 0 0 {name=l323 sig_type=std_logic lab=sink}
C {lab_pin.sym} -280 1100 0 1 {name=l324 sig_type=std_logic lab=vss}
T {1:1 mirror, long against DIBL at small currents} -240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1100 0 0 {name=Mmirror_out l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 1070 0 1 {name=l325 sig_type=std_logic lab=inj}
C {lab_pin.sym} -80 1130 0 1 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 1100 0 0 {name=l327 sig_type=std_logic lab=sink}
C {lab_pin.sym} -80 1100 0 1 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=Msink_en l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1070 0 1 {name=l329 sig_type=std_logic lab=sink}
C {lab_pin.sym} 320 1130 0 1 {name=l330 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l331 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 320 1100 0 1 {name=l332 sig_type=std_logic lab=vss}
T {clears the mirror when disabled} 360 1140 0 0 0.2 0.2 {}

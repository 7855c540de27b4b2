v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=rf_in}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=inj}
C {opin.sym} -400 0 0 0 {name=p6 lab=out}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cc model=cap_cmim w=21.5e-6 l=21.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l7 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 0 30 0 1 {name=l8 sig_type=std_logic lab=gate}
T {about 0.7 pF keeps gate swing near 0.23 V} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rfb w=0.5e-6 l=23.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 30 0 1 {name=l10 sig_type=std_logic lab=gate}
T {about 12 kohm sets 0.4 %/code} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Riso w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l11 sig_type=std_logic lab=inj}
C {lab_pin.sym} 600 30 0 1 {name=l12 sig_type=std_logic lab=gate}
T {about 5 kohm isolates DAC capacitance} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mp l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {twice minimum L for loop gain at slow_cold; ratio centres the duty} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mn l=0.26u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.85p ad=0.475p ps=6.36u pd=3.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 530 0 1 {name=l18 sig_type=std_logic lab=foot}
C {lab_pin.sym} -20 500 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 500 0 1 {name=l20 sig_type=std_logic lab=vss}
T {small to keep crowbar power low} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mfoot l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 670 0 1 {name=l21 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 730 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {over three times Mn so it barely degenerates} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mpull l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 270 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 300 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {holds out and gate high when off} 460 340 0 0 0.2 0.2 {}

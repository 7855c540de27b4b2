v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=gp}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=gn}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=sw}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=rf_out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=195u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X
as=37.8p ad=37.8p ps=215.12u pd=215.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=l8 sig_type=std_logic lab=sw}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 0 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {on-resistance within 3 ohm of NMOS} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN l=0.13u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
as=14.8p ad=13.3p ps=85.92u pd=75.32u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 2 0 {name=l11 sig_type=std_logic lab=sw}
C {lab_pin.sym} 20 130 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l13 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 100 2 0 {name=l14 sig_type=std_logic lab=vss}
T {about 9 ohm on at typ} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CSH model=cap_cmim w=43u l=43u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 2 0 {name=l15 sig_type=std_logic lab=sw}
C {lab_pin.sym} 500 30 2 0 {name=l16 sig_type=std_logic lab=vss}
T {sw total near 3 pF with drains} 590 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CB model=cap_cmim w=66.37u l=66.37u m=3 spiceprefix=X}
C {lab_pin.sym} 500 170 2 0 {name=l17 sig_type=std_logic lab=sw}
C {lab_pin.sym} 500 230 2 0 {name=l18 sig_type=std_logic lab=rf_out}
T {DC block about 20 pF, three units under the PCell's 8 pF
top plate on sw, so the bottom plate's substrate load is on rf_out} 590 190 0 0 0.2 0.2 {}

dpa trim code sweep, buffer to load
.include ../spice/dpa_inductor.spice

* SUPPLIES
vcore vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CARRIER AND REFERENCE
vcarrier carrier 0 sin(0 0.25 403meg)
rcarrier carrier rf_in 50
iref vdd iref 10u
rref vdd iref 10meg

* CODE INPUTS
* Every code is held for 20 ns, so that the second half of each window is settled. Code 0 gets
* 60 ns for start-up, and code -1 gets 120 ns because the sink mirror starts there from zero current.
ven en_in 0 {vdd}
vsign sign_in 0 pwl(0 0 680n 0 680.1n {vdd})
vb4 b4_in 0 pwl(0 0 360n 0 360.1n {vdd} 680n {vdd} 680.1n 0 1080n 0 1080.1n {vdd})
vb3 b3_in 0 pwl(0 0 200n 0 200.1n {vdd} 360n {vdd} 360.1n 0 520n 0 520.1n {vdd} 680n {vdd}
+ 680.1n 0 920n 0 920.1n {vdd} 1080n {vdd} 1080.1n 0 1240n 0 1240.1n {vdd})
vb2 b2_in 0 pwl(0 0 120n 0 120.1n {vdd} 200n {vdd} 200.1n 0 280n 0 280.1n {vdd} 360n {vdd}
+ 360.1n 0 440n 0 440.1n {vdd} 520n {vdd} 520.1n 0 600n 0 600.1n {vdd} 680n {vdd}
+ 680.1n 0 840n 0 840.1n {vdd} 920n {vdd} 920.1n 0 1000n 0 1000.1n {vdd} 1080n {vdd}
+ 1080.1n 0 1160n 0 1160.1n {vdd} 1240n {vdd} 1240.1n 0 1320n 0 1320.1n {vdd})
vb1 b1_in 0 pwl(0 0 80n 0 80.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd} 200n {vdd}
+ 200.1n 0 240n 0 240.1n {vdd} 280n {vdd} 280.1n 0 320n 0 320.1n {vdd} 360n {vdd}
+ 360.1n 0 400n 0 400.1n {vdd} 440n {vdd} 440.1n 0 480n 0 480.1n {vdd} 520n {vdd}
+ 520.1n 0 560n 0 560.1n {vdd} 600n {vdd} 600.1n 0 640n 0 640.1n {vdd} 680n {vdd}
+ 680.1n 0 800n 0 800.1n {vdd} 840n {vdd} 840.1n 0 880n 0 880.1n {vdd} 920n {vdd}
+ 920.1n 0 960n 0 960.1n {vdd} 1000n {vdd} 1000.1n 0 1040n 0 1040.1n {vdd} 1080n {vdd}
+ 1080.1n 0 1120n 0 1120.1n {vdd} 1160n {vdd} 1160.1n 0 1200n 0 1200.1n {vdd} 1240n {vdd}
+ 1240.1n 0 1280n 0 1280.1n {vdd} 1320n {vdd} 1320.1n 0 1360n 0 1360.1n {vdd})
vb0 b0_in 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 120n {vdd}
+ 120.1n 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 180n 0 180.1n {vdd} 200n {vdd}
+ 200.1n 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0 260n 0 260.1n {vdd} 280n {vdd}
+ 280.1n 0 300n 0 300.1n {vdd} 320n {vdd} 320.1n 0 340n 0 340.1n {vdd} 360n {vdd}
+ 360.1n 0 380n 0 380.1n {vdd} 400n {vdd} 400.1n 0 420n 0 420.1n {vdd} 440n {vdd}
+ 440.1n 0 460n 0 460.1n {vdd} 480n {vdd} 480.1n 0 500n 0 500.1n {vdd} 520n {vdd}
+ 520.1n 0 540n 0 540.1n {vdd} 560n {vdd} 560.1n 0 580n 0 580.1n {vdd} 600n {vdd}
+ 600.1n 0 620n 0 620.1n {vdd} 640n {vdd} 640.1n 0 660n 0 660.1n {vdd} 800n {vdd}
+ 800.1n 0 820n 0 820.1n {vdd} 840n {vdd} 840.1n 0 860n 0 860.1n {vdd} 880n {vdd}
+ 880.1n 0 900n 0 900.1n {vdd} 920n {vdd} 920.1n 0 940n 0 940.1n {vdd} 960n {vdd}
+ 960.1n 0 980n 0 980.1n {vdd} 1000n {vdd} 1000.1n 0 1020n 0 1020.1n {vdd} 1040n {vdd}
+ 1040.1n 0 1060n 0 1060.1n {vdd} 1080n {vdd} 1080.1n 0 1100n 0 1100.1n {vdd} 1120n {vdd}
+ 1120.1n 0 1140n 0 1140.1n {vdd} 1160n {vdd} 1160.1n 0 1180n 0 1180.1n {vdd} 1200n {vdd}
+ 1200.1n 0 1220n 0 1220.1n {vdd} 1240n {vdd} 1240.1n 0 1260n 0 1260.1n {vdd} 1280n {vdd}
+ 1280.1n 0 1300n 0 1300.1n {vdd} 1320n {vdd} 1320.1n 0 1340n 0 1340.1n {vdd} 1360n {vdd}
+ 1360.1n 0 1380n 0 1380.1n {vdd})
vhalf half_in 0 0
xbuf_en en en_in vdd_logic 0 sg13g2_buf_1
xbuf_sign sign sign_in vdd_logic 0 sg13g2_buf_1
xbuf_b4 b4 b4_in vdd_logic 0 sg13g2_buf_1
xbuf_b3 b3 b3_in vdd_logic 0 sg13g2_buf_1
xbuf_b2 b2 b2_in vdd_logic 0 sg13g2_buf_1
xbuf_b1 b1 b1_in vdd_logic 0 sg13g2_buf_1
xbuf_b0 b0 b0_in vdd_logic 0 sg13g2_buf_1
xbuf_half half half_in vdd_logic 0 sg13g2_buf_1

* CHAIN
xdac vdd 0 en iref sign b4 b3 b2 b1 b0 half inj dpa_dac
xdut vdd 0 en rf_in inj out dpa_buffer
xdriver vdd 0 en out gp gn dpa_driver
xoutput vdd 0 gp gn sw rf_out dpa_output
xinductor rf_out load dpa_inductor
rload load 0 50

.save v(sw) v(sign) v(b4) v(b3) v(b2) v(b1) v(b0) v(half)

.control
* A 10 ps step limit moves duty by about 0.01% against 5 ps, at half the CPU time.
tran 5p 1400n 0 10p
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(sw) v(sign) v(b4) v(b3) v(b2) v(b1) v(b0) v(half)
.endc

.end

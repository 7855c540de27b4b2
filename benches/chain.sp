dpa untrimmed chain at code 0, buffer to the 50 ohm load
.include $ROOT/spice/dpa_inductor.spice

.param fc=403meg

* SUPPLIES
vbuf vdd_buf 0 {vdd}
vdrv vdd_drv 0 {vdd}
vout vdd_out 0 {vdd}
vcal vdd_cal 0 {vdd}

* CARRIER, 250 MV EMF BEHIND 50 OHM
vrf rf_src 0 sin(0 0.25 {fc})
rrf rf_src rf_in 50

* ENABLE AND CODE 0 THROUGH KIT BUFFERS
ven en_src 0 {vdd}
ren en_src en_in 100
xen_buf en en_in vdd_cal 0 sg13g2_buf_1
vcode code_src 0 0
rcode code_src code_in 100
xsign_buf sign code_in vdd_cal 0 sg13g2_buf_1
xb4_buf b4 code_in vdd_cal 0 sg13g2_buf_1
xb3_buf b3 code_in vdd_cal 0 sg13g2_buf_1
xb2_buf b2 code_in vdd_cal 0 sg13g2_buf_1
xb1_buf b1 code_in vdd_cal 0 sg13g2_buf_1
xb0_buf b0 code_in vdd_cal 0 sg13g2_buf_1
xhalf_buf half code_in vdd_cal 0 sg13g2_buf_1

* REFERENCE CURRENT
iref vdd_cal iref 10u
rref vdd_cal iref 10meg

* CHAIN
xbuf vdd_buf 0 en rf_in inj buf_out dpa_buffer
xdac vdd_cal 0 en iref sign b4 b3 b2 b1 b0 half inj dpa_dac
xdrv vdd_drv 0 en buf_out gp gn dpa_driver
xout vdd_out 0 gp gn sw rf_out dpa_output
xdet vdd_cal 0 en sw det_p det_n dpa_detector

* ESTIMATED WIRE LOADS
* Nets inside the drawn cells (gp, gn, sw, det_p, det_n) come from their
* extraction. rf_out keeps its route to the pad.
cw_buf_out buf_out 0 4f
cw_inj inj 0 6f
cw_rf_out rf_out 0 60f

* OFF-CHIP INDUCTOR AND LOAD
xl rf_out load dpa_inductor
rload load 0 50

.save v(sw) v(sign) v(b4) v(b3) v(b2) v(b1) v(b0) v(half)

* Trapezoidal with trtol 1 and a 30 ps limit: within 0.013% of the duty at
* half the old 10 ps limit, at half the CPU time (doc/accuracy.md). Its
* scatter from period to period averages out over the 12 measured periods.
.param tmax=30p
.options method=trap reltol=1e-3 trtol=1
.csparam tmax_s={tmax}

.control
let tmax = tmax_s
tran 2p 60n 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata chain.txt v(sw) v(sign) v(b4) v(b3) v(b2) v(b1) v(b0) v(half)
.endc
.end

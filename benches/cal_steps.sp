dpa chain stepped through the codes the model is fitted to, buffer to the 50 ohm load
.include $ROOT/spice/dpa_inductor.spice

.param fc=403meg h2=0
.csparam carrier_hz={fc}

* SUPPLIES
vbuf vdd_buf 0 {vdd}
vdrv vdd_drv 0 {vdd}
vout vdd_out 0 {vdd}
vcal vdd_cal 0 {vdd}

* CARRIER, 250 MV EMF BEHIND 50 OHM
vrf rf_src 0 sin(0 0.25 {fc})
* h2: a second harmonic in cosine phase, zero in every row; a negative one
* narrows the positive half-wave and lowers the untrimmed duty
vrf2 rf_h2 rf_src sin(0 {h2} {2*fc} 0 0 90)
rrf rf_h2 rf_in 50

* CODES THROUGH KIT BUFFERS
* Code 0, then the model's fitting codes up and down.
.include $ROOT/build/benches/step_codes.inc
ven en_src 0 {vdd}
ren en_src en_in 100
vhalf half_in 0 0
xen_buf en en_in vdd_cal 0 sg13g2_buf_1
xsign_buf sign sign_in vdd_cal 0 sg13g2_buf_1
xb4_buf b4 b4_in vdd_cal 0 sg13g2_buf_1
xb3_buf b3 b3_in vdd_cal 0 sg13g2_buf_1
xb2_buf b2 b2_in vdd_cal 0 sg13g2_buf_1
xb1_buf b1 b1_in vdd_cal 0 sg13g2_buf_1
xb0_buf b0 b0_in vdd_cal 0 sg13g2_buf_1
xhalf_buf half half_in vdd_cal 0 sg13g2_buf_1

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
cw_buf_out buf_out 0 4f
cw_inj inj 0 6f
cw_rf_out rf_out 0 60f

* OFF-CHIP INDUCTOR AND LOAD
xl rf_out load dpa_inductor
rload load 0 50

.save v(sw) v(load) v(sign) v(b4) v(b3) v(b2) v(b1) v(b0) v(half)
* Gear with reltol 1e-3 and a 20 ps limit (doc/accuracy.md). The trapezoidal
* rule and larger limits scattered the duty from period to period by up to
* 0.05%, which the fitting duties of the model would carry.
.param tmax=20p
.options method=gear reltol=1e-3
.csparam tmax_s={tmax}

.csparam stop_s={steps_stop}

.control
let stop = stop_s
let tmax = tmax_s
tran 20p $&stop 0 $&tmax
let carrier = 0*time + carrier_hz
let sw = v(sw)
set wr_singlescale
set wr_vecnames
wrdata steps.txt carrier sw v(load) v(sign) v(b4) v(b3) v(b2) v(b1) v(b0) v(half)
.endc
.end

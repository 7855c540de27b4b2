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
* Code 0, then +1 to +31 and -1 to -31, each held long enough to settle.
.include $ROOT/build/benches/trim_codes.inc
ven en_in 0 {vdd}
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

.options reltol=1e-3
.csparam trim_stop_s={trim_stop}

.control
let trim_stop = trim_stop_s
* Against a 10 ps step limit and reltol 1e-4 this moved the spans, the step
* and the code-0 duty by at most 0.04% of duty at slow_cold.
tran 5p $&trim_stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(sw) v(sign) v(b4) v(b3) v(b2) v(b1) v(b0) v(half)
.endc

.end

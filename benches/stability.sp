dpa buffer feedback loop gain
* SUPPLIES
vcore vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CARRIER OFF, AC TEST INPUT
vcarrier carrier 0 dc 0 ac 1
rcarrier carrier rf_in 50
iref vdd iref 10u
rref vdd iref 10meg

* ENABLE HIGH, CODE 0
ven en_in 0 {vdd}
vcode code_in 0 0
xbuf_en en en_in vdd_logic 0 sg13g2_buf_1
xbuf_code code code_in vdd_logic 0 sg13g2_buf_1

* BUFFER, DAC AND NEXT STAGE
xdac vdd 0 en iref code code code code code code code inj dpa_dac
xdut vdd 0 en rf_in inj out dpa_buffer
xdriver vdd 0 en out gp gn dpa_driver

* OUT DRIVER FOR BETA, OPEN IN THE FIRST RUN
vforce force 0 dc 0 ac 0
rforce force out 1e12

.save v(out) v(xdut.gate)

.control
* The loop is opened at out without touching the cell: A = -v(out)/v(gate) comes from the closed loop
* driven at rf_in, and beta = v(gate)/v(out) from out driven by a source held at its own operating point.
op
let out_op = v(out)
set out_level = $&out_op

ac dec 40 10k 50g
let gain = -v(out)/v(xdut.gate)

alter vforce dc = $out_level
alter vforce acmag = 1
alter vcarrier acmag = 0
alter rforce = 1m
ac dec 40 10k 50g
let beta = v(xdut.gate)/v(out)

let loop = ac1.gain*beta
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
meas ac dc_gain_db find loop_db at=10e3
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
print phase_margin_deg ugf_mhz dc_gain_db
.endc

.end

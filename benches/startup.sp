dpa buffer start-up from enable
* SUPPLIES
vbuffer vdd_buffer 0 {vdd}
vdac vdd_dac 0 {vdd}
vcore vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CARRIER ON FROM THE START
vcarrier carrier 0 sin(0 0.25 403meg)
rcarrier carrier rf_in 50
iref vdd_dac iref 10u
rref vdd_dac iref 10meg

* ENABLE RISES AT 20 NS, CODE 0
ven en_in 0 pulse(0 {vdd} 20n 100p 100p 1 2)
vcode code_in 0 0
xbuf_en en en_in vdd_logic 0 sg13g2_buf_1
xbuf_code code code_in vdd_logic 0 sg13g2_buf_1

* BUFFER, DAC AND NEXT STAGE
xdac vdd_dac 0 en iref code code code code code code code inj dpa_dac
xdut vdd_buffer 0 en rf_in inj out dpa_buffer
xdriver vdd 0 en out gp gn dpa_driver

.save v(en) v(xdut.gate) i(vbuffer) i(vdac)
.csparam supply={vdd}

.control
tran 5p 240n 0 20p
meas tran en_at when v(en)=$&supply/2 rise=1

* Gate bias: sampled once a period at the carrier's crest, where the gate's slope is zero, so the
* samples are free of step-size error and differ only by the drift of the bias.
let period = 1/403e6
let last = floor(240e-9/period - 0.25) - 1
let at = (last + 0.25)*period
meas tran final find v(xdut.gate) at=$&at
let settle = 0
let k = ceil(en_at/period - 0.25)
while k < last
  let at = (k + 0.25)*period
  meas tran sample find v(xdut.gate) at=$&at
  if abs(sample - final) > 1e-3
    let settle = at + period - en_at
  end
  let k = k + 1
end
let settle_ns = settle*1e9
print settle_ns

* Supply power after start-up, over whole carrier periods
let power_start = 240e-9 - 16*period
meas tran buffer_current avg i(vbuffer) from=$&power_start to=240n
meas tran dac_current avg i(vdac) from=$&power_start to=240n
let buffer_uw = -buffer_current*supply*1e6
let dac_uw = -dac_current*supply*1e6
print buffer_uw dac_uw
.endc

.end

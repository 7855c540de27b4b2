dpa trim DAC from enable: codes +16, -16, +31 and -31 held, one start each

* The DAC alone. inj is held at half the supply through the buffer's feedback
* resistor (Rfb's own rppd), as the buffer's loop holds it in the chain. Each
* code gets its settled operating point (en high) and then a transient from
* an operating point with en low, en rising at ten. The DAC's supply is its
* own, so its current with en low is the DAC's alone; iref flows from before
* the start, as the datasheet asks.

.param ten=50n tstop=1.35u tmax=1n
.csparam stop_s={tstop}
.csparam tmax_s={tmax}
.csparam supply={vdd}

* SUPPLIES: the DAC's, and the code buffers' and reference's apart
vdac vdd_dac 0 {vdd}
vlog vdd_log 0 {vdd}

* ENABLE AND CODES THROUGH KIT BUFFERS
* en: its dc level (high) sets the settled operating point, its pwl the
* transient, which starts from an operating point with en low.
ven en_src 0 dc {vdd} pwl(0 0 {ten} 0 {ten+200p} {vdd})
ren en_src en_in 100
vsign sign_src 0 0
rsign sign_src sign_in 100
vb4 b4_src 0 0
rb4 b4_src b4_in 100
vb3 b3_src 0 0
rb3 b3_src b3_in 100
vb2 b2_src 0 0
rb2 b2_src b2_in 100
vb1 b1_src 0 0
rb1 b1_src b1_in 100
vb0 b0_src 0 0
rb0 b0_src b0_in 100
vhalf half_src 0 0
rhalf half_src half_in 100
xen_buf en en_in vdd_log 0 sg13g2_buf_1
xsign_buf sign sign_in vdd_log 0 sg13g2_buf_1
xb4_buf b4 b4_in vdd_log 0 sg13g2_buf_1
xb3_buf b3 b3_in vdd_log 0 sg13g2_buf_1
xb2_buf b2 b2_in vdd_log 0 sg13g2_buf_1
xb1_buf b1 b1_in vdd_log 0 sg13g2_buf_1
xb0_buf b0 b0_in vdd_log 0 sg13g2_buf_1
xhalf_buf half half_in vdd_log 0 sg13g2_buf_1

* REFERENCE CURRENT, FLOWING BEFORE EN
iref vdd_log iref 10u
rref vdd_log iref 10meg

* DAC
xdac vdd_dac 0 en iref sign b4 b3 b2 b1 b0 half inj dpa_dac

* inj HELD THROUGH THE FEEDBACK RESISTANCE
vhold hold 0 {vdd/2}
xrfb hold inj 0 rppd w=0.5e-6 l=23.9e-6 m=1 b=0

.options method=gear reltol=1e-4
.save i(vhold) i(vdac) v(en)

.control
setplot const
let codes = vector(4)
let codes[0] = 16
let codes[1] = -16
let codes[2] = 31
let codes[3] = -31
let settled = vector(4)
let index = 0
let stop = stop_s
let tmax = tmax_s
set wr_singlescale
set wr_vecnames
while index lt 4
  let value = const.codes[index]
  let magnitude = abs(value)
  let level = supply * (value lt 0)
  alter vsign dc = level
  let level = supply * (floor(magnitude / 16) % 2)
  alter vb4 dc = level
  let level = supply * (floor(magnitude / 8) % 2)
  alter vb3 dc = level
  let level = supply * (floor(magnitude / 4) % 2)
  alter vb2 dc = level
  let level = supply * (floor(magnitude / 2) % 2)
  alter vb1 dc = level
  let level = supply * (magnitude % 2)
  alter vb0 dc = level
  op
  let const.settled[const.index] = i(vhold)
  tran 0.5n $&const.stop 0 $&const.tmax
  let en = v(en)
  let i_out = i(vhold)
  let i_dac = -i(vdac)
  if const.index eq 0
    wrdata dac_enable_p16.txt en i_out i_dac
  end
  if const.index eq 1
    wrdata dac_enable_m16.txt en i_out i_dac
  end
  if const.index eq 2
    wrdata dac_enable_p31.txt en i_out i_dac
  end
  if const.index eq 3
    wrdata dac_enable_m31.txt en i_out i_dac
  end
  setplot const
  let index = index + 1
end
setplot new
let code = const.codes
let current = const.settled
setscale code
wrdata dac_enable_settled.txt current
.endc

.end

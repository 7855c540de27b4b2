dpa trim DAC output current at every code, half unit off

* SUPPLY
vcal vdd_cal 0 {vdd}

* SOLVER
* No operating point of this DAC converges by plain Newton iteration from the
* starting guess, so every one fell back to gmin stepping after the full
* iteration limit. Going to gmin stepping at once gives the same currents
* (within 4e-8 of each other at typ, design-time pair) for about three
* quarters of the CPU time.
.options noopiter

* CODES THROUGH KIT BUFFERS
* The control loop below alters these sources, one operating point a code.
ven en_src 0 {vdd}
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

* DAC
xdac vdd_cal 0 en iref sign b4 b3 b2 b1 b0 half inj dpa_dac

* OUTPUT HELD AT THE BUFFER'S GATE BIAS
* Half the supply, because at code 0 inj averages 0.607 V at typ and 0.545 to
* 0.569 V at 1.08 V in the chain with the carrier on.
vhold hold 0 {vdd/2}
rhold hold inj 1k

.csparam supply={vdd}

.control
setplot const
let codes = vector(63) - 31
let currents = vector(63)
let index = 0
while index lt 63
  let value = codes[index]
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
  let currents[index] = i(vhold)
  let index = index + 1
end

setplot new
let code = const.codes
let current = const.currents
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac.txt current
.endc

.end

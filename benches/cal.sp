dpa calibration transient from enable, into the off-chip L and 50 ohm
.include $ROOT/spice/dpa_top.spice
.include $ROOT/spice/dpa_inductor.spice

.param fc=403meg h2=0 tclk=125n ten=30n tstop=1.12u
.param tdrop=10u drop=80n
.csparam carrier_hz={fc}
.csparam stop_s={tstop}

* SUPPLIES, ONE PER BLOCK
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

* CALIBRATION CLOCK, ENABLE, REFERENCE
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p {tclk/2-200p} {tclk})
rclk clk_src cal_clk 100
* en can be dropped once, for drop, at tdrop; by default that lies after the run.
ven en_src 0 pwl(0 0 {ten} 0 {ten+200p} {vdd} {tdrop} {vdd} {tdrop+200p} 0 {tdrop+drop} 0 {tdrop+drop+200p} {vdd})
ren en_src en 100
iref vdd_cal iref 10u
rref vdd_cal iref 10meg

* DUT AND LOAD
xdut vdd_buf vdd_drv vdd_out vdd_cal 0 rf_in cal_clk iref en rf_out done dpa_top
xl rf_out load dpa_inductor
rload load 0 50
cdone done 0 20f

.save v(xdut.sw) v(load) v(en) v(done) v(xdut.cmp_clk) v(xdut.det_p) v(xdut.det_n) v(xdut.sign) v(xdut.b4) v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0) v(xdut.half)
.save i(vbuf) i(vdrv) i(vout) i(vcal)

* Gear with reltol 1e-3 and a 25 ps limit. Against half that limit this moves
* the duty and the strobe readings by at most 0.021% (doc/accuracy.md), and a
* last decision that is marginal can still end one code apart.
.param tmax=25p
.options method=gear reltol=1e-3
.csparam tmax_s={tmax}

.control
let stop = stop_s
let tmax = tmax_s
tran 20p $&stop 0 $&tmax
let carrier = 0*time + carrier_hz
let sw = v(xdut.sw)
let cmp_clk = v(xdut.cmp_clk)
let det = v(xdut.det_p) - v(xdut.det_n)
let sign = v(xdut.sign)
let b4 = v(xdut.b4)
let b3 = v(xdut.b3)
let b2 = v(xdut.b2)
let b1 = v(xdut.b1)
let b0 = v(xdut.b0)
let half = v(xdut.half)
let i_buf = i(vbuf)
let i_drv = i(vdrv)
let i_out = i(vout)
let i_cal = i(vcal)
set wr_singlescale
set wr_vecnames
wrdata cal.txt carrier v(en) v(done) sw v(load) cmp_clk det sign b4 b3 b2 b1 b0 half i_buf i_drv i_out i_cal
.endc
.end

Driver dead time between gp and gn, driving the output stage into the inductor and 50 ohm

.param period = {1/403e6}
.param tedge = 100p
.param tsettle = 40n
.param periods = 20
.param tstop = {tsettle + (periods + 1)*period}
.csparam vddc = {vdd}
.csparam periodc = {period}
.csparam tsettlec = {tsettle}
.csparam periodsc = {periods}
.csparam tstopc = {tstop}

* SUPPLIES
vdrv vdd_drv 0 {vdd}
vout vdd_out 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CARRIER AND ENABLE
vsquare square 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2 - tedge} {period})
rsquare square square_in 100
xin carrier square_in vdd_logic 0 sg13g2_buf_4
ven en_in 0 {vdd}
xen en en_in vdd_logic 0 sg13g2_buf_1

* DEVICE UNDER TEST AND ITS LOAD
xdrv vdd_drv 0 en carrier gp gn dpa_driver
xout vdd_out 0 gp gn sw rf_out dpa_output
xind rf_out load dpa_inductor
rload load 0 50

.save v(gp) v(gn)

.control
tran 2p $&tstopc 0 5p

* DEAD TIME
* Crossing levels: the NMOS gate (gn) at 0.3 vdd, the PMOS gate (gp) at
* 0.7 vdd, near the thresholds of the output devices. At the rising edge of sw
* the time runs from gn falling through its level to gp falling through its
* own; at the falling edge, from gp rising to gn rising. Each partner edge is
* searched from half a period before the first one, so overlap reads negative.
let lo = 0.3*vddc
let hi = 0.7*vddc
let half = periodc/2
let sum_rise = 0
let sum_fall = 0
let k = 0
repeat $&periodsc
  let start = tsettlec + k*periodc
  meas tran gn_fall when v(gn)=$&lo fall=1 from=$&start
  let back = gn_fall - half
  meas tran gp_fall when v(gp)=$&hi fall=1 from=$&back
  meas tran gp_rise when v(gp)=$&hi rise=1 from=$&start
  let back = gp_rise - half
  meas tran gn_rise when v(gn)=$&lo rise=1 from=$&back
  let sum_rise = sum_rise + gp_fall - gn_fall
  let sum_fall = sum_fall + gn_rise - gp_rise
  let k = k + 1
end

* RESULTS
let dead_rise_ps = 1e12*sum_rise/periodsc
let dead_fall_ps = 1e12*sum_fall/periodsc
let dead_min_ps = dead_rise_ps
if dead_fall_ps < dead_rise_ps
  let dead_min_ps = dead_fall_ps
end
let dead_skew_ps = dead_rise_ps - dead_fall_ps
print dead_min_ps
print dead_rise_ps
print dead_fall_ps
print dead_skew_ps
.endc

.end

Output stage drain efficiency, driven through the driver into the off-chip inductor and 50 ohm

.param period = {1/403e6}
.param tedge = 100p
.param tsettle = 40n
.param tstop = {tsettle + 20*period}
.csparam vddc = {vdd}
.csparam periodc = {period}
.csparam tsettlec = {tsettle}
.csparam tstopc = {tstop}

* SUPPLIES
* The output stage has its own supply so that only its power is counted.
vout vdd_out 0 {vdd}
vdrv vdd_drv 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CARRIER
vsquare square 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2 - tedge} {period})
rsquare square square_in 100
xin carrier square_in vdd_logic 0 sg13g2_buf_4
ven en_in 0 {vdd}
xen en en_in vdd_logic 0 sg13g2_buf_1

* DRIVER, STAGE AND LOAD
xdrv vdd_drv 0 en carrier gp gn dpa_driver
xdut vdd_out 0 gp gn sw rf_out dpa_output
xind rf_out load dpa_inductor
rload load 0 50

.save v(load) i(vout)

.control
tran 5p $&tstopc 0 10p

* FUNDAMENTAL AT THE LOAD
let window = tstopc - tsettlec
let omega = 2*pi/periodc
let load_cos = v(load)*cos(omega*time)
let load_sin = v(load)*sin(omega*time)
meas tran int_cos integ load_cos from=$&tsettlec to=$&tstopc
meas tran int_sin integ load_sin from=$&tsettlec to=$&tstopc
let amplitude = 2*sqrt(int_cos^2 + int_sin^2)/window
let pout = amplitude^2/(2*50)

* STAGE SUPPLY
meas tran i_stage avg i(vout) from=$&tsettlec to=$&tstopc
let stage_w = -i_stage*vddc

let drain_efficiency_pct = 100*pout/stage_w
let pout_dbm = 10*log10(pout/1e-3)
let stage_mw = stage_w*1e3
print drain_efficiency_pct
print pout_dbm
print stage_mw
.endc

.end

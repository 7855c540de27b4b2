Duty detector settling after a 16-code duty step, comparator as the load

.param period = {1/403e6}
.param tedge = 50p
.param duty_low = 0.47
.param duty_high = 0.534
.param tstep = 400n
.param tstop = 745n
* The carrier sits 3/4 into its period at tstep, where both sources are low,
* so the select change cannot cut a pulse.
.param tphase = {tstep - (floor(tstep/period - 0.75) + 0.75)*period}
.csparam vddc = {vdd}
.csparam periodc = {period}
.csparam tstepc = {tstep}
.csparam tstopc = {tstop}

* SUPPLY
Vdd vdd 0 {vdd}

* CARRIER, DUTY STEP THROUGH A KIT MULTIPLEXER
Vlow low_src 0 pulse(0 {vdd} {tphase} {tedge} {tedge} {duty_low*period - tedge} {period})
Vhigh high_src 0 pulse(0 {vdd} {tphase} {tedge} {tedge} {duty_high*period - tedge} {period})
Vsel sel_src 0 pwl(0 0 {tstep} 0 {tstep + 100p} {vdd})
xsel sel sel_src vdd 0 sg13g2_buf_1
xmux sw_mux low_src high_src sel vdd 0 sg13g2_mux2_1
xsw sw sw_mux vdd 0 sg13g2_buf_4

* ENABLE AND COMPARATOR CLOCK
* The comparator is held in reset, as it is for the last 62 ns before every
* strobe, so the filters see its input capacitance in that state. Strobing
* it here would add its kickback, which the duty budget counts apart from
* settling.
Ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
xen en en_src vdd 0 sg13g2_buf_1
Vclk clk_src 0 0
xclk clk clk_src vdd 0 sg13g2_buf_1

.nodeset v(xcmp.q)=0

* The comparator's netlist is written by xschem as a top level, so it is
* wrapped here.
.subckt dpa_comparator vdd vss clk inp inn out valid
.include $ROOT/build/xschem/dpa_comparator.spice
.ends

* DEVICES UNDER TEST
xdet vdd 0 en sw det_p det_n dpa_detector
xcmp vdd 0 clk det_p det_n out valid dpa_comparator

* WIRE LOADS AND NEXT STAGES
Cwp det_p 0 2f
Cwn det_n 0 2f
Cwo out 0 3f
Cwv valid 0 3f
xout out_load out vdd 0 sg13g2_buf_1
xvalid valid_load valid vdd 0 sg13g2_buf_1

.control
save v(det_p) v(det_n) v(sw)
tran 10p $&tstopc 0 50p

* Every value is an average over two whole carrier periods centred on its
* time. The final value is read 250 ns later, when the slow pole has decayed
* by more than ten time constants.
let vdiff = v(det_p) - v(det_n)
let t90 = tstepc + 90e-9
let tfinal = t90 + 250e-9
let tbefore = tstepc - 35e-9
let t90_a = t90 - periodc
let t90_b = t90 + periodc
let tfinal_a = tfinal - periodc
let tfinal_b = tfinal + periodc
let tbefore_a = tbefore - periodc
let tbefore_b = tbefore + periodc
let tripple_a = tfinal - 2*periodc
let tripple_b = tfinal + 2*periodc
meas tran v90 avg vdiff from=$&t90_a to=$&t90_b
meas tran vfinal avg vdiff from=$&tfinal_a to=$&tfinal_b
meas tran vbefore avg vdiff from=$&tbefore_a to=$&tbefore_b
meas tran ripple_pp pp v(det_p) from=$&tripple_a to=$&tripple_b
meas tran sw_before avg v(sw) from=$&tbefore_a to=$&tbefore_b
meas tran sw_after avg v(sw) from=$&tfinal_a to=$&tfinal_b

let settle_err_pct = 100*abs(v90 - vfinal)/vddc
let step_pct = 100*(vfinal - vbefore)/vddc
let ripple_pct = 100*ripple_pp/vddc
let sw_step_pct = 100*(sw_after - sw_before)/vddc
print settle_err_pct
print step_pct
print sw_step_pct
print ripple_pct
.endc

.end

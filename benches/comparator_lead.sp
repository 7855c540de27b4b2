Comparator lead of out over valid at 1 mV overdrive

.param overdrive = 0.5m
.param tfirst = 40n
.param period = 125n
.csparam vddc = {vdd}
.csparam tfirstc = {tfirst}
.csparam periodc = {period}

* SUPPLY
Vdd vdd 0 {vdd}

* INPUTS
* Positive overdrive for the first strobe, negative for the second, swapped
* in the middle of the reset phase between them.
Vp src_p 0 pwl(0 {vdd/2 + overdrive} 100n {vdd/2 + overdrive} 101n {vdd/2 - overdrive})
Vn src_n 0 pwl(0 {vdd/2 - overdrive} 100n {vdd/2 - overdrive} 101n {vdd/2 + overdrive})

* SOURCE IMPEDANCE OF THE DETECTOR FILTER
Rp src_p inp 100k
Rn src_n inn 100k
Cp inp 0 64f
Cn inn 0 64f

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} {tfirst} 100p 100p 62.4n {period})
xclk clk clk_src vdd 0 sg13g2_buf_1

* The SR latch is started with out low, so the positive overdrive moves out
* up and the negative one moves it back down.
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}

* DEVICE UNDER TEST
xcmp vdd 0 clk inp inn out valid dpa_comparator

* WIRE LOADS AND NEXT STAGES
Cwo out 0 3f
Cwv valid 0 3f
xout cmp out vdd 0 sg13g2_buf_1
xvalid valid_late valid vdd 0 sg13g2_buf_1

.control
save v(cmp) v(valid_late) v(clk)
tran 20p 290n 0 200p
let half = vddc/2
let second = tfirstc + periodc

* FIRST STROBE, OUT RISES
meas tran clk_1 when v(clk)=$&half rise=1
meas tran cmp_1 when v(cmp)=$&half rise=1 from=$&tfirstc
meas tran valid_1 when v(valid_late)=$&half rise=1 from=$&tfirstc
meas tran idle_1 when v(valid_late)=$&half fall=1 from=$&valid_1

* SECOND STROBE, OUT FALLS
meas tran clk_2 when v(clk)=$&half rise=1 from=$&second
meas tran cmp_2 when v(cmp)=$&half fall=1 from=$&second
meas tran valid_2 when v(valid_late)=$&half rise=1 from=$&second
meas tran idle_2 when v(valid_late)=$&half fall=1 from=$&valid_2

* RESULTS
let lead_ns = 1e9*min(valid_1 - cmp_1, valid_2 - cmp_2)
let decide_ns = 1e9*max(valid_1 - clk_1, valid_2 - clk_2)
let idle_margin_ns = 1e9*min(clk_2 - idle_1, tfirstc + 2*periodc - idle_2)
print lead_ns
print decide_ns
print idle_margin_ns
.endc

.end

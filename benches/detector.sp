Duty detector and comparator, flip duty search

.param period = {1/403e6}
.param tedge = 50p
.param duty = 0.5
.param pw = {duty*period - tedge}
.param tstrobe = 85n
.param tlong = 140n
.csparam vddc = {vdd}
.csparam periodc = {period}
.csparam tedgec = {tedge}
.csparam tstrobec = {tstrobe}
.csparam tlongc = {tlong}

* SUPPLY
Vdd vdd 0 {vdd}

* SWITCHING NODE
Vsw sw_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {pw} {period})
Rsw sw_src sw 20

* ENABLE AND CLOCK
Ven en_src 0 pulse(0 {vdd} 1n 100p 100p 1 2)
xen en en_src vdd 0 sg13g2_buf_1
Vclk clk_src 0 pulse(0 {vdd} {tstrobe} 100p 100p 62.4n 125n)
xclk clk clk_src vdd 0 sg13g2_buf_1

* The comparator's SR latch powers up low, so out moves on every high decision.
.nodeset v(xcmp.q)=0

* DEVICES UNDER TEST
xdet vdd 0 en sw det_p det_n dpa_detector
xcmp vdd 0 clk det_p det_n out valid dpa_comparator

* WIRE LOADS AND NEXT STAGES
Cwo out 0 3f
Cwv valid 0 3f
xout out_load out vdd 0 sg13g2_buf_1
xvalid valid_load valid vdd 0 sg13g2_buf_1

* Trapezoidal with trtol 1. The pulse edges, not the step limit, set the time
* points here, and gear needed reltol 1e-5 to agree with it on the reading
* (doc/accuracy.md).
.param tsearch = 200p
.options method=trap reltol=1e-3 trtol=1
.csparam tmaxc = {tsearch}

.control
save v(out) v(valid) v(clk) v(det_p) v(det_n)
let half = vddc/2
* Seven halvings from +-1.6% leave the flip within 0.0125% of duty, and the
* range still holds the row's 1.5%.
let low = -1.6
let high = 1.6
let seen_low = 0
let seen_high = 0
let aborted = 0
let lead_min = 1
let decide_max = 12e-9
let steps = 7
let trials = vector(steps)
let decide_times = vector(steps)
let step = 0
let reading_pct = 0

* BISECTION OVER TRANSIENTS
while step < steps
  let trial = (low + high)/2
  let pw_new = (0.5 + trial/100)*periodc - tedgec
  alterparam pw = $&pw_new
  let decision = -1
  let attempt = 0

  * A short window follows the slowest decision so far; a transient
  * that ends before valid rises is run again with the long window.
  while attempt < 2
    let tstop = tstrobec + 1.6*decide_max + 4e-9
    if attempt = 1
      let tstop = tlongc
    end
    reset
    tran 20p $&tstop 0 $&tmaxc
    if step = 0
      meas tran det_p_at find v(det_p) at=$&tstrobec
      meas tran det_n_at find v(det_n) at=$&tstrobec
      let reading_pct = (det_p_at - det_n_at)/vddc*100
    end
    let after = time gt (tstrobec - 1e-9)
    let valid_high = vecmax((v(valid) gt half)*after)
    let last = length(time) - 1
    if valid_high > 0
      meas tran t_clk when v(clk)=$&half rise=1 from=$&tstrobec
      meas tran t_valid when v(valid)=$&half rise=1 from=$&tstrobec
      let t_settle = t_clk
      let out_window = (time gt t_clk)*(time lt t_valid)
      let out_low = vecmin(v(out)*out_window + vddc*(1 - out_window))
      let out_high = vecmax(v(out)*out_window)
      if out_low < half
        if out_high > half
          meas tran t_out when v(out)=$&half cross=last from=$&t_clk to=$&t_valid
          let t_settle = t_out
        end
      end
      let lead = t_valid - t_settle
      if lead < lead_min
        let lead_min = lead
      end
      let decide = t_valid - t_clk
      if decide > decide_max
        let decide_max = decide
      end
      let decide_times[step] = decide
      let decision = v(out)[last] gt half
      let attempt = 2
    end
    let attempt = attempt + 1
  end

  let trials[step] = trial
  if decision = 1
    let high = trial
    let seen_high = 1
  end
  if decision = 0
    let low = trial
    let seen_low = 1
  end
  if decision < 0
    echo no decision at duty offset $&trial %
    let aborted = 1
    let step = steps
  end
  let step = step + 1
end

* RESULTS
let flip = (low + high)/2
let nearest = 1
let decide_best = 0
let k = 0
while k < steps
  let overdrive = abs(trials[k] - flip)
  if overdrive < nearest
    let nearest = overdrive
    let decide_best = decide_times[k]
  end
  let k = k + 1
end
if seen_low*seen_high*(1 - aborted) > 0
  let offset_pct = flip
  let lead_ns = lead_min*1e9
  let decide_ns = decide_best*1e9
  print offset_pct
  print reading_pct
  print lead_ns
  print decide_ns
else
  echo no flip found within the search range, so no offset is printed
end
.endc

.end

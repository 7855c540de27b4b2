# Design notes

Each failure met while designing, with its cause and fix. Figures come from the schematic unless a note says extracted. Figures marked as CI come from the `.ci/run` named in the note. The others come from single `signoff sim` or `signoff run` invocations, or scratch copies of the benches, made while designing, and are not repeated in CI.

## The first cal run timed out

- Seen in the first cal run at typ through `signoff sim`, which stopped at the bench's 30-minute limit.
- Cause: a 10 ps step limit on top of the steps the 403 MHz edges already force, with about 330 PSP transistors in the loop. A 250 ns slice took 37,700 time points and 116,000 iterations, and 90% of the time went into device evaluation. Once the chain switches, the edges set the step. Over the first 250 ns, limits of 25 ps and 50 ps gave 37,700 and 36,400 points. Only in the idle time before enable did going from 10 ps to 25 ps halve the points.
- Fix: the step limit was raised to 25 ps, the DAC was cut from 121 to 80 devices, and cal's limit was raised to 60 minutes. One cal run now takes about 23 CPU-minutes, which is still four to five times its budget.

## The SAR took two steps on each valid edge

- Seen in the first cal run at typ (schematic). cmp_en rose one cal_clk edge early, and the code went from 16 to 4 on one strobe.
- Cause: the logic's input bridges had a dead band between 0.45 and 0.55 of VDD, which the bridge reports as X. Verilog counts 0 to X and X to 1 as two rising edges, so every clock and every valid edge advanced the logic twice.
- Fix: the input bridges use one threshold at VDD/2.

## The sw average drifted from its crossing duty at the skew corners

- Seen in chain runs at slow_cold and fs_hot (schematic). With a 175 um output PMOS, the average of sw sat 0.57% and 0.53% below the crossing duty, which used up the 0.6% budget for that term.
- Cause: the PMOS on-resistance rose above the NMOS one at those corners, so the load current dropped more voltage across the high half.
- Fix: the PMOS was widened to 195 um. The worst gap is now 0.34%.

## Unequal dead time on the two edges shifted the duty

- Seen in the chain bench at typ (schematic). A first skew of the split last stage gave 26 ps on one edge and 35 ps on the other. A 24 ps change in that imbalance moved the untrimmed duty by 1.2%.
- Cause: during the dead time sw is pulled by the load current alone, so each edge's dead time shifts that edge.
- Fix: the weak devices of the two last inverters were resized to give 36 and 39 ps at typ.

## Without dead time the output stage lost 3 points of efficiency

- Seen at typ (schematic) with unskewed last inverters: efficiency fell from 37.3% to 34.2%.
- Cause: both output devices conducted at each edge, and Csh was charged from the rail instead of by the lagging load current.
- Fix: the skewed split last stage. Kept as designed.

## Output on-resistance is half the planned 20 ohm

- With the planned widths (NMOS 70 um, PMOS near 175 um) the kit's models give 9 to 13 ohm at every corner, not 20 ohm. The widths were kept, because the gate drive already fits the driver budget. The lower resistance raises output power and efficiency.

## Bit switches at the DAC's unit sources kicked the bias line

- Seen in the first trim run at typ (schematic). The largest step was 5.4% and the steps were not monotonic.
- Cause: each switch in a unit's source coupled into the shared PMOS bias line (several pF), whose small diode current took tens of ns to restore it.
- Fix: the units are always on and steered at their drains, to inj or to a dump.

## The first trim bench timed out

- Seen in the first trim run at typ. Two unit arrays (about 180 devices) took 80% of the CPU time at a 5 ps step, and the run passed 20 minutes.
- Fix: one PMOS unit array with an NMOS sink mirror (80 devices), 20 ns code windows and a 10 ps step limit. Against a 5 ps limit the duty moves by at most 0.013%.

## The sink mirror over-gained at small currents

- Seen in the trim run at typ. The step from code 0 to -1 was 1.42 LSB.
- Cause: in weak inversion, the drain-voltage difference between the mirror's diode and its output raised the gain.
- Fix: a 5:4 mirror ratio, which gives 1.13 LSB for that step.

## The buffer's gate drifted during DAC start-up

- Seen in the startup bench at typ. settle_ns read 89 ns against the 100 ns row.
- Cause: a keep-alive current pair on the sink mirror leaked a net current into the gate while the mirror's diode charged.
- Fix: the pair was removed, so code 0 carries no current. settle_ns is now 23 ns at typ.

## Startup read 218 ns at three corners

- Cause: ngspice's windowed average has a step-size error at the window ends, about 1.6 mV, larger than the 1 mV settling band.
- Fix: the bench samples the gate once a period at the carrier's crest.

## The detector's ripple and settling figures cannot both be held by the filter

- The plan asks for 403 MHz ripple at det_p below 0.1% of VDD at fast_hot and for a 16-code step to settle to 0.05% of VDD in 90 ns at the wcs corners. R and C each move by about 10%, so the filter's time constant spans 0.81 to 1.21 of nominal, while both figures together allow a spread of at most 1.29 with a two-pole RC-RC filter at the nominal design point and no margin.
- Measured (schematic, scratch runs of the detector with a step and with a 403 MHz square wave): ripple 0.17% of VDD at fast_hot and 0.07% at slow_cold. Settling error at 90 ns 0.034% at slow_cold and 0.038% at sf_hot and fs_hot.
- Fix: the poles are set for settling. The comparator integrates over several carrier periods (a weak tail and 60 fF on each integrating node), which removes the ripple from the decision. Moving the strobe through a whole carrier period at fast_hot moved the flip point by at most 0.02%.

## The sw switch's gates bounced with the sw edges

- Seen in the detector bench at typ. det_p moved by -1.3 mV when en came from the kit buffer directly.
- Fix: stiff local inverters make the switch's gate signals. The shift is now about -0.1 mV.

## The filters started from different voltages

- Seen in the detector bench. Filter nodes left floating at power-up needed strobes near 180 ns before the decision was right.
- Fix: two small NMOS clamps hold the first filter nodes at vss while en is low. The first good strobe is now at 85 ns.

## A strong comparator input pair kicked the filter

- Seen in the detector bench at fast_hot. An 8/1 um pair with a strong tail kicked the inputs by 80 mV, and the flip point moved by 0.12% with the strobe's phase.
- Fix: a weak tail and integration capacitors.

## The first comparator's offset was too large

- Seen in the detector bench over 20 mismatch samples at 1.08 V. A 4/1 um pair with minimum-length latch devices reached 1.07% of duty.
- Fix: a 6/1 um pair and longer latch devices. The worst of 40 samples is now 0.57%.

## The trim step was too large at slow_cold

- Seen in the trim bench in CI (commit d5192c8, schematic): step_max_pct 0.833 at slow_cold against the 0.6% limit, 0.588 at sf_hot, 0.566 at fs_hot, 0.490 at typ and 0.429 at fast_hot. The spans pass everywhere (9.7% down at fast_hot is the smallest).
- Cause: the slope runs from 0.34 %/code (fast_hot) to 0.54 %/code (slow_cold), and it is about 25% steeper upward than downward. At slow_cold the buffer's loop gain is only 5 dB, so it does not clip and the clipped-buffer slope I_LSB R_fb / (pi a + VDD) no longer holds. The unit current comes from the fixed 10 uA reference, so it does not follow rppd, and R_fb is highest at the wcs corners. The sink mirror's full scale was 13% below the source's.
- Attempt 1 (the design in CI): I_LSB R_fb near 7.7 mV, 5:4 sink mirror. Result above.
- Attempt 2 (scratch runs, not in the design yet) changed three things. The buffer inverter moved to L = 0.26 um (PMOS 8 um in 4 fingers, NMOS 4 um in 2), which raises the loop gain at slow_cold from 5 to 15.9 dB, so the buffer clips there. The NMOS that feeds the PMOS unit bias was cut from 2 to 1.6 um (L 8 um), which takes I_LSB from 0.63 to 0.50 uA. The sink mirror became 1:1 at 4/2 um, so sinking and sourcing full scale are equal. Single trim runs gave spans of 13.0% up and 11.8% down with a largest step of 0.527 at slow_cold, 9.5% and 9.4% with 0.438 at fast_hot, and 12.8% and 11.9% with 0.550 at sf_hot. Startup and stability pass at all five corners. Trim at typ and fs_hot and the whole cal loop were not run on it, so it is not merged.
- The largest steps of attempt 2 sit at the sign change (the -1 to 0 step, 0.55 at sf_hot, while -2 to -1 is 0.14 to 0.18) and at the 15 to 16 carry (0.350 then 0.527 at slow_cold, which looks like incomplete settling in the 20 ns code window).
- Static runs of the chain at fixed codes, 160 ns each (scratch bench, attempt 2 sizes, slow_cold), showed static steps of 0.37 to 0.47% around the sign change and the 15 to 16 carry. The 0.527% of attempt 2 at the carry was therefore settling in the 20 ns window, not the DAC.
- Attempt 3 (the design now) keeps the L = 0.26 um buffer and recentres it. With the attempt 2 widths the untrimmed duty sat near 54% at every corner, so the PMOS grew to 12 um and the NMOS shrank to 2.5 um (51.9% at fs_hot, 50.7% at typ in single chain runs). Each DAC bit is one device of 2^k fingers of the 1/4 um unit instead of 2^k devices, which takes the DAC from 80 to 54 devices with the same current ratios. The sink mirror is 1:1 at 4/2 um. The trim bench holds every code for 40 ns (code 0 for 80 ns, code -1 for 120 ns) from sources that `benches/trim_codes.py` writes, and measure.py prints the drift of the duty between the two halves of each measured window (`drift_max_pct`).
- Single trim runs of attempt 3 with 30 ns windows gave a largest step of 0.462, 0.511, 0.407, 0.544 and 0.532% at typ, slow_cold, fast_hot, sf_hot and fs_hot, with spans of at least 9.44% up and 9.58% down (fast_hot). With 40 ns windows slow_cold and sf_hot gave 0.504 and 0.546%. The largest step is the -1 to 0 step, where the sink mirror runs at half a microampere in weak inversion and its gain is about 1.3.
- The windows do not settle to 0.02% everywhere. With 40 ns windows the duty still drifts by about 0.015% per window on both sides of the sweep, and by 0.05% (slow_cold) to 0.07% (sf_hot) at code -2, just after the sink mirror starts. The steady drift has the sign of the sweep at every code, so adjacent steps carry the same lag and the step figure is not inflated by it.
- Tried and dropped: four units of standing current through the sink mirror, returned to inj by a matched source. The largest step fell to 0.447% and the drift to 0.075% at slow_cold, but the buffer's start-up from en grew to 134 ns at slow_cold against the 100 ns row, because the returned current follows the slow PMOS bias line while the mirror lags it. A smaller mirror (2/1 um) still left 117 ns. Doubling the PMOS bias current did not change the drift, so the bias line is not its source.
- With the resized driver and the four drawn cells extracted (`signoff sim signoff/dpa.toml trim` at the five corners on commit 244aec1), the largest step is 0.507, 0.571, 0.451, 0.573 and 0.560% at typ, slow_cold, fast_hot, sf_hot and fs_hot, the spans are at least 9.64% up and 9.77% down (fast_hot), and the drift reaches 0.026% at fast_hot and 0.064 to 0.073% at the other corners. The row is met with 0.027% to spare at sf_hot. The CI figures are in the README.

## Budgets that the runs contradict

Figures from the cal, trim, detector and chain runs of CI (commit d5192c8) on the schematic.

- Output power at typ is 0.29 dBm and efficiency 37.3% (budget 0 dBm and 27%). At the 1.08 V corners the lowest is -0.94 dBm (slow_cold) and 36.1% (fast_hot). The output devices are stiffer than planned (9 to 13 ohm).
- The driver chain takes 0.42 mW at typ and at most 0.34 mW at the 1.08 V corners (caps 0.60 and 0.48).
- The supply current of the calibration blocks after done is 38 uA at typ (45 uW, cap 50 uW). Most of it is the DAC's always-on units and the 10 uA reference.
- The detector's carrier ripple at det_p is 0.17% of VDD at fast_hot, above the 0.1% of the plan (see above).
- The trim slope spans 0.34 to 0.54 %/code, outside the planned 0.34 to 0.48.
- CPU time: one cal run takes about 23 CPU-minutes (budget 5), one trim run about 15 (budget 4), one detector run about 1 (budget 0.5) and one chain run about 1 (budget 0.5). The final CI run took 53 minutes on 8 cores (a trial run took 68 while other simulations shared the cores), against the 30 minutes aimed at.

## The comparator's valid led cmp by too little

- Seen in the detector bench (schematic, single runs): cmp led valid by 0.47, 0.65 and 0.39 ns at typ, slow_cold and fast_hot, while the routed path from cmp to the SAR's flops needs about 0.4 to 0.6 ns at the slow corner.
- Fix: the long-L inverter after the AOI now drives an inner node, three inverters whose slow device is 0.3/1.6 um delay it, and valid is a NOR of the AOI output and the delayed node. Only valid's rise is delayed, and it falls as soon as the next reset starts.
- Result: 1.83 to 2.30 ns on the schematic and 2.37 to 3.15 ns extracted at typ, slow_cold and fast_hot (`signoff run signoff/dpa_comparator.toml`). The detector bench at typ still gives an offset of 0.01%. With L = 2 um in the chain the extracted lead reached 3.11 ns at fast_hot, which wastes decision time, so L was cut to 1.6 um.

## The comparator's twin nets differed after the first drawing

- Seen in the extracted comparator (`signoff extract signoff/dpa_comparator.toml`, first drawing): dp and dn differed by 0.38 fF, because dn ran beside inp under the input quad, and xp and xn by 0.31 fF, because only xp ran beside the clock.
- Fix: the tracks under the quad run inp, dp, dn, inn, and a second clock track runs beside xn. The differences are now 0.175 fF and 0.007 fF (budget 0.5 fF).

## The output stage's sw spine carried 149 fF of wiring

- Seen in the first extraction of dpa_output (`signoff extract signoff/dpa_output.toml`): 149 fF at sw against the 100 fF budget, mostly sidewall coupling between the interleaved source and drain strips (about 150 aF per um on each metal).
- Fix: each strip's vias stack over its own half only, with no full-length Metal2, contacts and Metal1 cover 90% of each strip, and an 8 um Metal3 spine runs between the devices. sw then carried 94.6 fF of wiring.

## The DC block is drawn as three units past the generator's default size

- The Magic generator limits cap_cmim to 30 um and the kit's KLayout cell to 8 pF, while the DRC deck has no maximum. Sixteen 30 um units would put about 110 fF of plate-edge fringe on sw, so CB is three 66.37 um units (6.6 pF each, 19.86 pF in all) with their top plates merged at the minimum spacing and on sw.

## CB's bottom plate sat 0.3 um from CSH's

- Seen on the GDS of `make layouts` (commit 659b809): CSH's bottom plate (Metal5, x 14.0 to 58.2 um) and CB's merged bottom plate (from 58.5 um) faced each other 0.3 um apart over 44.2 um. Both are wider than 10 um, so rule M5.f asks for 0.6 um. signoff's drc and the kit's `run_drc.py` with its maximal set both passed the cell.
- Cause: CB's first unit was placed 1.5 um of MIM from CSH's, with each bottom plate 0.6 um beyond its MIM, which meets only the narrow-line space.
- Fix: the CB units moved 0.3 um right, so their MIM sits 1.8 um from CSH's and the plates 0.6 um apart. In the CI run on commit 9f476a4 (extracted) sw carries 95.2 fF (94.6 before) and rf_out 129.1 fF (132.4), and the stage's drain efficiency reads 48.13% at fast_hot (48.09%).

## The output stage's efficiency row first missed on the extracted layout

- Seen in `signoff run signoff/dpa_output.toml`: the extracted drain efficiency was 44.47% at typ and 44.21% at fast_hot against a first limit of 44.48%.
- Cause: that limit came from schematic runs of the stage with no wire loads at all, while every other schematic figure of the project carries the top level's estimated loads. That extraction added 118 fF from CB's bottom plates to the substrate at rf_out (about 1.1 points at fast_hot), 94.6 fF at sw (about 0.2 points net of the gate-side wiring), and the kit's post-layout device switch (about 0.4 points).
- Fix: the reference was taken again on the schematic with the top level's estimated 30 fF at sw and 60 fF at rf_out (44.81%, 47.14% and 44.69% at typ, slow_cold and fast_hot), and the row's limit is the worst of these less one point, 43.69%. A layout 1 pF over its sw budget would still fail it by several points.
- After the driver's resize (below) removed the overlap of the output devices, the same schematic reference gave 50.03%, 54.19% and 48.58% (`signoff sim signoff/dpa_output.toml output_efficiency --schematic` with the estimated loads added, on commit 675d45c), so the limit was raised to 47.58%. The CI run on commit 675d45c gave 48.09% at fast_hot extracted, against the older limit of 43.69%.
- The bottom-plate capacitance follows CB's area, so no drawing removes it. Turning CB over puts it on sw instead and gave 44.18% at fast_hot.

## gp and gn overlapped at the falling edge of sw

- Seen in the driver's dead-time bench on the schematic, with gn judged at 0.3 VDD and gp at 0.7 VDD (near the output devices' thresholds): the output devices overlapped by 13.8 ps at typ, 11.7 ps at fast_hot and 12.8 ps at slow_cold at the falling edge of sw, and the rising edge had only 10.6 ps at typ and 8.3 ps at fast_hot. Judged at VDD/2 on both gates, the same circuit reads 36 and 28 ps at typ, which hides the overlap because the NMOS still conducts well with its gate at 0.6 V.
- Cause: the gn pull-up (M4NP, 5 um) lifted gn to the NMOS threshold before the gp pull-up had turned the PMOS off.
- Fix: M4NP was cut to 2.5 um and M4PN to 5 um. The least dead time is now 25.8, 44.8 and 15.6 ps extracted at typ, slow_cold and fast_hot (`signoff run signoff/dpa_driver.toml`), with the two edges within 6.5 ps of each other. An M4PN of 5.5 um passed too but left 13 ps between the edges at slow_cold.
- This moved the untrimmed duty of the chain at typ from 50.3% to 52.7% (`signoff sim signoff/dpa.toml chain --corner typ`, drawn cells extracted), which the trim takes out.

## The detector's settling row misses at slow_cold

- Seen in `signoff run signoff/dpa_detector.toml`: 0.068% of duty left 90 ns after a 16-code step at slow_cold on the extracted layout, against 0.05% (typ 0.031%, fast_hot 0.010%). The schematic gives 0.051%, and 0.038% without the comparator as load.
- Cause: the comparator's input pair (two 3/1 um units on each side) adds to the second filter pole. The layout adds about 0.017%, most of it 17.6 fF of coupling between the mid_p and mid_n tracks, which counts twice in the difference.
- A clocked comparator kicks the filters by 10 to 18 mV with the sign of its last decision, which is kickback rather than settling. The bench holds the comparator in reset, the state it has for the last 62 ns before every strobe.
- Not fixed yet. Fewer filter units or a lower filter resistance would trade against the ripple, and a capacitor array with separate buses for mid_p and mid_n would remove the coupling. The row is listed in `signoff/pending`.

## The detector's first drawing broke the kit's rules

- Gate contacts only at the top of each device broke pSD.i and pSD.j, so the kit's default contacts stay and the drains are routed sideways.
- The generator's two-finger devices put their gate pads 0.08 um apart (M1.b) and single gate pads fall below the Metal2 minimum area, so the script adds metal there and draws narrow strips without vias.
- The EXTBlock hint over the rppd stripes was ignored when its coordinates were plain integers. It takes values in um.
## cal and trim took too much CPU time for CI

- Seen in CI on commit d5192c8: cal about 23 CPU-minutes and trim about 15 a corner, against 10 each.
- Fix: reltol 1e-3 in both decks (signoff's header keeps 1e-4 for every other bench), a 20 ps step limit in trim, 26 fewer DAC devices, and cal ending at 1.12 us instead of 1.2 us.
- Checked on one circuit (attempt 3 before the driver and output were drawn, schematic) with both tolerances, in single `signoff sim` runs that shared the cores:
  - cal at typ: trimmed duty 50.050 against 50.074%, untrimmed 50.715 against 50.740%, output power 0.285 against 0.288 dBm, efficiency 37.45 against 37.44%, H2 -48.5 against -48.3 dBc.
  - cal at slow_cold: untrimmed duty 50.747 against 50.758%, output power -0.943 against -0.936 dBm, efficiency 39.02 against 38.94%. The last magnitude decision came out the other way, so reltol 1e-3 ended on code -0.5 and 1e-4 on code -1.5, and the trimmed duty differs by 0.47% (50.48 against 50.00%). Both lie well inside the 2% row. The half unit cannot hide a wrong last decision, which is why the error share of the step reads 1.04 there.
  - trim at slow_cold (30 ns windows, 10 ps limit): every figure within 0.005% of duty. Going to 20 ps with 40 ns windows moved the spans and the code-0 duty by at most 0.04%, part of which is the better settling.
- The wall times of those runs were 1180 to 1220 s for cal at 1e-3 against 1773 to 1779 s at 1e-4, and 400 s for trim with 40 ns windows at 20 ps against 900 s with 30 ns windows at 10 ps, with 7 to 13 runs sharing 8 cores. The CPU times of the final CI run are in the README.
## A longer dead time raised H2 at slow_cold

- Seen in the cal runs of `make loop` on commit 244aec1 (drawn cells extracted): after trim, H2 is -30.2 dBc at slow_cold, -33.2 at fs_hot, -38.3 at typ and sf_hot and -51.1 at fast_hot, with the trimmed duty within 0.2% of 50% everywhere. The first circuit gave -41.4 dBc at slow_cold.
- Cause: during the dead time sw is moved by the load current alone, which helps one edge and holds back the other, so the edges differ in shape even at 50% crossing duty. The driver's resize for a real dead time made it 45 to 51 ps at slow_cold against 16 to 26 ps at the other corners, and H2 follows it.
- Not changed. The row (-27 dBc) is met with about 3 dB to spare at slow_cold, and a shorter dead time at slow_cold would bring back the overlap at fast_hot. The efficiency rose by 2 to 3 points with the resize.

## A binary-weighted duty law missed the sink side's curvature

- Seen in the first cal bench with the model at typ (drawn cells extracted, design time, `signoff sim signoff/dpa.toml cal --corner typ`). The first model weighed the 16 unit and the lower units apart, from a stepped chain at codes 0, +-16 and +-31. The 16 unit moved the duty by 5.75% up and 6.05% down, and the lower units by 0.358 and 0.328 %/code.
- Cause: the sink side is not linear in the code. From code 0 the duty falls by 1.71% over the first four codes and by 1.49% over the next four, then by about 0.34 %/code. At code -8 the binary law would have read 50.60% against the 50.03% measured, and the search ends near there at typ.
- Fix: the model follows straight lines between the duties measured at codes 0, +-4, +-8, +-16, +-24 and +-31 (`benches/cal_steps.sp`). The same run then gave the model code -7.5 and 50.21% against the transistors' -7.5 and 50.18%.

## The SAR kept a random state while en was low

- Seen in the logic bench (`tb/run.sh`) in Verilator with random initial values, and en falling 1 ns after the start: at seeds 6, 13 and 14 the code stayed at a random value with done high, or the search went on from a random step, and the run ended off its expected code (12 failed checks).
- Cause: the search registers were cleared by run, the synchroniser's output. Where the registers came up with run already low, run never fell, so simulation never applied the clear. A netlist would hold them cleared by the level on the clear pins, but the RTL as simulated and cosimulated did not.
- Fix: the search registers take their clear from en itself, and they take a decision only while run is high. run still gates cmp_en.
- Without the second part, a decision under way when a short en drop ended raised valid after en had returned, and the search took it as its sign decision and ended one strobe early. The routed flops would also see the clear's release close to a valid edge. With the model's comparator at 30 ns per decision, as at slow_cold, the bench failed 2 checks (en low for 20 ns, 4 ns after a strobe). While run is low the registers now hold their cleared state, so such an edge moves nothing.
- The bench now ends with no failed check in Icarus (10 ns and 30 ns decisions) and Verilator. The planted fault that makes the synchroniser's clear synchronous fails 291 checks.
- The model's own runner had started with en low and no edge, so after the change its search stayed unknown and the model never raised done (seen in `tests/test_cal.py`). It now starts with en high and drops it, as the bench does.

## CPU time in CI depends on what shares the cores

- The CI run on commit 675d45c read cal at 16.5 to 19.3 and trim at 14.7 to 15.6 CPU-minutes a corner, with 8 to 10 other simulations on the 8 cores. Alone on a quiet machine, in single design-time runs timed by `/usr/bin/time` (`signoff sim ... --corner typ`, schematic buffer and DAC with the other cells extracted), cal at typ with its block runs took 12.1 CPU-minutes on the working tree that became commit d757667 (10.6 for the transient alone, on d21ade0 plus the model's first files), and trim at typ took 8.5 on commit 5c38e27.
- A 60 ps step limit in cal saved 5% and moved the trimmed duty by 0.024%. A 40 ps limit in trim saved 27% but moved the largest step from 0.507% to 0.561% and the code-0 duty by 0.12%, so both decks keep their limits.

## The detector's settling, second attempt

- The first drawing missed the settling row at slow_cold (0.068% against 0.05%, extracted).
- Fix: each filter's first pole has six capacitor units of 5.75 um instead of seven of 6.3 um, which shortens the slow pole, and the array was redrawn with mid_p on tracks above and below it and mid_n in the channel between its rows. The coupling between the two nodes fell from 17.6 fF to 2.8 fF.
- A first try with six 6.3 um units gave 0.0446% at slow_cold extracted, too little margin. The units were then cut to 5.75 um, which gave 0.0315%, 0.0173% and 0.0034% at slow_cold, typ and fast_hot extracted (`signoff run signoff/dpa_detector.toml` while redrawing). The nominal detector offset stayed at -0.01% at typ and -0.07% at slow_cold.
- Cost: the 403 MHz ripple at det_p at fast_hot rose from 0.22% to 0.36% of VDD. The settling figure also moves by about 0.01% with small changes of the netlist or the solver tolerance, so its real margin is smaller than it reads.

## One router violation took 13 minutes to clear

- Seen in `bash flow/run.sh` once the search took its decisions only while run is high (commit 5c38e27 plus that change). The detailed router spent 19 iterations and 618 CPU-seconds on one Metal3 spacing violation between the clk pin and VDD at the left edge of the die, against 20 seconds before.
- Cause: the pin placer had put clk on a row boundary of the left edge, where the power ring's via stacks down to the Metal1 rails sit on Metal3.
- Fix: pins stay off the left and right edges (`PLACE_PINS_ARGS` in `flow/config.mk`). Detailed routing is back to 20 seconds, and the slacks are 0.38 and 0.12 ns with no violation.

## The trim bench was lighter than the chain

- Seen on reading the decks: trim left out the detector on sw and the estimated loads at inj, buf_out and rf_out that chain carries, and it ran the carrier at a fixed 403 MHz.
- Fix: trim carries the same loads, split supplies and kit buffers as chain, takes the carrier from `fc`, writes it into the record, and its measurement fails when sw runs at another frequency.
- With the old DAC the largest step moved from 0.573% to 0.576% at sf_hot, and the run took 14.6 CPU-minutes against 9.3 to 9.8 in the last CI run (`signoff sim signoff/dpa.toml trim --corner sf_hot`, design time, other runs sharing the cores).

## The sign step sat on a weak-inversion mirror

- Seen in the trim bench at sf_hot (same run as above): the -1 to 0 step was 0.576% while every other step lay between 0.37% and 0.49%.
- Cause: the sink side reached inj through a 1:1 NMOS mirror that turned on at one unit (0.5 uA) at code -1, with a gain near 1.3.
- Fix: the sink has its own NMOS unit array, biased from the iref line and steered at the drains like the source units. Both arrays run whenever en is high, so no mirror turns on with the code. The DAC mismatch bench now reads the sign step at 0.99 to 1.01 of the mean step over its 20 samples.

## The sink carry fell short with equal steering switches

- Seen in the DAC bench at slow_cold on the first sink array: the 15 to 16 carry on the sink side read 0.914 of the mean step.
- Cause: every bit had the same 1/2 um steering switch, so b4 dropped 70 mV across its switch where b0 dropped 4.5 mV, and the units' output conductance turned that into 9% of a step.
- Fix: the switches scale with the bit weight, so every unit sees the same drop.

## The sign step fell short at 85 C

- Seen in the DAC bench at fast_hot: the sign step read 0.879 of the mean step.
- Cause: the off halves of the steering switches leaked about 63 nA at 85 C into or out of inj.
- Fix: narrower switches, L = 0.26 um on the sink side's PMOS switches and minimum-size dumps. The sign step now reads 0.983 at fast_hot.

## The sink full scale ran 2.7% above the source's

- Seen in the DAC bench at fast_hot: a separate NMOS diode for the sink array sat near 0.35 V of drain voltage while the units sat near 0.6 V.
- Fix: Mref, the diode on iref, is the sink array's own reference, and the source diode is fed from the same line. The mismatch of the two full scales is now at most 1.3% over the five corners.

## The source carry spread missed 3% of a step

- Seen in the DAC bench over 60 samples at typ with 2/8 um PMOS units: the 15 to 16 carry had a spread (sigma) of 3.19% of a step.
- Fix: 2.5/10 um PMOS units (25 um^2) and 2/32 um NMOS units (64 um^2), which give 2.54% and 2.05% over the same 60 samples.

## The 40 ns code windows overstate the largest step

- Seen in `make trim-settling` (sf_hot, 80 ns windows, the DAC above, design time) against the same bench with 40 ns windows: the largest step read 0.460% against 0.473%, and the drift within a window fell from 0.048% to 0.005%.
- Cause: the windows after the major carries (+-16, +-8, +-24) still settle. A bit put on the bus must charge its drains from the dump rail (0 V or VDD) to the bus voltage, and that charge is drawn from inj, about 26 fC on the source side and 15 fC on the sink side at the 15 to 16 carry (slow_cold). The DAC's own current settles within about 10 ns with inj held through 2 kohm, so the slower tail is the chain recovering from that charge, not the DAC's gate lines.
- Tried and dropped: dump rails held near the bus by a diode-connected NMOS (source) and PMOS (sink), so that a toggled drain barely moves. It halved the glitch charge and cut the carry drift at slow_cold from 0.059% to 0.039%, but the trim bench at slow_cold read a 0.68% step at -7 to -8 and a drift of 0.133% at small sink codes (scratch runs, cause not found), so the rails were removed.
- The code duties of the two runs differ by at most 0.053% and the steps by at most 0.026% (+15 to +16), and in this run the 40 ns figure reads 0.013% high.

## The DAC's gate lines settle slowly after en

- Seen in scratch transients of the DAC alone (design time), with en rising and code +16 or -16 held into a fixed voltage behind 2 kohm. At typ the source current was 57% low 300 ns after en, 26% at 450 ns, 9% at 600 ns and 0.4% at 800 ns, and the sink current 39% high 30 ns after en, 15% at 300 ns, 9% at 450 ns, 5% at 600 ns and 2.5% at 800 ns. slow_cold was a little slower (source 30% low and sink 7% high at 450 ns).
- Cause: the larger units put about 4000 um^2 of gate on the iref line, which the 10 uA diode drives, and about 1000 um^2 on pbias, which slews from VDD at 4 uA. With en low every bias is off and the sink drains have no path, so at en the sink drains leave triode and push channel charge onto the iref line.
- Effect: the magnitude strobes come 470 to 970 ns after en, so the first bits decided on a current 9% (sink) to 26% (source) off, and the trimmed duty still crept up after done. In single cal runs at the five corners (design time) the model's duty law at the transistors' final code missed its row at fs_hot, 0.256 points against 0.25, while the duty rose by 0.014% over the last 100 ns of the record.
- Fix, sink side: a 0.95 pF cap_cmim from en_b to the iref line, driven by a larger enable inverter. en_b falls as the sink drains rise, so it draws back about the charge they push onto the line. A scratch sweep of 0.5, 1.0 and 1.5 pF at typ, slow_cold and fast_hot put the best value near 0.9 to 1.0 pF. With 0.95 pF the sink current is within 0.07% (typ), 1.1% (slow_cold) and 1.8% (the 85 C corners) 450 ns after en, and within 0.02% to 0.7% at 800 ns. The cal runs at the five corners then met the law's row (0.05 to 0.18 points) with the final codes unchanged.
- Not fixed, source side: pbias still slews from VDD at 4 uA, and the cap's early pull on the iref line also slows Mnpb, so the source current is now 42% low 450 ns after en and 8% low at 800 ns at typ (49% and 9% at slow_cold). A cap from en_b to pbias (1 to 2 pF in a scratch sweep) helped at 450 ns but left errors of -4% to +4% at 900 ns over the five corners, so it was not added. Every corner trims on the sink side today. The item is listed in `signoff/pending`.

## The calibration blocks draw more than their budget after done

- Seen in single cal runs with the new DAC (design time): the calibration supply carries 49.9 uA at typ (60 uW at 1.2 V, against the plan's cap of 50 uW) and 48.2 to 51.4 uA at the 1.08 V corners (52 to 56 uW, cap 40 uW) and 52.5 uA at fast_hot (69 uW). The CI run on commit d5192c8, with the old DAC, read 38 uA at typ.
- Cause: both unit arrays run whenever en is high, so the sink array's 15.75 uA and its share of the reference flow even while the code sources current.
- Effect: efficiency fell by about 0.2 points (39.8% at typ, 38.1% at fast_hot), far inside its row. The budget line is not met and is not a row.

## Larger steps and other integration rules scattered the trim's duty

- Seen in the accuracy study's screening (design time, scratch copies of the chain and trim decks at slow_cold, drawn cells extracted with the buffer and DAC schematic, `/usr/bin/time` on single `signoff sim` runs). The trim bench at trapezoidal integration with trtol 1 and a 30 ps limit read a largest step of 0.626% against 0.532% with gear at 20 ps, over uniform 80 ns windows. The duty of single carrier periods scattered by up to 0.045% (standard deviation over the last six periods of a window) in about half the windows, against at most 0.009% with gear at 20 ps and 0.001% at 10 ps.
- Also tried on a sweep of eleven codes with 80 ns windows: gear at 25 ps (scatter up to 0.028%), gear with reltol 5e-4 at 40 ps (0.07%), gear of order 3 and 4 at 30 to 60 ps (0.04 to 0.18%), trapezoidal at 20 ps with trtol 7 (settling times read 55 to 64 ns where gear read 17 to 31 ns), and gear with trtol 1 at 30 ps, which was accurate but took more time points than gear at 20 ps.
- Cause: once a step limit binds, every period is cut at a different phase, and the rules with less damping carry that error from period to period. The largest step is the greatest of 62 differences, so it picks up the scatter.
- Kept: gear with reltol 1e-3 and a 20 ps limit in trim and in the model's stepped chain. The chain bench, which averages twelve periods, moved to the trapezoidal rule (see `doc/accuracy.md`).

## The detector search's reading moved with gear's tolerance

- Seen in the accuracy study (design time, the detector bench at slow_cold with the detector and comparator extracted, single runs side by side): the reading of det_p - det_n at the first strobe, at 50% duty, was 0.033% at gear with reltol 1e-4 (the old setting) and 0.035% at half its step limit, but 0.071% at reltol 2e-4, 0.081% at 3e-4, 0.120% at 5e-4, and 0.057% and 0.059% at reltol 1e-5 and 3e-5. The trapezoidal rule with trtol 1 read 0.056% at reltol 1e-3, 0.056% at 1e-4 and 0.056% at 1e-5.
- Cause: the sw source's edges put four breakpoints in every carrier period, and they, not the step limit, set the time points. Halving the limit therefore tells nothing about the error here, and gear at reltol 1e-4 sits about 0.024% from the converged reading.
- Fix: the trapezoidal rule with trtol 1 at reltol 1e-3, within 0.002% of the converged reading and about three quarters of gear's CPU time (77.9 against 57.1 CPU-seconds in one pair run side by side).
- Tried and dropped: a strobe at 60 ns instead of 85 ns read 0.07 to 0.10% high (the filters settle from en together, and their difference is not settled that early), and filters started at the ideal average through a source that holds sw there for the operating point settled with a 22 ns tail from 0.5% off, slower than from en.

## The plan's trim windows did not shrink

- Seen in uniform 80 ns windows at slow_cold and sf_hot (gear at 20 ps, design time, drawn cells extracted with the buffer and DAC schematic): after a step in b0 or b1 the duty stays within 0.02% of its end value from 16 to 25 ns on, after a carry into b2 from at most 26 ns, into b3 or b4 from at most 28 ns, and across the sign from 34 ns. Code 0 from the start settles by 26 ns.
- Cause: the buffer's bias loop settles with a time constant near 6 ns at these corners, so a step of half a percent needs about 3.2 time constants to come within 0.02%. The carries add the chain's recovery from the drains' charge, as in the note on the 40 ns windows.
- Effect: windows long only at the carries gain little. The schedule in `benches/trim_codes.py` (27, 28, 30, 35 and 38 ns of settling, then 10 ns measured) takes 2.37 us against 2.56 us before, and trim's CPU time falls by about 7%, far from the 9 CPU-minutes aimed at.

## Faults aimed at rows of one run

- The divider fault named detector_offset, whose 40 searches ran one after another in the fault phase (about 48 CPU-minutes in the CI run on commit fb2fd63). It now names the project row `detector_offset_nominal`, the detector's offset at typ without mismatch (at most 0.2% of duty). On a copy with the patch applied, at typ (design time, `signoff sim`), the row read +1.13% against -0.03% without the fault.
- The feedback-resistor fault named buffer_startup at five corners. It now names `buffer_startup_typ`. On a copy with the patch applied, the start-up at typ read 194 ns against the row's 100 ns.

## KLU did not speed up the benches

- A chain run at typ on an earlier tree took the same CPU time with `klu` in the options as with the default solver (59 CPU-seconds against 56 to 64, with the same figures), so it was not pursued and not rerun for the accuracy study. The device models, not the matrix solve, set the cost: PSP and the rppd resistors are compiled OSDI models, and every transient point evaluates about 210 of them in trim and about 300 in cal.

## The first CI run of the cheaper sign-off took 61.6 minutes

- Seen in the CI run on commit a078433 (every configuration SIGNOFF PASS; CPU times of the simulations, drawn cells extracted with the buffer and DAC schematic): 61.6 minutes of wall time and 308 sampled CPU-minutes, against 60 and 250. The cal transients took 16.2 to 18.2 CPU-minutes and trim 17.0 to 19.1 a corner. trim took 13.9 and 14.8 in the accuracy study's runs at slow_cold and sf_hot, which shared the machine with 8 to 12 simulations.
- Cause: each cal run ran its three decks side by side while signoff counted it as one core, so the first 25 minutes held five cal runs with three decks each, 20 chain samples, the four drawn cells' configurations and the own tests, about 23 simulations on 8 cores. Every simulation ran slower per CPU-second, and trim at sf_hot and fs_hot started only when the cal runs ended, at 25 minutes. The last 17 minutes held one planted fault's cal run alone.
- Fix: cal runs its transient beside its two block runs in turn (two decks at a time), and the three short drawn-cell configurations start when the planted faults do. The CI run on commit a18d72e took 55.1 minutes: the cal runs ended 3 minutes sooner, so trim at sf_hot and fs_hot started at 22 minutes, and the short configurations ran inside the fault phase. Its CPU time stayed near 300 CPU-minutes (299.1), since the two block runs still share the start with the transients.

## trim's source-side codes drift with the DAC's start

- Seen in `make trim-settling` on commit a078433 (sf_hot, twice the settling, drawn cells extracted with the buffer and DAC schematic): every step within 0.011% of the CI run's, but the duties from code +16 on higher by 0.017 to 0.043%, growing with time.
- Cause: the trim bench starts with en high, so pbias slews from VDD with a time constant near 200 ns, and the source side is still settling when the positive codes are swept. This is the DAC start fault listed as `dac_enable_settling`, not a window that is too short.

## The DAC's bias lines are pulled after en

- Seen in the DAC enable bench (`benches/dac_enable.sp`, design time, schematic, before the change): from 300 ns after en the source current was still 72% low at typ and 81% at slow_cold, and the sink current at code -31 was 8 to 10% off with the 0.95 pF cancelling capacitor. pbias slewed from VDD at 4 uA, and the sink drains left triode at en and pushed about 1.5 pC onto a 30 pF line held by the 10 uA diode alone (a time constant near 280 ns).
- Cause: the unit gate lines are large, and their diodes are slow. A 2/32 um unit takes about 70 ns to settle alone, so no diode on the line can settle it in the 300 ns the search allows, and a pulled line has to land within about a millivolt to leave less than 1% behind.
- Fix: the sink units and the source feed sit on nbias, apart from the iref diode, and the source units on pbias, apart from a 3-unit replica (pref, 1.5 uA, always on). For about 110 to 160 ns after en two helper amplifiers drive nbias to iref and pbias to pref. A source unit on the replica times the pull. The helpers leave their lines through switches opened over about 20 ns, the lines join their references about 30 ns later, and only then are the helpers switched off, so their own charge lands on the joined lines. The cancelling capacitor is gone, and the DAC draws 1.5 uA with en low.
- Tried and dropped (scratch variants of the DAC alone in the enable bench, design time):
  - A helper fed from the iref diode's drain, with the diode's gate on the line, was unstable: the 32 um reference device's own channel charge puts a right-half-plane zero near the loop's crossover.
  - Helpers switched off at the release, without the series switches, dumped their channel charge onto the references (up to +110 mV on a 1 uA replica) and left 2 to 14% at 300 ns.
  - A timer on iref kicked the reference by about 4 mV at en, and a timer on nbias ran at a speed set by the sink kick, so each code released at its own time. An RC timer in rhigh spread from 123 to 404 ns over the corners.
- A pull-down on the low helper's tail node (Mtn_off) was added after the stepped chain's operating point at slow_cold failed with en high ('timestep too small'): the helpers' internal nodes floated with the helpers off. Pulling the tail node alone made the operating point converge and raised the enable row by 0.05 to 0.21 points.
- Cost: the helpers add 80 devices to the DAC's 81. The chain bench at typ took 31 to 33 CPU-seconds against 22 to 27 with the old DAC (run side by side, design time), and every bench that holds the DAC pays in proportion. ngspice's `bypass` option changed neither the figures nor the CPU time of the chain, trim or cal with the kit's compiled models (design-time pairs at typ, slow_cold and sf_hot), so it is not used.
- Not met with this version (the next two notes hold the repair): the enable row read 0.60% (typ), 1.55% (slow_cold), 1.88% (fast_hot), 0.72% (sf_hot) and 1.42% (fs_hot) against 1% (schematic, `signoff sim` at each corner, design time). What is left is the helpers' offset at their release: the pbias helper's NMOS pair has little headroom at pbias = 0.47 V (slow_cold, 18 uA of tail) and its PMOS mirror runs at another density than the units at fast_hot (about 5 mV either way), and the nbias helper is within about 2 mV. After the join the joined lines settle with their diodes' time constants (near 170 and 280 ns), so what is left at the join is still there at 300 ns.

## model_mc's chain at slow_cold lost its operating point

- Seen in the CI run on commit e4fbdc1: at slow_cold the operating point of model_mc's chain sample with seed 201 (en high from the start) failed after gmin and source stepping ('timestep too small'), so model_mc stopped and the stretch row `mc_yield` was not measured there. The nominal stepped chain at slow_cold and the other corners converged.
- First reading of the cause, shown wrong later: with en high and the helpers off, several of the helpers' internal nodes (the pbias helper's tail and output, the nbias helper's output) are held only by off transistors, and the chain's operating point becomes fragile.
- Tried (scratch operating points of the failing decks, design time): a pull-down on the nbias helper's output made seed 201 converge but broke the nominal stepped chain at slow_cold; weak pull-ups (0.15/10 um) on the pbias helper's tail and output fixed the nominal chain but not seed 201; a strong pull-up on the pbias helper's tail with the nbias pull-down fixed seeds 201 to 203 and 205 but not 204, and raised the enable row at slow_cold to 3.2%; `rshunt=1e12` fixed neither. None was kept. The cause was the start logic's latch, not these nodes (the note after next).

## The helpers' own charge moved their references

- Seen in scratch transients of the DAC alone in the enable bench (design time, schematic, the five corners, the lines and the helpers' nodes recorded) on the DAC of commit e4fbdc1: at en the replica pref fell by 35 to 40 mV (0.4715 to 0.4361 V at slow_cold, 0.8304 to 0.7906 V at fast_hot) and was still 5 to 7 mV low when the helpers let go about 130 ns later, so the pbias helper copied a reference that was itself off. When the helpers powered down after the join, iref and nbias fell by about 2 mV and pref rose by 3 to 10 mV, on lines that then settle with the diodes' 170 and 280 ns.
- Cause: three devices with their gates on the references changed state at en and again at the power-down: the timer's source unit (2.5/10 um on pref, from triode to saturation at en), the pbias helper's NMOS pair on pref, whose tail node fell from about 0.86 to 0.2 V as its tail switched on, and the helpers' tails, each biased from the other line (the nbias helper's tail on pbias, the pbias helper's 25/2 um tail on nbias), which went into triode when their series switches opened.
- Tried (scratch variants, design time): an NMOS timer on iref (its trip moved from 28 to 325 ns over the variants and corners); pairs of 8 and 16 um (less charge, but the pbias helper could not pull pbias down to 0.47 V at slow_cold, up to 3.4% left); tails of small area (the source side rose to 3%); tails switched at the gate instead of in series (up to 9% and a lost operating point); longer mirror loads (5.2% at fast_hot); a pull-up on the pbias helper's output (the operating point failed in three of six chain decks at slow_cold).
- Fix: the timer device shrinks to 0.5/2 um (1 um^2 of gate on pref instead of 25), each helper keeps a trickle through its pair when off (about 0.1 uA from nbias for the pbias helper, 30 nA from pref for the nbias helper), so its pair turns on and off in weak inversion with little charge, the pairs go from 0.13 to 0.25 um for gain, and Ct from 10 to 8.5 um square, so the release comes 99 to 130 ns after en and the power-down 124 to 163 ns. The trip latch goes (see the next note). At en pref now moves by less than 1 mV.
- Result of that step (DAC alone, design time, schematic): the worst error from 300 ns after en read 0.37% (typ), 0.92% (slow_cold), 0.36% (fast_hot), 0.78% (fs_hot) and 0.58% (sf_hot) against 1%. Ct is the sensitive value: 8 and 9 um square read up to 1.08% and 1.55%.
- What was left at slow_cold was the power-down: the pbias helper's pair went from about 18 uA to its 0.1 uA trickle, its tail node rose by 0.15 V, and pref jumped by 11 mV just as it joined pbias (2 mV on the joined line, -1.8% at 180 ns).
- Second step: each helper gets a second trickle of about 1 uA that flows only while en is high (0.5/4 um on nbias for the pbias helper, 0.5/1 um on pref for the nbias helper, each behind a switch on en), so the power-down moves the pair's current by a factor near 10 instead of 100. Tried beside it: 1/4 and 1/2 um for the pbias helper's (worst 0.65% and 0.76%) and 1/1 um for the nbias helper's (the same as 0.5/1 um).
- Result (DAC alone, `signoff sim` of the enable bench at each corner, design time, schematic): 0.37% (typ), 0.55% (slow_cold), 0.57% (fast_hot), 0.58% (fs_hot) and 0.22% (sf_hot) against 1%; 1.63 to 1.90 uA with en low against 2 uA. The second trickles add about 1.7 uA to the calibration supply after done at typ (1.3 to 2.1 uA over typ, slow_cold and fast_hot).

## The start logic's latch made the operating point fragile

- Seen in scratch operating points (design time) of model_mc's chain decks at slow_cold (seeds 201 to 205 and the nominal stepped chain) with variants of the DAC: the DAC of commit e4fbdc1 failed seed 201; with the helpers removed altogether it still failed seed 201, and with the start logic replaced by fixed levels every deck converged, with or without the helpers.
- Cause: the timer's trip was latched (hold = en and t1 set tnode and steered the timer unit to vss), a loop with positive gain whose state with en high gmin and source stepping did not always find, and the pseudo-transient fallback then stopped with en still low.
- Fix: no latch. With the small timer device its run into triode after the trip puts no charge worth counting on pref, so the timer runs while en is high and tnode ends at VDD, and twelve devices go (the hold gate and the tr_b gate). With the trickles, the helpers' internal nodes are set by currents when off, and Mtn_off goes. Every one of the six chain decks and the 20 operating points of the enable bench at the five corners converged without a fallback (design time). With S1 reduced to one NMOS, S2 driven by t_late itself and the join gate gone, and the two gated trickles added, the DAC has 145 devices against 161.
- In the CI run on commit a6d3585 every configuration ended SIGNOFF PASS, model_mc measured its yield at slow_cold (100%), and the benches that hold the DAC cost less than in the run on e4fbdc1 (trim 16.8 to 18.3 CPU-minutes a corner against 21.5 to 22.5, the cal transients 95.5 CPU-minutes in all against 117.0, the DAC's mismatch bench 8.5 against 11.1 with `noopiter`). The whole run took 59.4 minutes and 304.0 CPU-minutes.


## cal's drift window did not fit the CI record

- Seen in `signoff sim` runs of cal at typ, fast_hot and slow_cold on the new DAC (design time): each transient finished, but cal.py stopped with 'the record ends too soon after done to judge the drift', so the runs gave no figures. The first version of `drift_after_done_pct` compared two windows of 16 carrier periods, 79 ns in all, and the CI record holds only about 70 ns after done plus its 30 ns of settling.
- Fix: the windows take 16 periods where the record allows and as many as fit otherwise, at least 8, below which the measurement still fails. The figures of the three runs were recomputed from their files with the fixed script, and a test covers the shorter record.


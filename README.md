# dpa: 403 MHz duty-trimmed transmit output stage

dpa is the uplink output stage of an implantable MICS transceiver on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim, 1.08 to 1.32 V, -20 to 85 C). A 250 mV carrier is squared up by an AC-coupled self-biased inverter, driven through a tapered chain into a complementary inverter, and matched to 50 ohm by an off-chip series L and an on-chip shunt C. It delivers at least -3 dBm.

On enable the stage trims its own duty cycle. A duty detector compares the average of the switching node (sw) with half the supply, a StrongARM comparator decides, and a SAR moves the input buffer's bias point through a signed current DAC until sw sits at 50%. The half-weight unit is then switched on in the sign's direction and done rises. A duty near 50% keeps the second harmonic and the wasted power down across process, mismatch and low supply.

```
  en, cal_clk --> dpa_sar (SystemVerilog, d_cosim) --sign, b4..b0, half--> dpa_dac <-- iref 10 uA
                    ^ cmp, valid      | cmp_en -> sg13g2_lgcp_1 -> cmp_clk            | inj
                    |                 v                                               v
               dpa_comparator <-- det_p, det_n -- dpa_detector <-- sw --+   rf_in -> dpa_buffer -> dpa_driver -> dpa_output -- sw
                                                                        |                              (gp, gn)       |
                                                                        +---------------------------------------------+
  dpa_output: sw --Csh-- vss, sw --Cb-- rf_out;  rf_out -- dpa_inductor (L, Q = 10, off core) -- 50 ohm
```

## Results

All figures come from the schematic (leaf netlists with estimated wire loads, kit standard cells at transistor level, the trim logic in the loop through d_cosim). None comes from an extracted layout, since the core is not drawn yet. They come from one run of `.ci/run` (and so of `signoff run signoff/dpa.toml`) on a fresh clone of commit d5192c8 on 2026-12-19, whose row table `spec/table.md` follows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: \|duty - 50%\| after the calibration transient | at most 2 | 0.023873 | % | typ | 0.023873 | 0.023873 | met on the schematic |
| Main function at every corner: \|duty - 50%\| at the switching node after the calibration transient | at most 2 | 0.4591 | % | fs_hot | 0.023873 | 0.4591 | met on the schematic |
| Stretch: \|duty - 50%\| after trim within 1% | at most 1 | 0.4591 | % | fs_hot | 0.023873 | 0.4591 | met on the schematic (stretch) |
| Output power into 50 ohm after trim | at least -3 | -0.93556 | dBm | slow_cold | -0.93556 | 1.3281 | met on the schematic |
| RF output power over total supply power after trim, buffer, drivers and calibration included | at least 20 | 36.145 | % | fast_hot | 36.145 | 39.231 | met on the schematic |
| Second harmonic at the 50 ohm port after trim | at most -27 | -40.893 | dBc | fs_hot | -57.664 | -40.893 | met on the schematic |
| From enable until done is raised and the output is within 1 dB of its final power | at most 1.5 | 0.98945 | us | slow_cold | 0.98303 | 0.98945 | met on the schematic |
| Total supply power after trim | at most 7.5 | 2.8669 | mW | typ | 2.8669 | 2.8669 | met on the schematic |
| Untrimmed \|duty - 50%\| at code 0, before the first trim step | no limit | 0.28505 | % | typ | 0.25398 | 1.8012 | measured on the schematic (stretch) |
| Untrimmed second harmonic at code 0 | no limit | -44.747 | dBc | typ | -47.988 | -31.052 | measured on the schematic (stretch) |
| Untrimmed \|duty - 50%\| at code 0 over the fixed-seed mismatch set | no limit | 0.26606 | % | typ sample 1 | 0.032123 | 0.83683 | measured on the schematic (stretch) |
| Duty moved upward by the trim, from code 0 to its last code | at least 8 | 11.475 | % | fast_hot | 11.475 | 19.832 | met on the schematic |
| Duty moved downward by the trim, from code 0 to its last code | at least 8 | 9.6704 | % | fast_hot | 9.6704 | 13.832 | met on the schematic |
| Largest duty change between adjacent trim codes | at most 0.6 | 0.83304 | % | slow_cold | 0.42928 | 0.83304 | missed on the schematic |
| Detector offset (filters, divider, comparator) referred to duty, before trim, every mismatch sample | at least -1.5, at most 1.5 | -0.57 | % | typ temp=85 vdd=1.08 sample 8 | -0.57 | 0.31 | met on the schematic |
| Phase margin of the input buffer's resistive feedback loop | at least 60 | 88.75 | deg | fast_hot | 88.75 | 119.92 | met on the schematic |
| From enable until the input buffer's bias is within 1 mV of its final value | at most 100 | 30.086 | ns | sf_hot | 17.71 | 30.086 | met on the schematic |
| Trimmed duty, model against transistors, in percentage points | at most 0.7 |  | % |  |  |  | not measured |
| Model Monte Carlo of 1000 draws: share within 50 +/- 2% after trim | at least 99 |  | % |  |  |  | not measured (stretch) |
| Failed checks of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed trim logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed trim logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Router violations of the routed trim logic | at most 0 |  |  |  |  |  | not measured |

Figures of the calibration transient (cal) and the trim bench (trim) at each corner, from the same run:

| Corner | Duty error after trim (%) | Untrimmed (%) | Pout (dBm) | Efficiency (%) | H2 (dBc) | Untrimmed H2 (dBc) | Done (us) | Supply (mW) | Trim span up / down (%) | Largest step (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.02 | 0.29 | 0.29 | 37.3 | -48.7 | -44.7 | 0.98 | 2.87 | 13.5 / 10.8 | 0.49 |
| slow_cold | 0.07 | 0.96 | -0.94 | 39.2 | -41.4 | -35.3 | 0.99 | 2.06 | 19.8 / 13.8 | 0.83 |
| fast_hot | 0.07 | 0.25 | 1.33 | 36.1 | -57.7 | -48.0 | 0.98 | 3.76 | 11.5 / 9.7 | 0.43 |
| sf_hot | 0.15 | 0.93 | -0.86 | 36.6 | -56.0 | -37.7 | 0.99 | 2.24 | 15.5 / 12.5 | 0.59 |
| fs_hot | 0.46 | 1.80 | -0.91 | 36.7 | -40.9 | -31.1 | 0.99 | 2.21 | 16.0 / 12.5 | 0.57 |

- The trim step misses its 0.6% limit at slow_cold (0.83%). It is listed in `signoff/pending` with the two attempts in `doc/design_notes.md`.
- Over 20 mismatch samples at typ, the untrimmed duty error is at most 0.84%. The detector offset over 20 samples at 1.08 V, at -20 C and at 85 C, lies between -0.57% and +0.31%.
- valid rises 0.43 to 0.58 ns after the comparator's output has settled over those 40 samples, which is the setup time left to the SAR's flops.
- The buffer's loop has 89 to 120 degrees of phase margin, and its bias settles within 1 mV in 18 to 30 ns from enable.

![Calibration at typ](doc/cal_typ.png)

The plot shows the cal run at typ of the same CI run: the trim code converging bit by bit with done rising at 0.98 us after enable, the mean of sw over four carrier periods, and sw with the load voltage after done. It was drawn by `doc/plot_cal.py` from that run's `cal.txt` (`python3 doc/plot_cal.py build/signoff/dpa/spec/cal/typ/cal.txt 1.2 doc/cal_typ.png`, with matplotlib, which CI does not need).


## Use

Two commands do all the set-up on a fresh machine with the tools below. The first installs the Python packages, builds the netlists, the drawn core and the logic, and runs the calibration transient at the typical corner, printing its figures. The second runs the project's tests and the whole sign-off of every configuration.

```
make cal
make test
```

`make test` is what CI runs, after `.ci/run` has installed make and patch. Three more targets are recorded outside CI: `make loop` (cal with eight mismatch samples at slow_cold, sf_hot and fs_hot, and with en dropped during the magnitude bits, recorded in `doc/loop_runs.md`), `make crossed` (the shortest bench of each block at the crossed corners, recorded in `doc/crossed_corners.md`) and `make layout-plots` (the pictures in `doc/layout.md`, with the Python that has the klayout module). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges each figure against `signoff/dpa.limits.toml` |
| ngspice 45 with d_cosim | every bench, and the trim logic in the loop through Icarus |
| xschem | netlists of the leaf cells, with the kit's xschemrc |
| Icarus Verilog | the trim logic for d_cosim |
| Magic, netgen, KLayout | drawing the core from `layout/*.tcl`, LVS, extraction, and the kit's DRC deck, all run by signoff |
| IHP SG13G2 PDK | models, standard cells (transistor level), Magic and KLayout technology |
| Python 3 with NumPy and pytest | `benches/measure.py` with its tests, and `benches/trim_codes.py` |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: dpa_buffer, dpa_dac, dpa_driver, dpa_output, dpa_detector, dpa_comparator |
| layout/ | Magic Tcl scripts of the drawn core: dpa_driver, dpa_output, dpa_detector, dpa_comparator |
| spice/ | dpa_top.spice (cells, logic, bridges, estimated wire loads), dpa_inductor.spice, wrappers of two leaf netlists for the cell benches |
| rtl/ | dpa_sar.sv and its d_cosim wrapper |
| benches/ | ngspice decks (cal, trim, chain, detector, stability, startup, and one for each drawn cell), measure.py, trim_codes.py |
| signoff/ | dpa.toml with the locked dpa.limits.toml, one configuration for each drawn cell, loop.toml and crossed.toml for the recorded runs, pending |
| tests/ | tests of measure.py, planted faults |
| doc/ | design_review.rst, design_notes.md, layout.md, loop_runs.md, crossed_corners.md, plots |

## CPU time

Wall time of each one-thread ngspice run in that CI run, while eight or more runs shared the 8 cores, so the CPU time of a run is close to or below these. The faults' reruns are not in the table.

| Bench | Runs in CI | Minutes a run | Total minutes |
|---|---|---|---|
| cal (1.2 us from enable) | 5 | 28 | 139 |
| trim (63 codes, 20 ns each) | 5 | 13 | 65 |
| chain | 20 mismatch samples | 0.75 | 15 |
| detector | 40 mismatch samples | 0.87 | 35 |
| startup | 5 | 1.0 | 5.2 |
| stability | 5 | 0.02 | 0.1 |

The whole `.ci/run` took 53 minutes of wall time on 8 cores (271 CPU-minutes), against the 30 minutes aimed at. About 19 of those minutes are the two planted faults, one of which reruns cal at typ. The cal run alone is about 23 CPU-minutes, four to five times its budget, because every iteration evaluates about 300 PSP transistors at a step set by the 403 MHz edges.


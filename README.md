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

The driver, the output stage, the detector and the comparator are drawn in Magic (`layout/`) and every bench simulates them from their extracted netlists (capacitance only). The buffer and the DAC stay schematic, with estimated wire loads, and the trim logic runs in the loop through d_cosim. All figures below come from one run of `.ci/run` on a fresh clone of commit 675d45c with an empty HOME, on 2026-12-20. The first table is its `signoff run signoff/dpa.toml` (`build/signoff/dpa/spec/table.md`), with a column added for the source of each figure: "mixed" means the drawn cells extracted with the buffer and DAC schematic, and "extracted" means every analog cell of the bench is drawn. signoff words every row that involves a schematic cell as "on the schematic". The run ended SIGNOFF OPEN on `signoff/dpa.toml` and `signoff/dpa_detector.toml`, and SIGNOFF PASS on the other three configurations, with 3 of 3 planted faults caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Main function at typical: \|duty - 50%\| after the calibration transient | at most 2 | 0.1815 | % | typ | 0.1815 | 0.1815 | met on the schematic | mixed |
| Main function at every corner: \|duty - 50%\| at the switching node after the calibration transient | at most 2 | 0.1815 | % | typ | 0.036835 | 0.1815 | met on the schematic | mixed |
| Stretch: \|duty - 50%\| after trim within 1% | at most 1 | 0.1815 | % | typ | 0.036835 | 0.1815 | met on the schematic (stretch) | mixed |
| Output power into 50 ohm after trim | at least -3 | -1.2871 | dBm | slow_cold | -1.2871 | 1.2209 | met on the schematic | mixed |
| RF output power over total supply power after trim, buffer, drivers and calibration included | at least 20 | 38.428 | % | fast_hot | 38.428 | 42.202 | met on the schematic | mixed |
| Second harmonic at the 50 ohm port after trim | at most -27 | -30.245 | dBc | slow_cold | -51.076 | -30.245 | met on the schematic | mixed |
| From enable until done is raised and the output is within 1 dB of its final power | at most 1.5 | 0.99436 | us | slow_cold | 0.98608 | 0.99436 | met on the schematic | mixed |
| Total supply power after trim | at most 7.5 | 2.5716 | mW | typ | 2.5716 | 2.5716 | met on the schematic | mixed |
| Untrimmed \|duty - 50%\| at code 0, before the first trim step | no limit | 3.1737 | % | typ | 1.349 | 5.0736 | measured on the schematic (stretch) | mixed |
| Untrimmed second harmonic at code 0 | no limit | -26.409 | dBc | typ | -34.058 | -22.399 | measured on the schematic (stretch) | mixed |
| Untrimmed \|duty - 50%\| at code 0 over the fixed-seed mismatch set | no limit | 3.3383 | % | typ sample 1 | 2.8424 | 3.809 | measured on the schematic (stretch) | mixed |
| Duty moved upward by the trim, from code 0 to its last code | at least 8 | 9.6371 | % | fast_hot | 9.6371 | 14.746 | met on the schematic | mixed |
| Duty moved downward by the trim, from code 0 to its last code | at least 8 | 9.7668 | % | fast_hot | 9.7668 | 13.176 | met on the schematic | mixed |
| Largest duty change between adjacent trim codes | at most 0.6 | 0.57297 | % | sf_hot | 0.45119 | 0.57297 | met on the schematic | mixed |
| Detector offset (filters, divider, comparator) referred to duty, before trim, every mismatch sample | at least -1.5, at most 1.5 | 0.53 | % | typ temp=85 vdd=1.08 sample 20 | -0.35 | 0.53 | met on the schematic | extracted |
| Phase margin of the input buffer's resistive feedback loop | at least 60 | 84.738 | deg | typ | 84.738 | 93.845 | met on the schematic | mixed (buffer and DAC schematic, driver extracted as their load) |
| From enable until the input buffer's bias is within 1 mV of its final value | at most 100 | 30.084 | ns | sf_hot | 20.19 | 30.084 | met on the schematic | mixed (buffer and DAC schematic, driver extracted as their load) |
| Trimmed duty, model against transistors, in percentage points | at most 0.7 |  | % |  |  |  | not measured |  |
| Model Monte Carlo of 1000 draws: share within 50 +/- 2% after trim | at least 99 |  | % |  |  |  | not measured (stretch) |  |
| Failed checks of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |  |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |  |
| Worst setup slack of the routed trim logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |  |
| Worst hold slack of the routed trim logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |  |
| Router violations of the routed trim logic | at most 0 |  |  |  |  |  | not measured |  |

The drawn cells' own configurations, from the same run, each at typ, slow_cold and fast_hot on the extracted layout, DRC clean in the kit's KLayout deck and matched by LVS:

| Cell | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| dpa_driver | least dead time between gn at 0.3 vdd and gp at 0.7 vdd over both edges of sw, averaged over 20 carrier periods, driving the output stage, the inductor and 50 ohm; negative is overlap | at least 10 | 15.562 | ps | fast_hot | 15.562 | 44.797 | met |
| dpa_output | Fundamental power into 50 ohm over the output stage's own supply power, the limit being the worst schematic figure less one point (44.69% at fast_hot, with the top level's estimated 30 fF at sw and 60 fF at rf_out) | at least 43.69 | 48.091 | % | fast_hot | 48.091 | 53.501 | met |
| dpa_detector | duty error left 90 ns after a 16-code duty step, referred to duty | at most 0.05 | 0.067623 | % | slow_cold | 0.0099242 | 0.067623 | missed |
| dpa_comparator | Lead of out over valid after a decision at 1 mV overdrive, both after their kit buffers | at least 1 | 2.3671 | ns | fast_hot | 2.3671 | 3.1492 | met |

The output stage's limit was raised after this run from 43.69% to 47.58% (the worst schematic figure less one point, taken again after the driver's resize). `signoff run signoff/dpa_output.toml` on commit aaf6873 ended SIGNOFF PASS with it (48.09% at fast_hot). See `doc/design_notes.md`.

Figures of the calibration transient (cal) and the trim bench (trim) at each corner, from the same run:

| Corner | Duty error after trim (%) | Untrimmed (%) | Final code | Pout (dBm) | Efficiency (%) | H2 (dBc) | Untrimmed H2 (dBc) | Done (us) | Supply (mW) | Trim span up / down (%) | Largest step (%) | Drift in a window (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.18 | 3.17 | -7.5 | 0.13 | 40.0 | -38.4 | -26.4 | 0.99 | 2.57 | 11.3 / 11.1 | 0.507 | 0.065 |
| slow_cold | 0.07 | 4.07 | -8.5 | -1.29 | 42.2 | -30.2 | -23.6 | 0.99 | 1.76 | 14.7 / 13.2 | 0.571 | 0.064 |
| fast_hot | 0.04 | 1.35 | -3.5 | 1.22 | 38.4 | -51.1 | -34.1 | 0.99 | 3.45 | 9.6 / 9.8 | 0.451 | 0.026 |
| sf_hot | 0.13 | 2.08 | -4.5 | -1.06 | 39.7 | -38.3 | -29.6 | 0.99 | 1.97 | 13.5 / 12.8 | 0.573 | 0.073 |
| fs_hot | 0.13 | 5.07 | -10.5 | -1.15 | 39.3 | -33.2 | -22.4 | 0.99 | 1.95 | 14.1 / 13.0 | 0.560 | 0.072 |

- Every binding row that exists is met at the five corners. The six open rows are the model's agreement and the trim logic's bench and flow, which are not built yet and are listed in `signoff/pending`.
- The detector's own settling row misses at slow_cold (0.068% against 0.05%) and is listed.
- Over 20 mismatch samples at typ the untrimmed duty error lies between 2.84% and 3.81%, and over 40 samples at 1.08 V, -20 C and 85 C the detector offset lies between -0.35% and +0.53%.
- With mismatch and the whole loop (`make loop`, `doc/loop_runs.md`), 24 samples at slow_cold, sf_hot and fs_hot end within 50 +- 0.77%, and a calibration whose en drops for 80 ns during the magnitude bits ends on the undisturbed code.
- The crossed corners (`make crossed`, `doc/crossed_corners.md`) break no block.

![Calibration at typ](doc/cal_typ.png)

The plot shows the cal run at typ of the first circuit (commit d5192c8, schematic), drawn by `doc/plot_cal.py` from that run's `cal.txt`. It was not drawn again for the drawn core.

## Use

Two commands do all the set-up on a fresh machine with the tools below. The first installs the Python packages, builds the netlists, the drawn core and the logic, and runs the calibration transient at the typical corner, printing its figures. The second runs the project's tests and the whole sign-off of every configuration.

```
make cal
make test
```

`make cal` prints every figure of the cal bench at typ: the block runs that feed the model, the calibration transient, and the model's final code and trimmed duty beside the transistors'. `make test` is what CI runs, after `.ci/run` has installed make and patch. More targets are recorded outside CI: `make loop` (cal with eight mismatch samples at slow_cold, sf_hot and fs_hot, and with en dropped during the magnitude bits, recorded in `doc/loop_runs.md`), `make crossed` (the shortest bench of each block at the crossed corners, recorded in `doc/crossed_corners.md`), `make band` (cal at typ and sf_hot with the carrier at 402 and 405 MHz, drawn in `doc/datasheet.md`), `make datasheet-plots` (the datasheet's plots from a named run) and `make layout-plots` (the pictures in `doc/layout.md`, with the Python that has the klayout module). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges each figure against `signoff/dpa.limits.toml` |
| ngspice 45 with d_cosim | every bench, and the trim logic in the loop through Icarus |
| xschem | netlists of the leaf cells, with the kit's xschemrc |
| Icarus Verilog | the trim logic for d_cosim, the loop model, the logic testbench and its reset test |
| Verilator | lint of the trim logic, and the logic testbench again |
| OpenROAD flow scripts, Yosys | the trim logic through the kit's stock flow (`flow/`) |
| Magic, netgen, KLayout | drawing the core from `layout/*.tcl`, LVS, extraction, and the kit's DRC deck, all run by signoff |
| IHP SG13G2 PDK | models, standard cells (transistor level), Magic and KLayout technology |
| Python 3 with NumPy and pytest | the measurement and command-bench scripts in `benches/` with their tests |
| Python 3 with Matplotlib | the datasheet's plots (`doc/requirements.txt`), outside CI |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: dpa_buffer, dpa_dac, dpa_driver, dpa_output, dpa_detector, dpa_comparator |
| layout/ | Magic Tcl scripts of the drawn core: dpa_driver, dpa_output, dpa_detector, dpa_comparator |
| spice/ | dpa_top.spice (cells, logic, bridges, estimated wire loads), dpa_inductor.spice, wrappers of two leaf netlists for the cell benches |
| rtl/ | dpa_sar.sv and its d_cosim wrapper |
| model/ | dpa_model.sv, the real-number model of the loop, and the runner that the cal and model_mc benches call |
| tb/ | the logic testbench, the reset test and the script that runs them in Icarus and Verilator |
| flow/ | the OpenROAD flow of dpa_sar: configuration, constraints and its script |
| benches/ | ngspice decks (cal, the model's stepped chain, trim, chain, detector, stability, startup, and one for each drawn cell), measure.py, the cal and model_mc command benches with blocks.py, trim_codes.py |
| signoff/ | dpa.toml with the locked dpa.limits.toml, one configuration for each drawn cell, loop.toml and crossed.toml for the recorded runs, pending |
| tests/ | tests of measure.py, planted faults |
| doc/ | design_review.rst, design_notes.md, layout.md, loop_runs.md, crossed_corners.md, plots |

## CPU time

CPU time of each ngspice run in the CI run above, read every 15 s from the process times (a run shorter than that may be missed, and each figure may be up to 15 s short). The drawn cells' DRC in KLayout is not in the table.

| Bench | Runs in CI | CPU minutes a run | Total CPU minutes |
|---|---|---|---|
| cal (1.12 us from enable, reltol 1e-3) | 5 | 16.5 to 19.3 | 88 |
| trim (63 codes, 40 ns windows, 20 ps step limit, reltol 1e-3) | 5 | 14.7 to 15.6 | 76 |
| chain | 20 mismatch samples | about 0.9 | 16 (18 runs seen) |
| detector | 40 mismatch samples | 1.2 to 1.8 | 57 |
| startup | 5 | 0.8 to 1.0 | 4.6 |
| stability | 5 | under 0.25 | not seen |
| fault swapped_comparator_inputs (cal at typ) | 1 | 19.1 | 19.1 |
| fault long_feedback_resistor (startup) | 5 | about 0.8 | 4.1 |
| dpa_detector: detector_settling | 3 | 3.1 to 3.3 | 9.8 |
| dpa_driver, dpa_output, dpa_comparator benches | 3 each | under 0.7 | about 4 |

The whole `.ci/run` took 92.6 minutes of wall time on 8 cores, and its processes used 296 CPU-minutes. For its first hour it shared the cores with `make loop` and `make crossed` (8 to 10 other simulations), so the wall time is not what CI alone takes. At 296 CPU-minutes on 8 cores it cannot take less than 37 minutes, and the planted fault's cal rerun at typ (19 minutes) runs after the five cal runs, so we expect about 50 to 55 minutes alone, against the 45 minutes aimed at. cal and trim are still above their 10 CPU-minute budget on the extracted core.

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

The driver, the output stage, the detector and the comparator are drawn in Magic (`layout/`) and every bench simulates them from their extracted netlists (capacitance only). The buffer and the DAC stay schematic, with estimated wire loads, and the trim logic runs in the loop through d_cosim. All figures below come from one run of `.ci/run` on a fresh clone of commit 9f476a4 with an empty HOME, on 2026-12-24. It ended SIGNOFF PASS on all five configurations, with 5 of 5 planted faults caught in `signoff/dpa.toml` and 1 of 1 in `signoff/dpa_detector.toml`. pytest passed 155 tests. The first table is its `signoff run signoff/dpa.toml` (`build/signoff/dpa/spec/table.md`), with a column added for the source of each figure (by a scratch script outside the repository, which carries each row's label over from the previous README): "mixed" means the drawn cells extracted with the buffer and DAC schematic, and "extracted" means every analog cell of the bench is drawn. signoff words every row that involves a schematic cell as "on the schematic". The logic rows are judged once and filed under typ. The last seven rows are the project's own (`signoff/dpa.toml`); the last two are one run each at typ, at which two planted faults are aimed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Main function at typical: \|duty - 50%\| after the calibration transient | at most 2 | 0.37091 | % | typ | 0.37091 | 0.37091 | met on the schematic | mixed |
| Main function at every corner: \|duty - 50%\| at the switching node after the calibration transient | at most 2 | 0.37091 | % | typ | 0.035364 | 0.37091 | met on the schematic | mixed |
| Stretch: \|duty - 50%\| after trim within 1% | at most 1 | 0.37091 | % | typ | 0.035364 | 0.37091 | met on the schematic (stretch) | mixed |
| Output power into 50 ohm after trim | at least -3 | -1.2851 | dBm | slow_cold | -1.2851 | 1.2227 | met on the schematic | mixed |
| RF output power over total supply power after trim, buffer, drivers and calibration included | at least 20 | 38.132 | % | fast_hot | 38.132 | 41.89 | met on the schematic | mixed |
| Second harmonic at the 50 ohm port after trim | at most -27 | -30.259 | dBc | slow_cold | -49.872 | -30.259 | met on the schematic | mixed |
| From enable until done is raised and the output is within 1 dB of its final power | at most 1.5 | 0.99428 | us | slow_cold | 0.9862 | 0.99428 | met on the schematic | mixed |
| Total supply power after trim | at most 7.5 | 2.5834 | mW | typ | 2.5834 | 2.5834 | met on the schematic | mixed |
| Untrimmed \|duty - 50%\| at code 0, before the first trim step | no limit | 3.1735 | % | typ | 1.3691 | 5.0845 | measured on the schematic (stretch) | mixed |
| Untrimmed second harmonic at code 0 | no limit | -26.407 | dBc | typ | -33.929 | -22.381 | measured on the schematic (stretch) | mixed |
| Untrimmed \|duty - 50%\| at code 0 over the fixed-seed mismatch set | no limit | 3.0047 | % | typ sample 1 | 2.4459 | 3.7378 | measured on the schematic (stretch) | mixed |
| Duty moved upward by the trim, from code 0 to its last code | at least 8 | 9.8112 | % | fast_hot | 9.8112 | 15.449 | met on the schematic | mixed |
| Duty moved downward by the trim, from code 0 to its last code | at least 8 | 9.5615 | % | fast_hot | 9.5615 | 14.252 | met on the schematic | mixed |
| Largest duty change between adjacent trim codes | at most 0.6 | 0.51196 | % | slow_cold | 0.34989 | 0.51196 | met on the schematic | mixed |
| Detector offset (filters, divider, comparator) referred to duty, before trim, every mismatch sample | at least -1.5, at most 1.5 | -0.6125 | % | typ temp=85 vdd=1.08 sample 13 | -0.6125 | 0.3875 | met on the schematic | extracted |
| Phase margin of the input buffer's resistive feedback loop | at least 60 | 84.696 | deg | typ | 84.696 | 93.821 | met on the schematic | mixed (buffer and DAC schematic, driver extracted as their load) |
| From enable until the input buffer's bias is within 1 mV of its final value | at most 100 | 30.043 | ns | sf_hot | 17.681 | 30.043 | met on the schematic | mixed (buffer and DAC schematic, driver extracted as their load) |
| Trimmed duty, model against transistors, in percentage points | at most 0.7 | 0.51531 | % | slow_cold | 0.015864 | 0.51531 | met on the schematic | model against mixed |
| Model Monte Carlo of 1000 draws: share within 50 +/- 2% after trim | at least 99 | 100 | % | slow_cold | 100 | 100 | met on the schematic (stretch) | model, fed by extracted and schematic block runs |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  | typ | 0 | 0 | met | RTL |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met | RTL |
| Worst setup slack of the routed trim logic, slow and fast corners | at least 0 | 0.38 | ns | typ | 0.38 | 0.38 | met | routed netlist |
| Worst hold slack of the routed trim logic, slow and fast corners | at least 0 | 0.119 | ns | typ | 0.119 | 0.119 | met | routed netlist |
| Router violations of the routed trim logic | at most 0 | 0 |  | typ | 0 | 0 | met | routed netlist |
| Largest adjacent-code step of the DAC's output current over its mean step, codes -31 to +31, every mismatch sample | at most 1.25 | 1.0509 |  | typ sample 9 | 1.0082 | 1.0509 | met on the schematic | schematic (DAC alone) |
| Worst error of the DAC's output current from 300 ns after en to the end of the record, codes +16, -16, +31 and -31 held, against the settled current | at most 1 | 0.58324 | % | fs_hot | 0.21573 | 0.58324 | met on the schematic | schematic (DAC alone) |
| DAC supply current with en low, iref flowing | at most 2 | 1.9035 | uA | fast_hot | 1.6309 | 1.9035 | met on the schematic | schematic (DAC alone) |
| Final code, model against transistors | at most 1 | 1 | codes | slow_cold | 0 | 1 | met on the schematic | model against mixed |
| Model's duty law at the transistors' final code against their trimmed duty, in percentage points | at most 0.25 | 0.065792 | % | typ | 0.015864 | 0.065792 | met on the schematic | model against mixed |
| Detector offset referred to duty without mismatch, the share of the 0.8% design target left beside the worst mismatch sample (0.61% in the CI run on fb2fd63) | at least -0.2, at most 0.2 | -0.0125 | % | typ | -0.0125 | -0.0125 | met on the schematic | extracted |
| From enable until the input buffer's bias is within 1 mV of its final value, typical corner | at most 100 | 22.614 | ns | typ | 22.614 | 22.614 | met on the schematic | mixed (buffer and DAC schematic, driver extracted as their load) |

The drawn cells' own configurations, from the same run, each at typ, slow_cold and fast_hot on the extracted layout, DRC clean in the kit's KLayout deck and matched by LVS:

| Cell | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| dpa_driver | least dead time between gn at 0.3 vdd and gp at 0.7 vdd over both edges of sw, averaged over 20 carrier periods, driving the output stage, the inductor and 50 ohm; negative is overlap | at least 10 | 15.562 | ps | fast_hot | 15.562 | 44.797 | met |
| dpa_output | Fundamental power into 50 ohm over the output stage's own supply power, the limit being the worst schematic figure less one point (48.58% at fast_hot, with the top level's estimated 30 fF at sw and 60 fF at rf_out) | at least 47.58 | 48.129 | % | fast_hot | 48.129 | 53.545 | met |
| dpa_detector | duty error left 90 ns after a 16-code duty step, referred to duty | at most 0.05 | 0.031522 | % | slow_cold | 0.0034462 | 0.031522 | met |
| dpa_comparator | Lead of out over valid after a decision at 1 mV overdrive, both after their kit buffers | at least 1 | 2.3671 | ns | fast_hot | 2.3671 | 3.1492 | met |

Figures of the cal bench (transistors, with the model beside them) and the trim bench at each corner, from the same run, written by `doc/datasheet_rows.py --corners` from its files:

| Corner | Duty error after trim (%) | Untrimmed (%) | Final code | Model code | Model gap (points) | Law error (points) | Pout (dBm) | Efficiency (%) | H2 (dBc) | Untrimmed H2 (dBc) | Done (us) | Supply (mW) | Span up (%) | Span down (%) | Largest step (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.37 | 3.17 | -7.5 | -7.5 | 0.07 | 0.07 | 0.13 | 39.9 | -37.9 | -26.4 | 0.988 | 2.58 | 11.6 | 11.3 | 0.426 |
| slow_cold | 0.10 | 4.07 | -8.5 | -7.5 | 0.52 | 0.04 | -1.29 | 41.9 | -30.3 | -23.6 | 0.994 | 1.78 | 15.4 | 14.3 | 0.512 |
| fast_hot | 0.04 | 1.37 | -4.5 | -4.5 | 0.02 | 0.02 | 1.22 | 38.1 | -49.9 | -33.9 | 0.986 | 3.48 | 9.8 | 9.6 | 0.350 |
| sf_hot | 0.05 | 2.08 | -4.5 | -4.5 | 0.04 | 0.04 | -1.06 | 39.2 | -38.3 | -29.6 | 0.994 | 2.00 | 13.9 | 13.4 | 0.460 |
| fs_hot | 0.27 | 5.08 | -10.5 | -10.5 | 0.05 | 0.05 | -1.15 | 39.3 | -33.0 | -22.4 | 0.993 | 1.95 | 14.5 | 13.7 | 0.480 |

- Every row of the specification is met at the five corners, and the stretch row `mc_yield`, judged at slow_cold, reads 100%. In the CI run on commit e4fbdc1 one mismatch sample of model_mc's chain lost its operating point at slow_cold; the cause was a latch in the start logic of the DAC, which is gone (`doc/design_notes.md`, "The start logic's latch made the operating point fragile").
- The DAC's start. Two helper amplifiers drive the unit gate lines to their references for 100 to 130 ns after en, then leave them and fall back to a trickle (`doc/design_notes.md`, "The helpers' own charge moved their references"). The DAC enable bench reads a worst error from 300 ns after en of 0.37% (typ), 0.55% (slow_cold), 0.57% (fast_hot), 0.22% (sf_hot) and 0.58% (fs_hot) against 1% (`dac_enable_error`), against 0.60% to 1.88% in the CI run on commit e4fbdc1 and 72% (typ) before the helpers. The DAC draws 1.63 to 1.90 uA with en low (`dac_idle_current`, at most 2 uA): the replica's 1.5 uA and the helpers' trickles.
- Against the CI run on commit a6d3585, whose output stage had CB's bottom plate 0.3 um nearer CSH's (extracted, 118.5 fF from rf_out to vss in that layout against 115.0 fF in this run), the final codes are the same at every corner, the model is on the transistors' code at four corners and one code away at slow_cold as before, and the trimmed duty differs by at most 0.01 points at the two decimals of the two runs' corner tables (0.0030 points at typ, from the main table). The duty moves by at most 0.0045 points from done to the end of the record (`drift_after_done_pct`, fs_hot). trim's largest step is 0.512% (slow_cold) as before, and the spans are the same to 0.1%.
- `make source-side` (`doc/source_side.md`, commit 8de458e, drawn cells extracted with the buffer and DAC schematic) runs cal at fast_hot and sf_hot with the untrimmed duty at 44.7% and 45.8% and en 2 ns before a cal_clk edge, so the search decides its bits on the source side. The transistors end on +21.5 and +11.5, the model on +21.5 and +10.5 (within the row's one code), and the duty moves by at most 0.0012 points after done. Before the repair a weaker harmonic (h2 = -0.055) left the search at fast_hot 2.3% from 50%, with the model eight codes away.
- The calibration supply after done draws 51.6 uA at typ (`i_cal_ua` of the cal bench), 61.9 uW at 1.2 V, which misses its budget of 50 uW by 11.9 uW. Both unit arrays run whenever en is high, the source replica adds 1.5 uA and the helpers' trickles about 1.7 uA (50.2 uA in the CI run on commit e4fbdc1). Efficiency and total power, which are rows, are met with wide margin.
- The DAC mismatch bench gives a largest adjacent step of 1.008 to 1.051 times the mean step over its 20 samples at typ.
- The routed trim logic has 0.38 ns of setup slack and 0.12 ns of hold slack, with no router violation.
- The accuracy study (`make accuracy`, `doc/accuracy.md`, on commit a18d72e's DAC) compares the integration settings at slow_cold and sf_hot. trim, the cal transient and the stepped chain stay on gear. The chain and every detector search use the trapezoidal rule with trtol 1. It was not rerun with the helpers of the DAC's start.
- `make trim-settling` (commit a078433, `doc/trim_runs.md`) doubles the settling in every trim window at sf_hot: every step moves by at most 0.011%.
- With mismatch in the trim bench (`make trim-mc`, `doc/trim_runs.md`, commit 69fb3b1, the same trim circuit with the earlier 40 ns windows), 16 samples at sf_hot and slow_cold give a largest step of at most 0.543%.
- With mismatch and the whole loop (`make loop`, `doc/loop_runs.md`, on an earlier commit with the old DAC), 24 samples at slow_cold, sf_hot and fs_hot end within 50 +- 0.77%, and a calibration whose en drops for 80 ns during the magnitude bits ends on the undisturbed code. It was not rerun with the new DAC.
- The crossed corners (`make crossed`, `doc/crossed_corners.md`, on an earlier commit) break no block. They were not rerun with the new DAC.

The datasheet (`doc/datasheet.md`) has the tables of this run. Its plots come from the CI run on commit 76cf5ff, before the DAC change, and say so.

## Use

Two commands do all the set-up on a fresh machine with the tools below. The first installs the Python packages, builds the netlists, the drawn core and the logic, and runs the calibration transient at the typical corner, printing its figures. The second runs the project's tests and the whole sign-off of every configuration.

```
make cal
make test
```

`make cal` prints every figure of the cal bench at typ: the block runs that feed the model, the calibration transient, and the model's final code and trimmed duty beside the transistors'. `make test` is what CI runs, after `.ci/run` has installed make and patch. It runs the own tests and the drawn cells' configurations beside `signoff run signoff/dpa.toml`, and prints their output after it. More targets are recorded outside CI: `make loop` (cal with eight mismatch samples at slow_cold, sf_hot and fs_hot, and with en dropped during the magnitude bits, recorded in `doc/loop_runs.md`), `make trim-mc` (trim with eight mismatch samples at sf_hot and slow_cold) and `make trim-settling` (trim at sf_hot with twice the settling in every code window), both recorded in `doc/trim_runs.md`, `make accuracy` (trim, cal, chain and the detector search at slow_cold and sf_hot with their own, the earlier and finer integration settings, recorded in `doc/accuracy.md`), `make crossed` (the shortest bench of each block at the crossed corners, recorded in `doc/crossed_corners.md`), `make band` (cal at typ and sf_hot with the carrier at 402 and 405 MHz, drawn in `doc/datasheet.md`), `make datasheet-plots` (the datasheet's plots from a named run), `make logic-bench` and `make flow` (the logic testbench and the routed logic, which CI also runs) and `make layout-plots` (the pictures in `doc/layout.md`, with the Python that has the klayout module). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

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
| benches/ | ngspice decks (cal, the model's stepped chain, trim, chain, detector, stability, startup, the DAC's currents, the DAC's start from en, and one for each drawn cell), measure.py, dac_steps.py, dac_enable.py, the cal and model_mc command benches with blocks.py, trim_codes.py, accuracy.sh (one run of the accuracy study) |
| signoff/ | dpa.toml with the locked dpa.limits.toml, one configuration for each drawn cell, loop.toml, trim_mc.toml, trim_settling.toml, crossed.toml and accuracy.toml for the recorded runs, pending |
| tests/ | tests of the measurement, bench and datasheet scripts, their cases, planted faults |
| doc/ | datasheet.md, design_review.rst, design_notes.md, layout.md, accuracy.md, source_side.md, loop_runs.md, trim_runs.md, crossed_corners.md, the plot and table scripts, plots |

## CPU time

CPU time of each process in the CI run above, from the kernel's process accounting (`accton`, Debian's acct), which records the user and system time of every process as it exits. Only the processes descended from `.ci/run` are counted. A sampler beside the run logged each new process's working folder every 0.5 s, which ties each ngspice run to its bench, and it caught every ngspice run. The fault runs are counted with their benches. The accounting reader and the sampler are scratch scripts run from outside the repository, and are not committed.

| Bench | Runs in CI | CPU minutes a run | Total CPU minutes |
|---|---|---|---|
| cal: calibration transient (1.12 us, gear, 25 ps limit) | 5, and 1 for a fault | 7.96 to 10.36 | 52.8 |
| stepped chain for the model (in cal, and once in model_mc; 0.49 us, gear, 20 ps) | 6 and 1 | 1.96 to 2.16 | 14.5 |
| detector search for the model (in cal, and the 10 samples of model_mc) | 6 and 10 | 0.37 to 0.46 | 6.8 |
| chain samples of model_mc | 10 | 0.21 to 0.25 | 2.3 |
| trim (63 codes in settled windows, 2.37 us, gear, 20 ps) | 5 | 8.85 to 9.90 | 47.1 |
| chain (trapezoidal, 30 ps) | 20 mismatch samples | 0.27 | 5.4 |
| dac | 20 mismatch samples | 0.24 | 4.8 |
| dac_enable (four starts from en, DAC alone) | 5 | 0.25 to 0.30 | 1.4 |
| detector (40 mismatch samples, 1 nominal at typ), and the nominal run for the fault long_divider_segment | 41 and 1 | 0.37 to 0.42 | 16.0 |
| startup (5 corners), and typ for the fault long_feedback_resistor | 5 and 1 | 0.87 to 0.97 | 5.5 |
| stability (5 corners) | 5 | 0.02 to 0.06 | 0.2 |
| dpa_detector: detector_settling | 3 | 1.14 to 1.18 | 3.5 |
| dpa_driver, dpa_output, dpa_comparator benches | 3 each | 0.04 to 0.31 | 1.8 |
| every other process (own tests, DRC, LVS, extraction, logic benches, flow, signoff, make, the shells) | | | 7.6 |

The whole `.ci/run` took 31.0 minutes of wall time on 8 cores (AMD EPYC), with nothing else running but the sampler, and its processes used 169.6 CPU-minutes (161.9 of them in ngspice). The specification's checks ended 20.2 minutes into signoff's run, and its planted faults took 10.6 more, most of it one cal run under the swapped-comparator fault. The aims are 255 CPU-minutes and the specification's 30 minutes: the CPU time is within its aim in this run and the wall time 1.0 minute over, and `ci_time` stays in `signoff/pending` with this best figure, because the same decks cost more on other machines (design review X3). The CI run on commit a6d3585, whose decks differ from this one's only in the output stage's layout, took 59.4 minutes and 304.0 CPU-minutes read by a 15 s sampler, which can only count short. Here the long benches (cal, trim, the stepped chain, detector, chain and dac) took 0.50 to 0.57 times their CPU time of that run, so the machine, not the design, made most of the difference, and a machine like that run's would need about 300 CPU-minutes again. The design review's rerun of 659b809 on another machine of the same kind took 71.9 minutes and 400 CPU-minutes by process accounting. At a packing of 0.75 this run's CPU time takes about 57 minutes on 4 cores and 113 on 2, within the 120 a landing allows; that run's would take about 101 and 203.

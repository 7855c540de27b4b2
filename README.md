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

All figures come from the schematic (leaf netlists with estimated wire loads, kit standard cells at transistor level, the trim logic in the loop through d_cosim). None comes from an extracted layout, since the core is not drawn yet. They are the figures of the CI run named under the table, `signoff run signoff/dpa.toml`, whose row table follows.

SPEC_TABLE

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

The plot shows the cal run at typ of the same CI run: the trim code converging bit by bit with done rising at 0.98 us after enable, the mean of sw over four carrier periods, and sw with the load voltage after done. It was drawn by `doc/plot_cal.py` from that run's `cal.txt`.


## Use

Two commands do all the set-up on a fresh machine with the tools below. The first installs the Python packages, builds the netlists and the logic, and runs the calibration transient at the typical corner, printing its figures. The second runs the project's tests and the whole sign-off.

```
make cal
make test
```

`make test` is what CI runs, after `.ci/run` has installed make and patch. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges each figure against `signoff/dpa.limits.toml` |
| ngspice 45 with d_cosim | every bench, and the trim logic in the loop through Icarus |
| xschem | netlists of the leaf cells, with the kit's xschemrc |
| Icarus Verilog | the trim logic for d_cosim |
| IHP SG13G2 PDK | models, standard cells (transistor level) |
| Python 3 with NumPy and pytest | `benches/measure.py` and its tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: dpa_buffer, dpa_dac, dpa_driver, dpa_output, dpa_detector, dpa_comparator |
| spice/ | dpa_top.spice (cells, logic, bridges, estimated wire loads), dpa_inductor.spice |
| rtl/ | dpa_sar.sv and its d_cosim wrapper |
| benches/ | ngspice decks (cal, trim, chain, detector, stability, startup) and measure.py |
| signoff/ | dpa.toml, the locked dpa.limits.toml, pending |
| tests/ | tests of measure.py, planted faults |
| doc/ | design_review.rst, design_notes.md, plots |

## CPU time

Wall time of each one-thread ngspice run in the CI run named above, while eight or more runs shared the 8 cores, so the CPU time of a run is close to or below these:

| Bench | Runs in CI | Minutes a run | Total minutes |
|---|---|---|---|
| cal (1.2 us from enable) | 5, and 1 under a planted fault | 34 | 200 |
| trim (63 codes, 20 ns each) | 5 | 15 | 77 |
| chain | 20 mismatch samples | 1.0 | 20 |
| detector | 40 mismatch samples | 1.0 | 42 |
| startup | 5, and 5 under a planted fault | 1.3 | 13 |
| stability | 5 | 0.03 | 0.1 |

The whole `.ci/run` took CI_MINUTES minutes on 8 cores, against the 30 minutes aimed at. The cal run alone is about 23 CPU-minutes, four to five times its budget, because every iteration evaluates about 300 PSP transistors at a step set by the 403 MHz edges.


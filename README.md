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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine with the tools below. The first builds the netlists and the logic and runs the calibration transient at the typical corner, printing its figures. The second runs the project's tests and the whole sign-off.

```
make cal
make test
```

`make test` is what CI runs (`.ci/run` installs the Python packages first). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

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

CPU_TABLE

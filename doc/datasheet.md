# dpa datasheet

dpa is a 403 MHz transmit output stage for the uplink of an implantable MICS transceiver, on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). A 250 mV carrier is squared up by an AC-coupled self-biased inverter, driven through a tapered inverter chain into a complementary inverter output stage, and matched to 50 ohm by an off-chip series inductor and an on-chip shunt capacitor at the switching node (sw). It delivers at least -3 dBm into 50 ohm from 1.08 to 1.32 V and -20 to 85 C.

On enable the stage trims its own duty cycle. A duty detector compares the average of sw with half the supply, a StrongARM comparator decides, and a successive-approximation search moves the input buffer's bias point through a signed 5-bit current DAC until sw sits at 50%. A half-weight unit is then switched on in the sign's direction, done rises, the comparator's clock stops and the detector is opened. A duty near 50% keeps the second harmonic and the wasted power down across process, mismatch and low supply. The inverter-type power amplifier in Liu, *Design of 400-MHz Energy-Efficient RF Transceivers for Bio-medical Implantable Applications* (doctoral dissertation, National Taiwan University, 2009), section 6.3.2, relies on self-bias alone for its duty. dpa closes a loop around sw instead.

## Blocks

| Block | Made as | Function |
|---|---|---|
| dpa_buffer | xschem | AC-coupled inverter, self-biased through an rppd feedback resistor; the DAC current enters its gate through an rppd isolation resistor |
| dpa_dac | xschem | a PMOS source array and an NMOS sink array, each of binary units 1 to 16 and a half unit at 0.5 uA, biased from the 10 uA reference and steered at the drains; the sign bit picks the array that reaches the buffer's gate. For about 100 to 130 ns after en two helper amplifiers drive the unit gate lines to the iref diode and to a 1.5 uA replica of the source diode, then leave them and power down to a trickle (design-time runs of the DAC enable bench, schematic) |
| dpa_driver | xschem, drawn | tapered inverters, the last stage split so that the output gates switch with a short dead time |
| dpa_output | xschem, drawn | 70 um NMOS and 195 um PMOS inverter, shunt cap_cmim at sw, 3 x 66 um DC-block cap_cmim to rf_out |
| dpa_detector | xschem, drawn | rppd divider to VDD/2, two matched two-pole rppd/cap_cmim filters, clamps that open the detector with en low or after done |
| dpa_comparator | xschem, drawn | StrongARM with an SR latch, and a valid output that rises at least 1 ns after the decision has settled |
| dpa_sar | SystemVerilog | enable synchroniser, sign decision, 5-bit search clocked by valid, half unit, done, comparator clock enable |
| dpa_inductor | SPICE | 44 nH with 11.14 ohm series loss (Q = 10 at 403 MHz), off the drawn core |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V; the benches split vdd by block so that each block's current is measured |
| rf_in | in | 403 MHz carrier, 250 mV peak from 50 ohm |
| cal_clk | in | 8 MHz calibration clock at VDD logic levels |
| iref | in | 10 uA reference current, sunk into the IP; it must flow for at least 6 us before en rises (see Use) |
| en | in | enable, high active; en low clears the search and the synchroniser at once, and must be held low while VDD ramps |
| rf_out | out | to the off-chip series inductor and the 50 ohm load |
| done | out | high once the trim is final |

With en low every bias is off except the DAC's source replica (1.5 uA) and the trickles of its start helpers, 1.63 to 1.90 uA in all over the five corners (DAC schematic, CI run on commit 9f476a4), sw is held low, the detector draws nothing, the search sits at code 0 and done is low.

## Trim sequence

The code is a sign and a 5-bit magnitude, from -31 to +31, where a positive code raises the duty. The comparator strobes on each rising edge of its gated clock (cal_clk through a kit clock gate enabled by cmp_en). Its output high means the duty is above the flip point, and its valid output clocks the search register, so the code moves 10 to 30 ns after the strobe and settles for at least 90 ns before the next strobe. The first decision sets the sign and tries magnitude 16. Each later decision keeps or clears the bit tried last and tries the next lower one. After the fifth magnitude decision the half unit is switched on in the sign's direction and done rises, so the final duty lies within half a step of the flip point.

| Event | Latest time after en, as designed |
|---|---|
| en synchronised (two rising edges of cal_clk) | 250 ns |
| comparator clock enabled, sign strobe | 375 ns |
| five magnitude strobes | 1000 ns |
| done raised, comparator clock stopped, detector opened | 1030 ns |
| specification: done, and output within 1 dB of its final power | 1500 ns |

A strobe that gives no decision before cal_clk falls leaves the code where it was, and the next strobe repeats that bit. en may be dropped at any time; the search starts again from code 0 two cal_clk edges after en returns.

## Performance

Every figure in the tables below comes from the CI run on commit 9f476a4 (`.ci/run` on a fresh clone, 2026-12-24). The plots further down were drawn from the CI run on commit 76cf5ff, before the DAC got its sink array, and each names its run. The driver, the output stage, the detector and the comparator are simulated from their extracted layouts (capacitance only), and the buffer and the DAC from their schematics with estimated wire loads. The tables were written by `doc/datasheet_rows.py` from that run's `spec/values.csv` and cal logs. The margin is the distance of the worst figure from its limit, and the last column gives the untrimmed spread over the corners where the specification asks for it beside a trimmed figure (the untrimmed power comes from the model's stepped chain at code 0). The last five rows are the project's own.

| Row | Limit | Worst | Where | Margin | Source | Untrimmed, least to greatest |
|---|---|---|---|---|---|---|
| Main function at typical: \|duty - 50%\| after the calibration transient | at most 2 % | 0.3709 % | typ | 1.629 % | extracted core, buffer and DAC schematic | 1.369 to 5.084 % |
| Main function at every corner: \|duty - 50%\| at the switching node after the calibration transient | at most 2 % | 0.3709 % | typ | 1.629 % | extracted core, buffer and DAC schematic | 1.369 to 5.084 % |
| Stretch: \|duty - 50%\| after trim within 1% | at most 1 % | 0.3709 % | typ | 0.6291 % | extracted core, buffer and DAC schematic | 1.369 to 5.084 % |
| Output power into 50 ohm after trim | at least -3 dBm | -1.285 dBm | slow_cold | 1.715 dBm | extracted core, buffer and DAC schematic | -1.38 to 1.202 dBm |
| RF output power over total supply power after trim, buffer, drivers and calibration included | at least 20 % | 38.13 % | fast_hot | 18.13 % | extracted core, buffer and DAC schematic |  |
| Second harmonic at the 50 ohm port after trim | at most -27 dBc | -30.26 dBc | slow_cold | 3.259 dBc | extracted core, buffer and DAC schematic | -33.93 to -22.38 dBc |
| From enable until done is raised and the output is within 1 dB of its final power | at most 1.5 us | 0.9943 us | slow_cold | 0.5057 us | extracted core, buffer and DAC schematic |  |
| Total supply power after trim | at most 7.5 mW | 2.583 mW | typ | 4.917 mW | extracted core, buffer and DAC schematic |  |
| Untrimmed \|duty - 50%\| at code 0, before the first trim step | printed | 3.174 % | typ |  | extracted core, buffer and DAC schematic |  |
| Untrimmed second harmonic at code 0 | printed | -26.41 dBc | typ |  | extracted core, buffer and DAC schematic |  |
| Untrimmed \|duty - 50%\| at code 0 over the fixed-seed mismatch set | printed | 3.005 % | typ sample 1 |  | extracted core, buffer and DAC schematic |  |
| Duty moved upward by the trim, from code 0 to its last code | at least 8 % | 9.811 % | fast_hot | 1.811 % | extracted core, buffer and DAC schematic |  |
| Duty moved downward by the trim, from code 0 to its last code | at least 8 % | 9.562 % | fast_hot | 1.562 % | extracted core, buffer and DAC schematic |  |
| Largest duty change between adjacent trim codes | at most 0.6 % | 0.512 % | slow_cold | 0.08804 % | extracted core, buffer and DAC schematic |  |
| Detector offset (filters, divider, comparator) referred to duty, before trim, every mismatch sample | at least -1.5 % and at most 1.5 % | -0.6125 % | typ temp=85 vdd=1.08 sample 13 | 0.8875 % | extracted |  |
| Phase margin of the input buffer's resistive feedback loop | at least 60 deg | 84.7 deg | typ | 24.7 deg | extracted core, buffer and DAC schematic |  |
| From enable until the input buffer's bias is within 1 mV of its final value | at most 100 ns | 30.04 ns | sf_hot | 69.96 ns | extracted core, buffer and DAC schematic |  |
| Trimmed duty, model against transistors, in percentage points | at most 0.7 % | 0.5153 % | slow_cold | 0.1847 % | extracted core, buffer and DAC schematic |  |
| Model Monte Carlo of 1000 draws: share within 50 +/- 2% after trim | at least 99 % | 100 % | slow_cold | 1 % | model, fed by schematic and extracted block runs |  |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0  | no analog corner | 0 | RTL in Icarus and Verilator |  |
| Outputs unknown after reset in Icarus | at most 0 | 0  | no analog corner | 0 | RTL in Icarus and Verilator |  |
| Worst setup slack of the routed trim logic, slow and fast corners | at least 0 ns | 0.38 ns | slow and fast libraries | 0.38 ns | routed netlist, OpenSTA |  |
| Worst hold slack of the routed trim logic, slow and fast corners | at least 0 ns | 0.119 ns | slow and fast libraries | 0.119 ns | routed netlist, OpenSTA |  |
| Router violations of the routed trim logic | at most 0 | 0  | slow and fast libraries | 0 | routed netlist, OpenSTA |  |
| Largest adjacent-code step of the DAC's output current over its mean step, codes -31 to +31, every mismatch sample | at most 1.25 | 1.051  | typ sample 9 | 0.1991 | DAC schematic |  |
| Worst error of the DAC's output current from 300 ns after en to the end of the record, codes +16, -16, +31 and -31 held, against the settled current | at most 1 % | 0.5832 % | fs_hot | 0.4168 % | DAC schematic |  |
| DAC supply current with en low, iref flowing | at most 2 uA | 1.904 uA | fast_hot | 0.09646 uA | DAC schematic |  |
| Final code, model against transistors | at most 1 codes | 1 codes | slow_cold | 0 codes | extracted core, buffer and DAC schematic |  |
| Model's duty law at the transistors' final code against their trimmed duty, in percentage points | at most 0.25 % | 0.06579 % | typ | 0.1842 % | extracted core, buffer and DAC schematic |  |
| Detector offset referred to duty without mismatch, the share of the 0.8% design target left beside the worst mismatch sample (0.61% in the CI run on fb2fd63) | at least -0.2 % and at most 0.2 % | -0.0125 % | typ | 0.1875 % | extracted |  |
| From enable until the input buffer's bias is within 1 mV of its final value, typical corner | at most 100 ns | 22.61 ns | typ | 77.39 ns | extracted core, buffer and DAC schematic |  |

In that run every row above is met. The DAC's current (DAC schematic) is within 0.58% of its settled value from 300 ns after en at every corner, and the DAC draws 1.63 to 1.90 uA with en low.

Each drawn cell is also held to a row of its own, on its extracted layout at typ, slow_cold and fast_hot:

| Cell | Row | Limit | Worst | Where | Margin | Source | |
|---|---|---|---|---|---|---|---|
| dpa_driver | least dead time between gn at 0.3 vdd and gp at 0.7 vdd over both edges of sw, averaged over 20 carrier periods, driving the output stage, the inductor and 50 ohm; negative is overlap | at least 10 ps | 15.56 ps | fast_hot | 5.562 ps | extracted |  |
| dpa_output | Fundamental power into 50 ohm over the output stage's own supply power, the limit being the worst schematic figure less one point (48.58% at fast_hot, with the top level's estimated 30 fF at sw and 60 fF at rf_out) | at least 47.58 % | 48.13 % | fast_hot | 0.5495 % | extracted |  |
| dpa_detector | duty error left 90 ns after a 16-code duty step, referred to duty | at most 0.05 % | 0.03152 % | slow_cold | 0.01848 % | extracted |  |
| dpa_comparator | Lead of out over valid after a decision at 1 mV overdrive, both after their kit buffers | at least 1 ns | 2.367 ns | fast_hot | 1.367 ns | extracted |  |

By corner, the model ends on the transistors' code at four corners and one code away at slow_cold:

| Corner | Duty error after trim (%) | Untrimmed (%) | Final code | Model code | Model gap (points) | Law error (points) | Pout (dBm) | Efficiency (%) | H2 (dBc) | Untrimmed H2 (dBc) | Done (us) | Supply (mW) | Span up (%) | Span down (%) | Largest step (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.37 | 3.17 | -7.5 | -7.5 | 0.07 | 0.07 | 0.13 | 39.9 | -37.9 | -26.4 | 0.988 | 2.58 | 11.6 | 11.3 | 0.426 |
| slow_cold | 0.10 | 4.07 | -8.5 | -7.5 | 0.52 | 0.04 | -1.29 | 41.9 | -30.3 | -23.6 | 0.994 | 1.78 | 15.4 | 14.3 | 0.512 |
| fast_hot | 0.04 | 1.37 | -4.5 | -4.5 | 0.02 | 0.02 | 1.22 | 38.1 | -49.9 | -33.9 | 0.986 | 3.48 | 9.8 | 9.6 | 0.350 |
| sf_hot | 0.05 | 2.08 | -4.5 | -4.5 | 0.04 | 0.04 | -1.06 | 39.2 | -38.3 | -29.6 | 0.994 | 2.00 | 13.9 | 13.4 | 0.460 |
| fs_hot | 0.27 | 5.08 | -10.5 | -10.5 | 0.05 | 0.05 | -1.15 | 39.3 | -33.0 | -22.4 | 0.993 | 1.95 | 14.5 | 13.7 | 0.480 |

### Duty against code

![Duty against trim code at the five corners](duty_code.png)

The plot comes from the CI run on commit 76cf5ff, with the DAC before its sink array. In the CI run on commit 9f476a4 the trim spans at least 9.81% up and 9.56% down from code 0 (fast_hot) in steps of at most 0.512% (slow_cold). The sink side still moves the duty a little faster near code 0 than beyond code 8, which the model follows with straight lines between measured codes.

### Calibration transient

![Calibration at typ](cal_transient.png)

At typ the search ends on code -7.5 and done rises 0.99 us after en, in both runs. The mean of sw settles within each 125 ns step before the next strobe.

### Output

![Output spectrum at typ](spectrum.png)

![Output power and efficiency at the five corners](power_corners.png)

![Output power and efficiency across the band](power_band.png)

In the CI run on commit 9f476a4 the output power after trim lies between -1.29 dBm (slow_cold) and +1.22 dBm (fast_hot), and the efficiency between 38.1% (fast_hot) and 41.9% (slow_cold). Across 402 to 405 MHz the power moved by under 0.1 dB at typ and sf_hot (`make band`, cal at 402 and 405 MHz, run on commit 02b36a9 with the old DAC, not rerun).

### Drawn cells

The pictures of the four drawn cells are in `doc/layout.md`.


## Model

model/dpa_model.sv is a real-number SystemVerilog model of the loop for chip-level simulation. It runs the trim logic itself (rtl/dpa_sar.sv) around the analog part, which it describes as follows.

- The duty at sw follows straight lines between the duties measured at codes 0, +-4, +-8, +-16, +-24 and +-31, and on along the last slope to the half unit beyond code 31.
- The comparator flips where the crossing duty equals 50% plus the detector offset plus the gap between the crossing duty and the average of sw.
- The detector is two first-order lags of 11 ns on each side, clamped to zero with en low or after done, and the comparator decides 10 ns after its strobe, with valid 2 ns after the decision.
- The output power follows the fundamental of a rectangular wave, sin(pi D), from the power measured at code 0.

At each corner the cal bench measures these parameters in short block runs (a chain stepped through the fitting codes, a detector search), runs the calibration transient beside them, then the model, and prints the difference in trimmed duty (`model_gap_pct`). Because the model and the transistors each end within half a step of their own flip point, that difference stays small even for a wrong duty law. Two more figures test the law itself: the model's final code against the transistors' (`model_code_err`, at most 1 code), and the model's duty at the transistors' final code against their trimmed duty (`model_law_err_pct`, at most 0.25 points). The logic testbench also runs the model on four parameter sets whose final codes were worked out by hand. The model Monte Carlo (`model_mc`, slow_cold) switches in the kit's mismatch sections itself, runs 10 detector and 10 chain samples with fixed seeds, and draws 1000 sets of offset, untrimmed duty and gap from their spreads, with the duty law and output power of the nominal chain.

## Use

- Let iref flow for at least 6 us before en rises. With en low its line holds about 30 pF of unit gates, and in schematic transients from iref switched on with en low the line came within 0.1% of its final voltage after 3.3 us (typ) and 3.8 us (slow_cold), and within 0.01% after 4.4 and 5.3 us (design time).
- Hold en low while VDD ramps, and raise it with cal_clk and the carrier running. done rises 0.986 to 0.994 us later (CI run on commit 9f476a4, every corner, extracted core with the buffer and DAC schematic).
- The detector and the comparator draw no current after done. To trim again, drop en for at least one cal_clk period.
- The series inductor is off chip. The trim measures the duty at sw, so the inductor's value moves the output power and efficiency but not the trim.

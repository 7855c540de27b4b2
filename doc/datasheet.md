# dpa datasheet

dpa is a 403 MHz transmit output stage for the uplink of an implantable MICS transceiver, on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim). A 250 mV carrier is squared up by an AC-coupled self-biased inverter, driven through a tapered inverter chain into a complementary inverter output stage, and matched to 50 ohm by an off-chip series inductor and an on-chip shunt capacitor at the switching node (sw). It delivers at least -3 dBm into 50 ohm from 1.08 to 1.32 V and -20 to 85 C.

On enable the stage trims its own duty cycle. A duty detector compares the average of sw with half the supply, a StrongARM comparator decides, and a successive-approximation search moves the input buffer's bias point through a signed 5-bit current DAC until sw sits at 50%. A half-weight unit is then switched on in the sign's direction, done rises, the comparator's clock stops and the detector is opened. A duty near 50% keeps the second harmonic and the wasted power down across process, mismatch and low supply. The inverter-type power amplifier in Liu, *Design of 400-MHz Energy-Efficient RF Transceivers for Bio-medical Implantable Applications* (doctoral dissertation, National Taiwan University, 2009), section 6.3.2, relies on self-bias alone for its duty. dpa closes a loop around sw instead.

## Blocks

| Block | Made as | Function |
|---|---|---|
| dpa_buffer | xschem | AC-coupled inverter, self-biased through an rppd feedback resistor; the DAC current enters its gate through an rppd isolation resistor |
| dpa_dac | xschem | mirror from the 10 uA reference, binary units 1 to 16 and a half unit, steered by the sign to source into or sink from the buffer's gate |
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
| iref | in | 10 uA reference current, sunk into the IP |
| en | in | enable, high active; en low clears the search and the synchroniser at once, and must be held low while VDD ramps |
| rf_out | out | to the off-chip series inductor and the 50 ohm load |
| done | out | high once the trim is final |

With en low every bias is off, sw is held low, the detector draws nothing, the search sits at code 0 and done is low.

## Trim sequence

The code is a sign and a 5-bit magnitude, from -31 to +31, where a positive code raises the duty. The comparator strobes on each rising edge of its gated clock (cal_clk through a kit clock gate enabled by cmp_en). Its output high means the duty is above the flip point, and its valid output clocks the search register, so the code moves 10 to 30 ns after the strobe and settles for at least 90 ns before the next strobe. The first decision sets the sign and tries magnitude 16. Each later decision keeps or clears the bit tried last and tries the next lower one. After the fifth magnitude decision the half unit is switched on in the sign's direction and done rises, so the final duty lies within half a step of the flip point.

| Event | Latest time after en |
|---|---|
| en synchronised (two rising edges of cal_clk) | 250 ns |
| comparator clock enabled, sign strobe | 375 ns |
| five magnitude strobes | 1000 ns |
| done raised, comparator clock stopped, detector opened | 1030 ns |
| specification: done, and output within 1 dB of its final power | 1500 ns |

A strobe that gives no decision before cal_clk falls leaves the code where it was, and the next strobe repeats that bit. en may be dropped at any time; the search starts again from code 0 two cal_clk edges after en returns.

## Performance

RESULTS

## Model

model/dpa_model.sv is a real-number SystemVerilog model of the loop for chip-level simulation. It runs the trim logic itself (rtl/dpa_sar.sv) around the analog part, which it describes as follows.

- The duty at sw follows straight lines between the duties measured at codes 0, +-4, +-8, +-16, +-24 and +-31, and on along the last slope to the half unit beyond code 31.
- The comparator flips where the crossing duty equals 50% plus the detector offset plus the gap between the crossing duty and the average of sw.
- The detector is two first-order lags of 11 ns on each side, clamped to zero with en low or after done, and the comparator decides 10 ns after its strobe, with valid 2 ns after the decision.
- The output power follows the fundamental of a rectangular wave, sin(pi D), from the power measured at code 0.

At each corner the cal bench measures these parameters in short block runs (a chain stepped through the fitting codes, a detector search), runs the calibration transient beside them, then the model, and prints the difference in trimmed duty (`model_gap_pct`). The model Monte Carlo (`model_mc`, slow_cold) switches in the kit's mismatch sections itself, runs 10 detector and 10 chain samples with fixed seeds, and draws 1000 sets of offset, untrimmed duty and gap from their spreads, with the duty law and output power of the nominal chain.

## Use

- Hold en low while VDD ramps, and raise it with cal_clk and the carrier running. done rises about 1 us later.
- The detector and the comparator draw no current after done. To trim again, drop en for at least one cal_clk period.
- The series inductor is off chip. The trim measures the duty at sw, so the inductor's value moves the output power and efficiency but not the trim.

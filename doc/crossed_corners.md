# Crossed corners

The five locked corners put slow transistors with low supply and cold, and fast transistors with high supply and hot. We also ran the shortest bench of each block once at the crossings that the supply, temperature and passive ranges allow, with `make crossed` (`signoff/crossed.toml`, which adds four corners to `signoff/dpa.toml`). The driver, output stage, detector and comparator were simulated from their extracted layouts, and the buffer and DAC from the schematic. The run was made on commit 05a8f4e, outside CI, with nominal devices.

| Crossing | Process | VDD (V) | Temp (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -20 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ss_bcs | ss | 1.08 | -20 | bcs |
| ff_wcs | ff | 1.32 | 85 | wcs |

| Block | Bench | Figure | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs | Verdict |
|---|---|---|---|---|---|---|---|
| buffer | stability | phase margin (deg, at least 60) | 84.5 | 86.8 | 97.0 | 86.1 | works |
| buffer and DAC | startup | bias settled within 1 mV (ns, at most 100) | 27.6 | 20.2 | 20.1 | 27.6 | works |
| buffer, DAC, driver, output | chain | untrimmed duty error at code 0 (%) | 2.90 | 2.73 | 2.87 | 1.53 | works, well inside the trim span of at least 9.6% each way |
| detector and comparator | detector | offset referred to duty (%, within 1.5) | -0.03 | 0.01 | -0.05 | 0.01 | works |
| comparator | detector | lead of cmp over valid (ns, at least 1) | 2.14 | 2.94 | 3.11 | 2.37 | works |

No block stopped working or missed its row at a crossing, so no crossing became a row of the project's own configuration. The trim and cal benches were not run at the crossings, since they are the longest benches and take these blocks together.

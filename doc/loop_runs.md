# Trim loop with mismatch and an enable drop

These runs close the loop with mismatch and with an interrupted calibration, which no CI row does. They come from `make loop` (`signoff/loop.toml`, which adds two rows on the cal bench to `signoff/dpa.toml`) on commit 244aec1, outside CI. The driver, output stage, detector and comparator were simulated from their extracted layouts, the buffer and DAC from the schematic, and the trim logic through d_cosim. A sample outside 50 +- 2% after trim would be a design failure.

## Mismatch

Eight fixed-seed mismatch samples at each of slow_cold, sf_hot and fs_hot, beside the nominal run. The duty error after trim is |duty - 50%| at sw over whole periods after done, and the code is the final signed code with the half unit.

| Corner | Sample | Untrimmed error (%) | Final code | Error after trim (%) | H2 (dBc) | Pout (dBm) | Ready (us) |
|---|---|---|---|---|---|---|---|
| slow_cold | nominal | 4.07 | -8.5 | 0.07 | -30.2 | -1.29 | 0.994 |
| slow_cold | 1 | 4.15 | -9.5 | 0.49 | -29.6 | -1.32 | 0.994 |
| slow_cold | 2 | 4.60 | -10.5 | 0.38 | -30.5 | -1.28 | 0.995 |
| slow_cold | 3 | 3.65 | -7.5 | 0.07 | -30.1 | -1.29 | 0.994 |
| slow_cold | 4 | 4.20 | -8.5 | 0.02 | -30.3 | -1.28 | 0.994 |
| slow_cold | 5 | 3.96 | -9.5 | 0.40 | -30.3 | -1.29 | 0.994 |
| slow_cold | 6 | 3.94 | -9.5 | 0.63 | -30.8 | -1.27 | 0.995 |
| slow_cold | 7 | 4.52 | -9.5 | 0.12 | -29.5 | -1.31 | 0.994 |
| slow_cold | 8 | 3.83 | -7.5 | 0.09 | -30.0 | -1.29 | 0.994 |
| sf_hot | nominal | 2.08 | -4.5 | 0.13 | -38.3 | -1.06 | 0.994 |
| sf_hot | 1 | 2.33 | -5.5 | 0.42 | -36.6 | -1.08 | 0.994 |
| sf_hot | 2 | 2.54 | -6.5 | 0.55 | -37.0 | -1.06 | 0.994 |
| sf_hot | 3 | 1.77 | -3.5 | 0.05 | -38.1 | -1.06 | 0.993 |
| sf_hot | 4 | 2.12 | -4.5 | 0.11 | -38.5 | -1.06 | 0.994 |
| sf_hot | 5 | 1.98 | -4.5 | 0.14 | -38.3 | -1.07 | 0.993 |
| sf_hot | 6 | 1.88 | -5.5 | 0.77 | -36.5 | -1.05 | 0.994 |
| sf_hot | 7 | 2.54 | -5.5 | 0.02 | -37.4 | -1.08 | 0.994 |
| sf_hot | 8 | 1.81 | -3.5 | 0.03 | -38.3 | -1.06 | 0.993 |
| fs_hot | nominal | 5.07 | -10.5 | 0.13 | -33.2 | -1.15 | 0.993 |
| fs_hot | 1 | 5.29 | -11.5 | 0.30 | -32.4 | -1.17 | 0.992 |
| fs_hot | 2 | 5.52 | -11.5 | 0.13 | -33.2 | -1.15 | 0.992 |
| fs_hot | 3 | 4.72 | -9.5 | 0.32 | -32.9 | -1.15 | 0.992 |
| fs_hot | 4 | 5.15 | -10.5 | 0.15 | -33.3 | -1.15 | 0.993 |
| fs_hot | 5 | 4.97 | -10.5 | 0.20 | -33.0 | -1.16 | 0.993 |
| fs_hot | 6 | 4.88 | -11.5 | 0.50 | -33.6 | -1.14 | 0.993 |
| fs_hot | 7 | 5.49 | -11.5 | 0.27 | -32.4 | -1.17 | 0.992 |
| fs_hot | 8 | 4.85 | -9.5 | 0.29 | -33.0 | -1.15 | 0.993 |

Every sample lies within 50 +- 0.77% after trim, so none is a miss. The largest errors (0.77% at sf_hot sample 6, 0.63% at slow_cold sample 6) are more than half a step, which means the last magnitude decision went the wrong way by the detector offset or the settling left at the strobe. They stay inside the 2% row with room for the rest of the budget. H2 stays at or below -29.5 dBc, set by the dead time at slow_cold rather than by the duty (see `design_notes.md`).

## Enable dropped during the trim

en rises 30 ns into the run, falls 600 ns later for 80 ns, during the magnitude bits, and rises again. The low en clears the SAR and its synchroniser at once, and the search starts over from code 0.

| Corner | done after the first en (us) | Final code | Error after trim (%) | Without the drop: code, error (%) |
|---|---|---|---|---|
| typ | 1.613 | -7.5 | 0.18 | -7.5, 0.18 |
| slow_cold | 1.619 | -8.5 | 0.07 | -8.5, 0.07 |

Both runs end on the code and the duty of the undisturbed run, about 0.9 us after en returns.

## Notes on the run

- `make loop` exits with an error because the locked model_agreement row, which the cal bench cannot print until the model exists, is reported as not measured. All the figures above were printed.
- Each cal run that was sampled took 16 to 17.5 CPU-minutes (the en-drop runs, 1.8 us long, 26 to 28), read from the process times while other runs shared the cores. The first eight runs ended before the sampling started.

# Calibration on the DAC's source side

Every corner of the CI rows trims on the sink side, since the untrimmed duty lies above 50% there. `make source-side` runs the cal bench at fast_hot and sf_hot with the untrimmed duty pulled below 46%, so that the search decides its bits on the source side, and with en rising 2 ns before a cal_clk edge, which gives the earliest strobes that en allows.

## Conditions

- The carrier carries a second harmonic of 0.1 V in cosine phase (`--at h2=-0.1`, about 8 dB below the 250 mV carrier). It narrows the positive half-wave and lowers the untrimmed duty by 5 to 6 points. The fixed-seed mismatch samples of the chain bench spread the untrimmed duty by less than a point at typ (2.84% to 3.57% from 50% in the CI run on commit a18d72e), far from the 5 points needed.
- en rises at 128 ns (`--at ten=128n`), 2 ns before the cal_clk edge at 130 ns.
- The record runs to 1.25 us (`--at tstop=1.25u`), so that the drift after done is read over 16 carrier periods at each end.
- Everything else is the cal bench of the CI rows: the drawn cells extracted, the buffer and the DAC schematic, and the model run on the same corner.

## Results

Run on commit 8de458e, on 2026-12-21 (`build/source_side.txt`). Commit a8050d0, without the helpers' second trickles, gave the same final codes with a drift after done of +0.0016 and +0.0035 points, and the first record, on commit e4fbdc1's DAC, the same codes again (see the end of this page).

| Figure | fast_hot | sf_hot |
|---|---|---|
| Untrimmed duty (%) | 44.730 | 45.779 |
| Final code, transistors | +21.5 | +11.5 |
| Final code, model | +21.5 | +10.5 |
| Trimmed duty (%) | 49.866 | 49.967 |
| Model's duty law at the transistors' code against their duty (points) | 0.031 | 0.007 |
| Duty drift from done to the end of the record (points) | -0.0005 | +0.0012 |
| Smallest decision margin (points) | 0.0062 | 0.0311 |
| done after en (us) | 0.888 | 0.896 |
| Output power (dBm) | 1.22 | -1.06 |
| Calibration supply after done (uA) | 53.2 | 51.5 |

- Every row of the specification that the cal bench feeds is met at both corners, and so are `model_code` (at most one code) and `model_law`.
- At sf_hot the model ends one code below the transistors, within the row. The smallest margin of the transistors' decisions there was 0.031 points of duty, and the model's own search is not recorded bit by bit, so which decision parted them was not read.
- The duty moves by at most 0.0012 points from done to the end of the record, against 0.05 allowed.

## Before the DAC's start was repaired

The same target with a weaker harmonic (`--at h2=-0.055`), run before the repair on the working tree of commit 5658593 plus the deck's h2 source, pulled the untrimmed duty only to 47.5% (fast_hot) and 48.5% (sf_hot). At fast_hot the search still ran on the source side while pbias slewed from VDD: it ended at +16.5 with the duty at 52.30% (the `function_typ` row missed, at most 2%), the model ended eight codes away, and the duty rose by 0.116 points after done. At sf_hot it ended at +4.5 with the model one code away.

## On the first version of the DAC's start

On commit e4fbdc1's DAC (helpers without the trickle, the latched timer) the same target gave +21.5 and +11.5 on the transistors and +21.5 and +10.5 on the model, a trimmed duty of 49.861% and 49.959%, and a drift after done of -0.0003 and -0.0006 points.

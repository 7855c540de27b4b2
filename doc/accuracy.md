# Accuracy of the integration settings

The benches that cost most CPU time in CI (trim, cal with its block runs, chain and the detector search) were run at slow_cold and sf_hot with three settings each, and their continuous figures were compared. The settings are those of the decks now (new), those of commit fb2fd63 restored in copies of the decks (old), and the old settings with half the old step limit (half). The detector search also ran with gear at reltol 1e-5 (tight), because there the edges of its source, not the step limit, set the time points. Every run is a nominal run at the corner, schematic buffer and DAC with the four drawn cells extracted, through `signoff sim` with the study's own configuration (`signoff/accuracy.toml`). `make accuracy` runs all of it with `benches/accuracy.sh`, one run at a time a core.

The figures below were copied from the runs' logs. They were run on the working tree that became commit 2a5fe78, whose decks differ from what ran only in comments, except that the detector search then took eight halvings from +-2.56% (the reading at 50% duty, the first trial, is the same either way) and the new detector runs were repeated with the seven halvings now in the deck. CPU times are `/usr/bin/time` of each whole `signoff sim` call, about 8 s of which is signoff's own netlisting, on a machine shared with 5 to 12 other simulations. Runs that shared the machine at different loads differ by up to about 30% for the same work, so the CPU figures compare settings only roughly.

| Bench | Old | New |
|---|---|---|
| trim | gear, reltol 1e-3, 20 ps limit | unchanged; code windows settled to 0.02% (below) |
| cal transient | gear, reltol 1e-3, 25 ps | unchanged |
| cal's stepped chain | gear, reltol 1e-3, 25 ps, 40 ns windows | gear, reltol 1e-3, 20 ps, the trim bench's settled windows |
| chain | gear, reltol 1e-4, 10 ps | trapezoidal, trtol 1, reltol 1e-3, 30 ps |
| detector search (alone, in cal and in model_mc) | gear, reltol 1e-4, 200 ps | trapezoidal, trtol 1, reltol 1e-3, 200 ps, seven halvings |

The rule is that a setting moves no continuous figure by more than a tenth of its row's margin or 0.02 points of duty, whichever is smaller, and H2 and power by at most 0.1 dB. We judge every setting against the most accurate run of its bench (half, or tight for the detector search) and give the move against old beside it.

## trim

trim keeps its old integration settings. The trapezoidal rule, larger limits, higher gear orders and gear with trtol 1 were screened first on a sweep of eleven codes with 80 ns windows at slow_cold, and each either scattered the duty of single periods (up to 0.03 to 0.18%) or took more time points than gear at 20 ps (`doc/design_notes.md`). The largest step is the greatest of 62 differences, so it picks up any such scatter.

| Figure | Corner | half (10 ps) | new (20 ps) | new - half |
|---|---|---|---|---|
| span up (%) | slow_cold | 15.390 | 15.388 | -0.002 |
| span down (%) | slow_cold | 14.258 | 14.272 | +0.014 |
| largest step (%) | slow_cold | 0.505 | 0.512 | +0.007 |
| largest change of any step (%) | slow_cold | | | 0.020 |
| duty at code 0 (%) | slow_cold | 54.044 | 54.078 | +0.034 |
| duty at a fixed code, mean and largest change over the 63 codes (%) | slow_cold | | | +0.033, 0.044 |
| span up (%) | sf_hot | 13.890 | 13.895 | +0.005 |
| span down (%) | sf_hot | 13.400 | 13.420 | +0.020 |
| largest step (%) | sf_hot | 0.452 | 0.460 | +0.008 |
| largest change of any step (%) | sf_hot | | | 0.014 |
| duty at code 0 (%) | sf_hot | 52.087 | 52.125 | +0.038 |
| duty at a fixed code, mean and largest change over the 63 codes (%) | sf_hot | | | +0.034, 0.044 |

Every figure that a trim row judges lies within 0.02 points of half. The duty at a fixed code lies 0.03 to 0.04 points above half at every code alike, which is the 20 ps limit's own error and cancels in the spans and steps. trim keeps the settings of commit fb2fd63, so against that commit it moves nothing. Halving the limit for the absolute duty would double trim's CPU time. CPU time: half 1623 and 1710 s, new 831 and 890 s (slow_cold, sf_hot).

## Trim windows

The old bench held every code for 40 ns and measured its second half. Uniform 80 ns windows at slow_cold and sf_hot (gear at 20 ps, design time, `benches/trim_codes.py` of the time with 80 ns windows) showed when the duty comes within 0.02% of its end value, judged on means over three periods:

| Code change | slow_cold (ns) | sf_hot (ns) |
|---|---|---|
| a step in b0 or b1 (48 changes) | 16 to 24 | 16 to 25 |
| a carry into b2 (+-4, +-12, +-20, +-28) | 19 to 24 | 19 to 26 |
| a carry into b3 or b4 (+-8, +-16, +-24) | 21 to 28 | 21 to 28 |
| +31 to -1, across the sign | 34 | 31 |
| code 0 from the start | 26 | 23 |

The windows now settle for 27, 28, 30 and 38 ns after these four kinds of change (and 35 ns after a jump of several codes, in the model's stepped chain), and then measure 10 ns, about four periods. Code 0 is held 40 ns. The sweep takes 2.37 us against 2.56 us before. The bias loop of the buffer settles with a time constant near 6 ns, so a single step needs about 20 ns whatever the settings, and the windows cannot be much shorter (`doc/design_notes.md`).

`make trim-settling` (`signoff/trim_settling.toml`) runs trim at sf_hot with twice the settling. Every step moved by at most 0.011%, and the duties by less than 0.015% up to code +15 and on the sink side (`doc/trim_runs.md`). Beyond +15 the duties still rise slowly with time while the DAC's source side settles from the start of the bench, which is a fault of the DAC's start and not of the windows.

## cal

| Figure | Corner | half (12.5 ps) | old (25 ps) | new | old - half | new - half |
|---|---|---|---|---|---|---|
| trimmed duty (%) | slow_cold | 49.903 | 49.903 | 49.903 | -0.001 | -0.001 |
| untrimmed duty (%) | slow_cold | 54.060 | 54.079 | 54.079 | +0.020 | +0.020 |
| output power (dBm) | slow_cold | -1.281 | -1.287 | -1.287 | -0.006 | -0.006 |
| H2 (dBc) | slow_cold | -30.23 | -30.26 | -30.26 | -0.03 | -0.03 |
| untrimmed H2 (dBc) | slow_cold | -23.62 | -23.62 | -23.62 | -0.01 | -0.01 |
| efficiency (%) | slow_cold | 41.94 | 41.93 | 41.93 | -0.01 | -0.01 |
| strobe readings, largest change over six (points) | slow_cold | | | | 0.015 | 0.015 |
| detector block's offset (%) | slow_cold | -0.05 | -0.07 | -0.07 | | |
| final code | slow_cold | -8.5 | -8.5 | -8.5 | | |
| trimmed duty (%) | sf_hot | 50.039 | 50.023 | 50.023 | -0.016 | -0.016 |
| untrimmed duty (%) | sf_hot | 52.101 | 52.086 | 52.086 | -0.016 | -0.016 |
| output power (dBm) | sf_hot | -1.058 | -1.064 | -1.064 | -0.006 | -0.006 |
| H2 (dBc) | sf_hot | -38.33 | -38.31 | -38.31 | +0.02 | +0.02 |
| untrimmed H2 (dBc) | sf_hot | -29.48 | -29.55 | -29.55 | -0.07 | -0.07 |
| efficiency (%) | sf_hot | 39.31 | 39.33 | 39.33 | +0.03 | +0.03 |
| strobe readings, largest change over six (points) | sf_hot | | | | 0.021 | 0.021 |
| detector block's offset (%) | sf_hot | -0.07 | -0.05 | -0.03 | | |
| final code | sf_hot | -4.5 | -4.5 | -4.5 | | |

The transient is the same in old and new, so its figures agree exactly; new differs in its block runs alone. The trapezoidal rule with trtol 1 at 30 ps was tried on the transient and dropped: it moved the trimmed duty by 0.099 points and the third strobe's reading by 0.089 points from half at slow_cold. The transient's settings stay as they were: they hold every figure within 0.02 points and 0.1 dB of half, apart from the strobe readings at sf_hot, which sit 0.017 to 0.021 points below half all alike. The stepped chain of the old and half runs swept a provisional schedule of the working tree of the time (680 ns, code 0 held 80 ns), and the new one the schedule now (493 ns), so its duties are not compared here. Its settings are trim's, whose comparison above applies. The model's inputs moved with it, and at slow_cold the model now ends on -7.5 against the transistors' -8.5 (model_gap 0.52 points, model_code 1), where the last decision has a margin of 0.067 points. At sf_hot the model ends on the transistors' code.

CPU time (the whole cal bench with its block runs and the model): half 1480 and 1519 s, old 1187 and 1157 s, new 1195 and 1176 s (slow_cold, sf_hot). The block runs cost about the same in all three, since the new stepped chain's finer limit takes about as many time points over its 493 ns as the old one over 680 ns.

## chain

| Corner | half (5 ps) | old (10 ps) | new | old - half | new - half |
|---|---|---|---|---|---|
| slow_cold | 54.035 | 54.053 | 54.037 | +0.018 | +0.002 |
| sf_hot | 52.078 | 52.092 | 52.065 | +0.014 | -0.013 |

The figure is the untrimmed crossing duty at code 0 in percent, over the 12 periods from 30 to 60 ns. Against old, new moves it by -0.016 and -0.027 points, towards half at slow_cold and past it at sf_hot. CPU time: half 100 and 96 s, old 54 and 61 s, new 29 and 30 s (slow_cold, sf_hot).

## Detector search

The continuous figure is the reading at the first strobe, at 50% duty: det_p - det_n in percent of VDD, which is points of duty. The offset (the flip point) is printed beside it.

| Corner | tight (reltol 1e-5) | half (100 ps) | old | new | old - tight | new - tight |
|---|---|---|---|---|---|---|
| slow_cold | 0.0574 | 0.0354 | 0.0328 | 0.0560 | -0.025 | -0.001 |
| sf_hot | 0.0406 | 0.0496 | 0.0351 | 0.0273 | -0.006 | -0.013 |
| offset, slow_cold | -0.07 | -0.05 | -0.07 | -0.0625 | | |
| offset, sf_hot | -0.05 | -0.07 | -0.05 | -0.0375 | | |

With gear the reading moved with the tolerance (0.033% at reltol 1e-4, 0.071% at 2e-4, 0.120% at 5e-4, 0.057% at 1e-5, in screening runs at slow_cold), while the trapezoidal rule read 0.056% at reltol 1e-3, 1e-4 and 1e-5. Halving the step limit changes little here, because the source's four edges a period set the time points. Old lies 0.025 points from tight at slow_cold, and new within 0.014 at both corners. CPU time: tight 180 and 160 s, half 105 and 97 s, old 93 and 82 s, new 61 and 56 s (slow_cold, sf_hot). Run side by side at slow_cold, old took 77.9 and new (eight halvings) 57.1 CPU-seconds.

## Decisions

No final code of cal moved between half, old and new. The detector searches' flip points differ by one halving (0.02 or 0.025 points) between settings, which is their resolution. The smallest decision margin of each cal run, the strobe reading nearest zero, was 0.072 (half), 0.067 (old and new) points at slow_cold and 0.035 (half), 0.017 (old and new) points at sf_hot, each at the sixth strobe (b0). A change of tolerance that moves a reading by about 0.02 points can flip a decision that close, so the final code, and with it the model's agreement, can move by one code under any change of settings. That is why the study is judged on the readings and not on the final code.

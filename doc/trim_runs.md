# Trim runs outside CI

These runs check the trim bench beyond its CI rows. Both use `benches/trim.sp`, the chain from the buffer to the 50 ohm load with the detector on sw and the estimated wire loads, stepped from code 0 through +1 to +31 and -1 to -31. The driver, output stage and detector are simulated from their extracted layouts, the buffer and the DAC from their schematics. Each code's duty is the crossing duty at sw over the second half of its window.

## Mismatch

`make trim-mc` (`signoff/trim_mc.toml`) runs trim at sf_hot and slow_cold, the corners with the steepest duty against code, nominal and with eight fixed-seed mismatch samples each. It ran on commit 69fb3b1. The next commit (5390935) adds the DAC's cancelling capacitor from en_b to the iref line and a larger enable inverter; en is held high through the whole trim bench, so neither moves these figures. The table was written from the run's `post.log` files.

| Corner | Sample | Largest step (%) | Span up (%) | Span down (%) | Slope (%/code) | Duty at code 0 (%) | Largest drift in a window (%) |
|---|---|---|---|---|---|---|---|
| sf_hot | nominal | 0.473 | 13.89 | 13.42 | 0.440 | 52.13 | 0.048 |
| sf_hot | 1 | 0.468 | 13.82 | 13.38 | 0.439 | 51.74 | 0.055 |
| sf_hot | 2 | 0.475 | 13.85 | 13.34 | 0.439 | 52.70 | 0.042 |
| sf_hot | 3 | 0.471 | 13.86 | 13.44 | 0.440 | 52.00 | 0.049 |
| sf_hot | 4 | 0.474 | 13.81 | 13.32 | 0.438 | 52.09 | 0.045 |
| sf_hot | 5 | 0.479 | 13.94 | 13.42 | 0.441 | 52.19 | 0.051 |
| sf_hot | 6 | 0.481 | 14.00 | 13.55 | 0.444 | 52.12 | 0.054 |
| sf_hot | 7 | 0.481 | 13.93 | 13.45 | 0.442 | 52.10 | 0.050 |
| sf_hot | 8 | 0.478 | 14.08 | 13.58 | 0.446 | 51.91 | 0.052 |
| slow_cold | nominal | 0.532 | 15.39 | 14.27 | 0.478 | 54.08 | 0.050 |
| slow_cold | 1 | 0.518 | 15.27 | 14.19 | 0.475 | 53.68 | 0.057 |
| slow_cold | 2 | 0.532 | 15.43 | 14.27 | 0.479 | 54.72 | 0.056 |
| slow_cold | 3 | 0.519 | 15.33 | 14.29 | 0.478 | 54.05 | 0.059 |
| slow_cold | 4 | 0.515 | 15.29 | 14.17 | 0.475 | 54.22 | 0.053 |
| slow_cold | 5 | 0.533 | 15.40 | 14.26 | 0.478 | 54.11 | 0.069 |
| slow_cold | 6 | 0.543 | 15.52 | 14.42 | 0.483 | 54.07 | 0.060 |
| slow_cold | 7 | 0.535 | 15.32 | 14.25 | 0.477 | 53.99 | 0.058 |
| slow_cold | 8 | 0.530 | 15.74 | 14.52 | 0.488 | 53.89 | 0.060 |

- Every sample's largest step is within 0.6%, the worst being 0.543% (slow_cold, sample 6). The nominal largest step is 0.532% at slow_cold, within the 0.54% aimed at.
- The mismatch moves the largest step by at most 0.017% from nominal at slow_cold and 0.008% at sf_hot, and the spans by at most 0.35%. The untrimmed duty at code 0 spreads by about 1% from sample to sample, which the trim takes out.
- The drift within a window is close to that of the nominal runs (0.042 to 0.069%), so the largest steps here likely read high by about as much as the nominal one in the next section (0.013% at sf_hot).

## Window length

Each code is held until its duty is within 0.02% of its end value, then measured over the last 10 ns of its window (about four carrier periods). The settling times come from trim runs with uniform 80 ns windows at slow_cold and sf_hot (design time, the working tree that became commit 2a5fe78, gear at 20 ps, the driver, output stage and detector extracted with the buffer and DAC schematic), read on means over three periods against the mean of the last eight periods of each window. They are in `doc/accuracy.md`. The schedule of `benches/trim_codes.py` holds code 0 for 40 ns and settles 27 ns after a change in b0 or b1, 28 ns after a carry into b2, 30 ns after a carry into b3 or b4 and 38 ns across the sign, so the sweep takes 2.37 us.

`make trim-settling` (`signoff/trim_settling.toml`) runs the same bench at sf_hot with twice the settling in every window. It ran on commit a078433, and is compared with trim at sf_hot in the CI run on that commit. The settings of the CI run on commit a18d72e are the same, and so are its trim figures.

| Settling | Largest step (%) | Span up (%) | Span down (%) | Duty at code 0 (%) | Drift within a window, largest (%) |
|---|---|---|---|---|---|
| as in CI | 0.460 | 13.895 | 13.420 | 52.125 | 0.018 |
| twice as long | 0.465 | 13.936 | 13.431 | 52.125 | 0.015 |

- Every step moves by at most 0.011% (-2 to -1), so the windows are settled for the steps. On the sink side and up to code +15 every duty moves by less than 0.015%.
- From code +16 on, the duties of the longer run read higher by 0.017 to 0.043% (code +30), growing steadily with time rather than with the kind of code change. The longer run reaches those codes later, and the DAC's source side is still settling then: pbias starts from VDD when the bench starts with en high, with a time constant near 200 ns (the item `dac_enable_settling` in `signoff/pending`). The span up moves by 0.041% for that reason.
- The drift within a window is the last measured period against the first, so it carries the period-to-period scatter of the integration (about 0.006%).

The mismatch runs above used the earlier 40 ns windows, which still settled after the major carries and read the largest step up to 0.013% high.

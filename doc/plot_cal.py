"""Plots the calibration transient of a cal run: trim code, done and a close view of sw."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main(record, vdd, output):
    waves = measure.read_waveforms(record)
    time = waves["time"] * 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6.5), dpi=90)

    segments = measure.code_segments(waves, vdd)
    steps_t = [time[0]] + [segment[0] * 1e6 for segment in segments[1:]] + [time[-1]]
    steps_code = [segment[2] for segment in segments] + [segments[-1][2]]
    top.step(steps_t, steps_code, where="post", color="C0")
    top.set_ylabel("trim code")
    top.grid(alpha=0.3)
    twin = top.twinx()
    twin.plot(time, waves["done"], color="C3", lw=1)
    twin.set_ylabel("done (V)", color="C3")

    done_at = measure.crossings(waves["time"], waves["done"], vdd / 2, True)[0]
    mean = []
    period = 1 / measure.CARRIER_HZ
    starts = np.arange(waves["time"][0], waves["time"][-1] - 4 * period, 4 * period)
    for start in starts:
        mean.append(measure.average_duty(waves["time"], waves["sw"], vdd, start, start + 4 * period) if start > 50e-9 else np.nan)
    middle.plot(starts * 1e6, mean, color="C2")
    middle.axhline(50, color="k", lw=0.6)
    middle.set_ylabel("mean of sw (% of VDD)")
    middle.set_ylim(40, 60)
    middle.set_xlabel("time (us)")
    middle.grid(alpha=0.3)

    window = (waves["time"] > done_at + 50e-9) & (waves["time"] < done_at + 50e-9 + 4 * period)
    bottom.plot((waves["time"][window] - done_at) * 1e9, waves["sw"][window], label="sw")
    bottom.plot((waves["time"][window] - done_at) * 1e9, waves["load"][window], label="50 ohm load")
    bottom.set_xlabel("time after done (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_cal.py CAL_TXT VDD OUTPUT_PNG")
    main(sys.argv[1], float(sys.argv[2]), sys.argv[3])

import argparse
import functools
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

SOURCE = "extracted driver, output stage, detector and comparator; buffer and DAC schematic"
CORNERS = ("typ", "slow_cold", "fast_hot", "sf_hot", "fs_hot")
BAND_CORNERS = ("typ", "sf_hot")
PLOTS = ("duty_code", "cal_transient", "spectrum", "power_corners", "power_band")
LIMITS = ROOT / "signoff" / "dpa.limits.toml"

CODES = range(-31, 32)
ORDERS = (1, 2, 3, 4, 5)
MEAN_PERIODS = 4        # carrier periods in each point of the mean of sw
CLOSE_PERIODS = 3
POUT_AGREEMENT_DB = 0.01

DPI = 90
SIZE_PX = (700, 450)
FOOTNOTE_PT = 7
FOOTNOTE_CHARACTERS = 120  # on one line at 700 pixels
COLOURS = {"typ": "C0", "slow_cold": "C1", "fast_hot": "C2", "sf_hot": "C3", "fs_hot": "C4"}


class PlotError(Exception):
    pass


# RUN FILES

def point_folder(run, bench, point):
    folder = run / "spec" / bench / point
    if not folder.is_dir():
        raise PlotError(f"{folder} does not exist")
    return folder


def param(path, name):
    """A parameter the deck sets with .param, which must be a plain number and the same wherever it is set."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    found = set()
    for line in lines:
        if line.lower().startswith(".param"):
            found.update(value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]) if key.lower() == name)
    if len(found) != 1:
        raise PlotError(f"{path} sets {name} {len(found)} ways, not once with '.param {name}=...'")
    text = found.pop()
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path} sets {name}={text}, not a plain number")
    if not (math.isfinite(value) and value > 0):
        raise PlotError(f"{path} sets {name}={text}")
    return value


def printed(folder, names):
    """Figures printed by a command bench as 'name = value' lines of its command.log."""
    path = folder / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    found = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE))
    figures = {}
    for name in names:
        if name not in found:
            raise PlotError(f"{path} prints no {name} (is the run finished?)")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise PlotError(f"{path} prints {name} = {found[name]}, not a number")
        if not math.isfinite(figures[name]):
            raise PlotError(f"{path} prints {name} = {found[name]}")
    return figures


@functools.cache
def record(path):
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    return measure.read_waveforms(path)


def spec_minimum(name):
    with open(LIMITS, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "min" not in rows[0]:
        raise PlotError(f"{LIMITS} has no single spec row {name} with a min")
    return float(rows[0]["min"])


# FIGURES FROM THE RECORDS

def duty_by_code(run, corner):
    folder = point_folder(run, "trim", corner)
    vdd = param(folder / "run.sp", "vdd")
    path = folder / "trim.txt"
    waves = record(path)
    duty = {}
    try:
        for segment in measure.code_segments(waves, vdd):
            if segment[2] in duty:
                raise PlotError(f"{path} holds code {segment[2]:+g} twice")
            duty[segment[2]] = measure.settled_duty(waves, vdd, segment)[0]
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}")
    missing = [code for code in CODES if code not in duty]
    if missing:
        raise PlotError(f"{path} lacks {len(missing)} codes, the first {missing[0]:+d}")
    return vdd, [duty[code] for code in CODES]


def typ_cal(run):
    """Folder, vdd, path, waveforms and time axis of the cal record at typ."""
    folder = point_folder(run, "cal", "typ")
    path = folder / "cal.txt"
    waves = record(path)
    return folder, param(folder / "header.spice", "vdd"), path, waves, waves["time"]


def cal_transient(run):
    _, vdd, path, waves, time = typ_cal(run)
    try:
        sw, load = measure.column(waves, "sw"), measure.column(waves, "load")
        en_at = measure.first_rise(time, measure.column(waves, "en"), vdd / 2, "en")
        done_at = measure.first_rise(time, measure.column(waves, "done"), vdd / 2, "done")
        settled_at = done_at + measure.SETTLE_AFTER_DONE_S
        period = 1.0 / measure.carrier_frequency(waves, vdd, settled_at)
        segments = measure.code_segments(waves, vdd)

        # mean of sw, one point a period
        rises = measure.crossings(time, sw, vdd / 2, True)
        rises = rises[rises > en_at]
        centres, mean = [], []
        for first, last in zip(rises[:-MEAN_PERIODS], rises[MEAN_PERIODS:]):
            centres.append((first + last) / 2)
            mean.append(measure.average_duty(time, sw, vdd, first - period / 4, last + period / 4))
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}")
    if not mean:
        raise PlotError(f"{path}: sw never switches after en")
    if len(segments) < 2:
        raise PlotError(f"{path}: the code never leaves {segments[0][2]:+g}")

    close = (time >= settled_at) & (time <= settled_at + CLOSE_PERIODS * period)
    if time[-1] < settled_at + CLOSE_PERIODS * period:
        raise PlotError(f"{path} ends within {CLOSE_PERIODS} periods of settling after done")
    return {
        "vdd": vdd,
        "done_at": done_at,
        "segments": segments,
        "end": time[-1],
        "untrimmed_at": max(en_at, segments[1][0] - measure.UNTRIMMED_WINDOW_S),
        "centres": centres,
        "mean": mean,
        "close_time": time[close] - done_at,
        "close_sw": sw[close],
        "close_load": load[close],
    }


def spectrum(run):
    folder, vdd, path, waves, time = typ_cal(run)
    try:
        done_at = measure.first_rise(time, measure.column(waves, "done"), vdd / 2, "done")
        start = done_at + measure.SETTLE_AFTER_DONE_S
        frequency = measure.carrier_frequency(waves, vdd, start)
        amplitudes = measure.harmonics(time, measure.column(waves, "load"), start, time[-1], frequency, ORDERS)
        levels = [measure.dbm(amplitude) for amplitude in amplitudes]
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}")

    # The record and the log must come from the same run, or the plot and the table disagree.
    pout = printed(folder, ["pout_dbm"])["pout_dbm"]
    if abs(levels[0] - pout) > POUT_AGREEMENT_DB:
        raise PlotError(f"{path} gives {levels[0]:.3f} dBm at the carrier, but command.log prints {pout:.3f} dBm")
    return {"frequency": frequency, "levels": levels, "periods": math.floor((time[-1] - start) * frequency + 1e-6)}


def power_corners(run, corners):
    points = {}
    for corner in corners:
        folder = point_folder(run, "cal", corner)
        points[corner] = {"vdd": param(folder / "header.spice", "vdd"), **printed(folder, ["pout_dbm", "efficiency_pct"])}
    return points


def power_band(run, band, corners):
    points = {corner: {} for corner in corners}

    def add(corner, folder, stated=None):
        figures = printed(folder, ["carrier_mhz", "pout_dbm", "efficiency_pct"])
        if stated and abs(figures["carrier_mhz"] * 1e6 / stated - 1) > measure.CARRIER_TOLERANCE:
            raise PlotError(f"{folder}/command.log prints a carrier of {figures['carrier_mhz']:g} MHz, not fc={stated:g}")
        mhz = round(figures["carrier_mhz"], 3)
        if mhz in points[corner]:
            raise PlotError(f"{folder} repeats {mhz:g} MHz at {corner}")
        points[corner][mhz] = figures

    for corner in corners:
        add(corner, point_folder(run, "cal", corner))

    base = band / "spec" / "cal"
    if not base.is_dir():
        raise PlotError(f"{base} does not exist")
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        match = re.fullmatch(r"(.+?)_fc[_=]([0-9.eE+-]+)", folder.name)
        if not match:
            raise PlotError(f"{folder} is not a point of a carrier sweep (CORNER_fc_HZ)")
        if match[1] not in corners:
            continue
        stated = param(folder / "header.spice", "fc")
        if abs(stated / float(match[2]) - 1) > 1e-9:
            raise PlotError(f"{folder}/header.spice sets fc={stated:g}, not the folder's {match[2]}")
        add(match[1], folder, stated)

    frequencies = {corner: sorted(found) for corner, found in points.items()}
    for corner, found in frequencies.items():
        if len(found) < 2:
            raise PlotError(f"{base} holds no carrier point at {corner}")
    if len({tuple(found) for found in frequencies.values()}) > 1:
        raise PlotError(f"the corners hold different carriers: {frequencies}")
    return points


# DRAWING

def new_figure(**layout):
    return plt.subplots(figsize=(SIZE_PX[0] / DPI, SIZE_PX[1] / DPI), dpi=DPI, **layout)


def save(figure, title, label, path):
    figure.suptitle(title, fontsize=11)
    note = f"{label} ({SOURCE})"
    if len(note) > FOOTNOTE_CHARACTERS:
        note = f"{label}\n({SOURCE})"
    figure.text(0.01, 0.01, note, fontsize=FOOTNOTE_PT, color="0.35")
    figure.tight_layout(rect=(0, 0.035 * (1 + note.count("\n")), 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_duty_code(duty, label, path):
    figure, axes = new_figure()
    for corner, (vdd, values) in duty.items():
        axes.plot(list(CODES), values, marker=".", markersize=3, lw=1, color=COLOURS[corner],
                  label=f"{corner} ({vdd:.2f} V)")
    axes.axhline(50, color="k", lw=0.8, ls="--")
    axes.set_xlim(-32, 32)
    axes.set_xticks(range(-30, 31, 10))
    axes.set_xlabel("trim code")
    axes.set_ylabel("duty at sw, by crossing (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, "Duty against trim code", label, path)


def draw_cal_transient(cal, label, path):
    figure = plt.figure(figsize=(SIZE_PX[0] / DPI, SIZE_PX[1] / DPI), dpi=DPI)
    grid = figure.add_gridspec(2, 2, width_ratios=(1.7, 1))
    code_axes = figure.add_subplot(grid[0, 0])
    mean_axes = figure.add_subplot(grid[1, 0], sharex=code_axes)
    close_axes = figure.add_subplot(grid[:, 1])
    done_us = cal["done_at"] * 1e6

    # code
    starts = [segment[0] * 1e6 for segment in cal["segments"]] + [cal["end"] * 1e6]
    codes = [segment[2] for segment in cal["segments"]]
    code_axes.step(starts, codes + codes[-1:], where="post", color="C0")
    code_axes.set_ylabel("trim code")
    code_axes.annotate(f"final {codes[-1]:+g}", (starts[-1], codes[-1]), xytext=(-4, -12),
                       textcoords="offset points", ha="right", fontsize=8)
    code_axes.tick_params(labelbottom=False)

    # The start-up of the buffer leaves sw far from 50%, so the scale is set from the untrimmed window on.
    mean_axes.plot([centre * 1e6 for centre in cal["centres"]], cal["mean"], color="C2", lw=1)
    shown = [value for centre, value in zip(cal["centres"], cal["mean"]) if centre >= cal["untrimmed_at"]]
    spread = max(abs(value - 50) for value in shown) + 1
    mean_axes.set_ylim(50 - spread, 50 + spread)
    mean_axes.axhline(50, color="k", lw=0.8, ls="--")
    mean_axes.set_ylabel(f"mean of sw over {MEAN_PERIODS} periods\n(% of VDD)")
    mean_axes.set_xlabel("time (us)")

    for axes in (code_axes, mean_axes):
        axes.axvline(done_us, color="C3", lw=1)
        axes.grid(alpha=0.3)
    code_axes.text(done_us, 1.02, "done", color="C3", ha="center", va="bottom", fontsize=8,
                   transform=code_axes.get_xaxis_transform())

    # after done
    close_axes.plot(cal["close_time"] * 1e9, cal["close_sw"], color="C0", lw=1, label="sw")
    close_axes.plot(cal["close_time"] * 1e9, cal["close_load"], color="C1", lw=1, label="load (50 ohm)")
    close_axes.axhline(cal["vdd"] / 2, color="k", lw=0.6, ls=":")
    close_axes.set_xlabel("time after done (ns)")
    close_axes.set_ylabel("V")
    close_axes.grid(alpha=0.3)
    close_axes.legend(fontsize=8, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncols=2, frameon=False)
    save(figure, f"Calibration at typ ({cal['vdd']:.2f} V)", label, path)


def draw_spectrum(found, label, path):
    figure, axes = new_figure()
    frequencies = [order * found["frequency"] / 1e6 for order in ORDERS]
    floor = 10 * math.floor(min(found["levels"]) / 10) - 10
    axes.vlines(frequencies, floor, found["levels"], color="C0", lw=2)
    axes.plot(frequencies, found["levels"], "o", color="C0", markersize=4)
    for order, frequency, level in zip(ORDERS, frequencies, found["levels"]):
        axes.annotate(f"H{order}\n{level:.1f} dBm", (frequency, level), xytext=(0, 5),
                      textcoords="offset points", ha="center", va="bottom", fontsize=8)
    axes.set_ylim(floor, max(found["levels"]) + 12)
    axes.set_xlim(0, (ORDERS[-1] + 0.5) * found["frequency"] / 1e6)
    axes.set_xticks(frequencies, [f"{frequency:.0f}" for frequency in frequencies])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level into 50 ohm (dBm)")
    axes.grid(alpha=0.3)
    settle_ns = measure.SETTLE_AFTER_DONE_S * 1e9
    save(figure, f"Load spectrum at typ ({found['periods']} carrier periods from done + {settle_ns:.0f} ns)", label, path)


def limit_line(axes, limit, unit):
    axes.axhline(limit, color="k", lw=1, ls="--")
    axes.annotate(f"min {limit:g} {unit}", (1, limit), xycoords=("axes fraction", "data"), xytext=(-3, 3),
                  textcoords="offset points", ha="right", va="bottom", fontsize=8)


def value_range(axes, values, limit):
    low, high = min(limit, *values), max(limit, *values)
    margin = 0.2 * (high - low) + 0.5
    axes.set_ylim(low - margin, high + margin)


def draw_power_corners(points, limits, label, path):
    figure, (pout_axes, efficiency_axes) = new_figure(ncols=2)
    names = list(points)
    ticks = [f"{corner}\n{points[corner]['vdd']:.2f} V" for corner in names]
    for axes, key, limit, unit in ((pout_axes, "pout_dbm", limits["pout"], "dBm"),
                                   (efficiency_axes, "efficiency_pct", limits["efficiency"], "%")):
        values = [points[corner][key] for corner in names]
        for index, (corner, value) in enumerate(zip(names, values)):
            axes.plot(index, value, "o", markersize=7, color=COLOURS[corner])
            axes.annotate(f"{value:.1f}", (index, value), xytext=(0, 6), textcoords="offset points",
                          ha="center", va="bottom", fontsize=8)
        limit_line(axes, limit, unit)
        value_range(axes, values, limit)
        axes.set_xticks(range(len(names)), ticks, fontsize=8)
        axes.set_xlim(-0.6, len(names) - 0.4)
        axes.grid(alpha=0.3, axis="y")
    pout_axes.set_ylabel("output power into 50 ohm (dBm)")
    efficiency_axes.set_ylabel("efficiency (%)")
    save(figure, "Output power and efficiency after trim", label, path)


def draw_power_band(points, limits, label, path):
    figure, (pout_axes, efficiency_axes) = new_figure(ncols=2)
    for axes, key, limit, unit in ((pout_axes, "pout_dbm", limits["pout"], "dBm"),
                                   (efficiency_axes, "efficiency_pct", limits["efficiency"], "%")):
        for corner, found in points.items():
            frequencies = sorted(found)
            axes.plot(frequencies, [found[frequency][key] for frequency in frequencies], marker="o", markersize=4,
                      color=COLOURS[corner], label=corner)
        limit_line(axes, limit, unit)
        frequencies = sorted(next(iter(points.values())))
        axes.set_xticks(frequencies, [f"{frequency:g}" for frequency in frequencies])
        axes.set_xlim(frequencies[0] - 0.5, frequencies[-1] + 0.5)
        axes.set_xlabel("carrier (MHz)")
        axes.grid(alpha=0.3)
        value_range(axes, [found[frequency][key] for found in points.values() for frequency in found], limit)
    pout_axes.set_ylabel("output power into 50 ohm (dBm)")
    efficiency_axes.set_ylabel("efficiency (%)")
    pout_axes.legend(fontsize=8, loc="lower left")
    save(figure, "Output power and efficiency across the band, after trim", label, path)


# COMMAND LINE

def names(text, allowed, what):
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in allowed]
    if unknown or not chosen:
        raise PlotError(f"unknown {what} {unknown or text!r}; choose from {', '.join(allowed)}")
    return [name for name in allowed if name in chosen]


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py", description="Datasheet plots from one sign-off run.")
    parser.add_argument("--run", required=True, type=Path, help="run folder holding spec/BENCH/POINT")
    parser.add_argument("--band", type=Path, help="run folder of the carrier sweep (make band)")
    parser.add_argument("--label", required=True, help="names the run in every footnote")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNGs")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to draw, for a run that lacks some (default: all five)")
    parser.add_argument("--plots", default=",".join(PLOTS), help="plots to draw (default: all five)")
    options = parser.parse_args(arguments)

    try:
        if not options.label.strip():
            raise PlotError("the label is empty")
        corners = names(options.corners, CORNERS, "corner")
        plots = names(options.plots, PLOTS, "plot")
        band_corners = [corner for corner in BAND_CORNERS if corner in corners]
        if "power_band" in plots and (options.band is None or not band_corners):
            raise PlotError("power_band needs --band and the corner typ or sf_hot")
        if not options.run.is_dir():
            raise PlotError(f"{options.run} does not exist")

        # Every figure is gathered before the first PNG is written, so a failing run leaves the old plots alone.
        limits = {name: spec_minimum(name) for name in ("pout", "efficiency")}
        drawings = []
        if "duty_code" in plots:
            duty = {corner: duty_by_code(options.run, corner) for corner in corners}
            drawings.append(("duty_code", draw_duty_code, duty))
        if "cal_transient" in plots:
            drawings.append(("cal_transient", draw_cal_transient, cal_transient(options.run)))
        if "spectrum" in plots:
            drawings.append(("spectrum", draw_spectrum, spectrum(options.run)))
        if "power_corners" in plots:
            drawings.append(("power_corners", functools.partial(draw_power_corners, limits=limits),
                             power_corners(options.run, corners)))
        if "power_band" in plots:
            drawings.append(("power_band", functools.partial(draw_power_band, limits=limits),
                             power_band(options.run, options.band, band_corners)))
    except (PlotError, measure.MeasureError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for name, draw, found in drawings:
        path = options.out / f"{name}.png"
        draw(found, label=options.label, path=path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

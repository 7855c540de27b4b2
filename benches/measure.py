"""Figures of the cal, trim and chain benches from the waveforms their decks write."""

import math
import os
import sys

import numpy as np

from trim_codes import MEASURE_NS, MODEL_KNOTS

LOAD_OHM = 50.0
CARRIER_TOLERANCE = 1e-3  # record against the deck's carrier parameter
GLITCH_S = 2e-9           # code bits of one step land within this
UNTRIMMED_WINDOW_S = 60e-9
SETTLE_AFTER_DONE_S = 30e-9
STEP_WINDOW_S = 40e-9
DRIFT_PERIODS = 16
DRIFT_PERIODS_MIN = 8
MEASURE_S = MEASURE_NS * 1e-9


class MeasureError(Exception):
    pass


# READING

def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no header line starting with 'time'")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not a row of numbers")
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise MeasureError(f"{path} holds {data.shape} values for {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} holds a value that is not finite, or time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveform file has no column {name}")
    return waves[name]


# EDGES AND DUTY

def crossings(time, value, level, rising):
    """Times at which value crosses level, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_periods(time, value, level, start, stop):
    """First and last rising crossing within [start, stop], with the falls between them."""
    rises = crossings(time, value, level, True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise MeasureError(f"fewer than two whole periods between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    falls = crossings(time, value, level, False)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise MeasureError("rising and falling crossings do not alternate")
    return rises, falls


def crossing_duty(time, value, level, start, stop):
    """Share of the time that value spends above level, over whole periods, in percent."""
    rises, falls = whole_periods(time, value, level, start, stop)
    return 100.0 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])


def average_duty(time, value, vdd, start, stop, level=None):
    """Mean of value over the same whole periods, as a share of vdd, in percent."""
    rises, _ = whole_periods(time, value, vdd / 2 if level is None else level, start, stop)
    grid = np.linspace(rises[0], rises[-1], 64 * (len(rises) - 1) + 1)
    return 100.0 * np.mean(np.interp(grid, time, value)[:-1]) / vdd


# SPECTRUM

def harmonics(time, value, start, stop, frequency, orders=(1, 2)):
    """Peak amplitudes of the given harmonics over the whole carrier periods inside [start, stop]."""
    period = 1.0 / frequency
    count = int(math.floor((stop - start) / period + 1e-6))
    if count < 2:
        raise MeasureError(f"fewer than two carrier periods between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    if start < time[0] or start + count * period > time[-1] * (1 + 1e-12):
        raise MeasureError("the Fourier window lies outside the record")
    points = 128 * count
    grid = start + np.arange(points) * (count * period / points)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2.0 / points
    return [abs(spectrum[order * count]) for order in orders]


def dbm(amplitude, resistance=LOAD_OHM):
    if amplitude <= 0:
        raise MeasureError("the output has no fundamental")
    return 10.0 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def dbc(fundamental, harmonic):
    if fundamental <= 0 or harmonic <= 0:
        raise MeasureError("a harmonic of zero amplitude has no level in dBc")
    return 20.0 * math.log10(harmonic / fundamental)


# CODES

def code_segments(waves, vdd):
    """Stretches of constant trim code as (start, stop, code), with bits that land together merged."""
    time = waves["time"]
    bits = [column(waves, name) > vdd / 2 for name in ("b4", "b3", "b2", "b1", "b0")]
    magnitude = sum(bit.astype(int) << (4 - order) for order, bit in enumerate(bits))
    half = column(waves, "half") > vdd / 2
    code = np.where(column(waves, "sign") > vdd / 2, -1.0, 1.0) * (magnitude + 0.5 * half)
    changes = np.nonzero(np.diff(code))[0] + 1
    edges = [0, *changes, len(time) - 1]
    segments = []
    for first, last in zip(edges[:-1], edges[1:]):
        if time[last] - time[first] < GLITCH_S:
            continue
        value = float(code[first])
        if segments and segments[-1][2] == value:
            segments[-1] = (segments[-1][0], time[last], value)
        else:
            segments.append((time[first], time[last], value))
    return segments


def settled_duty(waves, vdd, segment):
    """Duty over the whole periods of a code window's measured end, and its drift from the first to the last period."""
    start, stop, code = segment
    if stop - start < MEASURE_S:
        raise MeasureError(f"the window of code {code:+g} is shorter than its measured part")
    rises, falls = whole_periods(waves["time"], column(waves, "sw"), vdd / 2, stop - MEASURE_S, stop)
    periods = 100.0 * (falls - rises[:-1]) / np.diff(rises)
    return 100.0 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]), periods[-1] - periods[0]


# BENCHES

def trim_figures(waves, vdd):
    carrier_frequency(waves, vdd, waves["time"][0])
    duty, drift = {}, {}
    for segment in code_segments(waves, vdd):
        if segment[2] in duty:
            raise MeasureError(f"code {segment[2]:+g} appears twice in the record")
        duty[segment[2]], drift[segment[2]] = settled_duty(waves, vdd, segment)
    wanted = [float(code) for code in range(-31, 32)]
    if missing := [code for code in wanted if code not in duty]:
        raise MeasureError(f"the record lacks codes {missing[:4]}")
    steps = [duty[code + 1] - duty[code] for code in wanted[:-1]]
    return {
        "span_up_pct": duty[31.0] - duty[0.0],
        "span_down_pct": duty[0.0] - duty[-31.0],
        "step_max_pct": max(abs(step) for step in steps),
        "step_min_pct": min(steps),
        "slope_pct_per_code": (duty[31.0] - duty[-31.0]) / 62,
        "duty_code0_pct": duty[0.0],
        "drift_max_pct": max(abs(drift[code]) for code in wanted),
    }


def chain_figures(waves, vdd):
    time, sw = waves["time"], column(waves, "sw")
    start = (time[0] + time[-1]) / 2
    cross = crossing_duty(time, sw, vdd / 2, start, time[-1])
    return {
        "untrimmed_err_pct": abs(cross - 50.0),
        "duty_cross_pct": cross,
        "duty_avg_pct": average_duty(time, sw, vdd, start, time[-1]),
    }


def steps_figures(waves, vdd):
    """The model's duty at its fitting codes, untrimmed power and average-versus-crossing gap, from the stepped chain."""
    time, sw = waves["time"], column(waves, "sw")
    codes = [0.0, *(float(knot) for knot in MODEL_KNOTS), *(-float(knot) for knot in MODEL_KNOTS)]
    segments = {segment[2]: segment for segment in code_segments(waves, vdd)}
    if sorted(segments) != sorted(codes):
        raise MeasureError(f"the record holds codes {sorted(segments)}, not {sorted(codes)}")
    duty = {code: settled_duty(waves, vdd, segments[code])[0] for code in codes}
    start, stop, _ = segments[0.0]
    middle = (start + stop) / 2
    frequency = carrier_frequency(waves, vdd, middle)
    fundamental, _ = harmonics(time, column(waves, "load"), middle, stop, frequency)
    figures = {"duty_code0_pct": duty[0.0]}
    figures.update({f"duty_up{knot}_pct": duty[float(knot)] for knot in MODEL_KNOTS})
    figures.update({f"duty_down{knot}_pct": duty[-float(knot)] for knot in MODEL_KNOTS})
    figures["gap_pct"] = duty[0.0] - average_duty(time, sw, vdd, middle, stop)
    figures["pout_code0_dbm"] = dbm(fundamental)
    return figures


def first_rise(time, value, level, what):
    found = crossings(time, value, level, True)
    if not len(found):
        raise MeasureError(f"{what} never rises")
    return found[0]


def carrier_frequency(waves, vdd, start):
    """The deck's carrier parameter, checked against the period of sw in the record from start on."""
    stated = column(waves, "carrier")[0]
    if not stated > 0:
        raise MeasureError("the carrier column holds no positive frequency")
    rises = crossings(waves["time"], column(waves, "sw"), vdd / 2, True)
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasureError("sw has fewer than two whole periods to check the carrier against")
    measured = (len(rises) - 1) / (rises[-1] - rises[0])
    if abs(measured / stated - 1) > CARRIER_TOLERANCE:
        raise MeasureError(f"sw runs at {measured / 1e6:.3f} MHz, the deck states {stated / 1e6:.3f} MHz")
    return stated


def strobe_readings(waves, vdd):
    """The detector's difference at each rising edge of cmp_clk, in percent of vdd (points of duty)."""
    time = waves["time"]
    strobes = crossings(time, column(waves, "cmp_clk"), vdd / 2, True)
    if not len(strobes):
        raise MeasureError("cmp_clk never rises, so the comparator took no decision")
    return 100.0 * np.interp(strobes, time, column(waves, "det")) / vdd


def cal_figures(waves, vdd):
    time, sw, load = waves["time"], column(waves, "sw"), column(waves, "load")
    en_at = first_rise(time, column(waves, "en"), vdd / 2, "en")
    done_at = first_rise(time, column(waves, "done"), vdd / 2, "done")
    if time[-1] - done_at < SETTLE_AFTER_DONE_S:
        raise MeasureError("the record ends too soon after done")
    segments = code_segments(waves, vdd)
    first_change = segments[1][0] if len(segments) > 1 else None
    if first_change is None or segments[0][2] != 0.0:
        raise MeasureError("the record has no stretch at code 0 before the first trim step")

    # final state
    final_start = done_at + SETTLE_AFTER_DONE_S
    frequency = carrier_frequency(waves, vdd, final_start)
    period = 1.0 / frequency
    cross = crossing_duty(time, sw, vdd / 2, final_start, time[-1])
    average = average_duty(time, sw, vdd, final_start, time[-1])
    if time[-1] - final_start < 10 * period:
        raise MeasureError("the record ends too soon after done")
    fundamental, second = harmonics(time, load, final_start, time[-1], frequency)
    pout = dbm(fundamental)

    # drift after done: the last periods of the record against the first ones,
    # 16 each where the record allows and at least 8
    periods = min(DRIFT_PERIODS, int((time[-1] - final_start) / period / 2))
    if periods < DRIFT_PERIODS_MIN:
        raise MeasureError("the record ends too soon after done to judge the drift")
    early = crossing_duty(time, sw, vdd / 2, final_start, final_start + periods * period)
    late = crossing_duty(time, sw, vdd / 2, time[-1] - periods * period, time[-1])

    # untrimmed, at code 0
    untrimmed_start = max(en_at, first_change - UNTRIMMED_WINDOW_S)
    untrimmed = crossing_duty(time, sw, vdd / 2, untrimmed_start, first_change)
    untrimmed_one, untrimmed_two = harmonics(time, load, untrimmed_start, first_change, frequency)

    # half-unit step at done
    before = crossing_duty(time, sw, vdd / 2, done_at - STEP_WINDOW_S, done_at)
    step = 2.0 * abs(cross - before)

    # supplies after done
    supplies = {name[2:]: column(waves, name) for name in waves if name.startswith("i_")}
    if not supplies:
        raise MeasureError("the waveform file has no supply current columns (i_...)")
    after = time >= final_start
    current_ua = {name: -1e6 * np.trapezoid(current[after], time[after]) / (time[-1] - final_start)
                  for name, current in supplies.items()}
    supply_mw = vdd * sum(current_ua.values()) / 1e3
    efficiency = 100.0 * (fundamental ** 2 / (2 * LOAD_OHM)) / (supply_mw / 1e3)

    # ready: done and output power within 1 dB of its final value
    count = int((time[-1] - en_at) / period) - 1
    grid = en_at + np.arange(64 * count) * (period / 64)
    phase = np.exp(-2j * math.pi * np.arange(64) / 64)
    amplitude = np.abs(np.interp(grid, time, load).reshape(count, 64) @ phase) * 2 / 64
    outside = done_at
    for index in np.nonzero(np.abs(20 * np.log10(np.maximum(amplitude, 1e-9) / fundamental)) > 1.0)[0]:
        outside = max(outside, en_at + (index + 1) * period)
    figures = {
        "duty_err_pct": abs(cross - 50.0),
        "duty_cross_pct": cross,
        "duty_avg_pct": average,
        "pout_dbm": pout,
        "efficiency_pct": efficiency,
        "h2_dbc": dbc(fundamental, second),
        "ready_us": (outside - en_at) * 1e6,
        "done_us": (done_at - en_at) * 1e6,
        "supply_mw": supply_mw,
        "untrimmed_err_pct": abs(untrimmed - 50.0),
        "untrimmed_duty_pct": untrimmed,
        "untrimmed_h2_dbc": dbc(untrimmed_one, untrimmed_two),
        "final_code": segments[-1][2],
        "carrier_mhz": frequency / 1e6,
        "step_pct": step,
        "drift_after_done_pct": late - early,
        "err_share_of_step": abs(cross - 50.0) / step if step > 0 else float("nan"),
    }
    figures.update({f"i_{name}_ua": value for name, value in current_ua.items()})

    # decisions: the smallest margin flips first under a change of tolerance
    readings = strobe_readings(waves, vdd)
    figures["decision_margin_pct"] = float(np.min(np.abs(readings)))
    figures.update({f"strobe{number}_pct": value for number, value in enumerate(readings, 1)})
    return figures


BENCHES = {"cal": cal_figures, "trim": trim_figures, "chain": chain_figures, "steps": steps_figures}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print("usage: measure.py cal|trim|chain|steps [FILE]", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = arguments[1] if len(arguments) == 2 else os.path.join(folder, f"{bench}.txt")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("measure.py: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[bench](read_waveforms(path), vdd)
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.py {bench}: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

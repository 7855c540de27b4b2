"""Settling of the trim DAC's output current from enable, and its supply current with en low, from the records the dac_enable deck writes."""

import math
import os
import sys

import numpy as np

CODES = {"p16": 16, "m16": -16, "p31": 31, "m31": -31}
SETTLE_WAIT = 300e-9
IDLE_START = 10e-9
IDLE_GUARD = 2e-9
IDLE_LENGTH = 10e-9
CURRENT_MIN = 1e-6


class EnableError(Exception):
    pass


def read_table(path, names):
    """Rows of an ngspice wrdata file whose header line holds exactly the given names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise EnableError(f"cannot read {path}: {error.strerror}")
    if header != names:
        raise EnableError(f"{path} has no header line '{' '.join(names)}'")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise EnableError(f"{path} holds a line that is not a row of numbers")
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise EnableError(f"{path} does not hold {len(names)} finite numbers a line")
    return data


def read_settled(path):
    """Settled output current by code, checked for sign and size."""
    data = read_table(path, ["code", "current"])
    codes = [round(code) for code in data[:, 0]]
    if sorted(codes) != sorted(CODES.values()) or np.any(np.abs(data[:, 0] - codes) > 1e-6):
        raise EnableError(f"{path} does not hold exactly the codes 16, -16, 31 and -31")
    settled = dict(zip(codes, data[:, 1]))
    for code, current in settled.items():
        if current * code <= 0:
            raise EnableError(f"the settled current at code {code:+d} is {current:.4g} A, of the wrong sign")
        if abs(current) < CURRENT_MIN:
            raise EnableError(f"the settled current at code {code:+d} is {current:.4g} A, below 1 uA")
    return settled


def read_record(path):
    """Columns time, en, i_out and i_dac of one transient from enable."""
    data = read_table(path, ["time", "en", "i_out", "i_dac"])
    if np.any(np.diff(data[:, 0]) < 0):
        raise EnableError(f"{path} has a time that falls")
    return data.T


def read_run(folder):
    settled = read_settled(os.path.join(folder, "dac_enable_settled.txt"))
    records = {label: read_record(os.path.join(folder, f"dac_enable_{label}.txt")) for label in CODES}
    return settled, records


def enable_crossing(time, en, label):
    """Time of en's first rising crossing of half its final level, interpolated."""
    half = en[-1] / 2
    rising = np.flatnonzero((en[:-1] < half) & (en[1:] >= half))
    if not en[-1] > 0 or rising.size == 0:
        raise EnableError(f"en never rises past half its final level in the {label} record")
    index = rising[0]
    return time[index] + (half - en[index]) * (time[index + 1] - time[index]) / (en[index + 1] - en[index])


def enable_error(time, current, crossing, settled, label):
    """Largest |current / settled - 1| in percent, over every sample from 300 ns after the crossing."""
    if time[-1] < crossing + SETTLE_WAIT:
        raise EnableError(f"the {label} record ends less than 300 ns after en rises")
    window = time >= crossing + SETTLE_WAIT
    return 100.0 * np.max(np.abs(current[window] / settled - 1))


def idle_current(time, current, crossing, label):
    """Mean supply current from 10 ns after the start to 2 ns before the crossing."""
    start, stop = time[0] + IDLE_START, crossing - IDLE_GUARD
    if stop - start < IDLE_LENGTH:
        raise EnableError(f"the {label} record holds less than 10 ns of idle time before en rises")

    # Weight by time, because ngspice's steps are much finer near the start.
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start)


def enable_figures(settled, records):
    errors, idle = {}, []
    for label, code in CODES.items():
        time, en, current, supply = records[label]
        crossing = enable_crossing(time, en, label)
        errors[label] = enable_error(time, current, crossing, settled[code], label)
        idle.append(idle_current(time, supply, crossing, label))

    figures = {"enable_error_pct": max(errors.values())}
    figures.update({f"enable_error_{label}_pct": error for label, error in errors.items()})
    figures["idle_current_ua"] = max(idle) * 1e6
    figures.update({f"settled_{label}_ua": settled[code] * 1e6 for label, code in CODES.items()})
    return figures


def main(arguments):
    if len(arguments) > 1:
        print("usage: dac_enable.py [FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = enable_figures(*read_run(folder))
    except EnableError as error:
        print(f"dac_enable.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"dac_enable.py: {name} is not a number", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

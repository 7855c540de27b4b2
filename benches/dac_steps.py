"""Steps of the trim DAC's output current, as multiples of its mean step, from the currents the dac deck writes."""

import math
import os
import sys

import numpy as np

CODES = list(range(-31, 32))


class StepsError(Exception):
    pass


def read_currents(path):
    """Current into inj by code, from an ngspice wrdata file with the columns code and current."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StepsError(f"cannot read {path}: {error.strerror}")
    if header != ["code", "current"]:
        raise StepsError(f"{path} has no header line 'code current'")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise StepsError(f"{path} holds a line that is not a row of numbers")
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise StepsError(f"{path} does not hold two finite numbers a line")
    codes = [round(code) for code in data[:, 0]]
    if sorted(codes) != CODES or np.any(np.abs(data[:, 0] - codes) > 1e-6):
        raise StepsError(f"{path} does not hold each code from -31 to +31 exactly once")
    return dict(zip(codes, data[:, 1]))


def step_figures(current):
    """Every step over the mean step (I(+31) - I(-31)) / 62, up from each code to the next."""
    mean = (current[31] - current[-31]) / 62
    if not mean > 0:
        raise StepsError("the current falls from code -31 to +31, so the sign is reversed")
    ratio = {code: (current[code + 1] - current[code]) / mean for code in CODES[:-1]}
    carry_up, carry_down = ratio[15], ratio[-16]
    return {
        "sign_step_ratio": ratio[-1],
        "carry_up_ratio": carry_up,
        "carry_down_ratio": carry_down,
        "carry_step_ratio": max(carry_up, carry_down),
        "step_ratio_max": max(abs(value) for value in ratio.values()),
        "step_ratio_min": min(ratio.values()),
        "mean_step_ua": mean * 1e6,
        "scale_mismatch_pct": 100.0 * (current[31] + current[-31]) / mean / 31,
    }


def main(arguments):
    if len(arguments) > 1:
        print("usage: dac_steps.py [FILE]", file=sys.stderr)
        return 2
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac.txt")
    try:
        figures = step_figures(read_currents(path))
    except StepsError as error:
        print(f"dac_steps.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"dac_steps.py: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

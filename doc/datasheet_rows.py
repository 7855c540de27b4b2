"""Prints the datasheet's table of rows, with worst corner, margin, source and untrimmed spread, from a sign-off run."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

# Where each bench's figures come from in this design.
MIXED = "extracted core, buffer and DAC schematic"
SOURCES = {
    "cal": MIXED, "trim": MIXED, "chain": MIXED, "detector": "extracted",
    "stability": MIXED, "startup": MIXED, "model_mc": "model, fed by schematic and extracted block runs",
    "logic": "RTL in Icarus and Verilator", "flow": "routed netlist, OpenSTA",
    "dead_time": "extracted", "output_efficiency": "extracted", "detector_settling": "extracted", "lead": "extracted",
    "dac": "DAC schematic",
    "dac_enable": "DAC schematic",
}
# The logic rows are judged once, whatever corner signoff files them under.
PLACES = {"logic": "no analog corner", "flow": "slow and fast libraries"}
UNTRIMMED = {"duty_trimmed": "untrimmed_duty", "function_typ": "untrimmed_duty", "duty_trimmed_1pct": "untrimmed_duty",
             "h2": "untrimmed_h2"}
# Untrimmed figures that no row holds, read from the cal bench's own logs.
PRINTED = {"pout": "pout_code0_dbm"}


class TableError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    values = {}
    for row in rows:
        try:
            values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path} holds a line that is not row, where, value: {row}")
    return values


def printed(run, name):
    """One figure from the cal log of every corner of a run."""
    found = []
    for log in sorted(Path(run, "spec", "cal").glob("*/command.log")):
        for line in log.read_text().split("\n"):
            words = line.split(" = ")
            if len(words) == 2 and words[0] == name:
                found.append(float(words[1]))
    if not found:
        raise TableError(f"no cal log under {run} prints {name}")
    return found


def number(value):
    return f"{value:.4g}"


def table(limits_path, values, run, prefix=""):
    limits = tomllib.loads(Path(limits_path).read_text())
    lines = ["| Row | Limit | Worst | Where | Margin | Source | Untrimmed, least to greatest |",
             "|---|---|---|---|---|---|---|"]
    for spec in limits.get("spec", []):
        name, unit = spec["name"], spec.get("unit", "")
        about = spec["about"].replace("|", "\\|")
        found = values.get(name)
        limit = " and ".join(f"{word} {number(spec[key])} {unit}".strip()
                             for key, word in (("min", "at least"), ("max", "at most")) if key in spec) or "printed"
        source = SOURCES.get(spec["figure"].split(".")[0], spec["figure"].split(".")[0])
        if not found:
            lines.append(f"| {prefix}{about} | {limit} | not measured | | | {source} | |")
            continue
        if "min" in spec and "max" in spec:
            margins = [(min(value - spec["min"], spec["max"] - value), where, value) for where, value in found]
        elif "min" in spec:
            margins = [(value - spec["min"], where, value) for where, value in found]
        elif "max" in spec:
            margins = [(spec["max"] - value, where, value) for where, value in found]
        else:
            margins = [(math.nan, where, value) for where, value in found]
        margin, where, worst = min(margins, key=lambda item: item[0] if not math.isnan(item[0]) else 0)
        untrimmed = ""
        if spec["name"] in UNTRIMMED and values.get(UNTRIMMED[spec["name"]]):
            spread = [value for _, value in values[UNTRIMMED[spec["name"]]]]
            untrimmed = f"{number(min(spread))} to {number(max(spread))} {unit}"
        elif spec["name"] in PRINTED:
            spread = printed(run, PRINTED[spec["name"]])
            untrimmed = f"{number(min(spread))} to {number(max(spread))} {unit}"
        shown = "" if math.isnan(margin) else f"{number(margin)} {unit}".strip()
        where = PLACES.get(spec["figure"].split(".")[0], where)
        lines.append(f"| {prefix}{about} | {limit} | {number(worst)} {unit} | {where} | {shown} | {source} | {untrimmed} |")
    return "\n".join(lines)


# Columns of the table by corner: heading, source ("cal" log or a "row"), name, digits.
BY_CORNER = [
    ("Duty error after trim (%)", "cal", "duty_err_pct", 2), ("Untrimmed (%)", "cal", "untrimmed_err_pct", 2),
    ("Final code", "cal", "final_code", 1), ("Model code", "cal", "model_code", 1),
    ("Model gap (points)", "cal", "model_gap_pct", 2), ("Law error (points)", "cal", "model_law_err_pct", 2),
    ("Pout (dBm)", "cal", "pout_dbm", 2),
    ("Efficiency (%)", "cal", "efficiency_pct", 1), ("H2 (dBc)", "cal", "h2_dbc", 1),
    ("Untrimmed H2 (dBc)", "cal", "untrimmed_h2_dbc", 1), ("Done (us)", "cal", "done_us", 3),
    ("Supply (mW)", "cal", "supply_mw", 2), ("Span up (%)", "row", "trim_span_up", 1),
    ("Span down (%)", "row", "trim_span_down", 1), ("Largest step (%)", "row", "trim_step", 3),
]


def corner_table(limits_path, run, values):
    corners = [corner["name"] for corner in tomllib.loads(Path(limits_path).read_text()).get("corner", [])]
    logs = {corner: Path(run, "spec", "cal", corner, "command.log") for corner in corners}
    if missing := [corner for corner, log in logs.items() if not log.exists()]:
        raise TableError(f"{run} holds no cal log at {', '.join(missing)}")
    lines = ["| Corner | " + " | ".join(heading for heading, *_ in BY_CORNER) + " |",
             "|---" * (len(BY_CORNER) + 1) + "|"]
    for corner, log in logs.items():
        figures = dict(line.split(" = ") for line in log.read_text().split("\n") if line.count(" = ") == 1)
        cells = []
        for _, source, name, digits in BY_CORNER:
            if source == "cal":
                value = float(figures[name])
            else:
                found = [value for where, value in values.get(name, []) if where == corner]
                if len(found) != 1:
                    raise TableError(f"row {name} has {len(found)} values at {corner}")
                value = found[0]
            cells.append(f"{value:.{digits}f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="the run's folder, holding spec/values.csv")
    parser.add_argument("--limits", required=True, help="the limits file of that configuration")
    parser.add_argument("--corners", action="store_true", help="print the table of cal and trim figures by corner")
    options = parser.parse_args(arguments)
    try:
        values = read_values(Path(options.run) / "spec" / "values.csv")
        if options.corners:
            print(corner_table(options.limits, options.run, values))
        else:
            print(table(options.limits, values, options.run))
    except (TableError, KeyError, ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_rows.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

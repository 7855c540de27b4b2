"""Decks written at the sign-off corner, run side by side, and the loop model run on their figures."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import measure

ROOT = Path(__file__).resolve().parent.parent
COSIM = "build/logic/dpa_sar_cosim"
MODEL = ROOT / "build/logic/dpa_model_run"
KNOTS = measure.MODEL_KNOTS
MODEL_INPUTS = ("duty_code0_pct", *(f"duty_up{knot}_pct" for knot in KNOTS), *(f"duty_down{knot}_pct" for knot in KNOTS),
                "offset_pct", "gap_pct", "pout_code0_dbm")
INCLUDE = re.compile(r"(?im)^\.include\s+['\"]?(\$ROOT/[^'\"\s]+)['\"]?\s*$")
FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b).*|simulation\(s\) aborted|timestep too small|unable to open input file|"
                    r"undefined parameter")
NUMBER = r"(-?\d+(?:\.\d+)?)"
MODEL_LINE = re.compile(rf"(?m)^model set=(\d+) code={NUMBER} duty_pct={NUMBER} pout_dbm={NUMBER} done_ns={NUMBER} "
                        rf"law_code={NUMBER} law_duty_pct={NUMBER}$")
LAW_CODE_LIMIT = 31.5


class BenchError(Exception):
    pass


class ModelResult(NamedTuple):
    code: float
    duty_pct: float
    pout_dbm: float
    done_ns: float          # negative when done never rose
    law_code: float
    law_duty_pct: float     # the model's duty law at law_code


# DECKS

def project_text(path):
    """A project file with its project includes written out in place and $ROOT filled in."""
    text = INCLUDE.sub(lambda match: project_text(Path(match[1].replace("$ROOT", str(ROOT)))), path.read_text())
    return text.replace("$ROOT", str(ROOT))


def write_deck(template, folder, header, netlist):
    """The deck at this corner: models and cells first, the corner's parameters again at the end.

    DPA_DECKS names another folder to take the templates from (the accuracy study's copies).
    """
    source = ROOT / os.environ.get("DPA_DECKS", "benches") / Path(template).name
    lines = project_text(source).split("\n")
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    # The deck's own defaults come after the header, so the corner's values
    # are repeated below them. ngspice loses a twice-defined parameter that
    # stands without braces unless some spare ones follow.
    corner = [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]
    spare = ".param " + " ".join(f"deck_spare{number}=0" for number in range(100))
    text = "\n".join([title, f".include {header}", f".include {netlist}", *body, *corner, spare, ".end", ""])
    text = text.replace(f'"{ROOT}/{COSIM}"', '"./dpa_sar_cosim"')
    folder.mkdir(parents=True, exist_ok=True)
    if "./dpa_sar_cosim" in text:
        # ngspice lowers the case of a path in sim_args, so the logic is linked here.
        link = folder / "dpa_sar_cosim"
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / COSIM)
    deck = folder / Path(template).name
    deck.write_text(text)
    return deck


# RUNS

def run_decks(decks, parallel=3):
    """Runs the decks, at most parallel at a time, one ngspice each; any failure stops the rest."""
    waiting, running = list(decks), {}
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                deck = waiting.pop(0)
                with open(deck.parent / "run.log", "w") as log:
                    running[deck] = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent,
                                                     stdout=log, stderr=subprocess.STDOUT)
            for deck, process in list(running.items()):
                code = process.poll()
                if code is None:
                    continue
                del running[deck]
                found = FAILED.search((deck.parent / "run.log").read_text(errors="replace"))
                if code != 0 or found:
                    raise BenchError(f"ngspice failed on {deck.parent / deck.name}: "
                                     + (found[0].strip() if found else f"exit code {code}"))
            time.sleep(0.5)
    finally:
        for process in running.values():
            process.kill()


def printed(log, name):
    """The one value that a deck printed under name."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{log} holds {len(found)} values of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{log} holds {name} = {found[0]}")


# MODEL

def check_inputs(parameters):
    """Model inputs must be numbers that a working chain can give."""
    for name in MODEL_INPUTS:
        value = parameters.get(name)
        if not isinstance(value, float) or value != value or abs(value) == float("inf"):
            raise BenchError(f"the block figure {name} is missing or not a number")
    up = [parameters["duty_code0_pct"], *(parameters[f"duty_up{knot}_pct"] for knot in KNOTS)]
    down = [parameters["duty_code0_pct"], *(parameters[f"duty_down{knot}_pct"] for knot in KNOTS)]
    if any(high <= low for low, high in zip(up, up[1:])) or any(low >= high for high, low in zip(down, down[1:])):
        raise BenchError(f"the duty does not move monotonically with the code: up {up}, down {down}")
    if not 30 < parameters["duty_code0_pct"] < 70:
        raise BenchError(f"the untrimmed duty {parameters['duty_code0_pct']}% is outside any working chain")


def check_law_code(code):
    if not isinstance(code, float) or not abs(code) <= LAW_CODE_LIMIT or 2 * code != round(2 * code):
        raise BenchError(f"the law cannot be evaluated at code {code}: it takes whole or half units up to 31.5")


def read_model(text, sets, law_codes):
    """The results of a model log, one line for each set in order, or BenchError."""
    found = MODEL_LINE.findall(text)
    lines = len(re.findall(r"(?m)^model ", text))
    if [int(line[0]) for line in found] != list(range(sets)) or lines != sets:
        raise BenchError(f"the model printed {len(found)} readable of {lines} result lines for {sets} sets")
    results = [ModelResult(*map(float, line[1:])) for line in found]
    for result, code in zip(results, law_codes):
        if result.law_code != code:
            raise BenchError(f"the model evaluated its law at code {result.law_code}, not {code}")
    return results


def run_model(folder, sets, law_codes=None):
    """One model calibration for each parameter set, and its duty law at the set's law code (0 unless given)."""
    law_codes = [0.0] * len(sets) if law_codes is None else [float(code) for code in law_codes]
    if len(law_codes) != len(sets):
        raise BenchError(f"{len(law_codes)} law codes for {len(sets)} parameter sets")
    for parameters, code in zip(sets, law_codes):
        check_inputs(parameters)
        check_law_code(code)
    path = folder / "model_params.txt"
    path.write_text("".join(" ".join(f"{one[name]:.6f}" for name in MODEL_INPUTS) + f" {code:.1f}\n"
                            for one, code in zip(sets, law_codes)))
    done = subprocess.run(["vvp", "-n", str(MODEL), f"+params={path}"], capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model exited with code {done.returncode}; see {folder / 'model.log'}")
    try:
        return read_model(done.stdout, len(sets), law_codes)
    except BenchError as error:
        raise BenchError(f"{error}; see {folder / 'model.log'}")


# COMMAND BENCH

def command_main(script, bench):
    """Runs bench(folder, header, netlist, vdd) in the sign-off environment and prints its figures."""
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"{script}: the sign-off environment is incomplete: {error}", file=sys.stderr)
        return 2
    try:
        found = bench(folder, header, netlist, vdd)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import cal  # noqa: E402
import measure  # noqa: E402
import model_mc  # noqa: E402
from test_measure import CARRIER_HZ, VDD, bits_for, cal_record, code_record, square, write  # noqa: E402

CASES = ROOT / "tests" / "cases"
KNOTS = (4, 8, 16, 24, 31)
STEP_CODES = [0, *KNOTS, *(-knot for knot in KNOTS)]
MODEL = ROOT / "build" / "logic" / "dpa_model_run"


def law(code):
    """Unequal slopes up and down, so a swapped side shows."""
    return 53.0 + (0.40 * code if code > 0 else 0.35 * code)


def steps_record(path, offset_volts=0.0, amplitude=0.35):
    columns = code_record(STEP_CODES, law)
    time = columns["time"]
    columns["v(sw)"] = columns["v(sw)"] + offset_volts
    columns = {"time": time, "carrier": np.full_like(time, CARRIER_HZ),
               "load": amplitude * np.sin(2 * math.pi * CARRIER_HZ * time), **columns}
    return write(path, columns)


def inputs(shift=0.0, **changes):
    found = {"duty_code0_pct": law(0) + shift, "offset_pct": 0.1, "gap_pct": 0.2, "pout_code0_dbm": 0.0}
    found.update({f"duty_up{knot}_pct": law(knot) + shift for knot in KNOTS})
    found.update({f"duty_down{knot}_pct": law(-knot) + shift for knot in KNOTS})
    found.update(changes)
    return found


# BLOCK FIGURES

def test_steps_known_answer(tmp_path):
    figures = measure.steps_figures(measure.read_waveforms(steps_record(tmp_path / "steps.txt")), VDD)
    assert figures["duty_code0_pct"] == pytest.approx(53.0, abs=0.02)
    assert figures["duty_up16_pct"] == pytest.approx(59.4, abs=0.02)
    assert figures["duty_down16_pct"] == pytest.approx(47.4, abs=0.02)
    assert figures["duty_up31_pct"] == pytest.approx(65.4, abs=0.02)
    assert figures["duty_down31_pct"] == pytest.approx(42.15, abs=0.02)
    assert figures["gap_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["pout_code0_dbm"] == pytest.approx(measure.dbm(0.35), abs=0.02)


def test_steps_gap_sign(tmp_path):
    # sw lifted by 1% of VDD: its average rises by a whole point, its crossings hardly move
    figures = measure.steps_figures(measure.read_waveforms(steps_record(tmp_path / "steps.txt", offset_volts=0.012)), VDD)
    assert figures["gap_pct"] == pytest.approx(-0.96, abs=0.1)


def test_steps_need_every_code(tmp_path):
    columns = code_record([code for code in STEP_CODES if code != 24], law)
    time = columns["time"]
    path = write(tmp_path / "steps.txt", {"time": time, "carrier": np.full_like(time, CARRIER_HZ),
                                          "load": 0.3 * np.sin(2 * math.pi * CARRIER_HZ * time), **columns})
    with pytest.raises(measure.MeasureError):
        measure.steps_figures(measure.read_waveforms(path), VDD)


def test_detector_offset_read():
    assert blocks.printed(CASES / "detector_ok.log", "offset_pct") == pytest.approx(-0.01)


@pytest.mark.parametrize("case", ["detector_no_flip.log", "detector_garbled.log", "detector_absent.log"])
def test_detector_offset_missing_or_garbled(case):
    with pytest.raises((blocks.BenchError, OSError)):
        blocks.printed(CASES / case, "offset_pct")


# CAL BENCH

def cal_folder(tmp_path, detector):
    (tmp_path / "steps").mkdir()
    (tmp_path / "detector").mkdir()
    steps_record(tmp_path / "steps" / "steps.txt")
    if detector:
        (tmp_path / "detector" / "run.log").write_text((CASES / detector).read_text())
    return tmp_path


@pytest.mark.parametrize("detector", ["detector_no_flip.log", "detector_garbled.log", None])
def test_cal_fails_on_a_bad_detector_result(tmp_path, detector):
    with pytest.raises((blocks.BenchError, OSError)):
        cal.figures(cal_folder(tmp_path, detector), VDD)


def test_cal_fails_on_a_garbled_steps_record(tmp_path):
    folder = cal_folder(tmp_path, "detector_ok.log")
    text = (folder / "steps" / "steps.txt").read_text().split("\n")
    text[500] = text[500].replace("e", "x", 1)
    (folder / "steps" / "steps.txt").write_text("\n".join(text))
    with pytest.raises(measure.MeasureError):
        cal.figures(folder, VDD)


def test_cal_fails_without_its_transient(tmp_path):
    # the block results are good, so the bench gets as far as the missing cal record
    with pytest.raises(measure.MeasureError):
        cal.figures(cal_folder(tmp_path, "detector_ok.log"), VDD)


def cal_transient(folder, final_code, final_pct):
    """cal_record from 53% untrimmed, with the code after done replaced."""
    columns = cal_record(53.0, final_pct)
    after = columns["time"] > 400e-9
    for name, value in bits_for(final_code).items():
        columns[name][after] = value
    write(folder / "cal.txt", columns)
    return folder


# The model ends at -8.5 on law() with the flip point near 49.99%. Its law is
# 52.125% at -2.5, 48.625% at -12.5 and 50.025% at -8.5.
@pytest.mark.parametrize("final_code, final_pct, code_err, law_duty, law_err", [
    (-2.5, 50.3, 6.0, 52.125, 1.825),     # transistors above the model's code, law above their duty
    (-12.5, 50.3, 4.0, 48.625, 1.675),    # below it, law below their duty
    (-8.5, 50.025, 0.0, 50.025, 0.0),
])
def test_cal_model_against_the_transistors(tmp_path, final_code, final_pct, code_err, law_duty, law_err):
    folder = cal_transient(cal_folder(tmp_path, "detector_ok.log"), final_code, final_pct)
    figures = cal.figures(folder, VDD)
    assert figures["final_code"] == final_code
    assert figures["model_code"] == -8.5
    assert figures["model_code_err"] == code_err
    assert figures["model_law_duty_pct"] == pytest.approx(law_duty, abs=0.03)
    assert figures["model_law_err_pct"] == pytest.approx(law_err, abs=0.03)
    assert figures["model_gap_pct"] == pytest.approx(abs(50.025 - final_pct), abs=0.03)


@pytest.mark.parametrize("case", ["model_garbled.log", "model_nan.log", "model_without_law.log", "model_law_elsewhere.log",
                                  "model_no_result.log", "model_twice.log"])
def test_cal_fails_on_a_bad_model_result(tmp_path, monkeypatch, case):
    folder = cal_transient(cal_folder(tmp_path, "detector_ok.log"), -2.5, 50.3)

    def printed(command, **options):
        return subprocess.CompletedProcess(command, 0, (CASES / case).read_text(), "")

    monkeypatch.setattr(blocks.subprocess, "run", printed)
    with pytest.raises(blocks.BenchError):
        cal.figures(folder, VDD)


def test_cal_reads_a_good_model_result(tmp_path, monkeypatch):
    folder = cal_transient(cal_folder(tmp_path, "detector_ok.log"), -2.5, 50.3)
    monkeypatch.setattr(blocks.subprocess, "run", lambda command, **options: subprocess.CompletedProcess(
        command, 0, (CASES / "model_ok.log").read_text(), ""))
    figures = cal.figures(folder, VDD)
    assert figures["model_law_duty_pct"] == 52.125
    assert figures["model_law_err_pct"] == pytest.approx(1.825, abs=0.01)


def test_cal_fails_when_the_model_exits_with_an_error(tmp_path, monkeypatch):
    folder = cal_transient(cal_folder(tmp_path, "detector_ok.log"), -2.5, 50.3)
    monkeypatch.setattr(blocks.subprocess, "run", lambda command, **options: subprocess.CompletedProcess(
        command, 1, (CASES / "model_ok.log").read_text(), ""))
    with pytest.raises(blocks.BenchError):
        cal.figures(folder, VDD)


# MODEL

def expected_code(parameters):
    """Where a search with a half unit must end: the last magnitude still short of the flip point, plus half."""
    flip = 50.0 + parameters["offset_pct"] + parameters["gap_pct"]
    knots = [0, *KNOTS]
    up = [parameters["duty_code0_pct"], *(parameters[f"duty_up{knot}_pct"] for knot in KNOTS)]
    down = [parameters["duty_code0_pct"], *(parameters[f"duty_down{knot}_pct"] for knot in KNOTS)]
    lower = parameters["duty_code0_pct"] > flip
    curve = down if lower else up
    duty = [float(np.interp(magnitude, knots, curve)) for magnitude in range(32)]
    last = max(magnitude for magnitude in range(32) if (duty[magnitude] > flip) == lower)
    return (-1 if lower else 1) * (last + 0.5)


@pytest.mark.parametrize("offset", [-3.3, -1.0, 0.1, 2.05, 7.9])
def test_model_ends_where_the_search_must(tmp_path, offset):
    parameters = inputs(offset_pct=offset)
    [result] = blocks.run_model(tmp_path, [parameters])
    assert result.code == expected_code(parameters)
    assert 0 < result.done_ns < 1100
    assert abs(result.duty_pct - (50.0 + offset + 0.2)) <= 0.21


# law() is linear on each side, so interpolation between the knots gives it exactly.
@pytest.mark.parametrize("code", [0.0, 0.5, 7.5, -7.5, -12.5, 20.5, -30.5, 31.5, -31.5])
def test_model_law_at_a_given_code(tmp_path, code):
    [result] = blocks.run_model(tmp_path, [inputs(offset_pct=-1.0)], [code])
    assert result.law_code == code
    assert result.law_duty_pct == pytest.approx(law(code), abs=1e-4)


def test_model_law_codes_stay_with_their_sets(tmp_path):
    results = blocks.run_model(tmp_path, [inputs(), inputs(shift=-5.5, offset_pct=-0.2)], [-2.5, 2.5])
    assert [result.law_duty_pct for result in results] == pytest.approx([law(-2.5), law(2.5) - 5.5], abs=1e-4)


@pytest.mark.parametrize("code", [3.7, 32.0, -32.5, float("nan")])
def test_model_refuses_a_law_code_off_the_half_units(tmp_path, code):
    with pytest.raises(blocks.BenchError):
        blocks.run_model(tmp_path, [inputs()], [code])


def test_model_needs_a_law_code_for_every_set(tmp_path):
    with pytest.raises(blocks.BenchError):
        blocks.run_model(tmp_path, [inputs(), inputs()], [0.5])


def test_model_trims_both_ways(tmp_path):
    # untrimmed duty above and below 50%: the code's sign follows
    [(high_code, *_), (low_code, *_)] = blocks.run_model(tmp_path, [inputs(), inputs(shift=-5.5, offset_pct=-0.2)])
    assert high_code < 0 < low_code


@pytest.mark.parametrize("change", [{"offset_pct": float("nan")}, {"duty_up8_pct": 50.0}, {"duty_code0_pct": 85.0}])
def test_model_refuses_bad_inputs(tmp_path, change):
    with pytest.raises(blocks.BenchError):
        blocks.run_model(tmp_path, [inputs(**change)])


def test_model_refuses_a_missing_input(tmp_path):
    parameters = inputs()
    del parameters["gap_pct"]
    with pytest.raises(blocks.BenchError):
        blocks.run_model(tmp_path, [parameters])


@pytest.mark.parametrize("line", ["53 54 55 56 57", "53 54.6 56.2 59.4 62.6 65.4 51.6 50.2 47.4 44.6 42.15 0.1 0.2 0",
                                  "53 54.6 56.2 59.4 62.6 65.4 51.6 50.2 47.4 44.6 42.15 0.1 0.2 0 3.7",
                                  "53 54.6 56.2 59.4 62.6 65.4 51.6 50.2 47.4 44.6 42.15 0.1 0.2 0 -32"])
def test_model_runner_refuses_a_bad_line(tmp_path, line):
    path = tmp_path / "bad.txt"
    path.write_text(line + "\n")
    done = subprocess.run(["vvp", "-n", str(MODEL), f"+params={path}"], capture_output=True, text=True)
    assert "model set=" not in done.stdout
    assert done.returncode != 0 or "error" in done.stdout


def test_model_log_read():
    [result] = blocks.read_model((CASES / "model_ok.log").read_text(), 1, [-2.5])
    assert result == (-8.5, 50.025, 0.03, 985.0, -2.5, 52.125)


# MONTE CARLO

HEADER = """* slow_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.option seed=1 method=gear reltol=1e-4
.temp -20
"""


def test_mismatch_header(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    text = model_mc.mismatch_header(tmp_path / "header.spice", 107)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text and "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text and "hbt_wcs\n" in text
    assert ".option seed=107 method=gear" in text


def test_mismatch_header_needs_every_section(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER.replace(".lib /kit/models/cornerRES.lib res_wcs\n", ""))
    with pytest.raises(blocks.BenchError):
        model_mc.mismatch_header(tmp_path / "header.spice", 107)


def test_spread_refuses_identical_samples():
    with pytest.raises(blocks.BenchError):
        model_mc.spread([0.25] * 10, "detector offset")
    mean, sigma = model_mc.spread([0.1, 0.3, 0.2, 0.4], "detector offset")
    assert mean == pytest.approx(0.25) and sigma == pytest.approx(np.std([0.1, 0.3, 0.2, 0.4], ddof=1))


def mc_folder(tmp_path, offsets, duties):
    (tmp_path / "nominal").mkdir(parents=True)
    steps_record(tmp_path / "nominal" / "steps.txt")
    time = np.arange(0, 60e-9, 5e-12)
    for seed, offset in zip(model_mc.DETECTOR_SEEDS, offsets):
        (tmp_path / f"detector_{seed}").mkdir()
        (tmp_path / f"detector_{seed}" / "run.log").write_text(f"offset_pct = {offset:.4e}\n")
    for seed, duty in zip(model_mc.CHAIN_SEEDS, duties):
        (tmp_path / f"chain_{seed}").mkdir()
        write(tmp_path / f"chain_{seed}" / "chain.txt", {"time": time, "v(sw)": square(time, duty)})
    return tmp_path


def test_model_mc_yield_known_answers(tmp_path):
    duties = [52.6, 53.4, 53.0, 52.8, 53.2, 53.1, 52.9, 53.05, 52.95, 53.0]
    near = model_mc.figures(mc_folder(tmp_path / "near", [0.05 * k - 0.2 for k in range(10)], duties), VDD)
    assert near["yield_pct"] == 100.0
    assert near["offset_mean_pct"] == pytest.approx(0.025, abs=1e-6)
    assert near["untrimmed_mean_pct"] == pytest.approx(np.mean(duties), abs=0.02)
    # offsets near +3%: the loop trims to the offset, so almost every draw lands outside 50 +- 2%
    far = model_mc.figures(mc_folder(tmp_path / "far", [3.0 + 0.05 * k for k in range(10)], duties), VDD)
    assert far["yield_pct"] < 5.0
    assert far["worst_err_pct"] > 2.5


def test_model_mc_refuses_identical_chains(tmp_path):
    with pytest.raises(blocks.BenchError):
        model_mc.figures(mc_folder(tmp_path, [0.05 * k for k in range(10)], [53.0] * 10), VDD)


# DECK TEMPLATES

def corner_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.08\n")
    return header


def test_decks_come_from_the_benches_by_default(tmp_path, monkeypatch):
    monkeypatch.delenv("DPA_DECKS", raising=False)
    deck = blocks.write_deck("benches/chain.sp", tmp_path / "run", corner_header(tmp_path), tmp_path / "cells.spice")
    text = deck.read_text()
    assert text.startswith("dpa untrimmed chain at code 0")
    assert ".options method=trap reltol=1e-3 trtol=1" in text
    assert text.rstrip().endswith(".end") and ".param vdd=1.08" in text.split(".control")[-1]


def test_decks_come_from_another_folder_when_named(tmp_path, monkeypatch):
    other = tmp_path / "old"
    other.mkdir()
    (other / "chain.sp").write_text("old chain\n.options method=gear reltol=1e-4\n.end\n")
    monkeypatch.setenv("DPA_DECKS", str(other))
    deck = blocks.write_deck("benches/chain.sp", tmp_path / "run", corner_header(tmp_path), tmp_path / "cells.spice")
    text = deck.read_text()
    assert text.startswith("old chain") and "method=gear" in text and "method=trap" not in text


def test_a_missing_template_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("DPA_DECKS", str(tmp_path / "nowhere"))
    with pytest.raises(OSError):
        blocks.write_deck("benches/chain.sp", tmp_path / "run", corner_header(tmp_path), tmp_path / "cells.spice")

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dac_steps  # noqa: E402

CODES = range(-31, 32)
SCRIPT = ROOT / "benches" / "dac_steps.py"


def binary_current(code, source_bits, sink_bits):
    """Current into inj at a code, from the current of each bit (b0 first) of either array."""
    bits = source_bits if code >= 0 else sink_bits
    magnitude = abs(code)
    total = sum(current for order, current in enumerate(bits) if magnitude >> order & 1)
    return total if code >= 0 else -total


def write_record(path, currents):
    """A file as the dac deck writes it with wrdata, wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" code            current        \n")
        for code, current in zip(CODES, currents):
            handle.write(f"{code: .8e} {current: .8e} \n")
    return path


def from_steps(steps, start=-15e-6):
    return np.concatenate([[start], start + np.cumsum(steps)])


def run_main(arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)


# KNOWN ANSWERS

def test_known_answer(tmp_path):
    source = [0.5e-6, 1.0e-6, 2.0e-6, 4.0e-6, 8.1e-6]
    sink = [0.55e-6 * 2 ** order for order in range(5)]
    currents = [binary_current(code, source, sink) for code in CODES]
    figures = dac_steps.step_figures(dac_steps.read_currents(write_record(tmp_path / "dac.txt", currents)))
    mean = (15.6e-6 + 17.05e-6) / 62
    assert figures["mean_step_ua"] == pytest.approx(mean * 1e6, rel=1e-6)
    assert figures["sign_step_ratio"] == pytest.approx(0.55e-6 / mean, rel=1e-6)
    assert figures["carry_up_ratio"] == pytest.approx(0.6e-6 / mean, rel=1e-6)
    assert figures["carry_down_ratio"] == pytest.approx(0.55e-6 / mean, rel=1e-6)
    assert figures["carry_step_ratio"] == pytest.approx(0.6e-6 / mean, rel=1e-6)
    assert figures["step_ratio_max"] == pytest.approx(0.6e-6 / mean, rel=1e-6)
    assert figures["step_ratio_min"] == pytest.approx(0.5e-6 / mean, rel=1e-6)
    assert figures["scale_mismatch_pct"] == pytest.approx(100 * (15.6 - 17.05) / (31 * mean * 1e6), rel=1e-6)


def test_equal_units_give_unit_ratios(tmp_path):
    currents = [0.5e-6 * code for code in CODES]
    figures = dac_steps.step_figures(dac_steps.read_currents(write_record(tmp_path / "dac.txt", currents)))
    for name in ("sign_step_ratio", "carry_step_ratio", "step_ratio_max", "step_ratio_min"):
        assert figures[name] == pytest.approx(1.0, abs=1e-6)
    assert figures["mean_step_ua"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("largest_first", [True, False])
def test_largest_step_is_picked_in_either_order(largest_first, tmp_path):
    steps = np.full(62, 0.5e-6)
    steps[0], steps[-1] = (0.65e-6, 0.6e-6) if largest_first else (0.6e-6, 0.65e-6)
    figures = dac_steps.step_figures(dac_steps.read_currents(write_record(tmp_path / "dac.txt", from_steps(steps))))
    assert figures["step_ratio_max"] == pytest.approx(0.65e-6 / (steps.sum() / 62), rel=1e-6)


def test_a_falling_step_counts_by_its_size(tmp_path):
    steps = np.full(62, 0.5e-6)
    steps[40] = -0.8e-6
    figures = dac_steps.step_figures(dac_steps.read_currents(write_record(tmp_path / "dac.txt", from_steps(steps))))
    assert figures["step_ratio_max"] == pytest.approx(0.8e-6 / (steps.sum() / 62), rel=1e-6)
    assert figures["step_ratio_min"] < 0


def test_reversed_sign_fails(tmp_path):
    currents = [-0.5e-6 * code for code in CODES]
    with pytest.raises(dac_steps.StepsError):
        dac_steps.step_figures(dac_steps.read_currents(write_record(tmp_path / "dac.txt", currents)))


# BAD INPUT

def test_missing_file_fails(tmp_path):
    result = run_main([], tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = write_record(tmp_path / "dac.txt", [0.5e-6 * code for code in CODES])
    lines = path.read_text().splitlines()
    lines[20] = " -1.1e+01 zz"
    path.write_text("\n".join(lines) + "\n")
    result = run_main([], tmp_path)
    assert result.returncode != 0 and "not a row of numbers" in result.stderr


def test_missing_code_fails(tmp_path):
    path = write_record(tmp_path / "dac.txt", [0.5e-6 * code for code in CODES])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(dac_steps.StepsError):
        dac_steps.read_currents(path)


def test_wrong_header_fails(tmp_path):
    (tmp_path / "dac.txt").write_text("time v(inj)\n0 0.6\n")
    result = run_main([], tmp_path)
    assert result.returncode != 0


def test_main_prints_figures(tmp_path):
    write_record(tmp_path / "dac.txt", [0.5e-6 * code for code in CODES])
    result = run_main([], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "step_ratio_max = 1\n" in result.stdout
    assert "sign_step_ratio = 1\n" in result.stdout

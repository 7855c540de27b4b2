import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dac_enable  # noqa: E402

SCRIPT = ROOT / "benches" / "dac_enable.py"
SETTLED = {16: 8e-6, -16: -7e-6, 31: 15e-6, -31: -14e-6}
TIME = np.arange(1351) * 1e-9  # en crosses half its level at 50.5 ns, so the window opens at 350.5 ns
FIRST = 351e-9


def write_table(path, names, columns):
    """A file as the dac_enable deck writes it with wrdata, wr_singlescale and wr_vecnames."""
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f"{value: .10e} " for value in row) + "\n")
    return path


def write_run(folder, tails=None, late=None, idle=None, settled=SETTLED):
    """Settled currents and four records, each with error tails[label] at 351 ns and late[label] at 1200 ns."""
    tails, late, idle = tails or {}, late or {}, idle or {}
    write_table(folder / "dac_enable_settled.txt", ["code", "current"], [list(settled), list(settled.values())])
    for label, code in dac_enable.CODES.items():
        en = np.where(TIME > 50.5e-9, 1.2, 0.0)
        error = tails.get(label, 0.001) * np.exp(-(TIME - FIRST) / 100e-9)
        error[1200] = -late.get(label, 0.0)
        current = np.where(en > 0, SETTLED[code] * (1 + error), 0.0)
        supply = np.where(en > 0, 30e-6, idle.get(label, 0.4e-9))
        supply[5] = 1e-3
        write_table(folder / f"dac_enable_{label}.txt", ["time", "en", "i_out", "i_dac"], [TIME, en, current, supply])
    return folder


def figures_of(folder):
    return dac_enable.enable_figures(*dac_enable.read_run(folder))


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


# KNOWN ANSWERS

def test_known_answer(tmp_path):
    tails = {"p16": 0.005, "m16": 0.003, "p31": 0.001, "m31": 0.002}
    idle = {"p16": 0.4e-9, "m16": 0.6e-9, "p31": 0.5e-9, "m31": 0.3e-9}
    figures = figures_of(write_run(tmp_path, tails, {"p31": 0.008}, idle))
    expected = {"p16": 0.5, "m16": 0.3, "p31": 0.8, "m31": 0.2}
    for label, error in expected.items():
        assert figures[f"enable_error_{label}_pct"] == pytest.approx(error, rel=1e-6)
    assert figures["enable_error_pct"] == pytest.approx(0.8, rel=1e-6)
    assert figures["idle_current_ua"] == pytest.approx(0.6e-3, rel=1e-6)
    assert figures["settled_m31_ua"] == pytest.approx(-14.0, rel=1e-9)
    assert figures["settled_p16_ua"] == pytest.approx(8.0, rel=1e-9)


@pytest.mark.parametrize("when", [300e-9, 350e-9])
def test_error_before_the_window_does_not_count(when, tmp_path):
    write_run(tmp_path, {"m16": 0.002})
    path = tmp_path / "dac_enable_m16.txt"
    data = np.loadtxt(path, skiprows=1)
    data[np.isclose(data[:, 0], when, rtol=0, atol=1e-13), 2] = SETTLED[-16] * 1.5
    write_table(path, ["time", "en", "i_out", "i_dac"], data.T)
    assert figures_of(tmp_path)["enable_error_m16_pct"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("largest, smallest", [("p16", "m31"), ("m31", "p16")])
def test_worst_code_is_picked_in_either_order(largest, smallest, tmp_path):
    tails = {largest: 0.007, smallest: 0.004}
    idle = {largest: 0.9e-9, smallest: 0.5e-9}
    figures = figures_of(write_run(tmp_path, tails, idle=idle))
    assert figures["enable_error_pct"] == pytest.approx(0.7, rel=1e-6)
    assert figures[f"enable_error_{smallest}_pct"] == pytest.approx(0.4, rel=1e-6)
    assert figures["idle_current_ua"] == pytest.approx(0.9e-3, rel=1e-6)


# SIGN AND SIZE

@pytest.mark.parametrize("settled", [
    {16: -7e-6, -16: 8e-6, 31: 15e-6, -31: -14e-6},
    {16: 8e-6, -16: -0.5e-6, 31: 15e-6, -31: -14e-6},
    {16: 8e-6, -16: -7e-6, 30: 15e-6, -31: -14e-6},
])
def test_bad_settled_currents_fail(settled, tmp_path):
    write_run(tmp_path, settled=settled)
    with pytest.raises(dac_enable.EnableError):
        figures_of(tmp_path)


def test_record_of_wrong_sign_counts_as_full_error(tmp_path):
    write_run(tmp_path, {"p16": 0.0})
    path = tmp_path / "dac_enable_p16.txt"
    data = np.loadtxt(path, skiprows=1)
    data[:, 2] *= -1
    write_table(path, ["time", "en", "i_out", "i_dac"], data.T)
    assert figures_of(tmp_path)["enable_error_p16_pct"] == pytest.approx(200.0, rel=1e-9)


# BAD INPUT

def remove(path):
    path.unlink()


def garble(path):
    lines = path.read_text().splitlines()
    lines[400] = " 3.99e-07 1.2 zz 3e-05"
    path.write_text("\n".join(lines) + "\n")


def rename_column(path):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].rsplit(maxsplit=1)[0] + " value"
    path.write_text("\n".join(lines) + "\n")


def shorten(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:341]) + "\n")


def hold_en_low(path):
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] = 0.0
    write_table(path, ["time", "en", "i_out", "i_dac"], data.T)


def raise_en_early(path):
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] = np.where(data[:, 0] > 20.5e-9, 1.2, 0.0)
    write_table(path, ["time", "en", "i_out", "i_dac"], data.T)


@pytest.mark.parametrize("label, damage", [
    ("p31", remove),
    ("m16", garble),
    ("m31", rename_column),
    ("settled", rename_column),
    ("p16", shorten),
    ("m31", hold_en_low),
    ("p16", raise_en_early),
])
def test_bad_input_fails(label, damage, tmp_path):
    damage(write_run(tmp_path) / f"dac_enable_{label}.txt")
    with pytest.raises(dac_enable.EnableError):
        figures_of(tmp_path)
    result = run_main(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith("dac_enable.py: ")


def test_main_prints_figures(tmp_path):
    result = run_main(write_run(tmp_path, late={"m31": 0.008}))
    assert result.returncode == 0, result.stderr
    assert "enable_error_pct = 0.8\n" in result.stdout
    assert "enable_error_m31_pct = 0.8\n" in result.stdout
    assert "settled_p31_ua = 15\n" in result.stdout

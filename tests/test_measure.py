import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

VDD = 1.2
CARRIER_HZ = 403e6
PERIOD = 1 / CARRIER_HZ
EDGE = 50e-12
STEP = 2e-12


def square(time, duty_pct, start=0.0, period=PERIOD):
    """Trapezoid wave whose crossings at VDD/2 give exactly duty_pct."""
    phase = np.mod(time - start, period)
    high = duty_pct / 100 * period
    rise = np.clip((phase + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((phase - high + EDGE / 2) / EDGE, 0, 1)
    wrapped = np.clip((phase - period + EDGE / 2) / EDGE, 0, 1)
    return VDD * (rise - fall + wrapped)


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    return path


def bits_for(code):
    magnitude = int(abs(code))
    values = {"sign": VDD * (code < 0), "half": VDD * (abs(code) % 1 == 0.5)}
    for order in range(5):
        values[f"b{4 - order}"] = VDD * ((magnitude >> (4 - order)) & 1)
    return values


def code_record(codes, duty_of, window=30e-9, late_shift=None):
    time = np.arange(0, len(codes) * window, 5e-12)
    sw = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in ("sign", "b4", "b3", "b2", "b1", "b0", "half")}
    for index, code in enumerate(codes):
        inside = (time >= index * window) & (time < (index + 1) * window)
        sw[inside] = square(time[inside], duty_of(code))
        if late_shift and code in late_shift:
            # from the last measured period's fall on, whatever the window's phase
            late = (time >= (index + 1) * window - 4.5e-9) & (time < (index + 1) * window)
            sw[late] = square(time[late], duty_of(code) + late_shift[code])
        for name, value in bits_for(code).items():
            bits[name][inside] = value
    return {"time": time, "v(sw)": sw, **{f"v({name})": value for name, value in bits.items()}}


# DUTY

def test_crossing_duty_known_answer():
    time = np.arange(0, 40 * PERIOD, STEP)
    wave = square(time, 47.0)
    assert measure.crossing_duty(time, wave, VDD / 2, 0, time[-1]) == pytest.approx(47.0, abs=0.01)
    assert measure.crossing_duty(time, VDD - wave, VDD / 2, 0, time[-1]) == pytest.approx(53.0, abs=0.01)


def test_average_duty_follows_the_level():
    time = np.arange(0, 40 * PERIOD, STEP)
    assert measure.average_duty(time, square(time, 47.0), VDD, 0, time[-1]) == pytest.approx(47.0, abs=0.05)
    assert measure.average_duty(time, 0.5 * square(time, 47.0), VDD, 0, time[-1], level=VDD / 4) == pytest.approx(23.5, abs=0.05)


def test_duty_needs_whole_periods():
    time = np.arange(0, 1.5 * PERIOD, STEP)
    with pytest.raises(measure.MeasureError):
        measure.crossing_duty(time, square(time, 50.0), VDD / 2, 0, time[-1])


# SPECTRUM

def test_harmonics_known_answer():
    time = np.arange(0, 30 * PERIOD, 5e-12)
    omega = 2 * math.pi * CARRIER_HZ
    wave = 0.3 * np.sin(omega * time) + 0.03 * np.cos(2 * omega * time + 0.4)
    one, two = measure.harmonics(time, wave, 3 * PERIOD, time[-1], CARRIER_HZ)
    assert one == pytest.approx(0.3, rel=1e-3)
    assert two == pytest.approx(0.03, rel=1e-2)
    assert measure.dbc(one, two) == pytest.approx(-20.0, abs=0.05)
    assert measure.dbm(0.3) == pytest.approx(10 * math.log10(0.09 / 100 / 1e-3), abs=1e-9)
    assert measure.dbm(0.6) - measure.dbm(0.3) == pytest.approx(6.02, abs=0.01)


# TRIM

def trim_codes():
    return [0, *range(1, 32), *range(-1, -32, -1)]


def trim_record(codes, duty_of, stated=CARRIER_HZ, **options):
    record = code_record(codes, duty_of, **options)
    return {**record, "carrier": np.full_like(record["time"], stated)}


@pytest.mark.parametrize("wide_side", [1, -1])
def test_trim_picks_the_largest_step_either_side(wide_side, tmp_path):
    def duty(code):
        extra = 0.3 if wide_side * code >= 16 else 0.0
        return 50.0 + 0.4 * code + wide_side * extra

    waves = measure.read_waveforms(write(tmp_path / "trim.txt", trim_record(trim_codes(), duty)))
    figures = measure.trim_figures(waves, VDD)
    assert figures["step_max_pct"] == pytest.approx(0.7, abs=0.02)
    assert figures["span_up_pct"] == pytest.approx(12.4 + (0.3 if wide_side > 0 else 0), abs=0.02)
    assert figures["span_down_pct"] == pytest.approx(12.4 + (0.3 if wide_side < 0 else 0), abs=0.02)
    assert figures["slope_pct_per_code"] == pytest.approx(0.4 + 0.3 / 62, abs=0.002)


@pytest.mark.parametrize("shifts", [{5: 0.08, -20: -0.03}, {5: 0.03, -20: -0.08}])
def test_trim_reports_the_largest_drift_within_a_window(shifts, tmp_path):
    record = trim_record(trim_codes(), lambda code: 50.0 + 0.4 * code, late_shift=shifts)
    figures = measure.trim_figures(measure.read_waveforms(write(tmp_path / "trim.txt", record)), VDD)
    assert figures["drift_max_pct"] == pytest.approx(0.08, abs=0.005)


def test_trim_settled_windows_show_no_drift(tmp_path):
    record = trim_record(trim_codes(), lambda code: 50.0 + 0.4 * code)
    figures = measure.trim_figures(measure.read_waveforms(write(tmp_path / "trim.txt", record)), VDD)
    assert figures["drift_max_pct"] < 0.002


def test_trim_with_the_sign_reversed_spans_negative(tmp_path):
    waves = measure.read_waveforms(write(tmp_path / "trim.txt", trim_record(trim_codes(), lambda code: 50.0 - 0.4 * code)))
    figures = measure.trim_figures(waves, VDD)
    assert figures["span_up_pct"] == pytest.approx(-12.4, abs=0.02)
    assert figures["span_down_pct"] == pytest.approx(-12.4, abs=0.02)


def test_trim_with_a_code_missing_fails(tmp_path):
    codes = [code for code in trim_codes() if code != 7]
    waves = measure.read_waveforms(write(tmp_path / "trim.txt", trim_record(codes, lambda code: 50.0 + 0.4 * code)))
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(waves, VDD)


def test_trim_with_a_carrier_unlike_the_deck_fails(tmp_path):
    record = trim_record(trim_codes(), lambda code: 50.0 + 0.4 * code, stated=405e6)
    with pytest.raises(measure.MeasureError, match="carrier|MHz"):
        measure.trim_figures(measure.read_waveforms(write(tmp_path / "trim.txt", record)), VDD)


def test_trim_without_the_carrier_column_fails(tmp_path):
    record = code_record(trim_codes(), lambda code: 50.0 + 0.4 * code)
    with pytest.raises(measure.MeasureError, match="carrier"):
        measure.trim_figures(measure.read_waveforms(write(tmp_path / "trim.txt", record)), VDD)


# CAL

STROBES = (100e-9, 200e-9, 300e-9)


def cal_record(untrimmed_pct, final_pct, done_at=400e-9, stop=560e-9, frequency=CARRIER_HZ, stated=None,
               readings=(1.0, -0.25, 0.05), drift=0.0, drift_at=495e-9):
    time = np.arange(0, stop, STEP)
    en = np.where(time > 10e-9, VDD, 0.0)
    done = np.where(time > done_at, VDD, 0.0)
    codes = np.select([time < 200e-9, time < done_at], [0.0, -3.0], -2.5)
    period = 1 / frequency
    sw = np.where(codes == 0.0, square(time, untrimmed_pct, period=period),
                  np.where(codes == -3.0, square(time, final_pct + 0.6, period=period),
                           np.where(time < drift_at, square(time, final_pct, period=period),
                                    square(time, final_pct + drift, period=period))))
    omega = 2 * math.pi * frequency
    load = np.where(time > 20e-9, 0.3 * np.sin(omega * time) + 0.003 * np.sin(2 * omega * time), 0.0)
    carrier = np.full_like(time, frequency if stated is None else stated)
    columns = {"time": time, "carrier": carrier, "en": en, "done": done, "sw": sw, "load": load}
    for code in (0.0, -3.0, -2.5):
        for name, value in bits_for(code).items():
            columns.setdefault(name, np.zeros_like(time))[codes == code] = value
    columns["i_out"] = np.full_like(time, -2e-3)
    columns["i_cal"] = np.full_like(time, -0.5e-3)
    columns["cmp_clk"] = np.zeros_like(time)
    columns["det"] = np.zeros_like(time)
    for strobe, reading in zip(STROBES, readings):
        columns["cmp_clk"][(time > strobe) & (time < strobe + 40e-9)] = VDD
        columns["det"][(time > strobe - 50e-9) & (time < strobe + 50e-9)] = reading / 100 * VDD
    return columns


def test_cal_known_answer(tmp_path):
    waves = measure.read_waveforms(write(tmp_path / "cal.txt", cal_record(53.0, 50.3)))
    figures = measure.cal_figures(waves, VDD)
    assert figures["duty_err_pct"] == pytest.approx(0.3, abs=0.01)
    assert figures["untrimmed_err_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["step_pct"] == pytest.approx(1.2, abs=0.02)
    assert figures["supply_mw"] == pytest.approx(3.0, rel=1e-3)
    assert figures["i_out_ua"] == pytest.approx(2000, rel=1e-3)
    assert figures["pout_dbm"] == pytest.approx(measure.dbm(0.3), abs=0.01)
    assert figures["efficiency_pct"] == pytest.approx(100 * 0.9e-3 / 3.0e-3, rel=2e-3)
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["ready_us"] == pytest.approx(0.39, abs=0.01)
    assert figures["final_code"] == -2.5


@pytest.mark.parametrize("drift, stop, drift_at", [(0.0, 560e-9, 495e-9), (0.1, 560e-9, 495e-9), (-0.04, 560e-9, 495e-9),
                                                   (0.1, 500e-9, 465e-9)])
def test_cal_drift_after_done_is_late_minus_early(drift, stop, drift_at, tmp_path):
    record = cal_record(53.0, 50.3, stop=stop, drift=drift, drift_at=drift_at)
    waves = measure.read_waveforms(write(tmp_path / "cal.txt", record))
    assert measure.cal_figures(waves, VDD)["drift_after_done_pct"] == pytest.approx(drift, abs=0.005)


def test_cal_too_short_after_done_for_the_drift_fails(tmp_path):
    waves = measure.read_waveforms(write(tmp_path / "cal.txt", cal_record(53.0, 50.3, stop=465e-9)))
    with pytest.raises(measure.MeasureError, match="drift"):
        measure.cal_figures(waves, VDD)


@pytest.mark.parametrize("readings", [(1.0, -0.25, 0.05), (-0.05, 0.25, -1.0), (0.25, -0.05, 1.0)])
def test_cal_strobe_readings_and_smallest_margin(readings, tmp_path):
    waves = measure.read_waveforms(write(tmp_path / "cal.txt", cal_record(53.0, 50.3, readings=readings)))
    figures = measure.cal_figures(waves, VDD)
    assert [figures[f"strobe{number}_pct"] for number in (1, 2, 3)] == pytest.approx(readings, abs=1e-3)
    assert figures["decision_margin_pct"] == pytest.approx(0.05, abs=1e-3)
    assert "strobe4_pct" not in figures


def test_cal_without_a_strobe_fails(tmp_path):
    columns = cal_record(53.0, 50.3)
    columns["cmp_clk"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError, match="cmp_clk"):
        measure.cal_figures(measure.read_waveforms(write(tmp_path / "cal.txt", columns)), VDD)


def test_cal_at_the_top_of_the_band(tmp_path):
    waves = measure.read_waveforms(write(tmp_path / "cal.txt", cal_record(53.0, 50.3, frequency=405e6)))
    figures = measure.cal_figures(waves, VDD)
    assert figures["carrier_mhz"] == pytest.approx(405.0)
    assert figures["pout_dbm"] == pytest.approx(measure.dbm(0.3), abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["ready_us"] == pytest.approx(0.39, abs=0.01)
    assert figures["duty_err_pct"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("record_hz, stated_hz", [(405e6, 403e6), (403e6, 405e6), (403e6, 403.5e6)])
def test_cal_with_a_carrier_unlike_the_deck_fails(record_hz, stated_hz, tmp_path):
    columns = cal_record(53.0, 50.3, frequency=record_hz, stated=stated_hz)
    with pytest.raises(measure.MeasureError, match="MHz"):
        measure.cal_figures(measure.read_waveforms(write(tmp_path / "cal.txt", columns)), VDD)


@pytest.mark.parametrize("name", ["carrier", "det", "cmp_clk"])
def test_cal_without_a_column_fails(name, tmp_path):
    columns = cal_record(53.0, 50.3)
    del columns[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.cal_figures(measure.read_waveforms(write(tmp_path / "cal.txt", columns)), VDD)


def test_cal_error_below_fifty_is_positive(tmp_path):
    waves = measure.read_waveforms(write(tmp_path / "cal.txt", cal_record(46.0, 49.6)))
    figures = measure.cal_figures(waves, VDD)
    assert figures["duty_err_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["untrimmed_err_pct"] == pytest.approx(4.0, abs=0.01)


def test_cal_without_done_fails(tmp_path):
    columns = cal_record(53.0, 50.3)
    columns["done"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        measure.cal_figures(measure.read_waveforms(write(tmp_path / "cal.txt", columns)), VDD)


# BAD INPUT

def run_main(arguments, folder):
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(folder))
    script = Path(__file__).resolve().parents[1] / "benches" / "measure.py"
    return subprocess.run([sys.executable, str(script), *arguments], env=environment, capture_output=True, text=True)


def test_missing_file_fails(tmp_path):
    result = run_main(["chain"], tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "chain.txt").write_text("time v(sw)\n0 0.1\n1e-12 zz\n")
    result = run_main(["chain"], tmp_path)
    assert result.returncode != 0


def test_missing_column_fails(tmp_path):
    time = np.arange(0, 20 * PERIOD, STEP)
    write(tmp_path / "chain.txt", {"time": time, "v(out)": square(time, 50.0)})
    result = run_main(["chain"], tmp_path)
    assert result.returncode != 0 and "no column sw" in result.stderr


def test_chain_prints_figures(tmp_path):
    time = np.arange(0, 40 * PERIOD, STEP)
    write(tmp_path / "chain.txt", {"time": time, "v(sw)": square(time, 51.5)})
    result = run_main(["chain"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "untrimmed_err_pct = 1.5" in result.stdout

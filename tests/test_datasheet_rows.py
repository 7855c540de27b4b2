import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_rows  # noqa: E402

LIMITS = """
[[spec]]
name = "pout"
figure = "cal.pout_dbm"
min = -3.0
unit = "dBm"
about = "Output power"

[[spec]]
name = "h2"
figure = "cal.h2_dbc"
max = -27.0
unit = "dBc"
about = "Second harmonic"
"""


def run_folder(tmp_path, lines):
    (tmp_path / "spec").mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    (tmp_path / "limits.toml").write_text(LIMITS)
    for corner, power in (("typ", 0.2), ("sf_hot", -1.4)):
        (tmp_path / "spec" / "cal" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "cal" / corner / "command.log").write_text(f"pout_dbm = 0.5\npout_code0_dbm = {power}\n")
    return tmp_path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(tmp_path, order):
    lines = ["pout,typ,0.5,dBm,x", "pout,sf_hot,-1.25,dBm,x", "h2,typ,-38.0,dBc,x", "h2,slow_cold,-30.5,dBc,x"]
    folder = run_folder(tmp_path, lines[::order])
    text = datasheet_rows.table(folder / "limits.toml", datasheet_rows.read_values(folder / "spec" / "values.csv"), folder)
    pout = next(line for line in text.split("\n") if line.startswith("| Output power"))
    h2 = next(line for line in text.split("\n") if line.startswith("| Second harmonic"))
    assert "| -1.25 dBm | sf_hot | 1.75 dBm |" in pout and pout.endswith("| -1.4 to 0.2 dBm |")
    assert "| -30.5 dBc | slow_cold | 3.5 dBc |" in h2


def test_garbled_or_missing_values_fail(tmp_path):
    folder = run_folder(tmp_path, ["pout,typ,zero,dBm,x"])
    with pytest.raises(datasheet_rows.TableError):
        datasheet_rows.read_values(folder / "spec" / "values.csv")
    with pytest.raises(datasheet_rows.TableError):
        datasheet_rows.read_values(tmp_path / "absent.csv")

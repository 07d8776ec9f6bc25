"""Tests of the datasheet's characteristics table."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CSV = """row,where,value,unit,netlist
zx,tt,15.7,ohm,schematic
zx,ss_cold,11.2,ohm,schematic
zx,ff_hot,20.7,ohm,schematic
offset,"tt vy=0.8, 3sigma of 30 samples",-6.5,mV,schematic
offset,"tt vy=0.8, 3sigma of 30 samples",8.3,mV,schematic
"""


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(CSV)
    values = datasheet.read_values(path)
    assert values["zx"] == {"tt": [15.7], "ss_cold": [11.2], "ff_hot": [20.7]}
    assert values["offset"] == {"tt": [-6.5, 8.3]}


def test_table_takes_min_and_max_over_corners_whatever_their_order(monkeypatch):
    row = {"name": "zx", "figure": "zx.zx_10meg_ohm", "max": 25, "unit": "ohm", "about": "Z_X"}
    monkeypatch.setattr(datasheet, "specs", lambda config: [row])
    for order in (("tt", 15.7), ("ss_cold", 11.2), ("ff_hot", 20.7)), (("ff_hot", 20.7), ("tt", 15.7), ("ss_cold", 11.2)):
        values = {"zx": {corner: [value] for corner, value in order}}
        assert datasheet.rows("alconvey", values) == ["| Z_X | ≤ 25 | 11.2 | 15.7 | 20.7 | ohm | extracted core |"]


def test_a_row_without_values_fails(monkeypatch):
    monkeypatch.setattr(datasheet, "specs", lambda config: [{"name": "bw", "figure": "bw.f3db_mhz", "min": 60,
                                                            "about": "bandwidth"}])
    with pytest.raises(ValueError):
        datasheet.rows("alconvey", {"zx": {"tt": [1.0]}})


def test_an_empty_run_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        datasheet.read_values(path)


def test_a_row_over_its_limit_is_marked_not_met(monkeypatch):
    row = {"name": "zac_10meg", "figure": "zac.err_10meg_pct", "max": 8, "unit": "%", "about": "Z copy"}
    monkeypatch.setattr(datasheet, "specs", lambda config: [row])
    values = {"zac_10meg": {"tt": [8.67], "ss_cold": [7.23], "ff_hot": [10.0]}}
    assert datasheet.rows("alconvey", values) == [
        "| Z copy (not met: in signoff/pending) | ≤ 8 | 7.23 | 8.67 | 10 | % | extracted core |"]

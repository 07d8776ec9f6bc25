"""Tests of the mode-logic bench: its log reading, and its count on a known bug."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_counts_known_answer():
    text = "FAIL pins: ...\nchecks = 781\nfailures = 3\nccii_mode_tb.sv:116: $finish called\n"
    assert logic.read_counts(text) == 3


@pytest.mark.parametrize("text", [
    "checks = 781\n",
    "failures = 0\n",
    "checks = 781\nfailures = none\n",
    "checks = 781\nfailures = 0\nfailures = 0\n",
    "checks = 390\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_counts(text)


def test_swapped_decodes_are_counted(tmp_path):
    # modes 01 and 10 go wrong, in 68 of the bench's checks
    rtl = logic.RTL.read_text()
    swapped = rtl.replace("sw_x  = EN & TM0", "sw_x  = EN & TM1").replace("sw_z  = EN & TM1", "sw_z  = EN & TM0")
    assert swapped != rtl
    source = tmp_path / "ccii_mode.sv"
    source.write_text(swapped)
    assert logic.simulate("rtl", [source], [], tmp_path) == 68
    assert logic.simulate("rtl", [logic.RTL], [], tmp_path) == 0


def test_failed_compile_fails(tmp_path):
    source = tmp_path / "ccii_mode.sv"
    source.write_text("module ccii_mode (input EN;\n")
    with pytest.raises(logic.BenchError):
        logic.simulate("rtl", [source], [], tmp_path)

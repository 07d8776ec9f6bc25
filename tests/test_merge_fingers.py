"""Tests of the finger merge applied to Magic's netlist of the core."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

FINGER = "sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35"


def test_parallel_fingers_merge_in_either_orientation():
    lines = [
        ".subckt cell d s g b",
        f"X0 d g s b {FINGER}",
        "C0 d b 1e-15",
        f"X1 s g d b {FINGER}",
        ".ends cell",
    ]
    merged = merge_fingers.merge(lines)
    assert merged[0] == ".subckt cell d s g b"
    assert merged[1] == "X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=2.9 as=5.8 pd=20.58 ps=41.16 w=20 l=0.35 nf=2"
    assert merged[2:] == ["C0 d b 1e-15", ".ends cell"]


@pytest.mark.parametrize("other", [
    f"X1 d g2 s b {FINGER}",
    f"X1 d g s2 b {FINGER}",
    f"X1 d g s b {FINGER.replace('l=0.35', 'l=0.5')}",
    f"X1 d g s b {FINGER.replace('w=10', 'w=5')}",
    f"X1 d g s b {FINGER.replace('nfet_01v8_lvt', 'nfet_01v8')}",
])
def test_fingers_that_differ_stay_apart(other):
    merged = merge_fingers.merge([f"X0 d g s b {FINGER}", other])
    assert len(merged) == 2 and all("nf=1" in line for line in merged)


def test_wide_group_is_split_into_equal_instances():
    lines = [f"X{k} d g s b {FINGER.replace('w=10', 'w=20')}" for k in range(80)]
    merged = merge_fingers.merge(lines)
    assert len(merged) == 2
    assert all("w=800 " in line and line.endswith("nf=40") for line in merged)
    assert merged[0].startswith("X0_0 ") and merged[1].startswith("X0_1 ")


def test_scale_suffixes_are_read():
    merged = merge_fingers.merge([f"X0 d g s b {FINGER.replace('ps=20.58', 'ps=6.4632k')}"])
    assert "ps=6463.2 " in merged[0]


def test_other_devices_are_copied():
    lines = ["X16 q s VSS sky130_fd_pr__res_high_po_0p35 l=12", "X38 d x sky130_fd_pr__cap_mim_m3_1 l=22 w=22"]
    assert merge_fingers.merge(lines) == lines


@pytest.mark.parametrize("line", [
    f"X0 d g s b {FINGER.replace('w=10', 'w=ten')}",
    f"X0 d g s b {FINGER.replace(' ad=1.45', '')}",
    f"X0 d g s b {FINGER} nf=4",
])
def test_garbled_or_unexpected_input_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge([line])


def test_continuation_lines_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge([f"X0 d g s b {FINGER}", "+ m=1"])

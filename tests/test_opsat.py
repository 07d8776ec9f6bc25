"""Tests of the operating-point bench's netlist walk and saturation margins."""
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import opsat  # noqa: E402

NETLIST = """
.subckt alconvey VDD VSS Y X
Xcore VDD VSS Y X ccii_core
Xtestsw VDD VSS X ccii_testsw
.ends
.subckt ccii_core VDD VSS Y X
Xoutput VDD VSS X ccii_output
Xfollower VDD VSS Y ccii_follower
.ends
.subckt ccii_output VDD VSS X
XMo1 X A VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=288 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1
XMca A en VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
Cw1 X VSS 30f m=1
.ends
.subckt ccii_follower VDD VSS Y
XMic A vcg Di VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=80 nf=8
XRq S Q VSS sky130_fd_pr__res_high_po W=0.35 L=7 mult=1 m=1
.ends
.subckt ccii_testsw VDD VSS X
XMpx X g VTREF VTREF sky130_fd_pr__pfet_01v8_lvt L=0.15 W=40 nf=4
.ends
"""


def test_walk_finds_devices_with_their_paths_and_leaves_out_switches():
    found = opsat.devices(opsat.subcircuits(NETLIST))
    assert found == [
        ("ccii_output", "xmo1", "m.xdut.xcore.xoutput.xmo1.msky130_fd_pr__pfet_01v8_lvt"),
        ("ccii_follower", "xmic", "m.xdut.xcore.xfollower.xmic.msky130_fd_pr__nfet_01v8_lvt"),
    ]


def test_walk_fails_on_a_missing_subcircuit():
    with pytest.raises(ValueError, match="ccii_output"):
        opsat.devices(opsat.subcircuits(NETLIST.replace(".subckt ccii_output", ".subckt ccii_other")))


@pytest.mark.parametrize("vds, vdsat, expected", [
    (0.30, 0.10, 0.20),
    (0.05, 0.10, -0.05),
    (-0.30, 0.10, 0.20),
    (0.30, -0.10, 0.20),
])
def test_margin(vds, vdsat, expected):
    assert opsat.margin(vds, vdsat) == pytest.approx(expected)


FOUND = [("ccii_output", "xmo1", "a"), ("ccii_follower", "xmic", "b")]


@pytest.mark.parametrize("values, expected", [
    ({0: (0.30, 0.10), 1: (0.12, 0.10)}, (0.02, "ccii_follower/mic")),
    ({0: (0.12, 0.10), 1: (0.30, 0.10)}, (0.02, "ccii_output/mo1")),
])
def test_worst_in_both_orders(values, expected):
    value, device = opsat.worst(FOUND, values)
    assert value == pytest.approx(expected[0]) and device == expected[1]


def test_log_is_read():
    log = "device 0 0.3 0.1\ndevice 1 1.2e-1 1e-1\nmo1_id -5.23e-04\n"
    values, current = opsat.read_log(log, 2)
    assert values == {0: (0.3, 0.1), 1: (0.12, 0.1)}
    assert current == pytest.approx(-5.23e-4)


@pytest.mark.parametrize("log", [
    "device 0 0.3 0.1\nmo1_id -5.23e-04\n",
    "device 0 0.3 0.1\ndevice 1 nan 0.1\nmo1_id -5.23e-04\n",
    "device 0 0.3 0.1\ndevice 1 0.12 0.1\n",
    "",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        opsat.read_log(log, 2)

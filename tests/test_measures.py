"""Known-answer tests of the benches' measurements.

Each test keeps a bench's .control block exactly as it is and runs it on a small
linear stand-in whose answer is known, with the element and node names that the
block refers to.
"""
import cmath
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

def control_block(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    assert match, f"{bench}.sp has no .control block"
    return match.group(0)


def run(bench, netlist, tmp_path):
    deck = f"{bench} stand-in\n{netlist}\n{control_block(bench)}.end\n"
    path = tmp_path / f"{bench}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=120, cwd=tmp_path)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", line, re.I)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures, result.stdout + result.stderr


# loop and zloop: independent loops, each T = k vy Z1 Zl / (R2 + Zl)

def loop_stage(prefix, driver, driven, k, alpha):
    return f"""
R{prefix}in {driven} 0 1meg
B{prefix}1 {prefix}n1 0 I = {k}*v(Y)*v({driven})
R{prefix}1 {prefix}n1 0 100k
C{prefix}1 {prefix}n1 0 1.6n
E{prefix}2 {prefix}x2 0 {prefix}n1 0 1
B{prefix}2 {prefix}x2 {driver} I = (v({prefix}x2)-v({driver}))/(1k*(1+{alpha}*v(ildn)))
C{prefix}2 {driver} 0 159p
"""


def loop_netlist(stages):
    text = """
Vsig Y 0 0.95
Ild ildn 0 0
Rild ildn 0 1k
"""
    names = {"m": ("X", "XS", "pr"), "n": ("rn_out", "rn_gate", "prn"), "p": ("rp_out", "rp_gate", "prp"),
             "a": ("ap_out", "ap_gate", "pap"), "b": ("an_out", "an_gate", "pan"), "s": ("st_out", "st_gate", "pst")}
    for prefix, (k, alpha) in stages.items():
        driver, driven, probe = names[prefix]
        text += f"V{probe} {driven} {driver} dc 0 ac 0\nI{probe} 0 {driven} dc 0 ac 0\n"
        text += loop_stage(prefix, driver, driven, k, alpha)
    return text


def expected_margin(k, alpha):
    """Lowest margin over Y and I_X, from the closed form of the stand-in."""
    worst = 360.0
    for vy in (0.8, 1.1):
        for ix in (-0.8e-3, 0.0, 0.8e-3):
            r2 = 1e3 * (1 + alpha * (-ix * 1e3))
            best = None
            for step in range(200001):
                f = 10 ** (4 + 5.5 * step / 200000)
                w = 2 * math.pi * f
                z1 = 100e3 / (1 + 1j * w * 100e3 * 1.6e-9)
                zl = 1 / (1 / 1e6 + 1j * w * 159e-12)
                t = k * vy * z1 * zl / (r2 + zl)
                if best is None or abs(abs(t) - 1) < best[0]:
                    best = (abs(abs(t) - 1), t)
            worst = min(worst, 180 + math.degrees(cmath.phase(best[1])))
    return worst


@pytest.mark.parametrize("alpha", [0.5, -0.5])
def test_loop_margin_takes_the_worst_case_in_both_orders(tmp_path, alpha):
    figures, log = run("loop", loop_netlist({"m": (0.01, alpha)}), tmp_path)
    assert figures["pm_deg"] == pytest.approx(expected_margin(0.01, alpha), abs=0.3), log
    assert figures["pm_deg"] < 45


def test_loop_without_crossover_gives_no_figure(tmp_path):
    figures, log = run("loop", loop_netlist({"m": (1e-8, 0.0)}), tmp_path)
    assert "pm_deg" not in figures
    assert "only 0 of 6" in log


def test_inner_loop_margins_are_kept_apart(tmp_path):
    stages = {"n": (0.01, -0.5), "p": (0.02, 0.3), "a": (0.005, 0.5), "b": (0.03, -0.3), "s": (0.015, 0.0)}
    names = {"pm_zn_deg": "n", "pm_zp_deg": "p", "pm_abp_deg": "a", "pm_abn_deg": "b", "pm_servo_deg": "s"}
    figures, log = run("zloop", loop_netlist(stages), tmp_path)
    for figure, stage in names.items():
        assert figures[figure] == pytest.approx(expected_margin(*stages[stage]), abs=0.3), log
    assert len({round(figures[name]) for name in names}) == 5


def test_regulation_loop_without_crossover_gives_no_figure(tmp_path):
    stages = {"n": (1e-8, 0.0), "p": (0.01, 0.5), "a": (0.01, 0.5), "b": (0.01, 0.5), "s": (0.01, 0.5)}
    figures, log = run("zloop", loop_netlist(stages), tmp_path)
    assert "pm_zn_deg" not in figures
    assert "only 0 of 6" in log
    assert "pm_zp_deg" in figures and "pm_abp_deg" in figures and "pm_abn_deg" in figures


# bw: a first-order low-pass of 100 MHz

def test_bandwidth_of_a_known_pole(tmp_path):
    figures, log = run("bw", "Vsig ysrc 0 0.95 ac 1\nR1 ysrc X 1k\nC1 X 0 1.5915p\n", tmp_path)
    assert figures["f3db_mhz"] == pytest.approx(100, rel=0.01), log
    assert figures["peaking_db"] == pytest.approx(0, abs=0.01)


def test_bandwidth_beyond_the_sweep_gives_no_figure(tmp_path):
    figures, log = run("bw", "Vsig ysrc 0 0.95 ac 1\nR1 ysrc X 1\nC1 X 0 1f\n", tmp_path)
    assert "f3db_mhz" not in figures, log


# zx: |Z| at 10 MHz of a series R-L

def test_impedance_at_10_mhz(tmp_path):
    figures, log = run("zx", "Iac 0 X 0 ac 1\nR1 X n1 3\nL1 n1 0 63.662n\n", tmp_path)
    assert figures["zx_10meg_ohm"] == pytest.approx(5.0, rel=0.005), log
    assert figures["zx_1meg_ohm"] == pytest.approx(math.hypot(3, 0.4), rel=0.005)


# offset and zcopy: a conveyor with known errors

CONVEYOR = """
.subckt conveyor Y X Z
Ex xi 0 Y 0 1
Vos xi xo 3m
Vs xo X 0
Fz Z 0 Vs 1
Iz Z 0 -7u
.ends
"""

# the cascode probe of zcopy: a level-1 nfet with V_GS - V_T = 0.2 V and V_DS = 0.5 V
def test_offset_sign(tmp_path):
    netlist = CONVEYOR + "Vsig Y 0 0.95\nXc Y X Z conveyor\nRzl Z 0 1k\n"
    figures, log = run("offset", netlist, tmp_path)
    assert figures["vos_mv"] == pytest.approx(-3.0, abs=1e-6), log


@pytest.mark.parametrize("ix", [-0.8e-3, 0.8e-3])
def test_zcopy_error_sign(tmp_path, ix):
    netlist = CONVEYOR + f"Vsig Y 0 0.95\nXc Y X Z conveyor\nVix X xi 0\nIx xi 0 {ix}\nVz Z 0 0.9\n"
    figures, log = run("zcopy", netlist, tmp_path)
    assert figures["ierr_ua"] == pytest.approx(7.0, abs=1e-3), log


# func: known follower and copy errors at 1 MHz

def test_function_errors(tmp_path):
    netlist = """
Vsig ysrc 0 sin(0.95 0.15 1meg)
Rsig ysrc Y 50
Ex xi 0 Y 0 1
Vos xi xo -4m
Vs xo X 0
Vix X xl 0
Rxl xl xref 187
Vxref xref 0 0.95
Fz Z 0 Vs 1
Iz Z 0 12u
Viz Z zl 0
Rzl zl zref 250
Vzref zref 0 0.9
"""
    figures, log = run("func", netlist, tmp_path)
    assert figures["verr_mv"] == pytest.approx(4.0, rel=0.01), log
    assert figures["ierr_ua"] == pytest.approx(12.0, rel=0.01)
    assert figures["ix_peak_ma"] == pytest.approx((0.15 + 0.004) / 187 * 1e3, rel=0.005)


# startup: supply current with known settling after the ramp and after EN

def startup_netlist(tau_ramp, tau_enable):
    return f"""
Vdd VDD 0 pwl(0 0 1u 1.8)
Ven ensrc 0 pwl(0 0 1u 1.8 6u 1.8 6.005u 0 8u 0 8.005u 1.8)
Bload VDD 0 I = 'time < 1u ? 1m*time/1u : (time < 6.05u ? 1m*(1 + 2*exp(-(time-1u)/{tau_ramp})) : (time < 8.005u ? 0.1m : 1m*(1 + 3*exp(-(time-8.005u)/{tau_enable}))))'
"""


@pytest.mark.parametrize("tau_ramp, tau_enable", [(100e-9, 50e-9), (50e-9, 100e-9)])
def test_settling_takes_the_later_event(tmp_path, tau_ramp, tau_enable):
    figures, log = run("startup", startup_netlist(tau_ramp, tau_enable), tmp_path)
    ramp = tau_ramp * math.log(20) * 1e6
    enable = tau_enable * math.log(30) * 1e6
    assert figures["settle_ramp_us"] == pytest.approx(ramp, abs=0.012), log
    assert figures["settle_en_us"] == pytest.approx(enable, abs=0.012)
    assert figures["settle_us"] == pytest.approx(max(ramp, enable), abs=0.012)
    assert figures["idd_off_ua"] == pytest.approx(100, rel=0.01)


# tmgain: normal-mode current gain against the test-mode voltage ratio

TESTMODE = """
.subckt alconvey VDD VSS Y X Z IREF EN TM0 TM1 VTREF
Ex xi 0 Y 0 1
Vs xi X 0
Fz Z 0 Vs {gain}
Bxl X VTREF I = v(TM0)/1.8*(v(X)-v(VTREF))/500
Bzl Z VTREF I = v(TM1)/1.8*(v(Z)-v(VTREF))/(500*{ratio})
.ends
.subckt ccii_testsw VDD VSS X Z VTREF a b c d
Rx X load_x 500
Rswx load_x VTREF {ron_x}
Rz Z load_z 500
Rswz load_z VTREF {ron_z}
.ends
"""


def tmgain_netlist(gain, ratio, ron_x, ron_z):
    body = TESTMODE.replace("{gain}", str(gain)).replace("{ratio}", str(ratio))
    body = body.replace("{ron_x}", str(ron_x)).replace("{ron_z}", str(ron_z))
    return body + """
Vdd VDD 0 1.8
Vlow TMLOW 0 0
Vtref VTREF 0 0.95
Vsig1 ysrc1 0 0.85
Rsig1 ysrc1 Y1 50
Vix1 X1 xl1 0
Rxl1 xl1 VTREF 500
Viz1 Z1 zl1 0
Rzl1 zl1 VTREF 500
Xnormal VDD 0 Y1 X1 Z1 0 VDD TMLOW TMLOW VTREF alconvey
Vsig2 ysrc2 0 0.85
Rsig2 ysrc2 Y2 50
Xtest VDD 0 Y2 X2 Z2 0 VDD VDD VDD VTREF alconvey
Ion_x VTREF sx_pin 0.4m
Ion_z sz_pin VTREF 0.4m
Xswitch VDD 0 sx_pin sz_pin VTREF VDD 0 VDD 0 ccii_testsw
"""


@pytest.mark.parametrize("ron_x, ron_z", [(30, 45), (45, 30)])
def test_gain_error_and_switch_resistance(tmp_path, ron_x, ron_z):
    figures, log = run("tmgain", tmgain_netlist(0.98, 1.01, ron_x, ron_z), tmp_path)
    assert figures["gain_normal"] == pytest.approx(0.98, rel=1e-4), log
    assert figures["gain_test"] == pytest.approx(0.98 * 1.01, rel=1e-4)
    assert figures["gain_err_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["ron_ohm"] == pytest.approx(45, rel=1e-4)


# iq: supply current and the output-stage device current at the end of the run

IQ_STANDIN = """
.model nsimple nmos level=1 vto=0.4 kp=200u
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
Msky130_fd_pr__pfet_01v8_lvt d g s b nsimple w=10u l=1u
.ends
.subckt ccii_output VDD VSS
Iset VDD dmo 0.5m
Xmo1 dmo dmo VSS VSS sky130_fd_pr__pfet_01v8_lvt
.ends
.subckt ccii_core VDD VSS
Xoutput VDD VSS ccii_output
.ends
.subckt alconvey VDD VSS
Xcore VDD VSS ccii_core
Rload VDD VSS 1k
.ends
Vdd VDD 0 pwl(0 0 0.5u 1.8)
Xdut VDD 0 alconvey
"""


def test_supply_current(tmp_path):
    figures, log = run("iq", IQ_STANDIN, tmp_path)
    assert figures["idd_ma"] == pytest.approx(1.8 + 0.5, rel=0.002), log


# noise: a 1 kohm divider of two noisy resistors, white at every frequency

def test_noise_of_a_resistive_divider(tmp_path):
    netlist = "Vsig ysrc 0 0.95 ac 1\nR1 ysrc X 1k\nR2 X 0 1k\n"
    figures, log = run("noise", netlist, tmp_path)
    # 500 ohm of thermal noise at X, over a gain of one half, at 27 C
    density = 2 * math.sqrt(4 * 1.380649e-23 * 300.15 * 500) * 1e9
    for name in ("vn_1k_nv", "vn_100k_nv", "vn_1meg_nv"):
        assert figures[name] == pytest.approx(density, rel=0.01), log
    assert figures["vn_int_uv"] == pytest.approx(density * 1e-3 * math.sqrt(10e6 - 1e3), rel=0.01)


# step: a series R-L-C of 50 MHz and damping 0.5 from Y to X

STEP_NETLIST = """
Vsig ysrc 0 pwl(0 0.95 20n 0.95 21n 0.97 160n 0.97 161n 0.95) ac 1
L1 ysrc n1 1.0132u
R1 n1 X 318.3
C1 X 0 10p
Ild nd 0 0
Rild nd 0 1k
"""


def test_step_overshoot_and_peaking_of_a_second_order_low_pass(tmp_path):
    figures, log = run("step", STEP_NETLIST, tmp_path)
    zeta = 0.5
    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    # the 1 ns edges take a few tenths of a point off the ideal step's 16.3 %
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.6), log
    peaking = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
    assert figures["peaking_db"] == pytest.approx(peaking, abs=0.05)

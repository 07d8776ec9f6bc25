"""Tests of the Verilog-A model and of the model bench's extraction and figures."""
import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

# R = 1 ohm and L = 200 nH: |Z| = 12.606 ohm at 10 MHz
RL = {"gm": 10e-3, "gmo": 5e-3, "gab": 25e-6, "cab": 5e-12}


def run_model(params, netlist, control, tmp_path):
    deck = (f"model test\n.control\npre_osdi {model.OSDI}\n.endc\n"
            f"{model.model_card(params)}\n{netlist}\n.control\n{control}\n.endc\n.end\n")
    return model.simulate(deck, tmp_path, "test")


def test_series_rl():
    assert model.series_rl(RL) == pytest.approx((1.0, 200e-9))


def test_model_impedance_of_a_plain_rl(tmp_path):
    netlist = "Vy y 0 0.95\nIac 0 x dc 0 ac 1\nVz z 0 0.9\nN1 y x z 0 ccii"
    log = run_model(dict(RL, cx=0.0), netlist, "ac lin 1 10meg 10meg\nlet zmag = mag(v(x))\necho \"zmag = $&zmag\"",
                    tmp_path)
    assert model.read_figure(log, "zmag") == pytest.approx(math.hypot(1.0, 2 * math.pi * 10e6 * 200e-9),
                                                           rel=1e-3)


def test_model_follows_y_and_copies_x_with_the_sign_of_a_ccii_minus(tmp_path):
    params = dict(RL, gain=0.99, offset=2e-3, beta=0.98, iz_offset=3e-6, gz=1e-6, vz0=0.9)
    # 1 mA into X is I_X = -1 mA, so V_X rises by 1 mV over 1 ohm and Z delivers +0.98 mA
    netlist = "Vy y 0 1.0\nIx 0 x dc 1m\nVz z 0 1.0\nN1 y x z 0 ccii"
    control = "op\nlet vx = v(x)\nlet iz = i(vz)\necho \"vx = $&vx\"\necho \"iz = $&iz\""
    log = run_model(params, netlist, control, tmp_path)
    assert model.read_figure(log, "vx") == pytest.approx(0.99 * 1.0 + 2e-3 + 1e-3, abs=1e-7)
    assert model.read_figure(log, "iz") == pytest.approx(0.98e-3 + 3e-6 - 1e-6 * 0.1, rel=1e-6)


# a Z copy with a zero at 23 MHz and a pole pair near 52 MHz, as the extracted core shows
COPY = {"tz": 7e-9, "tp1": 6e-9, "tp2": 9e-18}


def copy_values(beta=0.999, response=COPY):
    values = []
    for frequency in model.COPY_FREQUENCIES:
        h = beta * model.copy_response(response, frequency)
        values += [h.real, h.imag]
    return values


def test_model_copies_the_output_stage_current_through_the_mirror_response(tmp_path):
    params = dict(RL, gain=1.0, offset=0.0, beta=0.99, iz_offset=0.0, gz=0.0, vz0=0.9, cx=0.0, cxz=0.0,
                  **COPY)
    # 1 A AC into X is I_X = -1 A, and Z, held by Vz, delivers beta*H(s)*(1 - s*C_AB/g_mo) into it
    netlist = "Vy y 0 0.95\nIx 0 x dc 0 ac 1\nVz z 0 0.9\nN1 y x z 0 ccii"
    control = ("ac lin 1 10meg 10meg\nlet copy = i(vz)\nlet cr = real(copy)\nlet ci = imag(copy)\n"
               "echo \"cr = $&cr\"\necho \"ci = $&ci\"")
    log = run_model(params, netlist, control, tmp_path)
    s = 2j * math.pi * 10e6
    expected = 0.99 * model.copy_response(COPY, 10e6) * (1 - s * RL["cab"] / RL["gmo"])
    measured = complex(model.read_figure(log, "cr"), model.read_figure(log, "ci"))
    assert measured == pytest.approx(expected, rel=1e-4)


# tin = C_AB/g_mo = 1 ns, with no mirror response
SWING = dict(RL, gain=1.0, offset=0.0, beta=1.0, iz_offset=0.0, gz=0.0, vz0=0.9, tz=0.0, tp1=0.0, tp2=0.0)


def test_model_x_capacitance_loads_the_follower(tmp_path):
    # X unloaded: V_X = V_Y/(1 + s*cx*Z_X), 8.6 % low at 10 MHz with 100 pF behind 1 ohm and 200 nH
    netlist = "Vy y 0 dc 0.95 ac 1\nVz z 0 0.9\nN1 y x z 0 ccii"
    control = ("ac lin 1 10meg 10meg\nlet vr = real(v(x))\nlet vi = imag(v(x))\n"
               "echo \"vr = $&vr\"\necho \"vi = $&vi\"")
    log = run_model(dict(SWING, cx=100e-12, cxz=0.0), netlist, control, tmp_path)
    s = 2j * math.pi * 10e6
    expected = 1 / (1 + s * 100e-12 * (1.0 + s * 200e-9))
    measured = complex(model.read_figure(log, "vr"), model.read_figure(log, "vi"))
    assert measured == pytest.approx(expected, rel=1e-5)


def x_unloaded(params, tmp_path, frequency=model.AC_FREQUENCY):
    """Z current per volt at X of the model with X unloaded and Y driven, Z held."""
    netlist = "Vy y 0 dc 0.95 ac 1\nVz z 0 0.9\nN1 y x z 0 ccii"
    control = (f"ac lin 1 {frequency:g} {frequency:g}\nlet k = i(vz)/v(x)\nlet kr = real(k)\n"
               "let ki = imag(k)\necho \"kr = $&kr\"\necho \"ki = $&ki\"")
    log = run_model(params, netlist, control, tmp_path)
    return model.read_figure(log, "kr"), model.read_figure(log, "ki")


@pytest.mark.parametrize("cxz", [2e-12, -2e-12])
def test_model_copies_the_share_cxz_of_the_x_swing(tmp_path, cxz):
    # I_X = 0: I_Z = -(s*cxz - s^2*tin*cx)*V_X, so a positive cxz draws current into Z
    params = dict(SWING, cx=5e-12, cxz=cxz)
    kr, ki = x_unloaded(params, tmp_path)
    omega = 2 * math.pi * model.AC_FREQUENCY
    assert ki == pytest.approx(-omega * cxz, rel=1e-5)
    assert kr == pytest.approx(-omega ** 2 * 1e-9 * 5e-12, rel=1e-4)


def test_x_node_reads_back_the_model(tmp_path):
    params = dict(SWING, cx=4e-12, cxz=1.5e-12, beta=0.998, **COPY)
    omega = 2 * math.pi * model.AC_FREQUENCY
    found = model.x_node([-90e-6, -omega * 4e-12], list(x_unloaded(params, tmp_path)), params)
    assert found["cx"] == pytest.approx(4e-12, rel=1e-9)
    assert found["cxz"] == pytest.approx(1.5e-12, rel=1e-5)


def test_x_node_refuses_a_drive_that_charged_nothing():
    omega = 2 * math.pi * model.AC_FREQUENCY
    with pytest.raises(ValueError, match="cx"):
        model.x_node([-90e-6, omega * 4e-12], [0.0, 0.0], dict(beta=1.0, tz=0.0, tp1=0.0, tp2=0.0))


def test_fit_copy_recovers_the_response():
    fitted = model.fit_copy(copy_values(), 0.999)
    assert fitted["tz"] == pytest.approx(COPY["tz"], rel=1e-6)
    assert fitted["tp1"] == pytest.approx(COPY["tp1"], rel=1e-6)
    assert fitted["tp2"] == pytest.approx(COPY["tp2"], rel=1e-6)


def test_fit_copy_refuses_too_few_frequencies():
    # one frequency gives two equations for three unknowns
    one = (10e6,)
    h = 0.999 * model.copy_response(COPY, 10e6)
    with pytest.raises(ValueError, match="cannot be fitted"):
        model.fit_copy([h.real, h.imag], 0.999, frequencies=one)


def test_fit_copy_refuses_an_unstable_response():
    with pytest.raises(ValueError, match="unstable"):
        model.fit_copy(copy_values(response={"tz": 0.0, "tp1": -3e-9, "tp2": 9e-18}), 0.999)


def raw_values(gm=11e-3, gmo=5e-3, gab=9e-6, cab=6e-12, cx=4e-12, cxz=1.5e-12, frequency=model.AC_FREQUENCY):
    """What the block runs print for a follower loop with these parameters."""
    omega = 2 * math.pi * frequency
    s = 1j * omega
    y_ab = complex(gab, omega * cab)
    a_xs = (gm / 2) / y_ab
    x_xs = -gmo * a_xs
    a_a = 1 / y_ab
    x_x = complex(-100e-6, -omega * cx)
    z_x = -0.999 * model.copy_response(COPY, frequency) * (s * cxz - s * s * cab / gmo * cx)
    return {
        "beta": [0.999],
        "copy_hf": copy_values(),
        "a_xs": [a_xs.real, a_xs.imag],
        "x_xs": [x_xs.real, x_xs.imag],
        "a_a": [a_a.real, a_a.imag],
        "x_x": [x_x.real, x_x.imag],
        "z_x": [z_x.real, z_x.imag],
        "vy": [0.9, 0.95, 1.0],
        "vx": [0.9 * 0.996 + 3e-3, 0.95 * 0.996 + 3e-3, 1.0 * 0.996 + 3e-3],
        "iz": [-1e-6, -0.5e-6, 0.0],
        "y_y": [0.0, omega * 0.2e-12],
        "z_z": [-4e-6, -omega * 1.1e-12],
        "z_z_low": [-4e-6, 0.0],
    }


def test_fit_recovers_the_loop_parameters():
    params = model.fit(raw_values())
    assert params["gm"] == pytest.approx(11e-3)
    assert params["gmo"] == pytest.approx(5e-3)
    assert params["gab"] == pytest.approx(9e-6)
    assert params["cab"] == pytest.approx(6e-12)
    assert params["gain"] == pytest.approx(0.996)
    assert params["offset"] == pytest.approx(3e-3)
    assert params["beta"] == pytest.approx(0.999)
    assert params["tz"] == pytest.approx(COPY["tz"], rel=1e-6)
    assert params["iz_offset"] == pytest.approx(-0.5e-6)
    assert params["gz"] == pytest.approx(4e-6)
    assert params["cz"] == pytest.approx(1.1e-12)
    assert params["cy"] == pytest.approx(0.2e-12)
    assert params["cx"] == pytest.approx(4e-12)
    assert params["cxz"] == pytest.approx(1.5e-12)


def test_fit_keeps_the_sign_of_cxz():
    assert model.fit(raw_values(cxz=-2e-12))["cxz"] == pytest.approx(-2e-12)


def test_fitted_model_gives_the_loop_impedance():
    params = model.fit(raw_values())
    resistance, inductance = model.series_rl(params)
    s = 2j * math.pi * 10e6
    loop = 2 * (9e-6 + s * 6e-12) / (11e-3 * 5e-3)
    assert abs(resistance + s * inductance) == pytest.approx(abs(loop))


def test_fit_refuses_a_loop_with_the_wrong_sign():
    raw = raw_values()
    raw["x_xs"] = [-value for value in raw["x_xs"]]
    with pytest.raises(ValueError, match="gmo"):
        model.fit(raw)


def log_of(raw):
    return "\n".join("raw " + name + " " + " ".join(f"{value:g}" for value in values)
                     for name, values in raw.items())


def test_read_raw_reads_a_log():
    raw = raw_values()
    read = model.read_raw("Note: something\n" + log_of(raw), model.RAW)
    assert read["a_a"] == pytest.approx(raw["a_a"], rel=1e-5)


@pytest.mark.parametrize("edit", [
    lambda log: log.replace("raw a_a", "raw a_b"),
    lambda log: re.sub(r"raw vx \S+", "raw vx nan", log),
    lambda log: re.sub(r"raw a_xs \S+", "raw a_xs 3..1", log),
    lambda log: log.replace("raw beta 0.999", "raw beta"),
    lambda log: re.sub(r"raw z_x .*", "", log),
    lambda log: re.sub(r"raw x_x \S+ \S+", "raw x_x 1e-6", log),
    lambda log: log + "\nraw beta 0.999",
    lambda log: "",
])
def test_read_raw_fails_on_a_missing_or_garbled_line(edit):
    with pytest.raises(ValueError):
        model.read_raw(edit(log_of(raw_values())), model.RAW)


def test_read_figure():
    assert model.read_figure("zx_10meg_ohm        =  1.568345e+01\n", "zx_10meg_ohm") == pytest.approx(15.68345)


@pytest.mark.parametrize("log", ["", "f3db_mhz = \n", "f3db_mhz = 1\nf3db_mhz = 2\n", "f3db_mhz = nan\n"])
def test_read_figure_fails_without_one_value(log):
    with pytest.raises(ValueError):
        model.read_figure(log, "f3db_mhz")


def test_copy_gain_and_error():
    # I_Z = -0.99 I_X + 2 uA: I_Z + I_X is 0.01 I_X + 2 uA
    down, up = 0.01 * -0.8e-3 + 2e-6, 0.01 * 0.8e-3 + 2e-6
    assert model.copy_gain(down, up, 0.8e-3) == pytest.approx(0.99)
    assert model.error_pct(18.0, 15.0) == pytest.approx(20.0)
    assert model.error_pct(7.5, 15.0) == pytest.approx(-50.0)


def test_bench_deck_replaces_the_top_include():
    deck = model.bench_deck("zcopy", ".include top.spice\n", "vy=0.95 ix=0.0008 vz=0.9")
    assert ".include top.spice" in deck and "cells/alconvey.spice" not in deck
    assert deck.splitlines()[1] == ".param vy=0.95 ix=0.0008 vz=0.9"
    deck = model.bench_deck("zswing", ".include top.spice\n")
    assert ".include top.spice" in deck and "cells/alconvey.spice" not in deck
    assert all(f"{name} = " in deck for name in model.ZSWING)


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(RuntimeError):
        model.simulate("broken\nR1 a 0 1k\n.control\nop\nlet v = v(nowhere)\n.endc\n.end\n", tmp_path, "broken")

"""Tests of the stretch filter's design arithmetic and kit calibration."""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import filter as ladder  # noqa: E402

LOSSLESS = 1e18


def test_butterworth_ladder_is_half_gain_and_3db_down_at_f0():
    values = ladder.ladder_values()
    assert abs(ladder.lossy_ladder_gain(1e3, values, LOSSLESS)) == pytest.approx(0.5, rel=1e-6)
    assert abs(ladder.lossy_ladder_gain(ladder.F0, values, LOSSLESS)) == pytest.approx(0.5 / math.sqrt(2), rel=1e-6)
    # fifth order: 100 dB a decade, so a tenth of the gain at about 1.585 times F0
    assert abs(ladder.lossy_ladder_gain(ladder.F0 * 10 ** 0.2, values, LOSSLESS)) == pytest.approx(
        0.5 / math.sqrt(1 + 10 ** 2), rel=1e-6)


def test_corner_frequency_of_a_known_pole():
    assert ladder.corner_frequency(lambda f: 1 / (1 + 1j * f / 2e6)) == pytest.approx(2e6, rel=1e-3)
    assert ladder.corner_frequency(lambda f: 1 / (1 + 1j * f / 3e5)) == pytest.approx(3e5, rel=3e-3)


def test_corner_frequency_out_of_range_fails():
    with pytest.raises(ValueError):
        ladder.corner_frequency(lambda f: 1.0)


def lossy_corner(r_loss):
    values = ladder.ladder_values()

    def corner(k):
        scaled = {name: value / k for name, value in values.items()}
        return ladder.corner_frequency(lambda f: ladder.lossy_ladder_gain(f, scaled, r_loss))
    return corner


def test_prewarp_is_one_without_loss_and_raises_the_ladder_with_loss():
    assert ladder.prewarp(lossy_corner(LOSSLESS)) == pytest.approx(1.0, rel=1e-6)
    r_loss = 10 * ladder.OMEGA0 * ladder.ladder_values()["l"]
    k = ladder.prewarp(lossy_corner(r_loss))
    assert k > 1.05
    assert lossy_corner(r_loss)(k) == pytest.approx(ladder.F0, rel=1e-6)


# model conveyors without any fault: unity follower and copy, nothing at the pins, Z_X = 0
IDEAL = {"gain": 1.0, "beta": 1.0, "tz": 0.0, "tp1": 0.0, "tp2": 0.0, "gm": 10e-3, "gmo": 5e-3,
         "gab": 0.0, "cab": 0.0, "cx": 0.0, "cxz": 0.0, "cz": 0.0, "cy": 0.0, "gz": 0.0}
# as the model bench fits them at tt
TYPICAL = dict(IDEAL, gain=0.9964, beta=0.9995, tz=7.36e-9, tp1=6.35e-9, tp2=7.44e-18, gm=11e-3,
               gmo=4.86e-3, gab=9.5e-6, cab=5.6e-12, cx=3.8e-12, cxz=1.8e-12, cz=0.85e-12,
               cy=0.17e-12, gz=2.6e-6)


def test_ideal_conveyor_inductor_is_the_lossy_inductor():
    element = ladder.scaled_elements(1.0, IDEAL)
    inductance = element["r_loss"] * element["r_sense"] * element["c_float"]
    for frequency in (1e5, 1.5e6, 5e6):
        s = 2j * math.pi * frequency
        matrix = ladder.inductor_matrix(frequency, element, IDEAL)
        expected = ladder.series(1 / (1 / (s * inductance) + 1 / element["r_loss"]))
        for row, expected_row in zip(matrix, expected):
            assert row == pytest.approx(expected_row, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("cxz", [2e-12, -2e-12])
def test_copy_share_of_the_x_swing_acts_across_the_sense_resistor(cxz):
    # With ideal conveyors but cxz, B's copy adds -s*cxz*V_a at the integrating node, so the
    # current drawn from a is (1 + cxz/C + 1/(s*C*R_SENSE))*(V_a - V_b)/R_LOSS
    params = dict(IDEAL, cxz=cxz)
    element = ladder.scaled_elements(1.0, params)
    frequency = 1.5e6
    s = 2j * math.pi * frequency
    matrix = ladder.inductor_matrix(frequency, element, params)
    c_float, r_loss, r_sense = element["c_float"], element["r_loss"], element["r_sense"]
    y11 = (1 + cxz / c_float + 1 / (s * c_float * r_sense)) / r_loss
    # chain matrix D = -y11/y21 and B = -1/y21
    assert matrix[1][1] / matrix[0][1] == pytest.approx(y11, rel=1e-9)


def test_design_takes_the_pin_capacitance_off_the_floating_capacitor():
    plain = ladder.scaled_elements(1.1, IDEAL)
    loaded = ladder.scaled_elements(1.1, dict(IDEAL, cz=1e-12, cy=0.5e-12))
    assert plain["c_float"] - loaded["c_float"] == pytest.approx(1.5e-12, rel=1e-9)
    with pytest.raises(ValueError):
        ladder.design(dict(IDEAL, cz=1e-6))


def test_design_puts_the_model_ladder_at_f0_and_follows_cxz():
    element = ladder.design(TYPICAL)
    f3db = ladder.corner_frequency(lambda f: ladder.conveyor_ladder_gain(f, element, TYPICAL))
    assert f3db == pytest.approx(ladder.F0, rel=1e-6)
    # the copy's share of the swing lowers the ladder, so the scale rises with it
    assert ladder.design(dict(TYPICAL, cxz=0.0))["prewarp"] < element["prewarp"]
    assert ladder.design(dict(TYPICAL, cxz=3.6e-12))["prewarp"] > element["prewarp"]


def test_design_without_a_parameter_fails():
    params = dict(TYPICAL)
    del params["cxz"]
    with pytest.raises(KeyError):
        ladder.design(params)


KIT_LOG = """
r10 = 6.0e+02
r40 = 2.1e+03
c10 = -2.08e-13
c30 = -1.824e-12
"""


def test_calibration_solves_the_kit_values(monkeypatch, tmp_path):
    monkeypatch.setattr(ladder.model, "simulate", lambda deck, folder, name: KIT_LOG)
    kit = ladder.calibrate(tmp_path, "")
    # 600 ohm at 10 um and 2100 ohm at 40 um: 50 ohm/um and 100 ohm of ends
    assert kit["r_length"] == pytest.approx(50.0)
    assert kit["r_end"] == pytest.approx(100.0)
    # 2 fF/um^2 and 0.2 fF/um: 200 + 8 fF at 10 um, 1800 + 24 fF at 30 um
    assert kit["c_area"] == pytest.approx(2e-15)
    assert kit["c_perimeter"] == pytest.approx(0.2e-15)


def test_calibration_with_a_missing_value_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(ladder.model, "simulate", lambda deck, folder, name: KIT_LOG.replace("r40", "x"))
    with pytest.raises(ValueError):
        ladder.calibrate(tmp_path, "")

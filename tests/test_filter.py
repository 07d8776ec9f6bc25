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


def test_prewarp_is_one_without_loss_and_raises_the_ladder_with_loss():
    assert ladder.prewarp(LOSSLESS) == pytest.approx(1.0, rel=1e-6)
    values = ladder.ladder_values()
    r_loss = 10 * ladder.OMEGA0 * values["l"]
    k = ladder.prewarp(r_loss)
    assert k > 1.05
    scaled = {name: value / k for name, value in values.items()}
    f3db = ladder.corner_frequency(lambda f: ladder.lossy_ladder_gain(f, scaled, r_loss))
    assert f3db == pytest.approx(ladder.F0, rel=1e-6)


def test_design_takes_the_pin_capacitance_off_the_floating_capacitor():
    plain = ladder.design({"cz": 0.0, "cy": 0.0})
    loaded = ladder.design({"cz": 1e-12, "cy": 0.5e-12})
    assert plain["c_float"] - loaded["c_float"] == pytest.approx(1.5e-12, rel=1e-9)
    with pytest.raises(ValueError):
        ladder.design({"cz": 1e-6, "cy": 0.0})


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

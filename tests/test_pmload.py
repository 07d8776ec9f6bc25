"""Tests of the load bench: the loop and step decks at a load, and the load where the line between
two runs crosses 45 deg."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pmload  # noqa: E402


def test_load_deck_sets_the_load_once_after_the_includes():
    deck = pmload.load_deck(".include header.spice\n.include cells.spice\n", 20)
    lines = deck.splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert deck.count(".param cload=20p") == 1 and ".param cload=3p" not in deck


def test_step_deck_takes_the_whole_conveyor_and_sets_the_load_once():
    deck = pmload.step_deck(".include header.spice\n.include cells.spice\n", 15)
    assert ".include cells/alconvey.spice" not in deck
    assert deck.count(f".include {pmload.model.TOP}") == 1
    assert deck.count(".param cload=15p") == 1 and ".param cload=3p" not in deck


def test_largest_load_between_the_bracketing_runs():
    # 50 deg at 10 pF and 40 deg at 20 pF: 45 deg at 15 pF
    assert pmload.largest_load((3, 10, 20, 30), (70, 50, 40, 35)) == pytest.approx(15.0)


def test_largest_load_none_when_every_run_keeps_the_margin():
    assert pmload.largest_load((3, 10, 50), (70, 60, 46)) is None


def test_largest_load_refuses_a_margin_below_the_limit_at_the_smallest_load():
    with pytest.raises(ValueError, match="smallest load"):
        pmload.largest_load((3, 10), (44, 40))
